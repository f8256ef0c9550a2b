Ring and output buffer stop and restart, first period and pulse widths after restart

* SUPPLIES
Vvco vdda_vco 0 {vdd}
Vbuf vdda_buf 0 {vdd}
Vfix vdda_fix 0 {vdd}
Vmid vmid 0 {vdd/2}

* BIAS FIXTURE
* One rhigh unit from vdda to a node held at 2/3 VDD gives the corner's own I_b, copied into
* two-unit diodes as in the bias block. The bias stays on through the stop, as it does while
* ring_en is high, so only the gate latch and the ring's own reset are tested.
XRb vdda_fix xb 0 rhigh w=2u l=28u b=0
Vxb xb 0 {2*vdd/3}
Fbp vbp 0 Vxb 1
XMdp1 vbp vbp vdda_fix vdda_fix sg13_lv_pmos w=4u l=1u ng=1
XMdp2 vbp vbp vdda_fix vdda_fix sg13_lv_pmos w=4u l=1u ng=1
Fbn vdda_fix vbn Vxb 1
XMdn1 vbn vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1
XMdn2 vbn vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1

* RUN, STOPPED FROM 101 TO 131 NS
Ven run_src 0 pwl(0 0 2n 0 2.1n {vdd} 101n {vdd} 101.1n 0 131n 0 131.1n {vdd})
Ren run_src run 200

* DEVICE UNDER TEST
Xvco vdda_vco 0 ring_en vbp vbn ph1 ph2 ph3 ph4 ph5 vco
Xbuf vdda_buf 0 run ph1 ph2 ph3 ph4 ph5 clk_int ring_en outbuf
Xload out_clk clk_int vdda_fix 0 sg13g2_buf_2

.option method=gear reltol=1e-4
.save v(clk_int) v(run) v(ring_en) v(vmid)
.tran 5p 200n

.control
run

* SETTLED PERIOD BEFORE THE STOP
* Rises 4 to 8 fall before the stop even at the slow corner.
meas tran t_ra when v(clk_int)=v(vmid) rise=4
meas tran t_rb when v(clk_int)=v(vmid) rise=8
let period = (t_rb - t_ra)/4

* RING STOP
meas tran t_off when v(run)=v(vmid) fall=1
meas tran t_ring_off when v(ring_en)=v(vmid) fall=1
meas tran t_lastdn when v(clk_int)=v(vmid) fall=last to=128n
meas tran t_lastup when v(clk_int)=v(vmid) rise=last to=128n
let stop_pulse_ns = 1e9*(t_lastdn - t_lastup)
let ring_en_lag_ns = 1e9*(t_ring_off - t_off)
meas tran clk_stop_max max v(clk_int) from=t_ring_off to=131n
let stop_high_v = clk_stop_max

* FIRST PERIOD AFTER RESTART
meas tran t_en when v(run)=v(vmid) rise=1 td=125n
meas tran t_r1 when v(clk_int)=v(vmid) rise=1 td=125n
meas tran t_r2 when v(clk_int)=v(vmid) rise=2 td=125n
let restart_edge_ns = 1e9*(t_r1 - t_en)
let restart_period_ns = 1e9*(t_r2 - t_r1)
let restart_period_err_pct = 100*((t_r2 - t_r1)/period - 1)
let period_ns = 1e9*period

* PULSE WIDTHS AFTER RESTART
let min_high_ns = 1e3
let min_low_ns = 1e3
let n = 1
repeat 5
  meas tran t_up when v(clk_int)=v(vmid) rise=$&n td=125n
  meas tran t_dn when v(clk_int)=v(vmid) fall=$&n td=125n
  let n = n + 1
  meas tran t_nx when v(clk_int)=v(vmid) rise=$&n td=125n
  let high = 1e9*(t_dn - t_up)
  let low = 1e9*(t_nx - t_dn)
  if high < min_high_ns
    let min_high_ns = high
  end
  if low < min_low_ns
    let min_low_ns = low
  end
end

print period_ns ring_en_lag_ns stop_pulse_ns stop_high_v restart_edge_ns restart_period_ns restart_period_err_pct min_high_ns min_low_ns
.endc

.end
