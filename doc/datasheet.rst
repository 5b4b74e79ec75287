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

Spinning cancels the plate's offset but not the channel's own, which enters
after the spin. In the chopped mode the logic input CHOP reverses the plate
current between two conversions, so the Hall voltage changes sign at the
sampling capacitors while the channel's own offset does not, and the
channel logic takes half the difference of the two conversions (section 9).

.. code-block:: text

    IBP -> plate_bias -> spin_switch <-> H1..H4 (plate) -> integrator1 -> integrator2 -> comparator -> DOUT
    IBO -> ota_bias -> OTA1, OTA2       VREFP, VREFN -> DAC1, DAC2       VCMI, VCMO -> integrators
    CLK, CHOP -> phase_logic: phiA, phiB, early phases, spin drive of four orientations, strobe, DAC selects, DOUT and DCLK
    DOUT, DCLK -> hall_logic: sinc3 decimator and chop sequencer -> 23-bit reading, chopped reading, CHOP

2. Ports
========

The channel top, ``hall_channel``, and the channel logic, ``hall_logic``, have
the ports below.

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
   * - CHOP
     - input
     - logic
     - orientations C and D while high, A and B while low; changes early in
       a phase, as when launched from the rise of DCLK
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
     - hall_logic inputs
     - logic
     - DCLK, DOUT and an active-low asynchronous reset
   * - data[22:0], valid
     - hall_logic outputs
     - logic
     - signed sinc3 output, full scale +-2,097,152, and its strobe, one in
       128 bits
   * - chop
     - hall_logic output
     - logic
     - CHOP of the channel, launched on the rise of DCLK
   * - chopped[23:0], removed[23:0], chopped_valid
     - hall_logic outputs
     - logic
     - D_low - D_high and D_low + D_high of the latest conversions with CHOP
       low and high, each twice the reading in decimator counts (full scale
       +-4,194,304), and their strobe after every conversion once both exist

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

The table gives every row of the specification and the project's own rows,
with the figure at each corner where the row asks for it. Every figure
comes from run 8 of .ci/run on a clean clone of commit 79fe273 (README,
section 6), with the first integrator extracted and the other blocks as
schematics with estimated wire loads. Every row is met.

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
     - -0.204
     -
     -
     - extracted, run 8
   * - span, span error (%)
     - -2 to 2
     - -0.204
     - -0.191
     - -0.222
     - extracted, run 8
   * - offset_fold, zero shift, worst of 3 seeds (mT)
     - at most 0.25
     - 0.017
     - 0.022
     - 0.006
     - extracted, run 8
   * - ripple, shift of the +100 mT reading (mT)
     - at most 0.3
     - 0.006
     - 0.020
     - 0.010
     - extracted, run 8
   * - ota1_phase_margin, in the channel (deg)
     - at least 60
     - 75.6
     - 77.4
     - 71.1
     - extracted, run 8
   * - ota1_phase_margin, first integrator alone (deg)
     - at least 60
     - 75.7
     - 77.5
     - 71.2
     - extracted, run 8
   * - ota1_noise, 100 Hz to 7.81 kHz (uV rms)
     - at most 6, tt
     - 4.75
     -
     -
     - extracted, .noise, an estimate, run 8
   * - power (mW)
     - at most 6.5, tt
     - 3.85
     - 3.35
     - 4.45
     - extracted, run 8
   * - ota2_phase_margin (deg)
     - at least 60
     - 82.7
     - 86.0
     - 80.5
     - extracted, run 8
   * - model_agreement (mT)
     - at most 0.5
     - 0.018
     - 0.010
     - 0.021
     - model against extracted, run 8
   * - decimator_bench, failures
     - 0
     - 0
     -
     -
     - logic, Icarus, run 8
   * - decimator_reset, unknown bits
     - 0
     - 0
     -
     -
     - logic, Icarus, run 8
   * - decimator setup, hold slack (ns)
     - at least 0
     - 2.915, 0.210
     -
     -
     - routed, run 8
   * - decimator_route, violations
     - 0
     - 0
     -
     -
     - routed, run 8
   * - offset_sigma, sigma of 6 seeds (mV), stretch
     - at most 1
     - 0.276
     -
     -
     - extracted, run 8
   * - resolution (mT rms), stretch
     - at most 0.1
     - 0.054
     - 0.046
     - 0.067
     - model, run 8
   * - ota1_gain, own row (dB)
     - at least 60
     - 75.0
     - 76.2
     - 71.6
     - model block run, extracted, run 8
   * - model_chopped_span, own row (%)
     - -0.05 to 0.05
     - -0.0009
     - -0.0015
     - -0.0017
     - model, run 8
   * - chop_bench, own row, failures
     - 0
     - 0
     -
     -
     - logic with the model, Icarus, run 8
   * - chop_reset, own row, unknown bits
     - 0
     - 0
     -
     -
     - logic, Icarus, run 8
   * - chop_drive_follow, own row (mV)
     - at most 1
     - 0.00004
     - 0.0005
     - 0.0001
     - extracted, run 8
   * - chop_drive_reversal, own row (mV)
     - at most 1
     - 0.000003
     - 0.00001
     - 0.0006
     - extracted, run 8
   * - chopped_residual, own row (uT)
     - at most 16, tt
     - 0.28
     -
     -
     - extracted, logic in Icarus, run 8

The channel benches also give the figures below (run 8).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - plate current, both orientations (mA)
     - 1.024
     - 1.009
     - 1.073
   * - mirror Vsd (V)
     - 0.293
     - 0.233
     - 0.342
   * - reading at +100 mT (mT)
     - 99.795
     - 99.812
     - 99.773
   * - reading at -100 mT (mT)
     - -99.798
     - -99.806
     - -99.782
   * - OTA1, OTA2 output common-mode error at 20 us (mV)
     - 0.2, -5.5
     - 2.7, -4.4
     - -4.2, -8.1
   * - OTA1, OTA2 loop crossing (MHz)
     - 14.5, 7.1
     - 17.7, 9.2
     - 12.9, 6.1
   * - OTA1, OTA2 common-mode step overshoot (%)
     - 0.6, 3.6
     - 1.1, 5.6
     - 0.7, 3.9
   * - OTA1, OTA2 common-mode settling to 1 % (ns)
     - 203, 236
     - 163, 220
     - 233, 285

With 5 mV of plate offset at +150 mT, one transistor reading at ss_cold
gave 149.583 mT, with y1 and y2 peaking at 0.072 and 0.141 V differential
from 40 us on, and y2 at 0.362 V while the loop leaves its start-up at
20 us, against an OTA2 swing of 0.49 V at that corner (make overload,
outside CI, commit dd87272).


5. Layout
=========

Four of the channel's blocks are drawn, each by a short klayout.db script
in ``layout/`` over one module of kit primitives (``layout/kit.py``). Each
has a configuration of its own that checks DRC in the kit's KLayout deck
and Magic's full rules, LVS in Magic and netgen, and one row on the
extracted block alone at the three locked corners. The channel benches use
the first integrator's extraction; the other three blocks run there as
schematics with estimated wire loads (section 5.5). The table gives each
block's area and result in run 11 of .ci/run (commit 0fbdc8b), the
comparator's in a run of its configuration alone at commit 6683e3b.

=================  ==========  =========  ===============================  ===========
Block              Area (um2)  DRC, LVS   Row                              Result
=================  ==========  =========  ===============================  ===========
First integrator   110,802     clean      OTA1 phase margin, at least 60   met
Spin switch        9,130       clean      orientation current spread       met
Plate bias         6,123       clean      drive output resistance          met
Comparator         3,924       clean      decision at 1 mV in 5 ns         met
=================  ==========  =========  ===============================  ===========

5.1 First integrator
--------------------

The first integrator is drawn by ``layout/integrator1.py`` with klayout.db.
Cs1 of both sets and Cf1 lie in one interleaved common-centroid array of MIM
units, ringed by dummies, and OTA1's input pair is interdigitated and
common-centroid with dummies. The block is DRC clean in the kit's KLayout
deck and in Magic's full rules, and LVS clean in Magic and netgen
(run 8 of .ci/run). It covers 110,802 um2, about 234 um by 473 um. Its
two sides and its two sets are drawn alike: twin tracks side by side
between shields, and mirror-image switch, cascode, sink and CMFB rows.

.. image:: plots/integrator1_layout.png

5.2 Spin switch
---------------

The four switched cascodes are one lvt diffusion of 40 two-finger units,
with an island of two dummy fingers wholly on VDD at each end, and the four
drive-low switches one diffusion of 16 units with two shorted dummy fingers
at each end. The unit orders give every terminal
the same centroid and put every two terminals side by side equally often.
Each of H1 to H4 has one met2 track of the same length in each band between
two supply tracks, and the four gate drivers are identical copies. The
block covers 9,130 um2 (130 um by 70 um). Its row holds the largest
difference between the four orientations' plate currents, over their mean,
with the extracted switch driven by the schematic plate bias and loaded by
the bench plate, each orientation held static, over three mismatch seeds.
The table gives the run 11 figures.

=========  ==========================  =======
Corner     Spread, seeds 1 to 3 (%)    Limit
=========  ==========================  =======
tt         0.125, 0.016, 0.078         0.5 %
ss_cold    0.190, 0.023, 0.117         0.5 %
ff_hot     0.102, 0.011, 0.070         0.5 %
=========  ==========================  =======

From the extraction, H1 to H4 carry 122.30 to 122.35 fF in all, and each
terminal's capacitance to every other net lies within 0.05 fF of its
turned twin's (``layout/coupling_rings.py``). DRVB and gated carry about
1 fF more to VSS than their twins, since terminal 4 holds both ends of each
array.

.. image:: plots/spin_switch_layout.png

5.3 Plate bias
--------------

The mirror's reference, output and tap fingers (20 um by 1 um, lvt) are
interdigitated in one row with a common centroid, with two dummy fingers
and one reference-cascode finger at each end, and the four decoupling MIM
units stand beside the cascode bias. The block covers 6,123 um2 (189 um by
32 um). Its row holds the output resistance at the driven terminal, with
the extracted plate bias loaded by the schematic spin switch and the bench
plate, in each orientation. The table gives the run 11 figures; the four
orientations read alike, since the schematic switch carries no mismatch.

=========  ====================  ==================  ==================  =========
Corner     Output resistance     Plate current (mA)  Mirror Vsd (V)      Limit
           (kohm)
=========  ====================  ==================  ==================  =========
tt         37.0                  1.024               0.293               18 kohm
ss_cold    26.2                  1.009               0.233               18 kohm
ff_hot     39.8                  1.073               0.342               18 kohm
=========  ====================  ==================  ==================  =========

.. image:: plots/plate_bias_layout.png

5.4 Comparator
--------------

The input pair and both latch pairs are cross quads of two fingers each,
which LVS merges into the schematic's single devices, and the two halves are
mirror images with supply shields between twin tracks. The latch nodes run
on 0.3 um met4 straps. outp and outn couple 19.09 and 19.15 fF in all, dp
and dn 9.45 and 9.46 fF (``layout/coupling_pairs.py --block comparator``).
The block covers 3,924 um2 (55 um by 71 um). Its row holds the time from
the strobe to a full decision at 1 mV of either sign, with the select
drivers and DOUT inverter that Q and QB drive as load. It decides in 3.30,
4.58 and 2.42 ns at tt, ss_cold and ff_hot against 5 ns, with no wrong
decision (``signoff run signoff/comparator.toml`` at commit 6683e3b); the
schematic decides in 1.49 ns at tt. A positive decision takes about 0.3 ns
longer than a negative one at tt, so some imbalance between outp and outn
remains that the coupling totals do not show. The drawing is not used in
the channel, whose strobe lasts about 3.2 ns at ss_cold.

.. image:: plots/comparator_layout.png

5.5 Blocks not yet drawn or not in the channel
----------------------------------------------

The second integrator, the OTA bias and the phase logic are not drawn. The
channel benches do not yet use the extractions of the spin switch, the
plate bias and the comparator, so their figures in section 4 come from the
schematics of those blocks with estimated wire loads.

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
code, so both pass through the same decimator and reading. It carries CHOP:
in orientations C and D the Hall voltage and the plate offset reverse with
the current, while OTA1's input offset, the switch charge and the
comparator offset do not. Its four orientation currents come from the
block run model_drive, so its fold follows the transistors' orientation
currents. The table gives the parameters at the three corners, from the
model bench of run 8 of .ci/run. OTA2 never slews in its range, and the
comparator's hysteresis is at the level of the simulator's own error.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - OTA1 DC gain
     - 5644
     - 6458
     - 3799
   * - OTA2 DC gain
     - 5408
     - 6476
     - 3768
   * - OTA1 settling time constant (ns)
     - 7.17
     - 7.49
     - 6.50
   * - OTA2 settling time constant (ns)
     - 18.26
     - 19.21
     - 19.30
   * - OTA1 slew rate (V/us)
     - 26.4
     - 25.2
     - 27.1
   * - OTA1, OTA2 output limit, differential (V)
     - 0.424, 0.419
     - 0.508, 0.488
     - 0.303, 0.295
   * - comparator offset (uV)
     - -48.2
     - -5.5
     - -100.4
   * - comparator hysteresis (uV)
     - -1.8
     - 0.6
     - -4.9
   * - OTA1 white noise at the plate side of Cs1 (nV/sqrt(Hz))
     - 19.1
     - 14.9
     - 25.2
   * - OTA1 1/f corner (kHz)
     - 12.4
     - 16.4
     - 8.8
   * - OTA1 noise, 100 Hz to 7.81 kHz (uV rms)
     - 4.75
     - 4.18
     - 5.41
   * - front-end offset at the plate (uV)
     - -0.09
     - -0.01
     - -0.24
   * - plate current, settled (mA)
     - 1.0241
     - 1.0087
     - 1.0729
   * - orientation currents A, B, C and D (mA)
     - 1.0241 each
     - 1.0087 each
     - 1.0728 each
   * - reference difference, mean over a transfer (mV)
     - 21.982
     - 21.980
     - 21.985

The table compares the model with the transistors on the span, the offset
and the reading at +100 mT, all from run 8 of .ci/run, without mismatch: the
transistor readings of the span bench and of the model bench, and the quiet
model (no noise). The offset is the half sum of the readings at +100 and
-100 mT.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - span error, transistors (%)
     - -0.204
     - -0.191
     - -0.222
   * - span error, model (%)
     - -0.190
     - -0.180
     - -0.204
   * - offset at +-100 mT, transistors (mT)
     - -0.0017
     - +0.0027
     - -0.0043
   * - offset at +-100 mT, model (mT)
     - +0.0019
     - +0.0016
     - -0.0017
   * - zero-field reading, model (mT)
     - +0.0030
     - 0.0000
     - -0.0091
   * - reading at +100 mT, transistors (mT)
     - 99.795
     - 99.812
     - 99.773
   * - reading at +100 mT, model (mT)
     - 99.812
     - 99.822
     - 99.794
   * - model_agreement (mT)
     - 0.018
     - 0.010
     - 0.021

The spans differ by 0.011 to 0.018 % and the offsets by 0.001 to 0.004 mT,
below the 0.05 % and 0.05 mT beyond which the parameter that carries a
difference is sought, so the agreement at +100 mT is not met by errors
that cancel. Without mismatch the
transistors' zero-field conversions with CHOP low (bits 128 to 511) read
0.0154, -0.0030 and 0.0050 mT at 1 mV of plate offset and 0.0006, -0.0002
and 0.0020 mT at 5 mV (make chopped, doc/chopped.rst), within 0.015 mT of
the model's zero-field reading.

7. Model sweeps
===============

The plots of this datasheet are drawn by ``scripts/plots.py`` (``make
plots``) from the sweeps, the ota1_loop record and the drawn GDS. They were
drawn at commit bd6cdc4 from sweeps with the same tt parameters as below and
the same drawing.

The sweeps ran the model outside CI (``make sweeps``), with the tt
parameters of the model bench of run 8 of .ci/run, whose model read
99.812 mT against 99.795 mT from the transistors. Each reading is taken as a
transistor reading is: the sinc3 output after 512 bits, scaled by the
reference difference and plate current of the front end's block run.

**Transfer.** The quiet model (no noise) reads 0.003 mT at zero field and
a span error of -0.189 % at +-100 mT. Over +-150 mT the worst error is
-0.291 mT, at +150 mT, and the integral nonlinearity against the best
straight line is 0.0045 mT (0.002 % of full scale). At +-200 mT the reading
clips at +-195.0 mT.

.. image:: plots/transfer.png

**Overload.** The table gives the peaks of y1 and y2 (differential, at the
end of each phase) with 5 mV of plate offset, against the output limits of
OTA1 and OTA2 from their block runs (0.424 and 0.419 V). After a field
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
     - -149.724
     - 0.068
     - 0.121
   * - +150
     - 149.711
     - 0.063
     - 0.097
   * - -200
     - -194.994
     - 0.336
     - 0.419, at the limit
   * - +200
     - 194.994
     - 0.332
     - 0.419, at the limit

**Offset fold.** The table gives the change of the zero-field reading as the
plate offset goes from 0 to 5 mV, for a gain mismatch between set A and set
B, against the 0.25 mT limit (quiet model).

.. list-table::
   :header-rows: 1

   * - Set A/B mismatch (%)
     - Zero shift (mT)
   * - 0
     - -0.004
   * - 0.05
     - -0.028
   * - 0.1
     - -0.063
   * - 0.2
     - -0.124
   * - 0.5
     - -0.316
   * - 1
     - -0.071

The fold is about d/2 times 14 mV up to 0.5 %, half the plan's estimate of
d/2 times 27 mV, and it follows the loop's idle pattern near zero input, so
it is not monotonic in the mismatch (design notes, section 1.5). At 0.5 %
it exceeds the 0.25 mT limit in the model. The transistors' zero shifts in
offset_fold follow their orientation currents within 0.0042 mT (design
notes, section 1.1), so this term of the model has not been seen in them.

**Resolution.** The rms spread of readings over 32 seeds lies between
0.054 and 0.056 mT from -150 to +150 mT, against 0.1 mT.

.. image:: plots/resolution.png

**Spectrum.** A bitstream of 65,536 bits at +100 mT holds -64.7 dBFS
of noise up to 7.81 kHz, and its noise rises at 40 dB a decade
above the band, as a second-order loop gives.

.. image:: plots/spectrum.png

**OTA1 loop gain.** The five tones of ota1_loop at tt in the same run, with
the crossing and the margin.

.. image:: plots/ota1_loop.png


8. Channel logic
================

``rtl/hall_logic.sv`` holds the decimator and the chop sequencer.
``rtl/sinc3_decimator.sv`` integrates DOUT three times at the bit rate and
differentiates three times at the output rate; every register runs on the
falling edge of DCLK. ``rtl/chop_sequencer.sv`` counts the decimator's
outputs, takes each conversion, sets CHOP and forms the chopped reading
(section 9). Its CHOP register alone runs on the rising edge of DCLK, and
copies a falling-edge register with no logic between, because the path has
only the 4 to 6 ns while DCLK is low.

The decimator is checked against a direct sinc3 weighted sum on the model's
bitstreams, full-scale streams of both signs and a reset in the middle of a
stream. hall_logic is checked in closed loop with the model, whose CHOP
input it drives, against a reference in Python that shares nothing with the
RTL: every CHOP edge, output and chopped reading, at zero field with 5 mV of
plate offset, at +100, -100, +150 and +175 mT, with a reset in mid-run and
with the bit count moved one bit either way. Each chopped output must also
read the field, and the removed offset the channel's, within 0.5 mT. Reset
tests count every unknown output bit of both. The stock OpenROAD flow of
the kit routes hall_logic for sky130hd with a 500 ns clock that is low for
4 ns, and times it at the slow and fast Liberty corners with a 5 % derate.
DOUT's input delay is 2.4 to 20 ns after the DCLK fall, and CHOP must settle
within 10 ns of the DCLK rise.

The table gives the logic's figures from run 8 of .ci/run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - decimator_bench failures, over fields of +100, -100, 0 and +150 mT, full-scale streams of both signs and a late reset
     - 0
   * - decimator_reset, unknown output bits of 19,440 checked
     - 0
   * - chop_bench failures, over eight cases (zero field with 5 mV of plate offset, +100, -100, +175 mT, +150 mT with offset, a mid-run reset, the bit count one bit early and late)
     - 0
   * - chop_bench chopped reading at +100 and -100 mT, zero field with 5 mV (mT)
     - 99.967, -99.992, -0.014
   * - chop_reset, unknown output bits of 356,606 checked
     - 0
   * - worst setup slack, slow and fast Liberty with 5 % derate (ns)
     - 2.915
   * - worst hold slack (ns)
     - 0.210
   * - detailed-route violations
     - 0
   * - cells, and their area (um2)
     - 2,284, 19,047
   * - die area (um2) and utilisation
     - 42,479, 46.5 %

The worst setup path is the 4 ns path from a falling-edge register into the
CHOP register at the slow corner. With the planted comb fault (the third
comb's delay loaded every bit) the decimator bench counts failures, and
with the planted window slip (a conversion two outputs after a change
instead of three) the chop bench counts failures; both are caught in CI.

9. Chopped mode
===============

Every terminal of the plate has a switched cascode and a drive-low switch,
so the spin switch drives four orientations, while set A always samples
H2 - H4 and set B H3 - H1. The table gives what each set samples, with VH
the Hall voltage and Voff the plate offset of orientation A.

.. list-table::
   :header-rows: 1

   * - CHOP
     - Set A
     - Set B
   * - 0
     - A (H1 to H3): +VH + Voff
     - B (H2 to H4): +VH - Voff
   * - 1
     - C (H3 to H1): -VH - Voff
     - D (H4 to H2): -VH + Voff

With D0 and D1 the readings of a conversion with CHOP low and one with CHOP
high, Vos the channel's own offset and F the fold of the plate offset,
D0 = VH + F + Vos and D1 = -VH - F + Vos. The chopped reading (D0 - D1) / 2
is VH + F, and at zero field (D0 + D1) / 2 is the offset that chopping
removed. The fold stays. With four cascodes its plate term is
Voff ((IA - IB) + (IC - ID)) / (4 I), which scales with the plate offset.

Each drive slot takes CHOP only while it is off (slot A while phiB is high,
slot B while phiA is high), so a change of CHOP is an ordinary
make-before-break handover. The decimator runs freely from reset. The
first conversion is its fourth output (bits 128 to 511 from the reset
release), one output later than the sinc3 needs, because the loop is still
leaving its start-up. CHOP toggles at the next rise of DCLK, the start of
the phase of bit 512, and the next conversion is the third output after it,
whose 384-bit window starts at the change. After a conversion beyond 0.8 of
full scale (160 mT) it is the seventh, because y2 overshoots after the
reversal. Each conversion pairs with the latest one of the other state, so
the first chopped reading follows bit 896, 448 us after the reset release,
and one more follows every conversion, every 192 us (5.2 kHz).

**Residual offset.** The chopped mode's rows ran in run 8 of .ci/run: at
tt with 5 mV of plate offset and no mismatch, the conversions with CHOP low
and high read 0.0006 and 0.0000 mT, a chopped residual of 0.28 uT against
the project's limit of 16 uT; each set's bottom plates followed their sense
terminals within 0.0006 mV and the offset each set sampled reversed with
CHOP within 0.0007 mV at every corner (chop_drive). The chopped reading cost
1,207 CPU-seconds, about one ordinary reading.

The tables below are those of ``make chopped``, outside CI, with mismatch
over fixed seeds. Chopping takes the plain offset, 1.81 mT mean and
2.44 mT sigma at tt, to a residual of 11.80 uT mean in magnitude plus three
sigma at 1 mV of plate offset, 10.86 uT at ss_cold and 5.88 uT at ff_hot.
The goal of 10 uT is met at ff_hot only, and stays in the pending list.
The sigma at 5 mV, 7.41, 6.58 and
4.14 uT, lies below the plan's residual budget of 9 to 15 uT, almost all of
it the fold through the four orientation currents. At 1 mV the sigma, 3.31,
3.36 and 1.54 uT, is near the budget's 2.3 to 3.3 uT, but the runs without
mismatch (6.60, -1.51 and 1.15 uT at 1 mV against 0.28, -0.47 and 0.18 uT
at 5 mV) show a term that does not scale with the plate offset. The runs
are noiseless, so each conversion also carries the quantisation error of a
384-bit window at a near-zero input; a likely cause, not tested, is that
the plate offset's tone at half the sample rate scrambles that error more
at 5 mV than at 1 mV. The
chopped span equals the plain span within 0.0003 % at tt (transistors)
and within 0.0017 % at every corner in the model (run 8).

.. include:: chopped.rst

