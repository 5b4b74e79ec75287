* ============================================================================
* channel_sources.spice  bench sources and channel for reading decks
* ============================================================================
* The clock starts at 6 us, so phiA spans 6.0 + k us to 6.5 + k us.

.include bench_supplies.spice

* ----------------------------------------------------------------------------
* Clock, 1 MHz through 50 ohm with 1 ns edges
* ----------------------------------------------------------------------------
Vclock    clk_s 0 PULSE(0 {vdd} 6u 1n 1n 499n 1u)
Rclock    clk_s CLK 50

* plain spinning, CHOP held low by the chip's logic
Vchop     chop_s 0 0
Rchop     chop_s CHOP 100

* ----------------------------------------------------------------------------
* Channel
* ----------------------------------------------------------------------------
Xdut      VDD 0 CLK CHOP IBP IBO VREFP VREFN VCMI VCMO H1 H2 H3 H4 DOUT DCLK hall_channel
* decimator inputs
Cdout     DOUT 0 20f
Cdclk     DCLK 0 20f
