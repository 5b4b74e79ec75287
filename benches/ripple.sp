ripple: +100 mT readings without and with a 50 mV square on the supply
* ============================================================================
* ripple.sp  supply ripple of 50 mV at 250 kHz through 1 ohm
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
wrdata clean.txt v(dclk) v(dout) v(vdd) v(vrefp) v(vrefn) v(vcmo) i(vsupply)
+ v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
+ i(v.xplate.vsense1) i(v.xplate.vsense2) v(xdut.xcore.pmir)

alterparam ripple=50m
reset
tran 50n 276u 0 20n uic
wrdata ripple.txt v(dclk) v(dout) v(vdd) v(vrefp) v(vrefn) v(vcmo) i(vsupply)
+ v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
+ i(v.xplate.vsense1) i(v.xplate.vsense2) v(xdut.xcore.pmir)
.endc
