Haytick two conversions of 2 pF back to back
.include ../spice/haytick.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include fixture.spice
.param csense=2p tstart=40n retrigger=1
.option xtrtol=3

* The second start follows the first done by about 20 ns. The run is long enough for two
* conversions at the slow corner, and a third may begin before it ends.
.control
tran 100p 2.2u
write back_to_back.raw
.endc

.end
