Haytick bias start-up from idle
.include ../spice/haytick.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include fixture.spice
.param csense=10p tstart=40n
.option xtrtol=3

* SENSE UNITS
* One N unit and one P unit on the bias lines, drains held at the diode level by
* the bench, read the current that each VCO unit copies.
XMsense_n sense_n xdut.vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1
Vsense_n vdn 0 0
Esense_n sense_n vdn xdut.vbn 0 1
XMsense_p sense_p xdut.vbp vdda vdda sg13_lv_pmos w=4u l=1u ng=1
Vsense_p vdp 0 0
Esense_p sense_p vdp xdut.vbp 0 1

* A 10 pF sensor keeps the converter running long after the charge phase
* begins, so the settled current is read from the same run.
.save time v(vdda) v(start) v(xdut.clk_b) v(xdut.rst_sw) i(vsense_n) i(vsense_p)

.control
* 0.55 us holds over 60 clock periods at slow, and the last 40 of them, for the settled
* mean, begin 100 ns after the bias is within 1%. At 100 ps the shortest period at fast
* moves 0.3% against 50 ps, and at 200 ps 5%.
tran 100p 0.55u
write startup.raw
.endc

.end
