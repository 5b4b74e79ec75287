chopped: chopped zero-field reading with 5 mV of plate offset
* ============================================================================
* chopped.sp  one chopped reading, the logic running in Icarus
* ============================================================================
* The channel logic (decimator and CHOP sequencer) runs inside ngspice from
* build/cosim/chop_cosim.vvp, which make builds. It reads DCLK and DOUT,
* takes a conversion with CHOP low over bits 128 to 511 and one with CHOP
* high over bits 512 to 895, and logs both with their half difference.
.include ../circuits/hall_channel.spice
.include hall_plate.spice
.include bench_supplies.spice
.include channel_settings.spice

.param field = 0
.param offset = 5m
.csparam plate_field = {field}
.csparam plate_offset = {offset}

* ----------------------------------------------------------------------------
* Clock through 50 ohm, and the logic's reset
* ----------------------------------------------------------------------------
Vclock    clk_s   0 PULSE(0 {vdd} 6u 1n 1n 499n 1u)
Rclock    clk_s   CLK 50
* released in the middle of a phase, so bit 0 is the first DCLK fall after
* 20 us, as for every reading
Vreset    reset_s 0 PWL(0 0 19.75u 0 19.751u {vdd})

* ----------------------------------------------------------------------------
* Channel logic through bridges with real edges
* ----------------------------------------------------------------------------
Asense    [DCLK reset_s DOUT] [dclk_d reset_d dout_d] logic_in
.model logic_in  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n
Alogic    [dclk_d reset_d dout_d] [chop_d] channel_logic
.model channel_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/chop_cosim.vvp"]
Adrive    [chop_d] [chop_x] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
* The bridge's output reaches the channel through a unity buffer. Tied to
* the channel's nodes itself, it held the time step to 0.04 to 0.16 ns in
* the quiet part of every phase, ten times the time points of a reading.
Rbridge   chop_x  0 1meg
Echop     chop_s  0 chop_x 0 1
Rchop     chop_s  CHOP 100

* ----------------------------------------------------------------------------
* Channel
* ----------------------------------------------------------------------------
Xdut      VDD 0 CLK CHOP IBP IBO VREFP VREFN VCMI VCMO H1 H2 H3 H4 DOUT DCLK hall_channel
Cdout     DOUT 0 20f
Cdclk     DCLK 0 20f

.control
set wr_singlescale
set wr_vecnames
set probes = ( $probes v(chop) v(h1) v(h2) v(h3) v(h4)
+ v(xdut.xcore.xint1.botap) v(xdut.xcore.xint1.botan) v(xdut.xcore.xint1.botbp) v(xdut.xcore.xint1.botbn)
+ i(v.xplate.vsense3) i(v.xplate.vsense4) )
save $probes
echo plate_field_mt = $&plate_field
echo plate_offset_v = $&plate_offset
* With any XSPICE device in the circuit ngspice cuts trtol to 1, which would
* triple the time points of the channel. xtrtol keeps the default of every
* other reading, which each decision check below guards.
set xtrtol = 7

tran 50n 468.2u 0 $step_max uic
rusage accept traniter trantime
wrdata chopped.txt $probes
.endc
