=====================================
azure-spin Hall channel datasheet
=====================================

1. Description
==============

azure-spin is the magnetic-field channel of an automotive position-sensing
chip on SKY130. A spinning-current Hall plate is read directly by a
double-sampled, second-order, 1-bit switched-capacitor delta-sigma
modulator. The two sampling sets of the first integrator take the two
spinning orientations of the plate, so the Hall voltage enters the loop at
DC and the plate's offset alternates at half the 2 MS/s sample rate, where
the sinc3 decimator by 128 has a zero. The sampling capacitor of each set is
also its feedback DAC, so full scale is set by the reference difference
alone: 22.0 mV, or 200 mT at 1 mA of plate current.

The channel resolves +-150 mT with full scale at +-200 mT, runs from one
1.62 to 1.98 V supply shared with the chip's logic, and works from -40 to
125 C. One reading is the decimator's output after 512 bits (256 clock
cycles).

.. code-block:: text

    IBP -> plate_bias -> spin_switch <-> H1..H4 (plate) -> integrator1 -> integrator2 -> comparator -> DOUT
    IBO -> ota_bias -> OTA1, OTA2       VREFP, VREFN -> DAC1, DAC2       VCMI, VCMO -> integrators
    CLK -> phase_logic: phiA, phiB, early phases, spin drive, strobe, DAC selects, DOUT and DCLK
    DOUT, DCLK -> sinc3_decimator -> 23-bit reading

2. Ports
========

The channel top, ``hall_channel``, and the decimator have the ports below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V, 0 V
     - supply of every analog block
   * - CLK
     - input
     - 1 MHz, 50 %
     - clock
   * - IBP
     - input
     - 100 uA sunk
     - plate bias reference, mirrored 1:10
   * - IBO
     - input
     - 10 uA sunk
     - OTA bias reference
   * - VREFP, VREFN
     - input
     - 0.421 V, 0.399 V
     - DAC references
   * - VCMI, VCMO
     - input
     - 0.30 V, 0.60 V
     - integrator input and output common modes
   * - H1 to H4
     - inout
     - 0 to 1.2 V
     - plate terminals in ring order
   * - DOUT
     - output
     - logic
     - bitstream, one bit a phase
   * - DCLK
     - output
     - 2 MHz
     - high during each phase; falls at its end, when the decimator takes
       DOUT
   * - dclk, dout, rst_n
     - decimator inputs
     - logic
     - DCLK, DOUT and an active-low asynchronous reset
   * - data[22:0], valid
     - decimator outputs
     - logic
     - signed sinc3 output, full scale +-2,097,152, and its strobe, one in
       128 bits

3. Operating conditions
=======================

The figures of section 4 hold under the conditions below. The references,
common modes and bias currents come from the chip through 100 ohm and
1 Mohm respectively.

.. list-table::
   :header-rows: 1

   * - Condition
     - Minimum
     - Typical
     - Maximum
   * - supply (V)
     - 1.62
     - 1.80
     - 1.98
   * - temperature (C)
     - -40
     - 27
     - 125
   * - clock (MHz)
     -
     - 1.0
     -
   * - plate current (mA)
     -
     - 1.0
     -
   * - field (mT)
     - -200
     -
     - 200

The corners of the table in section 4 are tt (tt, 1.80 V, 27 C), ss_cold
(ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V,
125 C, resistors and capacitors low).

4. Performance
==============

The table gives every row of the specification, and the project's own row
on OTA1's gain, with its figure at each corner where the row asks for it.
Every figure comes from run 5 of .ci/run (README, section 5), with the
first integrator extracted and the other blocks as schematics with
estimated wire loads. Runs 3 and 4 and the runs of the same benches outside
CI gave the same figures. Every row is met.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - span_typical, span error (%)
     - -1 to 1, tt
     - -0.225
     -
     -
     - extracted, run 5
   * - span, span error (%)
     - -2 to 2
     - -0.225
     - -0.230
     - -0.188
     - extracted, run 5
   * - offset_fold, zero shift, worst of 3 seeds (mT)
     - at most 0.25
     - 0.098
     - 0.141
     - 0.081
     - extracted, run 5
   * - ripple, shift of the +100 mT reading (mT)
     - at most 0.3
     - 0.060
     - 0.016
     - 0.010
     - extracted, run 5
   * - ota1_phase_margin, in the channel (deg)
     - at least 60
     - 75.6
     - 77.3
     - 71.0
     - extracted, run 5
   * - ota1_phase_margin, first integrator alone (deg)
     - at least 60
     - 75.7
     - 77.4
     - 71.2
     - extracted, run 5
   * - ota1_noise, 100 Hz to 7.81 kHz (uV rms)
     - at most 6, tt
     - 4.75
     -
     -
     - extracted, .noise, an estimate, run 5
   * - power (mW)
     - at most 6.5, tt
     - 3.89
     - 3.37
     - 4.66
     - extracted, run 5
   * - ota2_phase_margin (deg)
     - at least 60
     - 82.7
     - 86.0
     - 80.5
     - extracted, run 5
   * - model_agreement (mT)
     - at most 0.5
     - 0.011
     - 0.055
     - 0.049
     - model against extracted, run 5
   * - ota1_gain, own row (dB)
     - at least 60
     - 75.0
     - 76.2
     - 71.6
     - model block run, extracted, run 5
   * - decimator_bench, failures
     - 0
     - 0
     -
     -
     - logic, Icarus, run 5
   * - decimator_reset, unknown bits
     - 0
     - 0
     -
     -
     - logic, Icarus, run 5
   * - decimator setup, hold slack (ns)
     - at least 0
     - 456.663, 0.218
     -
     -
     - routed, run 5
   * - decimator_route, violations
     - 0
     - 0
     -
     -
     - routed, run 5
   * - offset_sigma, sigma of 6 seeds (mV), stretch
     - at most 1
     - 0.533
     -
     -
     - extracted, run 5
   * - resolution (mT rms), stretch
     - at most 0.1
     - 0.054
     - 0.045
     - 0.061
     - model, run 5

The channel benches also give the figures below (run 5).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - plate current, both orientations (mA)
     - 1.038
     - 1.010
     - 1.164
   * - mirror Vsd (V)
     - 0.315
     - 0.250
     - 0.380
   * - reading at +100 mT (mT)
     - 99.516
     - 99.666
     - 99.074
   * - reading at -100 mT (mT)
     - -100.035
     - -99.873
     - -100.551
   * - OTA1, OTA2 output common-mode error at 20 us (mV)
     - 0.2, -5.5
     - 2.8, -4.2
     - -4.3, -8.4
   * - OTA1, OTA2 loop crossing (MHz)
     - 14.4, 7.1
     - 17.6, 9.2
     - 12.9, 6.1
   * - OTA1, OTA2 common-mode step overshoot (%)
     - 0.5, 3.6
     - 1.0, 5.6
     - 0.6, 3.8
   * - OTA1, OTA2 common-mode settling to 1 % (ns)
     - 202, 235
     - 161, 220
     - 231, 285

With 5 mV of plate offset at +150 mT, one transistor reading at ss_cold
gave 149.583 mT, with y1 and y2 peaking at 0.072 and 0.141 V differential
from 40 us on, and y2 at 0.362 V while the loop leaves its start-up at
20 us, against an OTA2 swing of 0.49 V at that corner (make overload,
outside CI, commit dd87272).


5. First integrator layout
==========================

The first integrator is drawn by ``layout/integrator1.py`` with klayout.db.
Cs1 of both sets and Cf1 lie in one interleaved common-centroid array of MIM
units, ringed by dummies, and OTA1's input pair is interdigitated and
common-centroid with dummies. The block is DRC clean in the kit's KLayout
deck and in Magic's full rules, and LVS clean in Magic and netgen
(run 5 of .ci/run). It covers 104,055 um2, about 226 um by 460 um.

.. image:: plots/integrator1_layout.png

6. Real-number model
====================

``model/hall_channel_model.sv`` runs the loop one phase a step in Icarus.
Per phase it samples the plate on the set of that phase, with the bridge
offset changing sign between the orientations and a set A/B gain
mismatch, adds kT/C of the sampling and the transfer, and transfers through
each integrator with the OTA's finite gain, settling time constant, slew
rate and output limits. OTA1's noise is white above a 1/f corner, both
from .noise; the comparator has an offset and a hysteresis. The front end's
own offset (plate drive, switches and the drawn first integrator) is taken
from a run of the front end at zero field. Every parameter comes from a
block run at the corner of the model bench.

The model writes the bitstream that a transistor record gives the reading
code, so both pass through the same decimator and reading. The table gives
the parameters at the three corners, from model bench runs outside CI
(signoff sim at ss_cold and ff_hot, and the bench with signoff's tt header
at tt), with the same block runs as CI. OTA2 never slews in its range, and
the comparator's hysteresis is at the level of the simulator's own error.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - OTA1 DC gain
     - 5645
     - 6469
     - 3796
   * - OTA2 DC gain
     - 5595
     - 6429
     - 3749
   * - OTA1 settling time constant (ns)
     - 7.18
     - 7.50
     - 6.51
   * - OTA2 settling time constant (ns)
     - 18.26
     - 18.48
     - 19.27
   * - OTA1 slew rate (V/us)
     - 26.3
     - 25.0
     - 26.9
   * - OTA1, OTA2 output limit, differential (V)
     - 0.424, 0.414
     - 0.508, 0.490
     - 0.302, 0.297
   * - comparator offset (uV)
     - -36.6
     - -14.3
     - -26.5
   * - comparator hysteresis (uV)
     - 0.6
     - -8.6
     - 6.1
   * - OTA1 white noise at the plate side of Cs1 (nV/sqrt(Hz))
     - 19.1
     - 14.8
     - 25.2
   * - OTA1 1/f corner (kHz)
     - 12.4
     - 16.4
     - 8.8
   * - OTA1 noise, 100 Hz to 7.81 kHz (uV rms)
     - 4.75
     - 4.18
     - 5.40
   * - front-end offset at the plate (uV)
     - -22.7
     - -10.1
     - -94.9
   * - plate current, settled (mA)
     - 1.0375
     - 1.0103
     - 1.1645
   * - reference difference at the end of a transfer (mV)
     - 22.000
     - 22.000
     - 22.000

Against the transistor reading at +100 mT in the same runs, the quiet model
read 99.527, 99.611 and 99.025 mT against 99.516, 99.666 and 99.074 mT, an
agreement of 0.011, 0.055 and 0.049 mT at tt, ss_cold and ff_hot.

7. Model sweeps
===============

The plots of this datasheet are drawn by ``scripts/plots.py`` (``make
plots``) from the sweeps, the ota1_loop record and the drawn GDS.

The sweeps ran the model outside CI (``make sweeps``), with the tt
parameters of a model bench run of the same block runs, whose model read
99.527 mT against 99.516 mT from the transistors. Each reading is taken as a
transistor reading is: the sinc3 output after 512 bits, scaled by the
reference difference and plate current of the front end's block run.

**Transfer.** The quiet model (no noise) reads -0.198 mT at zero field and
a span error of -0.279 % at +-100 mT. Over +-150 mT the worst error is
-0.621 mT and the integral nonlinearity against the best straight line is
0.008 mT (0.004 % of full scale). At +-200 mT the reading clips at
+-192.3 mT.

.. image:: plots/transfer.png

**Overload.** The table gives the peaks of y1 and y2 (differential, at the
end of each phase) with 5 mV of plate offset, against the output limits of
OTA1 and OTA2 from their block runs (0.424 and 0.414 V). After a field
step from -200 or +200 mT back to +100 mT the reading is within 0.1 mT of
its steady value after 3 and 4 output words; three words
is the least that a sinc3 can take.

.. list-table::
   :header-rows: 1

   * - Field (mT)
     - Reading (mT)
     - y1 peak (V)
     - y2 peak (V)
   * - -150
     - -149.779
     - 0.063
     - 0.104
   * - +150
     - 149.381
     - 0.070
     - 0.139
   * - -200
     - -192.286
     - 0.424, at the limit
     - 0.414, at the limit
   * - +200
     - 192.286
     - 0.424, at the limit
     - 0.414, at the limit

**Offset fold.** The table gives the change of the zero-field reading as the
plate offset goes from 0 to 5 mV, for a gain mismatch between set A and set
B, against the 0.25 mT limit (quiet model).

.. list-table::
   :header-rows: 1

   * - Set A/B mismatch (%)
     - Zero shift (mT)
   * - 0
     - -0.001
   * - 0.05
     - -0.011
   * - 0.1
     - -0.008
   * - 0.2
     - -0.001
   * - 0.5
     - 0.081
   * - 1
     - 0.167

The fold is about seven times smaller than the plan's estimate of d/2 times
27 mV, because y1 takes up most of the offset's tone at half the sample
rate (design notes, section 1.5). Below 0.2 % the shift is within the quiet
model's own scatter of about 0.01 mT.

**Resolution.** The rms spread of readings over 32 seeds lies between
0.053 and 0.054 mT from -150 to +150 mT, against 0.1 mT.

.. image:: plots/resolution.png

**Spectrum.** A bitstream of 65,536 bits at +100 mT holds -64.7 dBFS
of noise up to 7.81 kHz, and its noise rises at 40 dB a decade
above the band, as a second-order loop gives.

.. image:: plots/spectrum.png

**OTA1 loop gain.** The five tones of ota1_loop at tt in the same run, with
the crossing and the margin.

.. image:: plots/ota1_loop.png


8. Decimator
============

``rtl/sinc3_decimator.sv`` integrates DOUT three times at the bit rate and
differentiates three times at the output rate; every register runs on the
falling edge of DCLK. It is checked against a direct sinc3 weighted sum on
the model's bitstreams, full-scale streams of both signs and a reset in the
middle of a stream, and in a reset test that counts every unknown output
bit. The stock OpenROAD flow of the kit routes it for sky130hd with a 500 ns
clock, and times it at the slow and fast Liberty corners with a 5 % derate.
DOUT's input delay is 2.4 to 20 ns after the DCLK fall, so the hold slack
covers the boundary between the channel and the logic.

The table gives the decimator's figures from run 5 of .ci/run; run 4 and
runs of the same benches by signoff sim gave the same figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - decimator_bench failures (seven cases: the model at +100, -100, 0 and +150 mT, all ones, all zeros, a reset mid-stream)
     - 0
     - 0
   * - decimator_reset unknown bits (19,440 checked)
     - 0
     - 0
   * - worst setup slack, slow and fast corners, 5 % derate (ns)
     - 456.663
     - at least 0
   * - worst hold slack, slow and fast corners, 5 % derate (ns)
     - 0.218
     - at least 0
   * - detailed-route violations
     - 0
     - 0
   * - cells, standard-cell area
     - 1,377 instances, 12,153 um2
     -

The worst hold path is an integrator bit fed back to itself at the fast
corner, repaired to the flow's 0.2 ns margin. DOUT holds 2.54 ns of slack at
the fast corner against its 2.4 ns input delay, with a clock tree of 0.27 to
0.29 ns at fast and 0.72 to 0.76 ns at slow. With the planted comb fault
(the third comb's delay loaded every bit) the bench counts 69 failures.
