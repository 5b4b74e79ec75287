offset_fold: zero-field readings at 0 and 5 mV of plate offset
* ============================================================================
* offset_fold.sp  fold of the spun plate offset into the reading
* ============================================================================
.include ../circuits/hall_channel.spice
.include hall_plate.spice
.include channel_sources.spice

* gear, because trapezoidal steps across the latches gave wrong decisions
.option klu method=gear trtol=3
.param field = 0

.control
set wr_singlescale
set wr_vecnames
save v(dclk) v(dout) v(vdd) v(vrefp) v(vrefn) v(vcmo) i(vsupply)
+ v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
+ i(v.xplate.vsense1) i(v.xplate.vsense2) v(xdut.xcore.pmir)
+ v(h2) v(h4) v(xdut.xcore.xint1.botap) v(xdut.xcore.xint1.botan)

tran 50n 276u 0 20n uic
wrdata offset0.txt v(dclk) v(dout) v(vdd) v(vrefp) v(vrefn) v(vcmo) i(vsupply)
+ v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
+ i(v.xplate.vsense1) i(v.xplate.vsense2) v(xdut.xcore.pmir)
+ v(h2) v(h4) v(xdut.xcore.xint1.botap) v(xdut.xcore.xint1.botan)

alterparam offset=5m
reset
tran 50n 276u 0 20n uic
wrdata offset5.txt v(dclk) v(dout) v(vdd) v(vrefp) v(vrefn) v(vcmo) i(vsupply)
+ v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
+ i(v.xplate.vsense1) i(v.xplate.vsense2) v(xdut.xcore.pmir)
+ v(h2) v(h4) v(xdut.xcore.xint1.botap) v(xdut.xcore.xint1.botan)
.endc
