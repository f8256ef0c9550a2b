VCO over supply, k = T I / (C_L VDD) at 1.08, 1.20 and 1.32 V in one transient

* SUPPLY STEPS
* Each step holds for tstep. The first 40 ns after a step settle the ring and its bias, then
* three ring periods are measured, which fit inside the step even at the slow corner.
.param tstep=260n
Vvco vdda_vco 0 pwl(0 1.08 {tstep} 1.08 {tstep+10n} 1.2 {2*tstep} 1.2 {2*tstep+10n} 1.32 {3*tstep} 1.32)
Vfix vdda_fix 0 pwl(0 1.08 {tstep} 1.08 {tstep+10n} 1.2 {2*tstep} 1.2 {2*tstep+10n} 1.32 {3*tstep} 1.32)
Bmid vmid 0 V = v(vdda_vco)/2

* BIAS FIXTURE
* One rhigh unit from the supply to a node held at 2/3 of it, so I_b follows the corner's
* sheet resistance, temperature and the step. F sources copy it into the bias block's diodes.
XRb vdda_fix xr 0 rhigh w=2u l=28u b=0
Vxb xr xb 0
Bxb xb 0 V = 2*v(vdda_fix)/3
Fbp vbp 0 Vxb 1
XMdp1 vbp vbp vdda_fix vdda_fix sg13_lv_pmos w=4u l=1u ng=1
XMdp2 vbp vbp vdda_fix vdda_fix sg13_lv_pmos w=4u l=1u ng=1
Fbn vdda_fix vbn Vxb 1
XMdn1 vbn vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1
XMdn2 vbn vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1

* ENABLE
Ben en 0 V = v(vdda_vco)*min(max((time-3n)/100p, 0), 1)

* DEVICE UNDER TEST
Xvco vdda_vco 0 en vbp vbn ph1 ph2 ph3 ph4 ph5 vco
Cph1 ph1 0 3f   ; one XOR input of the output buffer
Cph2 ph2 0 3f
Cph3 ph3 0 3f
Cph4 ph4 0 3f
Cph5 ph5 0 3f

* COMBINED CLOCK
* The product of the five phase signs flips at every mid-supply crossing, as the XOR tree
* does, so its zero crossings are the sorted clock edges. It is high while the XOR is high.
Bclk clk 0 V = tanh((v(ph1)-v(vmid))/5m)*tanh((v(ph2)-v(vmid))/5m)*tanh((v(ph3)-v(vmid))/5m)*tanh((v(ph4)-v(vmid))/5m)*tanh((v(ph5)-v(vmid))/5m)

.option method=gear reltol=1e-4
.save v(clk) v(vdda_vco) i(Vvco) i(Vxb)
* At a 10 ps step limit k moves by 0.01 points or less and the shortest high and low times
* by 4 ps against 5 ps on the extracted ring, in about half the time. At 25 ps the first edge of the 1.32 V step
* at fast was measured at -1.1 s, so that step gave no figure.
.tran 10p 780n

.control
run

* C_L of XCl in the vco, 3.2 x 3.2 um at 1.5 fF/um2 and 0.04 fF/um of edge
let cl = 1.5e-15*3.2*3.2 + 0.04e-15*2*(3.2 + 3.2)
let tstep = 260e-9
let nedge = 31
let kset = vector(3)
let steps_ok = 0

let step = 0
foreach s 108 120 132
  let tfrom = step*tstep + 40e-9
  let tto = (step + 1)*tstep
  set tf = "$&tfrom"

  * CLOCK EDGES
  * Every edge starts at -1, so an edge that is not found stays out of the count.
  let edges = vector(31)
  let good = 0
  let n = 1
  repeat 31
    let te = -1
    meas tran te when v(clk)=0 cross=$&n td=$tf
    if te > tfrom
      if te < tto
        let good = good + 1
      end
    end
    let edges[n - 1] = te
    let n = n + 1
  end
  let tlast = edges[nedge - 1]
  set tl = "$&tlast"

  * SUPPLY, BIAS AND RING CURRENT OVER THE SAME PERIODS
  meas tran vsup avg v(vdda_vco) from=$tf to=$tl
  meas tran ibias avg i(Vxb) from=$tf to=$tl
  meas tran iring avg i(Vvco) from=$tf to=$tl

  * FIGURES
  * I_stage is one P unit and one N unit, I_b/2.
  let tring = (tlast - edges[0])/3
  let istage = abs(ibias)/2
  let k_$s = tring*istage/(cl*vsup)
  let fclk_mhz_$s = 1e-6*5/tring
  let tout_ns_$s = 1e9*(tring/10 - cl*vsup/(2*istage))
  let ivco_ua_$s = -1e6*iring
  let ib_ua_$s = 1e6*abs(ibias)
  let edges_$s = good

  * HIGH AND LOW TIMES
  * The clock is high after a rising edge, where clk is positive just after it.
  let tafter = edges[0] + 20e-12
  set ta = "$&tafter"
  meas tran first find v(clk) at=$ta
  let high_min_ns_$s = 1e3
  let high_max_ns_$s = 0
  let low_min_ns_$s = 1e3
  let low_max_ns_$s = 0
  let n = 1
  repeat 30
    let w = 1e9*(edges[n] - edges[n - 1])
    let rising = first gt 0
    if n - 2*floor(n/2) = 0
      let rising = 1 - rising
    end
    if rising = 1
      if w < high_min_ns_$s
        let high_min_ns_$s = w
      end
      if w > high_max_ns_$s
        let high_max_ns_$s = w
      end
    else
      if w < low_min_ns_$s
        let low_min_ns_$s = w
      end
      if w > low_max_ns_$s
        let low_max_ns_$s = w
      end
    end
    let n = n + 1
  end

  if good = nedge
    let steps_ok = steps_ok + 1
  end
  let kset[step] = k_$s
  print k_$s fclk_mhz_$s tout_ns_$s high_min_ns_$s high_max_ns_$s low_min_ns_$s low_max_ns_$s ivco_ua_$s ib_ua_$s edges_$s
  let step = step + 1
end

* SUPPLY CHANGE
* Printed only when all 93 edges were found inside their steps.
if steps_ok = 3
  let k_change_pct = 100*(vecmax(kset) - vecmin(kset))/kset[1]
  print k_change_pct
else
  echo "supply steps with all edges: $&steps_ok of 3"
end
.endc

.end
