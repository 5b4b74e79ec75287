ripple: +100 mT readings without and with a 50 mV square on the supply
* ============================================================================
* ripple.sp  supply ripple of 50 mV at 250 kHz through 1 ohm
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
rusage tranpoints trantime
wrdata clean.txt $probes

alterparam ripple=50m
reset
tran 50n 276u 0 $step_max uic
rusage tranpoints trantime
wrdata ripple.txt $probes
.endc
