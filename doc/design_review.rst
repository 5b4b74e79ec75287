=====================================
azure-spin design review
=====================================

The channel plan was reviewed before design work by reviewers who had only
the specification and the plan. Each finding below held for the plan. The
table gives its failing case, its severity, the fix and the test or run that
covers it here, with the present result. Results come from run 1 of .ci/run
(README, section 5).

1. Findings on the plan
=======================

The first table holds the findings of the first review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 18 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Present result
   * - 1
     - A set A/B mismatch of a separate DAC capacitor folds the bitstream's
       content at half the sample rate, up to the whole full scale, into the
       zero-field reading: 0.84 mT of zero shift for a 1 % mismatch.
     - serious
     - Cs1 is both the sampling and the DAC capacitor, 16 units a set, with
       references 22.0 mV apart, so the sets differ only by the match of two
       arrays.
     - offset_fold, three seeds at each corner, schematic (extracted layout
       pending); model sweep pending
     - met on the schematic: worst 0.144 mT at ss_cold
   * - 2
     - A standard-Vt PMOS input pair at 0.30 V input common mode needs about
       1.75 V of supply at ss, -40 C.
     - serious
     - pfet_01v8_lvt input pairs in both OTAs and the comparator.
     - OTA operating point printed by ota1_loop and ota1_noise; span at
       ss_cold
     - span at ss_cold -0.216 %; OTA1 tail node 0.98 V at tt in ota1_loop
   * - 3
     - A PMOS series switch in the plate path is below threshold at ss,
       -40 C, so the plate drive needs 1.47 to 1.72 V.
     - serious
     - The switched lvt cascodes are the drive-high switches; the plate path
       needs 1.22 V.
     - span prints the plate current in each orientation and the mirror's
       Vsd at every corner
     - ss_cold: 1.010 mA in both orientations, mirror Vsd 0.250 V
   * - 4
     - Switches at 0.98 V and 0.80 V have no device strongly on at ss,
       -40 C, leaving 4 % of a DAC step unsettled.
     - serious
     - Levels moved to VREFP/VREFN 0.421/0.399 V, VCMI 0.30 V, VCMO 0.60 V;
       every sampling, transfer and DAC switch is an nfet_01v8.
     - span at ss_cold; crossing runs of each block
     - span at ss_cold -0.216 %; crossing runs of the phase logic and
       comparator only (pending row crossings)
   * - 5
     - A stuck comparator gives +200 mT in both readings of a difference row,
       so zero_shift and ripple_shift pass on a dead loop.
     - serious
     - A reading is valid only with 512 bits, a ones density of 0.02 to
       0.98, a value inside 190 mT, both OTA output common modes within
       50 mV of VCMO and, with a field, within 30 mT of it; offset_fold also
       checks that set A's bottom plates follow the plate within 1 mV.
     - tests of the reading code (stuck, truncated, garbled and missing
       records, a far reading, a common-mode error, a bottom plate 1.5 mV
       off in either order)
     - all pass (unit tests in CI)
   * - 6
     - At 150 mT with 5 mV of offset, y2 reaches 8 units, which railed the
       second OTA at ss, -40 C in the first scaling; the model had no output
       limits.
     - moderate
     - Integrator2 rescaled to 22 mV a unit (C2s 0.5 pF, Cd2 1.0 pF,
       Cf2 0.5 pF).
     - model overload sweep and a transistor reading at 150 mT, 5 mV offset,
       ss_cold
     - not built (pending row model)
   * - 7
     - Broken at FBP/FBN, the summing nodes and the CMFB control node have
       no DC path, so an AC operating point is singular or railed.
     - moderate
     - The loop benches take their operating point from 20 us of switched
       operation, then hold one transfer state and inject tone bursts at the
       break.
     - ota1_loop and ota2_loop, which print their operating point; every
       channel run prints both output common-mode errors at 20 us
     - OTA1 71.1 to 78.3 degrees, OTA2 80.5 to 86.0 degrees
   * - 8
     - About 40 readings at up to 7 minutes each overran a 45 minute CI.
     - moderate
     - 39 readings planned at 3 minutes each.
     - the CI run records its wall time and the CPU time of one reading
     - missed: 71.5 minutes for the CI run and 11.2 minutes of one core a
       reading (pending rows ci_time and reading_time)

2. Findings of the second review
================================

The second table holds the case found later by reading the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 18 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Present result
   * - 9
     - A voltage injected alone at FBP/FBN measures T(1 + r) + r, not the
       loop gain T, where r is the ratio of the capacitances on either side
       of the break (1.5 for the first integrator, 0.6 for the second). A
       45 degree loop then reads about 102 degrees, so both 60 degree rows
       pass when they should fail.
     - serious
     - The loop benches inject a series voltage and then a current at the
       same break, and combine the two ratios by Middlebrook's formula,
       T = (Tv Ti - 1) / (Tv + Ti + 2).
     - test of the loop-gain code on a two-pole loop with a capacitive load
       on the driving side: analytic margin 45.13 degrees, combined 45.14,
       voltage alone 99.3; ota1_loop and ota2_loop print both margins
     - test passes; voltage injection alone reads the channel's margins 5
       to 20 degrees high

3. Findings met in simulation
=============================

The last table holds faults of the plan that showed only in channel runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 18 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Present result
   * - 10
     - A strobe that stays high into the next transfer lets the latched
       comparator flip while y2 moves, and the DAC of that phase takes the
       wrong reference.
     - serious
     - The strobe is high only in the gap between the phases. DCLK falls at
       the end of each phase, when DOUT holds the previous decision.
     - phase_timing at the three corners; every channel reading
     - gap and strobe width at least 6.3 ns, DOUT settled at least 5 ns
       before DCLK rises (phase_timing)
   * - 11
     - A bias that charges the OTA sink gates slowly leaves both OTAs railed
       for the first 12 us, the integrators gather the plate signal with no
       feedback, and the loop is still clipped at 20 us.
     - serious
     - The VBN replica runs at half the OTA currents, and the CMFB sensing
       capacitors are larger.
     - output common-mode errors at 20 us in every channel reading
     - within 8.4 mV at 20 us at every corner (span)
