reading: one channel reading at +100 mT
* ============================================================================
* reading.sp  one reading of the channel at +100 mT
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
wrdata reading.txt v(dclk) v(dout) v(vdd) v(vrefp) v(vrefn) v(vcmo) i(vsupply)
+ v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
+ i(v.xplate.vsense1) i(v.xplate.vsense2) v(xdut.xcore.pmir)
.endc
