=====================================
azure-spin design review
=====================================

The channel plan was reviewed before design work by reviewers who had only
the specification and the plan. Each finding below held for the plan. The
table gives its failing case, its severity, the fix and the test or run that
covers it here, with the present result. Results come from run 3 of .ci/run
unless a row names another run, and run 5 (README, section 6) repeated
every figure of run 3.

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
     - offset_fold, three seeds at each corner, extracted; the model's
       sweep of the set A/B gain mismatch
     - worst 0.141 mT at ss_cold; the model stays within 0.25 mT up to 1 %
       of mismatch (datasheet, section 7)
   * - 2
     - A standard-Vt PMOS input pair at 0.30 V input common mode needs about
       1.75 V of supply at ss, -40 C.
     - serious
     - pfet_01v8_lvt input pairs in both OTAs and the comparator.
     - OTA operating point printed by ota1_loop and ota1_noise; span at
       ss_cold
     - span at ss_cold -0.230 %; OTA1 tail node 0.98 V at tt and 1.13 V at
       ss_cold in ota1_loop
   * - 3
     - A PMOS series switch in the plate path is below threshold at ss,
       -40 C, so the plate drive needs 1.47 to 1.72 V.
     - serious
     - The switched lvt cascodes are the drive-high switches; the plate path
       needs 1.22 V.
     - span prints the plate current in each orientation and the mirror's
       Vsd at every corner
     - ss_cold: 1.010 mA in both orientations, mirror Vsd 0.250 V; every
       vertex in the crossing runs drives 1.010 to 1.164 mA
   * - 4
     - Switches at 0.98 V and 0.80 V have no device strongly on at ss,
       -40 C, leaving 4 % of a DAC step unsettled.
     - serious
     - Levels moved to VREFP/VREFN 0.421/0.399 V, VCMI 0.30 V, VCMO 0.60 V;
       every sampling, transfer and DAC switch is an nfet_01v8.
     - span at ss_cold; crossing runs of each block
     - span at ss_cold -0.230 %; span between -0.188 and -0.309 % at the
       sixteen vertices (crossing runs)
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
     - model overload sweep with the OTA limits from block runs; a
       transistor reading at 150 mT, 5 mV offset, ss_cold (make overload)
     - transistors: y2 0.141 V steady, 0.362 V at the end of start-up,
       against 0.49 V of OTA2 swing; the model understates y2 by about a
       quarter (design notes, section 1.5)
   * - 7
     - Broken at FBP/FBN, the summing nodes and the CMFB control node have
       no DC path, so an AC operating point is singular or railed.
     - moderate
     - The loop benches take their operating point from 20 us of switched
       operation, then hold one transfer state and inject tone bursts at the
       break.
     - ota1_loop and ota2_loop, which print their operating point; every
       channel run prints both output common-mode errors at 20 us
     - OTA1 71.0 to 77.3 degrees (extracted), OTA2 80.5 to 86.0 degrees
   * - 8
     - About 40 readings at up to 7 minutes each overran a 45 minute CI.
     - moderate
     - 39 readings planned at 3 minutes each.
     - the CI run records its wall time and the CPU time of one reading
     - missed: see row 12 (pending rows ci_time and reading_time)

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
     - the strobe now ends halfway through the gap (row 18); gap 5.7 ns
       and strobe 2.3 ns at ss, 1.98 V, -40 C (crossing runs); DOUT holds
       at least 2.41 ns after the DCLK fall at ff, -40 C, 1.98 V
       (phase_timing, design notes, section 1.3)
   * - 11
     - A bias that charges the OTA sink gates slowly leaves both OTAs railed
       for the first 12 us, the integrators gather the plate signal with no
       feedback, and the loop is still clipped at 20 us.
     - serious
     - The VBN replica runs at half the OTA currents, and the CMFB sensing
       capacitors are larger.
     - output common-mode errors at 20 us in every channel reading
     - within 8.4 mV at 20 us at every corner (span, CI run 3)

4. Findings of the review of the first landing
==============================================

The fourth table holds the findings of a review of the first landed channel,
which read its netlists and ran it again.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 18 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Present result
   * - 12
     - A reading cost 11.2 CPU-minutes at tt at 482 accepted points a
       microsecond, 90 % of them within 40 ns after a clock edge, and .ci/run
       took 75.5 minutes.
     - serious
     - The decision is held as charge and the comparator strobed for half
       the gap, so the channel runs at Gear's default tolerances; two-stage
       phase drivers; the extracted first integrator with its fingers
       joined; loop benches that force their points with sines.
     - every channel bench prints the accepted points, Newton iterations and
       CPU time of each reading; the README gives those of CI run 5 and its
       wall time
     - 273 accepted points a microsecond and 5.1e5 Newton iterations for the
       +100 mT reading at tt, 1,171 CPU-seconds with every core busy; CI run
       5 took 93.6 minutes (pending rows reading_time and ci_time)
   * - 13
     - At ss, 125 C, 1.62 V, 33 of 100 DAC selects disagreed with the
       captured bit, because one integration step flipped the set-reset
       latch; no reading checked its bitstream against the decisions.
     - serious
     - The set-reset latch is replaced by a store node; the strobe ends
       halfway through the gap, because a latched StrongARM also flipped in
       a long step. Every reading checks each phase's select lines against
       its captured bit, and each decision against the sign of y2 beyond
       40 mV.
     - tests of the reading code (agreeing record, one disagreement in
       either set, a select that changes inside a phase, a decision against
       y2, missing select or y2 columns); every channel reading; the span
       at the eight vertices with passives both ways (make crossings)
     - no disagreement and no decision against y2 in any reading of CI run 3
       or of the crossing runs (design notes, section 4)
   * - 14
     - The tt ripple shift (1.356 mT) entered after the sampling, and the
       other corners were not tested at their worst ripple phase.
     - serious
     - Off copies of the plate switches give both sense terminals the same
       coupling to VDD, which a supply step kicked by 1.17 mV just before
       the sample; the ripple bench centres its edges on set A's sampling
       instant, which it measures in its clean run.
     - ripple row at every corner; the phase sweep and the shifts at 0 and
       -100 mT (design notes, section 1.1)
     - 0.060, 0.016 and 0.010 mT at tt, ss_cold and ff_hot
   * - 15
     - Only the phase logic and comparator had run at crossings.
     - moderate
     - make crossings runs the span at the eight vertices with passives both
       ways and the block benches at slow and cold with high supply and at
       fast and hot with low supply.
     - the crossing tables (design notes, section 4)
     - every one of the 16 readings valid; span errors -0.188 to -0.309 %,
       the largest at ss, 1.62 V, 125 C with the passives high (crossing run
       at 5d2d04e, design notes, section 4)
   * - 16
     - The common-mode loops of both OTAs were shown only by the output
       common-mode error at 20 us.
     - moderate
     - A common-mode current step into both outputs at the hold, with its
       overshoot and settling printed.
     - ota1_loop, ota2_loop and the ota1_loop of the drawn first integrator
       alone, with tests of the step-response code
     - overshoot 0.5 to 1.0 % (OTA1) and 3.6 to 5.6 % (OTA2), settling
       161 to 285 ns
   * - 17
     - ota1_noise redrew the integrator with 10 um transfer switches, so its
       figure belonged to another circuit.
     - moderate
     - ota1_noise holds integrator1's own netlist in its transfer state, with
       DC-only elements for the operating point.
     - ota1_noise; the planted sink-area fault, now in the schematic and the
       layout alike
     - 4.75 uV rms at tt on the extracted first integrator; the sink-area
       fault is caught

5. Findings met in this landing
===============================

The last table holds faults met while mending the findings above.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 18 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Present result
   * - 18
     - With the decision stored, a StrongARM left latched for the whole gap
       flipped in one long step and the store followed: 28 of 511 decisions
       against y2 at ss, 125 C, 1.62 V.
     - serious
     - The strobe ends when a delay cell of about half the gap rises.
     - the check of each decision against y2 in every reading;
       phase_timing and comparator_decision at the crossings
     - as row 13
   * - 19
     - Magic's extraction of the first integrator, 232 fingers, doubled the
       CPU time of each reading.
     - moderate
     - The fingers of each transistor are joined into one device, as the
       schematic writes it; signoff checks the joined netlist against the
       schematic and Magic's capacitance.
     - tests of the joining code; the pex and lvs checks of both
       configurations
     - both configurations simulate the joined netlist (CI run 3)
   * - 20
     - The first copies of the cascodes, with their sources at VDD, leaked
       0.2 mA each into the plate at ff, 125 C and moved the span by up to
       5.6 %.
     - serious
     - The copies take their sources from PMIR, as the real cascodes do.
     - the span at the hot vertices (make crossings)
     - span errors -0.188 to -0.226 % at the four fast hot vertices and
       -0.269 to -0.309 % at the slow ones (same crossing run)
   * - 21
     - The channel settings read within 0.027 mT of a tight reference, not
       0.02.
     - minor
     - none yet; the attempts are in the design notes, section 2
     - span at the three corners against reltol = 1e-4, trtol = 3 and a
       5 ns step, outside CI
     - missed by up to 0.007 mT; kept in the pending list

6. Findings of the review of the second landing
===============================================

The channel with the whole specification built was reviewed by reading its
netlists, benches, layout script and extraction, and by runs outside the
project. The table gives its findings.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 18 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Present result
   * - M1
     - offset_fold measured the plate drive's orientation-current mismatch
       drawn about 4.5 times too wide: the cascodes were 20 copies by the
       instance multiplier, which the kit draws as one 20 um unit (4.1 mV of
       threshold sigma against 0.92 mV for the 400 um device).
     - serious
     - Every matched device is one device of nf fingers with its whole
       width, so the kit draws it at its area. offset_fold prints each
       orientation's current, their difference and the zero shift that it
       predicts. The fold budget takes the drive's output resistance, which
       a mirror of L = 1 um raises to 24 to 41 kohm. The model takes the
       four orientation currents from a block run.
     - offset_fold at every corner with three seeds; offset_sigma; tests of
       the fold prediction; the model's block run model_drive
     - Closed. Run 8 of .ci/run (commit 79fe273): offset_fold's nine samples
       had orientation-current differences of -0.015 to 0.093 %, each
       measured zero shift within 0.0042 mT of the one its difference
       predicts, and worst shifts of 0.017, 0.022 and 0.006 mT at tt,
       ss_cold and ff_hot against 0.25 (0.098, 0.141 and 0.081 in run 5);
       offset_sigma read 0.276 mV sigma over six seeds (0.533 in run 5).
       No transient shows a second state of the drive: every orientation
       current printed in run 8 lies between 1.009 and 1.087 mA (design
       notes, section 1.1). The fold prediction's tests pass in make unit.
   * - M2
     - The first integrator's two sides couple differently to the clocks,
       the supply and the feedback nets (sumn 2.74 fF to PHIAE against
       0.28 fF on sump, and others).
     - moderate
     - The first integrator is redrawn with its two sides and its two sets
       alike: twin tracks side by side between shields, and mirror-image
       switch, cascode, sink and CMFB rows.
     - the extraction's coupling pairs printed side by side
       (layout/coupling_pairs.py, with tests); the chopped zero-field
       reading at tt in CI
     - Closed for the first integrator: every P/N and A/B pair of its
       extraction lies within 0.32 fF to VSS and 0.01 fF to the clocks,
       except foldn, 4.3 fF more to VDD than foldp at the input pair's end
       strips. The chopped zero-field reading at tt with 5 mV and no
       mismatch read 23.6 uT with the first drawing and 0.93 uT with the
       schematic integrator (signoff sim of the chopped bench, before the
       comparator's store was changed), and 0.28 uT with the redrawn one
       (make chopped, doc/chopped.rst). The area grew from 104,055 to
       110,802 um2. The drawn spin switch's four terminals carry 122.30 to
       122.35 fF, each within 0.05 fF of its turned twin to every net, and
       the drawn comparator's outp and outn 19.09 and 19.15 fF (datasheet,
       section 5). Open for the second integrator, which is not drawn, and
       for the channel benches, which run the spin switch, plate bias and
       comparator as schematics (pending list); y1's alternation by phase
       was not measured again.
   * - M3
     - model_agreement at +100 mT held because the model's offset and span
       errors cancelled.
     - moderate
     - The model is compared with the transistors on span and zero-field
       offset at each corner. The span differed by 0.054 to 0.063 %,
       because the front-end block run changed its bench decision within a
       transfer and lowered the mean reference difference by 16 uV. Its
       decision now changes only in the gap.
     - the datasheet's comparison table (section 6) from runs outside CI;
       the block run fails on a decision change within a transfer
     - Met in run 8 of .ci/run: the model's span error differs from the
       transistors' by 0.014, 0.011 and 0.018 % at tt, ss_cold and ff_hot,
       and its offset, the half sum of the +100 and -100 mT readings, by
       0.004, 0.001 and 0.003 mT (datasheet, section 6). Both are within
       0.05, so no parameter was sought.
   * - M4
     - Spinning removes the plate's offset but not the channel's own, about
       4.7 mT sigma over seeds and -0.2 to -0.8 mT without mismatch.
     - serious
     - A chopped mode: CHOP reverses the plate current between two
       conversions through four orientations, and the channel logic takes
       half their difference.
     - chopped (a chopped zero-field reading at tt in CI), chop_drive,
       chop_bench and chop_reset in CI; make chopped over seeds and corners
     - Built and run. In run 8 of .ci/run the chopped zero-field reading at tt
       with 5 mV of plate offset read 0.28 uT, and chop_drive, chop_bench
       and chop_reset passed. make chopped (commit 8cf791b): the plain
       offset of 1.81 mT mean, 2.44 mT sigma at tt falls to a chopped
       residual of 11.80 uT mean plus three sigma at 1 mV (10.86 at ss_cold,
       5.88 at ff_hot), so the 10 uT goal is missed at tt and ss_cold
       (pending list).
   * - M5
     - A reading cost 828 CPU-seconds from a fresh clone and CI took
       93.6 minutes, so a reading more in CI risked the landing.
     - moderate
     - The chopped reading runs first in CI. Its deck keeps the channel's
       own truncation tolerance (xtrtol) and buffers the bridge's output,
       which alone had cost ten times the time points.
     - the CPU time of a reading and of a chopped reading and the CI time in
       the README
     - Within the project's 100 minutes, open against the
       specification's 45. Run 11 of .ci/run (commit 0fbdc8b) took 54.1
       minutes, with the reading at +100 mT at tt at 514 CPU-seconds and
       the chopped reading at 979, 1.9 readings; its rows run in a
       configuration of their own beside the channel's, so the chopped
       reading starts at once. Run 8 (commit 79fe273) took 156 minutes on
       a machine where a reading cost 1,016 to 1,496 CPU-seconds (README,
       section 6). Pending rows reading_time and ci_time.

7. Findings of the review of the chopped-mode plan
==================================================

The chopped mode was reviewed before it was built. The table gives its
findings.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 18 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Present result
   * - C1
     - A dead chop also reads a small residual, so a residual row alone
       passes on a broken CHOP path.
     - serious
     - The chopped reading and chop_drive check that each set's bottom
       plates follow their sense terminals and that the offset each set
       samples reverses between the CHOP states; the planted fault holds
       slot B at orientation B.
     - chop_drive_follow and chop_drive_reversal at every corner; the
       chopped reading's checks; the fault chop_slot_stuck
     - Met in run 8 of .ci/run: each set's bottom plates followed their sense
       terminals within 0.0006 mV, and the sampled offset reversed between
       the CHOP states within 0.0007 mV, at every corner. The fault
       chop_slot_stuck was caught by chop_drive_reversal: with it the sampled
       offset missed that of the orientation by 10.09 to 10.73 mV at the
       three corners (signoff run of the chopped mode's configuration alone, on
       the files of commit 0f160c1, SIGNOFF PASS).
   * - C2
     - A goal of 5 uT cannot hold the fold of the four orientation currents
       that chopping keeps.
     - serious
     - A residual budget whose terms scale with the plate offset; the goal
       is 10 uT, mean plus three sigma, at 1 mV of plate offset, with 5 mV
       reported beside it.
     - make chopped over six seeds at tt and three at ss_cold and ff_hot
     - Goal missed at tt and ss_cold, met at ff_hot: the residual at 1 mV,
       mean plus three sigma, is 11.80 uT at tt (6 seeds), 10.86 uT at
       ss_cold and 5.88 uT at ff_hot (3 seeds each), against 10 uT (make
       chopped, doc/chopped.rst). It does not scale with the plate offset:
       without mismatch it reads 6.60 uT at 1 mV and 0.28 uT at 5 mV, so a
       term of a few uT from the two conversions themselves sets it. The
       row chopped_goal of the pending list holds it.
   * - C3
     - The sense common mode moves by the plate offset between the CHOP
       states, which the Cs1 p/n match turns into a residual.
     - moderate
     - A term of the residual budget; the seeds include the Cs1 match.
     - make chopped at 5 mV
     - At 5 mV the chopped residual's sigma is 7.41, 6.58 and 4.14 uT at
       tt, ss_cold and ff_hot (make chopped), inside the plan's 9 to 15 uT.
   * - C4
     - One CHOP taken at a phase boundary would turn both drive slots off
       before either turned on.
     - moderate
     - Each slot takes CHOP only while it is off, through a latch held as
       charge.
     - chop_drive prints the plate current and PMIR through a CHOP change
       beside those of an ordinary handover
     - In chop_drive at tt the plate current's least value through a CHOP
       change was 0.835 mA, against 0.842 mA at an ordinary handover, and
       PMIR stayed below its ordinary peak (design notes, section 1.3).
