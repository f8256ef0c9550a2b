Output buffer on ideal ring phases: clock gate at stop and restart, pulse widths

* SUPPLIES
Vdd vdda 0 {vdd}
Vmid vmid 0 {vdd/2}

* IDEAL RING PHASES
* One phase flips every 2 ns in ring order, so the combined clock has 2 ns high and low
* times. The phases keep running while ring_en is low, which is harder on the gate than
* a ring that stops.
.param stage=2n edge=100p
Vph1 ph1 0 pulse(0 {vdd} {10n+0*stage} {edge} {edge} {5*stage} {10*stage})
Vph2 ph2 0 pulse(0 {vdd} {10n+1*stage} {edge} {edge} {5*stage} {10*stage})
Vph3 ph3 0 pulse(0 {vdd} {10n+2*stage} {edge} {edge} {5*stage} {10*stage})
Vph4 ph4 0 pulse(0 {vdd} {10n+3*stage} {edge} {edge} {5*stage} {10*stage})
Vph5 ph5 0 pulse(0 {vdd} {10n+4*stage} {edge} {edge} {5*stage} {10*stage})

* ENABLE
* Falls 0.7 ns into a high phase at 51 ns and rises again 0.3 ns into a high phase at 71 ns,
* so the latch must hold ring_en until the next low phase each time.
Ven en 0 pwl(0 {vdd} 51.7n {vdd} 51.8n 0 71.3n 0 71.4n {vdd})

* DEVICE UNDER TEST
Xbuf vdda 0 en ph1 ph2 ph3 ph4 ph5 clk ring_en outbuf
Xload out_clk clk vdda 0 sg13g2_buf_2
Cring ring_en 0 10f

.option method=gear reltol=1e-4
.save v(clk) v(ring_en) v(en) v(vmid) i(Vdd)
.tran 5p 100n

.control
run

* PULSE WIDTHS OF THE GATED CLOCK
* 11 pulses before the stop and 7 after the restart; a runt adds a pulse and shifts the rest.
let min_high_ns = 1e3
let min_low_ns = 1e3
let pulses = 0
let n = 1
repeat 17
  meas tran t_up when v(clk)=v(vmid) rise=$&n
  meas tran t_dn when v(clk)=v(vmid) fall=$&n
  if t_dn > t_up
    let pulses = pulses + 1
    let high = 1e9*(t_dn - t_up)
    if high < min_high_ns
      let min_high_ns = high
    end
  end
  let n = n + 1
  meas tran t_nx when v(clk)=v(vmid) rise=$&n
  if t_nx > t_dn
    let low = 1e9*(t_nx - t_dn)
    if low < min_low_ns
      let min_low_ns = low
    end
  end
end

* GATE TIMING
meas tran t_stop when v(ring_en)=v(vmid) fall=1
meas tran t_start when v(ring_en)=v(vmid) rise=1 td=60n
meas tran clk_off_max max v(clk) from=55n to=71n
let ring_en_fall_ns = 1e9*t_stop
let ring_en_rise_ns = 1e9*t_start
let off_clk_max_v = clk_off_max
meas tran i_avg avg i(Vdd) from=20n to=50n
let i_outbuf_ua = -1e6*i_avg

print pulses min_high_ns min_low_ns ring_en_fall_ns ring_en_rise_ns off_clk_max_v i_outbuf_ua
.endc

.end
