Haytick conversion of 2 pF straight after power-up
.include ../spice/haytick.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include fixture.spice
.param csense=2p vinit=0 tramp=100n trst=110n tstart=150n
.option xtrtol=3

* Every node starts at 0 V, so the gate latch and the logic come up undefined until rst_n.
.control
stop when v(done_late) > 0.5
tran 100p 3u
write powerup.raw
.endc

.end
