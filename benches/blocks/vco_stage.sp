VCO stage, restore lag and time outside the ramp at 1.08, 1.20 and 1.32 V

* SUPPLY STEPS
* Each step holds for tstep and carries two periods of the drive, the second one measured.
.param tstep=80n
Vsup vdda 0 pwl(0 1.08 {tstep} 1.08 {tstep+5n} 1.2 {2*tstep} 1.2 {2*tstep+5n} 1.32 {3*tstep} 1.32)
Bmid vmid 0 V = v(vdda)/2

* BIAS FIXTURE
* One rhigh unit from the supply to a node held at 2/3 of it, copied into the bias diodes.
XRb vdda xr 0 rhigh w=2u l=28u b=0
Vxb xr xb 0
Bxb xb 0 V = 2*v(vdda)/3
Fbp vbp 0 Vxb 1
XMdp1 vbp vbp vdda vdda sg13_lv_pmos w=4u l=1u ng=1
XMdp2 vbp vbp vdda vdda sg13_lv_pmos w=4u l=1u ng=1
Fbn vdda vbn Vxb 1
XMdn1 vbn vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1
XMdn2 vbn vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1
Xbias vdda 0 vbp vbn vbpc vbnl vbnc vco_bias

* DRIVE
* A sharp edge on the first stage's switches starts its ramp from the rail at the design
* current. That ramp drives the stage under test's restore, which drives a real next stage.
Vsq sq 0 pulse(0 1 5n 50p 50p {tstep/4} {tstep/2})
Bg g1 0 V = v(vdda)*v(sq)

* STAGES
* X1 ramps c1, its restore q1 switches X2, and X3 loads q2 as a ring would.
X1 vdda 0 vbp vbpc vbnl vbnc g1 c1 q1 ph1 o1 vco_stage
X2 vdda 0 vbp vbpc vbnl vbnc q1 c2 q2 ph2 o2 vco_stage
X3 vdda 0 vbp vbpc vbnl vbnc q2 c3 q3 ph3 o3 vco_stage
Cph1 ph1 0 3f   ; one XOR input of the output buffer
Cph2 ph2 0 3f
Cph3 ph3 0 3f

.option method=gear reltol=1e-4
.save v(c1) v(o1) v(q1) v(c2) v(vmid) v(vdda) i(Vxb)
.tran 5p 240n

.control
run

* C_L of XCl in the stage, 3.2 x 3.2 um at 1.5 fF/um2 and 0.04 fF/um of edge
let cl = 1.5e-15*3.2*3.2 + 0.04e-15*2*(3.2 + 3.2)
let tstep = 80e-9
let toutset = vector(3)
let found = 0

let step = 0
foreach s 108 120 132
  * The second drive period of the step, after the first has settled the stage.
  let tfrom = step*tstep + tstep/2 + 2e-9
  let tto = tfrom + 30e-9
  set tf = "$&tfrom"
  set tt = "$&tto"
  meas tran vsup avg v(vdda) from=$tf to=$tt
  meas tran ibias avg i(Vxb) from=$tf to=$tt
  let istage = abs(ibias)/2
  let tramp = cl*vsup/(2*istage)

  * CROSSINGS
  * Each time starts at -1, so one that is not found shows in the count.
  let c1r = -1
  let c1f = -1
  let o1f = -1
  let o1r = -1
  let q1r = -1
  let q1f = -1
  let c2f = -1
  let c2r = -1
  meas tran c1r when v(c1)=v(vmid) rise=1 td=$tf
  meas tran c1f when v(c1)=v(vmid) fall=1 td=$tf
  meas tran o1f when v(o1)=v(vmid) fall=1 td=$tf
  meas tran o1r when v(o1)=v(vmid) rise=1 td=$tf
  meas tran q1r when v(q1)=v(vmid) rise=1 td=$tf
  meas tran q1f when v(q1)=v(vmid) fall=1 td=$tf
  meas tran c2f when v(c2)=v(vmid) fall=1 td=$tf
  meas tran c2r when v(c2)=v(vmid) rise=1 td=$tf
  let ok = (c1r gt tfrom) + (c1f gt tfrom) + (o1f gt tfrom) + (o1r gt tfrom) + (q1r gt tfrom) + (q1f gt tfrom) + (c2f gt tfrom) + (c2r gt tfrom)
  if ok = 8
    let found = found + 1
  end

  * FIGURES
  * The lag runs from the node's mid-supply crossing to the next stage's switch edge. The
  * time outside the ramp is the stage interval less C_L (VDD/2) / I_stage.
  let lag_rise_ps_$s = 1e12*(q1r - c1r)
  let lag_fall_ps_$s = 1e12*(q1f - c1f)
  let first_rise_ps_$s = 1e12*(o1f - c1r)
  let first_fall_ps_$s = 1e12*(o1r - c1f)
  let tout_rise_ns_$s = 1e9*(c2f - c1r - tramp)
  let tout_fall_ns_$s = 1e9*(c2r - c1f - tramp)
  let tout_ns_$s = (tout_rise_ns_$s + tout_fall_ns_$s)/2
  let tramp_ns_$s = 1e9*tramp
  let crossings_$s = ok
  let toutset[step] = tout_ns_$s
  print lag_rise_ps_$s lag_fall_ps_$s first_rise_ps_$s first_fall_ps_$s tout_rise_ns_$s tout_fall_ns_$s tout_ns_$s tramp_ns_$s crossings_$s
  let step = step + 1
end

* CHANGE OVER SUPPLY
* A change of the time outside the ramp moves k by about its ratio to the ramp time.
if found = 3
  let tout_change_ps = 1e3*(vecmax(toutset) - vecmin(toutset))
  let k_change_est_pct = 100*(vecmax(toutset) - vecmin(toutset))/(tramp_ns_120 + toutset[1])
  print tout_change_ps k_change_est_pct
else
  echo "supply steps with all crossings: $&found of 3"
end
.endc

.end
