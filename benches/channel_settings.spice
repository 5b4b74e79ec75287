* ============================================================================
* channel_settings.spice  integration settings and probes of channel readings
* ============================================================================

* Gear at ngspice's default tolerances. Trapezoidal steps give wrong
* decisions across the comparator's regeneration, and a truncation tolerance
* of 10 or a loose charge tolerance let a long step carry the regeneration
* the wrong way. Each reading checks its decisions against the DAC selects
* and against y2.
.option klu method=gear

.control
set step_max = 100n
set probes = ( v(dclk) v(dout) v(vdd) v(vrefp) v(vrefn) v(vcmo) i(vsupply)
+ v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
+ i(v.xplate.vsense1) i(v.xplate.vsense2) v(xdut.xcore.pmir)
+ v(xdut.xcore.selap) v(xdut.xcore.selan) v(xdut.xcore.selbp) v(xdut.xcore.selbn) )
.endc
