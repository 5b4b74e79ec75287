span: readings at +100 and -100 mT, plate drive and supply power
* ============================================================================
* span.sp  span, power and plate drive of the whole channel
* ============================================================================
.include ../circuits/hall_channel.spice
.include hall_plate.spice
.include channel_sources.spice

* gear, because trapezoidal steps across the latches gave wrong decisions
.option klu method=gear trtol=3
.param field = 100

.control
set wr_singlescale
set wr_vecnames
save v(dclk) v(dout) v(vdd) v(vrefp) v(vrefn) v(vcmo) i(vsupply)
+ v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
+ i(v.xplate.vsense1) i(v.xplate.vsense2) v(xdut.xcore.pmir)

tran 50n 276u 0 20n uic
wrdata p100.txt v(dclk) v(dout) v(vdd) v(vrefp) v(vrefn) v(vcmo) i(vsupply)
+ v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
+ i(v.xplate.vsense1) i(v.xplate.vsense2) v(xdut.xcore.pmir)

alterparam field=-100
reset
tran 50n 276u 0 20n uic
wrdata m100.txt v(dclk) v(dout) v(vdd) v(vrefp) v(vrefn) v(vcmo) i(vsupply)
+ v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
+ i(v.xplate.vsense1) i(v.xplate.vsense2) v(xdut.xcore.pmir)
.endc
