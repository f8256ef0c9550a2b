* SUPPLIES
* Both ramp up from 0 V over 10 ns. An idle operating point at full supply failed at ss and
* -20 C (gmin and source stepping both gave up), while the one at 0 V always converges.
.param vinit=0 tramp=10n trst=12n retrigger=0
Vdda vdda 0 pwl(0 {vinit} {tramp} {vdd})
Vddd vddd 0 pwl(0 {vinit} {tramp} {vdd})

* START AND RESET
* 50 ohm source, 100 ps edges; rst_n pulses low once so the logic leaves X. With
* retrigger set, start rises again about 20 ns after every done.
Vstart start_pulse 0 pwl(0 0 {tstart} 0 {tstart+100p} {vdd} {tstart+30n} {vdd} {tstart+30.1n} 0)
Bstart start_src 0 v = max(v(start_pulse), {retrigger*vdd}*u(v(done_late)-0.5))
Rstart start_src start 50
Vrst rst_src 0 pwl(0 {vdd} {trst} {vdd} {trst+100p} 0 {trst+4n} 0 {trst+4.1n} {vdd})
Rrst rst_src rst_n 50

* SENSOR
Csensor csense 0 {csense}

Xdut vdda vddd 0 csense start rst_n
+ code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done haytick

* OUTPUT LOADS
* Each output drives the input of a kit buffer, 2.3 fF in its Liberty view. A capacitor
* stands for it, since the outputs come from the IP's own buffers and the load buffers
* took about 7% of the run time.
Cl_done done 0 2.3f
Cl_c11 code11 0 2.3f
Cl_c10 code10 0 2.3f
Cl_c9 code9 0 2.3f
Cl_c8 code8 0 2.3f
Cl_c7 code7 0 2.3f
Cl_c6 code6 0 2.3f
Cl_c5 code5 0 2.3f
Cl_c4 code4 0 2.3f
Cl_c3 code3 0 2.3f
Cl_c2 code2 0 2.3f
Cl_c1 code1 0 2.3f
Cl_c0 code0 0 2.3f

* END OF RUN
* done_late crosses 0.5 V about 20 ns after done rises; the transient stops there.
Rlate done done_late 35k
Clate done_late 0 1p

.save time v(vdda) i(vdda) v(start) v(done) v(done_late)
+ v(code11) v(code10) v(code9) v(code8) v(code7) v(code6)
+ v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xdut.clk_b) v(xdut.rst_sw) v(xdut.trip)
