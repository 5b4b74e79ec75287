ripple: +100 mT readings without and with a 50 mV square on the supply
* ============================================================================
* ripple.sp  supply ripple of 50 mV at 250 kHz through 1 ohm
* ============================================================================
.include ../circuits/hall_channel.spice
.include hall_plate.spice
.include channel_sources.spice
.include channel_settings.spice

.param field = 100

* The middle of each ripple edge lands ripple_lead ahead of a fall of set A's
* early phase, its sampling instant, as the clean run measures it. Centred
* there, an edge lands on the sampling of the plate and on the end of set B's
* transfer, the most sensitive phase that a sweep of ripple_lead found.
.param ripple_lead = 0
.csparam lead_s = {ripple_lead}
.csparam half_vdd = {vdd / 2}

.control
set wr_singlescale
set wr_vecnames
set probes = ( $probes v(xdut.xcore.phiae) )
save $probes

tran 50n 276u 0 $step_max uic
rusage accept traniter trantime
wrdata clean.txt $probes

meas tran sample_a_s when v(xdut.xcore.phiae)=$&half_vdd fall=1 td=8u
let start = sample_a_s - lead_s - 1n
echo ripple_start_s = $&start
alterparam ripple_start = $&start
alterparam ripple = 50m
reset
tran 50n 276u 0 $step_max uic
rusage accept traniter trantime
wrdata ripple.txt $probes
.endc
