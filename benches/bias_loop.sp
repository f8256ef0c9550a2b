bias loop gain in the converter, reset phase, from an injection at the OTA's v23 input
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES AND CONTROLS
* The reset phase: run high, the charge switch on, the reset switch holding csense at vss,
* and the ring held in reset, so that its gates load vbp and vbn.
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vrun a_run 0 {vdd}
Vrsw a_rst_sw 0 {vdd}
Vchg a_chg_n 0 0
Vring ring_en 0 0

* ANALOG CORE, WIRED AS IN THE TOP LEVEL
Xres vdda 0 rd_top csense x v23 div_bot rarray
Xdelay vdda 0 chg_n rst_sw rd_top csense delay_gen
Xcomp vdda 0 run csense v23 vbn trip comparator
Xbias vdda 0 bias_en v23i x div_bot vbp vbn bias
Xvco vdda 0 ring_en vbp vbn ph1 ph2 ph3 ph4 ph5 vco
Csensor csense 0 2p

* TOP-LEVEL GATES
Xbias_en bias_en run ring_en vdda 0 sg13g2_or2_1
Xout_run run a_run vddd 0 sg13g2_buf_2
Xout_rsw rst_sw a_rst_sw vddd 0 sg13g2_buf_2
Xout_chg chg_n a_chg_n vddd 0 sg13g2_buf_2
Xin_trip trip_b trip vddd 0 sg13g2_buf_1

* TOP-LEVEL WIRE ESTIMATES
Cw_cs csense 0 20f
Cw_run run 0 8f
Cw_trip trip 0 3f
Cw_chg chg_n 0 4f
Cw_rsw rst_sw 0 4f
Cw_vbp vbp 0 6f
Cw_vbn vbn 0 8f

* INJECTION AT THE OTA'S V23 INPUT
* x joins the OTA input, the pass cascode and R_b inside the block, so there is no wire to
* break for Tian's method. T = H / (1 - H) with H = x / v_inj, and the comparator's kick on
* the shared tap counts as part of the forward path.
Vinj v23i v23 dc 0 ac 1

* The operating point at ff and 85 C with the schematic array stalled on the R_b string
* without a first guess.
.nodeset v(x)={2*vdd/3} v(v23)={2*vdd/3}
* KLU cannot place a nodeset on the schematic's x, so this bench keeps the sparse solver.
.option sparse

.control
save v(x) v(v23) v(csense)
op
let x_minus_v23_mv = (v(x)-v(v23))*1000
let csense_mv = v(csense)*1000
echo "x_minus_v23_mv = $&x_minus_v23_mv"
echo "csense_mv = $&csense_mv"

* LOOP GAIN
ac dec 40 1e3 1e10
let hcl = v(x)
let tloop = hcl/(1-hcl)
let tmag = db(tloop)
let tph = 180/pi*cph(tloop)
let loop_gain_dc_db = tmag[0]
meas ac ugf_hz when tmag=0 fall=1
meas ac phase_at_ugf find tph when tmag=0 fall=1
let phase_margin_deg = 180 + phase_at_ugf
let unity_gain_mhz = ugf_hz/1e6
echo "loop_gain_dc_db = $&loop_gain_dc_db"
echo "unity_gain_mhz = $&unity_gain_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
