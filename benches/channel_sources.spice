* ============================================================================
* channel_sources.spice  bench sources, plate and channel for reading decks
* ============================================================================
* The including deck sets field (mT). offset (V at 1 mA) and ripple (V)
* start at zero.
* Every source ramps with the supply, which rises in 5 us. The clock starts
* at 6 us, so phiA spans 6.0 + k us to 6.5 + k us.

.param offset = 0
.param ripple = 0

* ----------------------------------------------------------------------------
* Supply, through 1 ohm
* ----------------------------------------------------------------------------
Vsupply   supply 0     PWL(0 0 5u {vdd})
* ripple edges land 2 ns before the sampling instants of set A, four phases apart
Vripple   rippled supply PULSE({-ripple / 2} {ripple / 2} 8.497u 2n 2n 1.998u 4u)
Rsupply   rippled VDD  1

* ----------------------------------------------------------------------------
* References and common modes, through 100 ohm
* ----------------------------------------------------------------------------
Vrefp     refp_s  0 PWL(0 0 5u 0.421)
Rrefp     refp_s  VREFP 100
Vrefn     refn_s  0 PWL(0 0 5u 0.399)
Rrefn     refn_s  VREFN 100
Vcmi      cmi_s   0 PWL(0 0 5u 0.30)
Rcmi      cmi_s   VCMI 100
Vcmo      cmo_s   0 PWL(0 0 5u 0.60)
Rcmo      cmo_s   VCMO 100

* ----------------------------------------------------------------------------
* Bias currents, sunk, with 1 Mohm in parallel
* ----------------------------------------------------------------------------
Ibp       IBP 0 PWL(0 0 5u 100u)
Rbp       IBP 0 1meg
Ibo       IBO 0 PWL(0 0 5u 10u)
Rbo       IBO 0 1meg

* ----------------------------------------------------------------------------
* Clock, 1 MHz through 50 ohm with 1 ns edges
* ----------------------------------------------------------------------------
Vclock    clk_s 0 PULSE(0 {vdd} 6u 1n 1n 499n 1u)
Rclock    clk_s CLK 50

* ----------------------------------------------------------------------------
* Plate and channel
* ----------------------------------------------------------------------------
Xplate    H1 H2 H3 H4 0 hall_plate field={field} offset={offset}
Xdut      VDD 0 CLK IBP IBO VREFP VREFN VCMI VCMO H1 H2 H3 H4 DOUT DCLK hall_channel
* decimator inputs
Cdout     DOUT 0 20f
Cdclk     DCLK 0 20f
