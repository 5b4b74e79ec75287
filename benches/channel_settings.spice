* ============================================================================
* channel_settings.spice  integration settings and probes of channel readings
* ============================================================================

* gear, because trapezoidal steps across the latches gave wrong decisions
.option klu method=gear trtol=3

.control
set step_max = 20n
set probes = ( v(dclk) v(dout) v(vdd) v(vrefp) v(vrefn) v(vcmo) i(vsupply)
+ v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
+ i(v.xplate.vsense1) i(v.xplate.vsense2) v(xdut.xcore.pmir)
+ v(xdut.xcore.selap) v(xdut.xcore.selan) v(xdut.xcore.selbp) v(xdut.xcore.selbn) )
.endc
