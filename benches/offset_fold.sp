offset_fold: zero-field readings at 0 and 5 mV of plate offset
* ============================================================================
* offset_fold.sp  fold of the spun plate offset into the reading
* ============================================================================
.include ../circuits/hall_channel.spice
.include hall_plate.spice
.include channel_sources.spice
.include channel_settings.spice

.param field = 0

.control
set wr_singlescale
set wr_vecnames
set probes = ( $probes v(h2) v(h4) v(xdut.xcore.xint1.botap) v(xdut.xcore.xint1.botan) )
save $probes

tran 50n 276u 0 $step_max uic
rusage accept traniter trantime
wrdata offset0.txt $probes

alterparam offset=5m
reset
tran 50n 276u 0 $step_max uic
rusage accept traniter trantime
wrdata offset5.txt $probes
.endc
