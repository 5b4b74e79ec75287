span: readings at +100 and -100 mT, plate drive and supply power
* ============================================================================
* span.sp  span, power and plate drive of the whole channel
* ============================================================================
.include ../circuits/hall_channel.spice
.include hall_plate.spice
.include channel_sources.spice
.include channel_settings.spice

.param field = 100

.control
set wr_singlescale
set wr_vecnames
save $probes

tran 50n 276u 0 $step_max uic
rusage accept traniter trantime
wrdata p100.txt $probes

alterparam field=-100
reset
tran 50n 276u 0 $step_max uic
rusage accept traniter trantime
wrdata m100.txt $probes
.endc
