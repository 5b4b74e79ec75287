comparator_loaded: drawn comparator decision time at 1 mV into its select gates
* ============================================================================
* comparator_loaded.sp  decision time and sign at +-1 mV, real loads
* ============================================================================

.include ../circuits/comparator.spice
.include ../circuits/phase_logic.spice

* ----------------------------------------------------------------------------
* Supply and references
* ----------------------------------------------------------------------------
Vsupply  supply  0  PWL(0 0 5u {vdd})
Rsupply  supply  vdd  1
Vground  vss     0  0

Vcommon  common  0  PWL(0 0 5u 0.6)

* Signs by strobe from 5.2 us: - - + + - -, so each sign is decided once
* against the held opposite and once against itself.
Vsign    sign    0  PULSE(-1 1 5.95u 1n 1n 999n 2u)

* ----------------------------------------------------------------------------
* Inputs through the second integrator's output impedance
* ----------------------------------------------------------------------------
Binp     inp_source  0  V = v(common) + 0.5m*v(sign)
Binn     inn_source  0  V = v(common) - 0.5m*v(sign)
Rinp     inp_source  inp  10k
Rinn     inn_source  inn  10k
Cinp     inp  0  0.5p
Cinn     inn  0  0.5p
Bout     out  0  V = v(q) - v(qb)

* ----------------------------------------------------------------------------
* Strobe, 2 MHz, 20 ns high
* ----------------------------------------------------------------------------
Vstrobe_unit  strobe_unit  0  PULSE(0 1 5.2u 1n 1n 20n 500n)
Bstrobe  strobe_source  0  V = v(strobe_unit)*v(supply)
Rstrobe  strobe_source  strobe  50

* ----------------------------------------------------------------------------
* Device and its next stage
* ----------------------------------------------------------------------------
Xdut  vdd vss inp inn strobe q qb  comparator

* Q and QB each drive two DAC select drivers and QB the DOUT inverter, as
* in the phase logic. The main phases are low while the strobe is high.
Vphase    phase  0  0
Xselbp    phase  q   selbp  selbp_b  vdd vss  phase_logic_driver
Xselap    phase  q   selap  selap_b  vdd vss  phase_logic_driver
Xselbn    phase  qb  selbn  selbn_b  vdd vss  phase_logic_driver
Xselan    phase  qb  selan  selan_b  vdd vss  phase_logic_driver
Xdout     qb     dout  vdd vss  phase_logic_inv  wn=1 wp=2.5
Cdout     dout   0  50f
Cwq       q      0  10f
Cwqb      qb     0  10f

* The latch regenerates faster than a 0.1 ns step. Gear integration with a
* tight truncation tolerance keeps the step below its time constant, or a
* 1 mV decision can come out wrong in simulation.
.options method=gear trtol=1
.tran 0.05n 7.8u 0 0.05n uic
.save v(strobe) v(q) v(qb) v(out)

* ----------------------------------------------------------------------------
* Measures from the second clock period
* ----------------------------------------------------------------------------
* flips at 6.2 us (+) and 7.2 us (-)
.meas tran positive_q   trig v(strobe) val={vdd/2} rise=1 td=6.1u  targ v(q)  val={vdd/2} rise=1 td=6.1u
.meas tran positive_qb  trig v(strobe) val={vdd/2} rise=1 td=6.1u  targ v(qb) val={vdd/2} fall=1 td=6.1u
.meas tran negative_q   trig v(strobe) val={vdd/2} rise=1 td=7.1u  targ v(q)  val={vdd/2} fall=1 td=7.1u
.meas tran negative_qb  trig v(strobe) val={vdd/2} rise=1 td=7.1u  targ v(qb) val={vdd/2} rise=1 td=7.1u
.meas tran decision_ns  param='1e9*max(max(positive_q, positive_qb), max(negative_q, negative_qb))'

* repeats at 6.7 us (+) and 7.7 us (-)
.meas tran flip_positive   find v(out) at=6.24u
.meas tran repeat_positive find v(out) at=6.74u
.meas tran flip_negative   find v(out) at=7.24u
.meas tran repeat_negative find v(out) at=7.74u
.meas tran wrong_decisions param='(flip_positive < 0 ? 1 : 0) + (repeat_positive < 0 ? 1 : 0) + (flip_negative > 0 ? 1 : 0) + (repeat_negative > 0 ? 1 : 0)'

.end
