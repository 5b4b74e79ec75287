reading: one channel reading at +100 mT
* ============================================================================
* reading.sp  one reading of the channel at +100 mT
* ============================================================================
.include ../circuits/hall_channel.spice
.include hall_plate.spice
.include channel_sources.spice
.include channel_settings.spice

.param field = 100
.csparam plate_field = {field}

.control
set wr_singlescale
set wr_vecnames
save $probes
echo plate_field_mt = $&plate_field

tran 50n 276u 0 $step_max uic
rusage accept traniter trantime
wrdata reading.txt $probes
.endc
