rarray charge time through R_d into 2 pF

* SUPPLY AND ARRAY
Vdd vdda 0 {vdd}
Xra vdda 0 rd_top csense x v23 div_bot rarray
* The bias loop holds x at the tap in the converter.
Vx x 0 {2*vdd/3}
Vdiv div_bot 0 0
Cs csense 0 2p

* SWITCHES
* The charge switch closes as the reset switch opens, both at 10 ns.
Vchg chg 0 pwl(0 0 10n 0 10.01n 1)
Vrst rst 0 pwl(0 1 10n 1 10.01n 0)
Scharge vdda rd_top chg 0 ideal
Sreset csense 0 rst 0 ideal
.model ideal sw vt=0.5 vh=0 ron=1 roff=1e12

.control
save v(csense) v(v23) v(chg)
tran 0.2n 1600n
meas tran tstep when v(chg)=0.5 rise=1
meas tran tcross when v(csense)=v(v23) rise=1
let tcharge_ns = (tcross - tstep)*1e9
echo "tcharge_ns = $&tcharge_ns"
.endc
.end
