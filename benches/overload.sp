overload: one channel reading at +150 mT with 5 mV of plate offset
* ============================================================================
* overload.sp  channel reading near the top of the resolved range
* ============================================================================
.include ../circuits/hall_channel.spice
.include hall_plate.spice
.include channel_sources.spice
.include channel_settings.spice

.param field = 150

.control
set wr_singlescale
set wr_vecnames
save $probes

* the bench supplies start the offset at zero
alterparam offset=5m
reset
tran 50n 276u 0 $step_max uic
rusage accept traniter trantime
wrdata overload.txt $probes
.endc
