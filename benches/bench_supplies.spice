* ============================================================================
* bench_supplies.spice  supply, references, bias currents and plate
* ============================================================================
* The including deck sets field (mT). offset (V at 1 mA) and ripple (V)
* start at zero. Every source ramps with the supply, which rises in 5 us.

.param offset = 0
.param ripple = 0

* ----------------------------------------------------------------------------
* Supply, through 1 ohm
* ----------------------------------------------------------------------------
Vsupply   supply 0     PWL(0 0 5u {vdd})
* ripple_start is the start of the first rising ripple edge; the period is
* four phases, so both edges land at the same point of set A's phases
.param ripple_start = 8.497u
Vripple   rippled supply PULSE({-ripple / 2} {ripple / 2} {ripple_start} 2n 2n 1.998u 4u)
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
* Plate
* ----------------------------------------------------------------------------
Xplate    H1 H2 H3 H4 0 hall_plate field={field} offset={offset}
