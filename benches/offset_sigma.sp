offset_sigma: zero-field reading of one mismatch sample
* ============================================================================
* offset_sigma.sp  channel offset before trim, one sample a run
* ============================================================================
.include ../circuits/hall_channel.spice
.include hall_plate.spice
.include channel_sources.spice
.include channel_settings.spice

.param field = 0

.control
set wr_singlescale
set wr_vecnames
save $probes

tran 50n 276u 0 $step_max uic
rusage accept traniter trantime
wrdata zero.txt $probes
.endc
