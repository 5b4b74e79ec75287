phase_timing: clock phases, strobe and bitstream timing
* ============================================================================
* phase_timing.sp  phase gaps, early phases, strobe and DOUT
* ============================================================================

.include ../circuits/phase_logic.spice
.include ../circuits/comparator.spice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vsupply     supply  0  PWL(0 0 5u {vdd})
Rsupply     supply  vdd  1
Vsupply_cmp supply_cmp  0  PWL(0 0 5u {vdd})
Rsupply_cmp supply_cmp  vdd_cmp  1
Vground     vss  0  0

* ----------------------------------------------------------------------------
* Clock, 1 MHz, scaled with the supply ramp
* ----------------------------------------------------------------------------
Vclock_unit  clock_unit  0  PULSE(0 1 0.5u 1n 1n 499n 1u)
Bclock       clock_source  0  V = v(clock_unit)*v(supply)
Rclock       clock_source  clk  50

* ----------------------------------------------------------------------------
* Comparator inputs
* ----------------------------------------------------------------------------
* The sign changes mid-phase, so DOUT toggles at every strobe.
Vcommon  common  0  PWL(0 0 5u 0.6)
Vsign    sign    0  PULSE(-1 1 0.75u 1n 1n 499n 1u)
Binp     inp_source  0  V = v(common) + 0.5m*v(sign)
Binn     inn_source  0  V = v(common) - 0.5m*v(sign)
Rinp     inp_source  inp  10k
Rinn     inn_source  inn  10k
Cinp     inp  0  0.5p
Cinn     inn  0  0.5p

* ----------------------------------------------------------------------------
* Devices and loads
* ----------------------------------------------------------------------------
Xlogic  vdd vss clk vss q qb phia phib phiae phibe drva drvb drvc drvd strobe selap selan selbp selbn dout dclk  phase_logic
Xcomp   vdd_cmp vss inp inn strobe q qb  comparator

Cq      q      0  20f
Cqb     qb     0  20f
Cphia   phia   0  0.42p
Cphib   phib   0  0.42p
Cphiae  phiae  0  0.42p
Cphibe  phibe  0  0.42p
Cselap  selap  0  0.42p
Cselan  selan  0  0.42p
Cselbp  selbp  0  0.42p
Cselbn  selbn  0  0.42p
Cdrva   drva   0  0.12p
Cdrvb   drvb   0  0.12p
Cdrvc   drvc   0  0.12p
Cdrvd   drvd   0  0.12p
Cstrobe strobe 0  70f
Cdout   dout   0  70f
Cdclk   dclk   0  70f

* either select line of a set
Bsel_a  sel_a  0  V = max(v(selap), v(selan))
Bsel_b  sel_b  0  V = max(v(selbp), v(selbn))

* The latch regenerates faster than a 0.1 ns step. Gear integration with a
* tight truncation tolerance keeps the step below its time constant, or a
* 1 mV decision can come out wrong in simulation.
.options method=gear trtol=1
.tran 0.1n 7.65u 0 0.2n uic
.save v(q) v(phia) v(phib) v(phiae) v(phibe) v(sel_a) v(sel_b) v(drva) v(drvb) v(strobe) v(dout) v(dclk) i(Vsupply)

* ----------------------------------------------------------------------------
* Measures in the second clock period
* ----------------------------------------------------------------------------
* PHIB ends near 6.5 us, PHIA near 7.0 us, PHIB again near 7.5 us

* non-overlap
.meas tran gap_ba      trig v(phib)  val={vdd/2} fall=1 td=6.4u  targ v(phia) val={vdd/2} rise=1 td=6.4u
.meas tran gap_ab      trig v(phia)  val={vdd/2} fall=1 td=6.4u  targ v(phib) val={vdd/2} rise=1 td=6.4u
.meas tran gap_sel_b   trig v(sel_b) val={vdd/2} fall=1 td=6.9u  targ v(phib) val={vdd/2} rise=1 td=6.9u
.meas tran gap_sel_a   trig v(sel_a) val={vdd/2} fall=1 td=7.4u  targ v(phia) val={vdd/2} rise=1 td=7.4u
.meas tran gap_ns      param='1e9*min(min(gap_ba, gap_ab), min(gap_sel_a, gap_sel_b))'

* early phases
.meas tran early_a     trig v(phiae) val={vdd/2} fall=1 td=6.9u  targ v(phia) val={vdd/2} fall=1 td=6.9u
.meas tran early_b     trig v(phibe) val={vdd/2} fall=1 td=7.4u  targ v(phib) val={vdd/2} fall=1 td=7.4u
.meas tran early_ns    param='1e9*min(early_a, early_b)'
.meas tran lag_a       trig v(phia)  val={vdd/2} rise=1 td=6.4u  targ v(phiae) val={vdd/2} rise=1 td=6.4u
.meas tran lag_b       trig v(phib)  val={vdd/2} rise=1 td=6.9u  targ v(phibe) val={vdd/2} rise=1 td=6.9u
.meas tran early_rise_lag_ns param='1e9*min(lag_a, lag_b)'

* spin drive overlap, both on through each gap
.meas tran overlap_b   trig v(drvb)  val={vdd/2} rise=1 td=6.9u  targ v(drva) val={vdd/2} fall=1 td=6.9u
.meas tran overlap_a   trig v(drva)  val={vdd/2} rise=1 td=7.4u  targ v(drvb) val={vdd/2} fall=1 td=7.4u
.meas tran drive_overlap_ns param='1e9*min(overlap_a, overlap_b)'

* strobe
.meas tran delay_a     trig v(phia)   val={vdd/2} fall=1 td=6.9u  targ v(strobe) val={vdd/2} rise=1 td=6.9u
.meas tran delay_b     trig v(phib)   val={vdd/2} fall=1 td=7.4u  targ v(strobe) val={vdd/2} rise=1 td=7.4u
.meas tran strobe_delay_ns param='1e9*min(delay_a, delay_b)'
.meas tran width_a     trig v(strobe) val={vdd/2} rise=1 td=6.9u  targ v(strobe) val={vdd/2} fall=1 td=6.9u
.meas tran width_b     trig v(strobe) val={vdd/2} rise=1 td=7.4u  targ v(strobe) val={vdd/2} fall=1 td=7.4u
.meas tran strobe_width_ns param='1e9*min(width_a, width_b)'

* bitstream: DOUT leaves its old bit only after DCLK falls at the phase end,
* and holds the new one before DCLK rises again
.meas tran hold_a      trig v(dclk) val={vdd/2} fall=1 td=6.9u  targ v(dout) val={0.1*vdd} rise=1 td=6.9u
.meas tran hold_b      trig v(dclk) val={vdd/2} fall=1 td=7.4u  targ v(dout) val={0.9*vdd} fall=1 td=7.4u
.meas tran dout_hold_ns param='1e9*min(hold_a, hold_b)'
.meas tran valid_a     trig v(dclk) val={vdd/2} rise=1 td=6.9u  targ v(dout) val={0.9*vdd} rise=1 td=6.9u
.meas tran valid_b     trig v(dclk) val={vdd/2} rise=1 td=7.4u  targ v(dout) val={0.1*vdd} fall=1 td=7.4u
.meas tran dout_valid_ns param='1e9*max(valid_a, valid_b)'

* decision ahead of the next phase, so the select lines never glitch
.meas tran decision_a  trig v(q)    val={vdd/2} rise=1 td=6.9u  targ v(phib) val={vdd/2} rise=1 td=6.9u
.meas tran decision_b  trig v(q)    val={vdd/2} fall=1 td=7.4u  targ v(phia) val={vdd/2} rise=1 td=7.4u
.meas tran decision_margin_ns param='1e9*min(decision_a, decision_b)'

* edges, 10 to 90 percent
.meas tran phia_rise   trig v(phia)   val={0.1*vdd} rise=1 td=6.4u  targ v(phia)   val={0.9*vdd} rise=1 td=6.4u
.meas tran phia_fall   trig v(phia)   val={0.9*vdd} fall=1 td=6.9u  targ v(phia)   val={0.1*vdd} fall=1 td=6.9u
.meas tran sel_rise    trig v(sel_b)  val={0.1*vdd} rise=1 td=6.4u  targ v(sel_b)  val={0.9*vdd} rise=1 td=6.4u
.meas tran sel_fall    trig v(sel_b)  val={0.9*vdd} fall=1 td=6.9u  targ v(sel_b)  val={0.1*vdd} fall=1 td=6.9u
.meas tran drva_rise   trig v(drva)   val={0.1*vdd} rise=1 td=7.4u  targ v(drva)   val={0.9*vdd} rise=1 td=7.4u
.meas tran drva_fall   trig v(drva)   val={0.9*vdd} fall=1 td=6.9u  targ v(drva)   val={0.1*vdd} fall=1 td=6.9u
.meas tran strobe_rise trig v(strobe) val={0.1*vdd} rise=1 td=6.9u  targ v(strobe) val={0.9*vdd} rise=1 td=6.9u
.meas tran strobe_fall trig v(strobe) val={0.9*vdd} fall=1 td=6.9u  targ v(strobe) val={0.1*vdd} fall=1 td=6.9u
.meas tran dclk_rise   trig v(dclk)   val={0.1*vdd} rise=1 td=6.9u  targ v(dclk)   val={0.9*vdd} rise=1 td=6.9u
.meas tran dout_rise   trig v(dout)   val={0.1*vdd} rise=1 td=6.9u  targ v(dout)   val={0.9*vdd} rise=1 td=6.9u
.meas tran edge_ns     param='1e9*max(max(max(phia_rise, phia_fall), max(sel_rise, sel_fall)), max(max(drva_rise, drva_fall), max(max(strobe_rise, strobe_fall), max(dclk_rise, dout_rise))))'

* supply current of the phase logic over one clock period
.meas tran supply_current avg i(Vsupply) from=6.5u to=7.5u
.meas tran supply_ua   param='-1e6*supply_current'

.end
