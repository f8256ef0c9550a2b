Haytick conversion of 2 pF
.include ../spice/haytick.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include fixture.spice
.param csense=2p tstart=40n
* XSPICE devices cut trtol to 1, which triples the run time; 3 moves the
* fractional code by 0.25% against a run at reltol 1e-4.
.option xtrtol=3

.control
stop when v(done_late) > 0.5
tran 100p 3u
write convert.raw
.endc

.end
