=====================================
azure-spin design notes
=====================================

Each note records a design failure met while building the channel, its cause
and its fix. Figures name the run that showed them.

1. Blocks
=========

1.1 Plate bias
--------------

**Standard-Vt mirror cannot run at ss, -40 C.** A DC sweep of pfet_01v8
(W/L = 10/0.5) at ss, -40 C and 1.62 V gave 2 uA at 1.12 V of Vsg, so a 1 mA
mirror with a cascode above it would need more than the supply. The mirror,
its reference and the switched cascodes are pfet_01v8_lvt.

**Cascode bias too low.** With a 1/4 um diode for VBC, VBC sat at 0.08 V at
tt, the cascodes went into triode and the mirror took 0.81 V (operating point
of plate_bias, spin_switch and the plate model at the three corners). The
diode was widened to 8/1 um, which leaves 0.25 V across the mirror at ss,
-40 C and keeps 0.977 mA with 0.42 V across mirror and cascode (DC sweep of
V(H1) at ss, -40 C, 1.62 V).

1.2 OTA and its bias
--------------------

**Output common mode off by up to 0.35 V.** The SC CMFB forces the output
common-mode error to equal the offset of the control node from VBN, so any
mismatch of sink, tail and load currents appears as common-mode error. VBN
now comes from a cascoded replica of one OTA side, which gives +-4 mV at the
three corners (OTA block runs).

**DC gain of 58 to 64 dB at ff_hot with the outputs at 0.5 V.** The NMOS
cascode and sink were near triode. Wider sinks, a VBNC diode whose overdrive
tracks the sink's saturation voltage, 90/2 um cascodes and an input length of
1.25 um gave 67.1 dB there.

**Input noise of 5.6 uV rms.** The 1/f current of 6 um sinks dominated. The
sinks are 8 um long and the loads and tail 4 um; ota1_noise gives 4.57 uV
rms at tt.

**Phase margin of 52 to 60 degrees.** Long sinks near saturation put about
4 pF on the folding node. 4 pF of output load per side (MIM) moved the loop
crossing well below the folding pole.

**Outputs at the supply until 12 us after power-up.** VBN drives about
190 pF of sink gates, and the replica that set it ran at a tenth of the OTA
currents, 20 uA, so VBN rose by about 50 mV/us (channel run from 0 to 14 us
at tt). Until the outputs came down the integrators kept collecting the plate
signal with no working feedback, and the loop then spent up to 20 us with y2
clipped near 1 V. The replica now runs at half the OTA currents (0.1 mA):
VBN settles by 7.5 us and the loop is in its normal range from 15 us.

**Slow common-mode settling.** Against about 5 pF of control gates, 0.5 pF
sensing capacitors moved the control node by only a sixth of the output
error. The sensing capacitors are now 2 pF and the switched ones 1 pF, with
the output load capacitors cut from 4 to 2 pF, so the differential load and
the phase margin are unchanged.

**Open switches in the noise run.** At 125 C the channel noise of an open
sampling switch, integrated on the summing node in a static .noise run, read
18.9 uV, which a 500 ns phase never sees. ota1_noise leaves the open switches
out and ties the summing nodes to VCMI through noiseless, DC-only inductors.

**Noise measured on another network.** ota1_noise first redrew the
integrator around ota_fc with 10 um transfer switches, where integrator1 has
4 um bottom-plate and 2 um top-plate switches, so its figure belonged to
another circuit. The bench now holds integrator1's own netlist in the
transfer state of set A. Noiseless DC-only inductors tie the summing nodes to
VCMI and the CMFB control node takes its charge balance through 100 Mohm,
because a static transfer state leaves those nodes to junction leakage
(a plain operating point put the summing nodes at 28 mV and the outputs at
1.64 V). The open switches stay in. ota1_noise then read 4.61 uV rms at tt on
the schematic against 4.57 before, and 4.75 uV rms with the extracted first
integrator (signoff sim, ota1_noise at tt).

1.3 Comparator and phase logic
------------------------------

**Inverted decision.** The first comparator netlist had Q on the wrong side
of the input pair. It was found by tracing the polarity before the first run.

**Early phase rose before the main phase at ff_hot.** A two-inverter lag on
a lightly loaded node had a sharper edge than the loaded main phase. The lag
is a small delay cell (about 0.25 ns).

**Non-overlap gap of 1.8 ns at ff_hot.** The delays track process weakly and
cold with a high supply is the fastest case. Longer delay cells give at least
3.95 ns at ff, -40 C, 1.98 V (phase_timing).

**Decision that depended on the held state.** Both latch outputs pass through
about 0.8 V together while regenerating, where one output inverter loaded the
latch by the state of the set-reset latch. Three buffer stages with the first
skewed high, and a narrower tail, removed the dependence.

**Decisions flipped in the next transfer.** The strobe stayed high for 40 ns,
into the next phase, while the transfer moved y2 through zero. The latched
StrongARM then flipped and the DAC of that phase used the wrong decision (14
of 109 phases in a 60 us channel run at tt). The strobe is now high only in
the gap between the phases, NOR(PHIA, PHIB), so the comparator is reset
before any transfer starts.

**DOUT sampled while it changed.** DCLK was the strobe, and a late decision
left DOUT at 0.9 V at its falling edge, which the reading code rejected. DCLK
is now OR(PHIA, PHIB): it falls at the end of each phase, when DOUT holds the
decision of the previous phase end, and DOUT changes at least 0.74 ns later
(phase_timing at ff_hot). DCLK later moved to the early phases (see the note
on fewer separate edges below).

**Decision lost by the set-reset latch in long steps.** In a 40 us channel
run at ss, 125 C and 1.62 V with Gear, trtol = 3 and a 20 ns maximum step,
15 of 40 phases had a DAC select that disagreed with the captured bit. In
each, one accepted step of about 0.7 ns, 11.6 ns after a falling clock edge
and with the comparator in reset, took Q from 1.62 to 0.71 V and QB from 0 to
0.85 V, and the latch resolved to the other state 8 ns before the end of the
phase. Only the slow node of a delay cell was moving then. The same run at
the default truncation tolerance gave 10 of 20, and itl4 = 50 gave the same
time points, so the steps had passed the truncation test. A whole reading
there was invalid. The latch is replaced by a store node of about 30 fF,
set by a PMOS from the set side and cleared by an NMOS from the clear side,
both idle while the comparator is in reset. A node held by charge has one
solution for any step. Q and QB are driven from it through two inverters, so
their loads never reach it. At ff_hot the stored high level sags by about
3 mV in a phase.

**Latched comparator flipped in a quiet gap.** With the store in place and
the strobe high for the whole gap, a reading at ss, 125 C, 1.62 V at the
default truncation tolerance and a 100 ns maximum step had 28 of 511
decisions against the sign of y2, by 9 to 179 mV, while every DAC select
agreed with its bit. The StrongARM had decided correctly within 2 ns of the
strobe. About 6 ns later, still strobed and with only a delay cell moving,
one accepted step of 0.7 ns took outp from 1.62 to 0.13 V and outn from 0 to
1.18 V, and the store followed (60 us channel run with the comparator's
nodes saved). Ending the strobe at the rise of the next early phase still
left 12 of 103 such decisions. The strobe is now a pulse from the fall of a
main phase until a delay cell of about half the gap rises: 3.2 ns at
ss_cold, 2.6 ns at tt and ff_hot and 1.6 ns at ff, -40 C, 1.98 V
(phase_timing), against 1.85 ns for a decision at 1 mV at ss_cold
(comparator_decision). The comparator is back in reset 2 to 8 ns before the
next transfer. 60 us runs at tt, at ss, 125 C, 1.62 V and at ff_hot then
had no decision against y2 in 103 each. Every reading now also checks each
decision against the sign of y2 beyond 40 mV.

**Phase logic with fewer separate edges.** About 60 phase-logic nodes
switched one after another at each clock edge. The drivers are now a NAND
and one inverter. The early phase rises with the main phase from the same
node, so the lag cells are gone, and Q and QB drive the select gates
directly. The early-phase driver has the smaller output stage, because its
lighter load otherwise let it rise 10 to 17 ps ahead of the main phase. DCLK
is OR(PHIAE, PHIBE), so it falls with the early phase, and DOUT holds its
bit for at least 2.41 ns after that fall (phase_timing at ff, -40 C, 1.98 V;
3.12 ns at ff_hot), against 0.94 ns before at tt. The block has 112
transistors instead of 154.

1.4 First integrator layout
---------------------------

**Latch-up markers in Magic's full rules.** The first complete drawing had
body ties only at the ends of rows up to 180 um long, and Magic's full rules
gave 78 LU.3 and 48 LU.2 markers (diffusion more than 15 um from a tie). The
kit's KLayout deck does not check this. Tie rings now run along both long
sides of the input pair, the tail and load row and the sinks. The sinks are
drawn as 38 fingers of 18 um instead of 19 of 36 um, in two rows, so a ring
reaches every point, and the switch and cascode rows have tie columns
between their islands.

**MIM spacing at the array corners.** Magic gave 28 capm.11 markers because
the VSS rail on metal3 lay 1.04 um from the top plates of the corner dummy
units. Those dummies reached the rail only through the dummy ring, so Magic
took the rail for unrelated metal3, which must stay 1.34 um away. The corner
dummies now have a metal3 flap on both outer sides.

**Estimated wire loads far below the drawn ones.** The extraction gives 99
to 104 fF on the top plates, 168 fF on the bottom plates and 236 and 269 fF
on the two summing nodes, against 30, 40 and 60 fF estimated. The two sets
differ by 0.3 fF on about 99 fF at their top plates.

2. Simulation
=============

**Wrong decisions from trapezoidal integration.** With trapezoidal steps of
0.1 to 1 ns across the regeneration of the latch, a comparator alone at DC
inputs of 0.62 V and 0.58 V gave Q low, and a 40 us channel run gave 15
decisions against the sign of y2, some at several hundred mV. Gear
integration gives none after start-up. With Gear at the default truncation
tolerance a 1 ns step across a select-driver edge still upset the set-reset
latch in 3 of 108 phases. Every channel deck runs Gear with trtol = 3, which
showed no such event in 40 us at tt, at the cost of about twice the time
points of the trapezoidal runs.

**Reset never asserted in Icarus.** A reset declared with an initial value
of 0 produces no falling edge, so the asynchronous reset never fired and the
outputs stayed unknown. The decimator harness starts reset at 1 and pulses
it low.

**Icarus 13 traps.** $isunknown of a concatenation is true with every bit
known, $fscanf with %d accepts x, and $finish prints a line that the reading
code would reject. The harness tests each signal alone, reads each line with
$fgets and accepts only 0 or 1, and ends with $finish(0).

3. Open failures
================

**Ripple shift of 1.356 mT at tt.** In the first CI run the +100 mT reading at
tt fell from 99.781 to 98.425 mT under the 50 mV square on the supply, while
the mean plate current (1.0385 mA) and the reference difference (21.983 mV)
did not move. The same bench gave 0.013 mT at ss_cold and 0.004 mT at
ff_hot. The cause is not found yet. This is the first recorded attempt at the
row.
