chop_drive: plate drive and sampled plate offset through a change of CHOP
* ============================================================================
* chop_drive.sp  four orientations of the plate drive through a CHOP change
* ============================================================================
* 5 mV of plate offset at zero field. CHOP rises 20 ns into a phiA phase,
* as a launch from the rise of DCLK would, so slot B takes it at once and
* slot A in the next phase. Each set's bottom plates must follow their sense
* terminals, and the offset that each set samples must change sign.
.include ../circuits/hall_channel.spice
.include hall_plate.spice
.include bench_supplies.spice
.include channel_settings.spice

.param field = 0
.param offset = 5m

* ----------------------------------------------------------------------------
* Clock through 50 ohm, and CHOP from the chip's logic with 1 ns edges
* ----------------------------------------------------------------------------
Vclock    clk_s  0 PULSE(0 {vdd} 6u 1n 1n 499n 1u)
Rclock    clk_s  CLK 50
Vchop     chop_s 0 PULSE(0 {vdd} 18.02u 1n 1n 1 2)
Rchop     chop_s CHOP 100

* ----------------------------------------------------------------------------
* Channel
* ----------------------------------------------------------------------------
Xdut      VDD 0 CLK CHOP IBP IBO VREFP VREFN VCMI VCMO H1 H2 H3 H4 DOUT DCLK hall_channel
Cdout     DOUT 0 20f
Cdclk     DCLK 0 20f

.control
set wr_singlescale
set wr_vecnames
set drive_probes = ( v(vdd) v(chop) v(h1) v(h2) v(h3) v(h4)
+ v(xdut.xcore.xint1.botap) v(xdut.xcore.xint1.botan) v(xdut.xcore.xint1.botbp) v(xdut.xcore.xint1.botbn)
+ i(v.xplate.vsense1) i(v.xplate.vsense2) i(v.xplate.vsense3) i(v.xplate.vsense4) v(xdut.xcore.pmir) )
save $drive_probes

tran 50n 30u 0 $step_max uic
rusage accept traniter trantime
wrdata drive.txt $drive_probes
.endc
