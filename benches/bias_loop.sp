bias loop gain from the closed-loop response to an injection at v23

* SUPPLY AND CELLS
Vdd vdda 0 {vdd}
Ven en 0 {vdd}
Xra vdda 0 rd_top csense x v23 div_bot rarray
Xdut vdda 0 en v23i x div_bot vbp vbn bias
Crd rd_top 0 10f
Ccs csense 0 1p

* INJECTION AT V23
* There is no wire to break for Tian's method. The OTA input, the pass cascode and the R_b end
* all meet on the one net x inside the block, and the block has no port between the OTA and the
* pass gate. v23 reaches nothing but the OTA, which compares x with it directly, so the feedback
* factor is one and T = H / (1 - H) with H = x / v_inj. The boost branches are off here (pre low),
* which is the settled loop.
Vinj v23i v23 dc 0 ac 1

* GATE LOAD
* 40 P units on vbp and 42 N units on vbn, drains held at mid-supply
Vmid mid 0 {vdd/2}
XLP1 mid vbp vdda vdda sg13_lv_pmos w=4u l=1u ng=1
XLP2 mid vbp vdda vdda sg13_lv_pmos w=4u l=1u ng=1
XLP3 mid vbp vdda vdda sg13_lv_pmos w=4u l=1u ng=1
XLP4 mid vbp vdda vdda sg13_lv_pmos w=4u l=1u ng=1
XLP5 mid vbp vdda vdda sg13_lv_pmos w=4u l=1u ng=1
XLP6 mid vbp vdda vdda sg13_lv_pmos w=4u l=1u ng=1
XLP7 mid vbp vdda vdda sg13_lv_pmos w=4u l=1u ng=1
XLP8 mid vbp vdda vdda sg13_lv_pmos w=4u l=1u ng=1
XLP9 mid vbp vdda vdda sg13_lv_pmos w=4u l=1u ng=1
XLP10 mid vbp vdda vdda sg13_lv_pmos w=4u l=1u ng=1
XLP11 mid vbp vdda vdda sg13_lv_pmos w=4u l=1u ng=1
XLP12 mid vbp vdda vdda sg13_lv_pmos w=4u l=1u ng=1
XLP13 mid vbp vdda vdda sg13_lv_pmos w=4u l=1u ng=1
XLP14 mid vbp vdda vdda sg13_lv_pmos w=4u l=1u ng=1
XLP15 mid vbp vdda vdda sg13_lv_pmos w=4u l=1u ng=1
XLP16 mid vbp vdda vdda sg13_lv_pmos w=4u l=1u ng=1
XLP17 mid vbp vdda vdda sg13_lv_pmos w=4u l=1u ng=1
XLP18 mid vbp vdda vdda sg13_lv_pmos w=4u l=1u ng=1
XLP19 mid vbp vdda vdda sg13_lv_pmos w=4u l=1u ng=1
XLP20 mid vbp vdda vdda sg13_lv_pmos w=4u l=1u ng=1
XLP21 mid vbp vdda vdda sg13_lv_pmos w=4u l=1u ng=1
XLP22 mid vbp vdda vdda sg13_lv_pmos w=4u l=1u ng=1
XLP23 mid vbp vdda vdda sg13_lv_pmos w=4u l=1u ng=1
XLP24 mid vbp vdda vdda sg13_lv_pmos w=4u l=1u ng=1
XLP25 mid vbp vdda vdda sg13_lv_pmos w=4u l=1u ng=1
XLP26 mid vbp vdda vdda sg13_lv_pmos w=4u l=1u ng=1
XLP27 mid vbp vdda vdda sg13_lv_pmos w=4u l=1u ng=1
XLP28 mid vbp vdda vdda sg13_lv_pmos w=4u l=1u ng=1
XLP29 mid vbp vdda vdda sg13_lv_pmos w=4u l=1u ng=1
XLP30 mid vbp vdda vdda sg13_lv_pmos w=4u l=1u ng=1
XLP31 mid vbp vdda vdda sg13_lv_pmos w=4u l=1u ng=1
XLP32 mid vbp vdda vdda sg13_lv_pmos w=4u l=1u ng=1
XLP33 mid vbp vdda vdda sg13_lv_pmos w=4u l=1u ng=1
XLP34 mid vbp vdda vdda sg13_lv_pmos w=4u l=1u ng=1
XLP35 mid vbp vdda vdda sg13_lv_pmos w=4u l=1u ng=1
XLP36 mid vbp vdda vdda sg13_lv_pmos w=4u l=1u ng=1
XLP37 mid vbp vdda vdda sg13_lv_pmos w=4u l=1u ng=1
XLP38 mid vbp vdda vdda sg13_lv_pmos w=4u l=1u ng=1
XLP39 mid vbp vdda vdda sg13_lv_pmos w=4u l=1u ng=1
XLP40 mid vbp vdda vdda sg13_lv_pmos w=4u l=1u ng=1
XLN1 mid vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1
XLN2 mid vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1
XLN3 mid vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1
XLN4 mid vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1
XLN5 mid vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1
XLN6 mid vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1
XLN7 mid vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1
XLN8 mid vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1
XLN9 mid vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1
XLN10 mid vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1
XLN11 mid vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1
XLN12 mid vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1
XLN13 mid vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1
XLN14 mid vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1
XLN15 mid vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1
XLN16 mid vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1
XLN17 mid vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1
XLN18 mid vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1
XLN19 mid vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1
XLN20 mid vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1
XLN21 mid vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1
XLN22 mid vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1
XLN23 mid vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1
XLN24 mid vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1
XLN25 mid vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1
XLN26 mid vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1
XLN27 mid vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1
XLN28 mid vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1
XLN29 mid vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1
XLN30 mid vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1
XLN31 mid vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1
XLN32 mid vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1
XLN33 mid vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1
XLN34 mid vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1
XLN35 mid vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1
XLN36 mid vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1
XLN37 mid vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1
XLN38 mid vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1
XLN39 mid vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1
XLN40 mid vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1
XLN41 mid vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1
XLN42 mid vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1

* The operating point at ff and 85 C with the schematic array stalled on the R_b string
* without a first guess.
.nodeset v(x)={2*vdd/3} v(v23)={2*vdd/3}
* KLU cannot place a nodeset on the schematic's x, so this bench keeps the sparse solver.
.option sparse

.control
save v(x) v(v23)
op
let x_minus_v23_mv = (v(x)-v(v23))*1000
echo "x_minus_v23_mv = $&x_minus_v23_mv"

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
