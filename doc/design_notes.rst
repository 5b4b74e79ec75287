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

**Supply steps kicked the sampled plate signal.** In each orientation one
sense terminal of the plate is the drain of the off switched cascode, tied
to VDD by its drain junction and gate overlap, and the other is the drain of
an off drive-low switch. A 50 mV step on VDD moved the sense differential by
1.17 mV 1 ns after the middle of the edge, decaying to 0.08 mV at 3 ns
(60 us channel run at tt). Rising and falling edges kick with opposite
signs, but the sampling instant moves with the supply, 0.39 ns later on a
rising edge and 0.46 ns earlier on a falling one, so the two kicks were
sampled at different points of their decay. With each edge centred on set
A's sampling instant, set A's sample moved by +320 uV on rising edges and
-112 uV on falling ones (same run at +100 mT). The shift was an offset:
+0.282, +0.278 and +0.260 mT at +100, 0 and -100 mT at tt, and +0.465 mT at
ss_cold, beyond the 0.3 mT limit (ripple bench with ripple_lead = 0). With
the edges 2 ns ahead of the sampling instant this kick and a smaller one at
the end of set B's transfer nearly cancelled, and the bench read 0.016 mT at
tt on the same circuit. The first landing's bench, with its edges at a fixed
time 13 ns ahead of the sampling instant at tt, read 1.356 mT there; that
timing was not rerun on this circuit.

Every plate terminal now carries an off copy of the device it lacks, a
cascode copy on H3 and H4 and a drive-low copy on H1 and H2, so a supply step
reaches both sense terminals alike. Set A's sample then moved by less than
8 uV on either edge (same run). The span at tt is -0.225 % at 3.89 mW
against -0.221 % and 3.89 mW before (span bench at tt).

**Cascode copies leaked at ff, 125 C.** The first copies had their sources
at VDD. At zero Vsg each leaked 0.2 mA into its terminal at ff, 125 C
(operating point of one copy), and sets A and B saw inputs about 140 mV apart
(60 us channel run at ff_hot); the crossing runs with them read spans of
+4.2 and +5.6 % at ff, 125 C. The copies now take their sources from PMIR,
like the real cascodes, and leak 28 nA.

**Ripple phase.** The table gives the shift of the +100 mT reading against
the ripple phase, from full readings at each corner before and after the
copies. ripple_lead is the lead of the middle of each edge on set A's
sampling instant, and 500.5 ns places it 0.5 ns ahead of set B's.

.. list-table::
   :header-rows: 1

   * - ripple_lead
     - tt before
     - tt after
     - ss_cold before
     - ss_cold after
     - ff_hot before
     - ff_hot after
   * - 0
     - +0.282
     - +0.060
     - +0.465
     - +0.016
     - +0.113
     - +0.010
   * - 1 ns
     - +0.184
     - +0.078
     - +0.176
     - +0.033
     - +0.043
     - +0.002
   * - 2 ns
     - +0.016
     - not run
     - +0.084
     - not run
     - +0.005
     - not run
   * - 250 ns
     - +0.054
     - +0.065
     - +0.031
     - +0.029
     - +0.031
     - +0.003
   * - 500.5 ns
     - -0.145
     - +0.065
     - -0.335
     - +0.014
     - -0.078
     - +0.006

The ripple bench centres its edges on set A's sampling instant
(ripple_lead = 0), which its clean run measures at the corner it runs at.
That phase gave the largest shift at every corner before the copies. After
them the shift varies by less than 0.02 mT with the phase. Most of what
remains enters at the end of set B's transfer, at the fall of PHIAE: the
extracted first integrator couples sumn more strongly than sump to VDD
(27.6 against 15.7 fF) and to PHIAE (2.74 against 0.28 fF). It has not been
changed.

**Matched devices drawn at a single unit's area.** The switched cascodes
were written as 20 copies by the instance multiplier (w = 20, m = 20). The
kit scales a device's threshold draw by the square root of l w mult, and m
leaves mult at 1, so the 400 um cascode drew 4.1 mV of threshold sigma, the
sigma of one 20 um unit, against 0.92 mV for its real area (10.89 mV um
over the square root of 140 um2). The orientation currents therefore
differed about 4.5 times more than the drawn circuit can, and offset_fold
measured that spread. Every device whose match matters is now one device of
nf fingers with w its whole width: the four cascodes and the four drive-low
switches, the mirror's reference, output and cascode-bias devices, and the
OTA bias replica (five fingers each). The OTA input pairs, loads and sinks
already used nf. The MIM capacitors of ota_fc keep m, because their match
only sets the balance of the output load and the common-mode sense, which
the differential signal does not see. Every Cs1, Cf1, C2s, Cd2 and Cf2 unit
is its own instance with its own draw.

**Orientation currents and the fold.** Set A samples orientation A and set
B orientation B, so a difference d between the two orientations' currents
scales the plate offset of one set against the other, and the zero reading
moves by (Voff / 2) d / (S I), 0.227 mT for each 1 % at 5 mV. One cascode's
threshold moves its orientation's current through the mirror's output
resistance. A DC sweep of the drive in orientation A, with the plate's low
terminal lifted by 10 mV and the cascode gate moved by 1 mV, gave the
figures below (static operating points of plate_bias, spin_switch and the
bench plate).

.. list-table::
   :header-rows: 1

   * - Corner
     - Drive output resistance, mirror L = 0.5 um (kohm)
     - Current per mV of cascode gate, L = 0.5 um (%)
     - Drive output resistance, L = 1 um (kohm)
     - Current per mV of cascode gate, L = 1 um (%)
   * - tt
     - 20.7
     - 0.055
     - 37.9
     - 0.031
   * - ss_cold
     - 16.4
     - 0.074
     - 27.1
     - 0.046
   * - ff_hot
     - 20.8
     - 0.045
     - 40.9
     - 0.027
   * - ss, 125 C, 1.62 V
     - 17.0
     - 0.057
     - 27.7
     - 0.037
   * - ff, 125 C, 1.62 V
     - 11.6
     - 0.052
     - 23.8
     - 0.034

With 0.92 mV of threshold sigma on each cascode, the difference of two
orientations has a sigma of 0.92 mV times the square root of 2 times the
figure above. At L = 0.5 um that is 0.06 to 0.10 %, a fold sigma of 0.013
to 0.022 mT at 5 mV against the 0.25 mT limit, so offset_fold needs no more
output resistance. The chopped mode keeps the term Voff ((IA - IB) + (IC -
ID)) / (4 I), whose sigma at 1 mV of plate offset was 1.8 to 3.0 uT at
L = 0.5 um, most of the 10 uT goal at three sigma. The mirror's output
device and reference are therefore 1 um long at the same W/L, which leaves
0.233 V across the mirror at ss_cold (0.250 V before) and cuts the term by
about 40 %.

**The measured fold follows the orientation currents.** offset_fold prints
the mean plate current of each orientation over the settled part of its
phases, their difference, and the zero shift (IB - IA) Voff / (2 S I) that
the difference predicts at 5 mV, beside the measured shift. The table gives
them for the nine samples of run 8 of .ci/run (commit 79fe273), in mA, % and
mT, from the record without plate offset.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sample
     - IA (mA)
     - IB (mA)
     - IA - IB (%)
     - Predicted shift (mT)
     - Measured shift (mT)
   * - tt
     - 1
     - 1.03610
     - 1.03547
     - 0.061
     - -0.0139
     - -0.0167
   * - tt
     - 2
     - 1.04174
     - 1.04176
     - -0.002
     - +0.0006
     - +0.0013
   * - tt
     - 3
     - 1.03439
     - 1.03434
     - 0.005
     - -0.0011
     - -0.0003
   * - ss_cold
     - 1
     - 1.02320
     - 1.02225
     - 0.093
     - -0.0211
     - -0.0224
   * - ss_cold
     - 2
     - 1.03075
     - 1.03079
     - -0.004
     - +0.0008
     - +0.0020
   * - ss_cold
     - 3
     - 1.02151
     - 1.02144
     - 0.008
     - -0.0017
     - +0.0025
   * - ff_hot
     - 1
     - 1.08253
     - 1.08220
     - 0.031
     - -0.0070
     - -0.0063
   * - ff_hot
     - 2
     - 1.08627
     - 1.08644
     - -0.015
     - +0.0034
     - -0.0001
   * - ff_hot
     - 3
     - 1.08079
     - 1.08091
     - -0.011
     - +0.0024
     - +0.0042

The measured shift has the predicted sign wherever the prediction exceeds
0.005 mT, and lies within 0.0042 mT of it at every sample, so the
orientation currents carry the fold and the other terms (the set A/B gain
of Cs1, the DAC charge) add at most a few uT. The worst shifts, 0.017,
0.022 and 0.006 mT at tt, ss_cold and ff_hot, are a tenth of the 0.25 mT
limit or less.

**No second state of the plate drive.** Static operating points of the
drive in orientation A alone, at tt over seeds 1 to 6, gave 1.014 to
1.118 mA with the netlists as they were written before (m = 20) and 1.024
to 1.071 mA after. No seed rests near 0.575 mA. A static point with both
slots on, as in the handover, gives 0.539 and 0.588 mA in the two
orientations. Every transient prints each orientation's current (chop_drive,
offset_fold and the chopped reading), and the plate bias has no
self-biased loop, since VBC and the mirror both come from IBP.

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

**Slot selects of the chopped mode.** With CHOP, each drive slot has two
orientations, A or C for slot A and B or D for slot B. A select that changed
both slots at one phase boundary would turn the outgoing slot off before
the incoming one was on, since an on cascode's gate is pulled from VDD to
VBC through a transmission gate, and the plate current would open. Each
slot therefore takes CHOP only while it is off, through a transmission gate
onto the gates of its drive NOR and a select inverter, where the level is
held as charge while the slot drives the plate. Slot A takes it while PHIB
is high and slot B while PHIA is high, so a change of CHOP is an ordinary
make-before-break handover. In chop_drive at tt the plate current's least
value through the change was 0.835 mA, against 0.842 mA at an ordinary
handover, and PMIR stayed below its ordinary peak. CHOP must change early
in a phase, so the logic launches it on the rise of DCLK; a change at a
DCLK fall would race the latch that closes with the ending phase.

**A stuck slot passed the orientation check.** chop_drive first expected
each set's sampled offset from its orientation's terminal current taken with
its sign. With slot B held at orientation B (the planted fault), the terminal
of orientation D sank the plate current instead of sourcing it, the
expectation changed sign with it, and the check read 4e-5 mV. The
expectation now takes the current's magnitude, and the same fault reads
10.37 mV against the row's 1 mV (signoff sim of chop_drive at tt on a
patched copy).

**Unresolved latch wrote both sides of the store.** A reading of
offset_fold at ss_cold, seed 1, 5 mV (CI run of commit 844567c, run twice
with the same result) was rejected: the VREFP select of set B left its
level 23 ns into the phase of bit 379. The comparator's nodes, saved in a
rerun of that reading, showed y2 at +5.5 mV and both latch outputs held at
0.83 to 0.88 V for 2.4 ns of the 3.2 ns strobe, their difference
alternating between 0 and 41 mV from one time point to the next. The steps
there were 0.2 to 0.5 ns, several times the latch's time constant, and
Gear's implicit steps damp a regenerative mode that is faster than the step.
The same reading with breakpoints every 10 ps across that strobe resolved to
1 within 0.6 ns of the strobe, so the stall was the integration's. What it
exposed is the design's: at ss_cold the skewed-high buffers switch at
0.76 V, below the 0.85 V that an unresolved latch holds, so set and clear
both drove the store, which was left at 0.75 V; DOUT and the selects then
crept to a level over 50 ns of the next transfer. Each write is now
qualified by the other side being low, through a low-threshold inverter
(lvt NMOS, 0.59 to 0.62 V at the three corners, DC runs), so an unresolved
latch writes nothing and the store keeps the previous decision at a logic
level, as a late real decision would. The qualifiers switch while the
latch regenerates, so both carry the same loads; the first version, without
the two dummies, decided -1 mV as a 1 at ff_hot. comparator_decision over
the 16 corners of the crossing, tt, ss_cold and ff_hot (signoff sim of the
crossing configuration, schematic) gave no wrong decision and decision times
of 1.04 to 2.28 ns, each inside that corner's strobe of 1.58 to 4.49 ns
(phase_timing, same run). At the two corners of the crossing tables the
decision takes 1.37 ns (ss, 1.98 V, cold) and 1.68 ns (ff, 1.62 V, hot),
against 1.01 and 1.34 ns before.

1.4 First integrator layout
---------------------------

**Latch-up markers in Magic's full rules.** The first complete drawing had
body ties only at the ends of rows up to 180 um long, and Magic's full rules
gave 78 LU.3 and 48 LU.2 markers (diffusion more than 15 um from a tie). The
kit's KLayout deck does not check this. Tie rings now run along both long
sides of the input pair, the tail and load row and the sinks. The sinks are
drawn as 38 fingers of 18 um instead of 19 of 36 um, in rows of their own,
so a ring reaches every point, and the switch and cascode rows have tie
columns between their islands.

**MIM spacing at the array corners.** Magic gave 28 capm.11 markers because
the VSS rail on metal3 lay 1.04 um from the top plates of the corner dummy
units. Those dummies reached the rail only through the dummy ring, so Magic
took the rail for unrelated metal3, which must stay 1.34 um away. The corner
dummies now have a metal3 flap on both outer sides.

**Estimated wire loads far below the drawn ones.** The extraction gave 99
to 104 fF on the top plates, 168 fF on the bottom plates and 236 and 269 fF
on the two summing nodes, against 30, 40 and 60 fF estimated. The drawing of
the next note gives 111.5 fF on each top plate, 192 fF on each bottom plate
and 265 fF on each summing node.

**P and N sides coupled unalike.** The met2 tracks of each row's band ran
across the whole block in an order that gave the two sides different
neighbours (foldn beside OUTP, FBP beside botbn), and straps to far tracks
crossed more tracks than those to near ones. The summing nodes had 52.5
against 40.7 fF to VSS and 15.7 against 27.6 fF to VDD, sumn coupled
2.74 fF to PHIAE against 0.28 fF on sump, and FBP coupled 18.1 fF to botbn
against 0.5 fF on FBN (layout/coupling_pairs.py on the extraction). The
asymmetry carried the channel's offset without mismatch and a fold of the
plate offset that the chopped mode keeps. A chopped zero-field reading at
tt with 5 mV of plate offset read a residual of 23.6 uT on the extraction
and 0.93 uT with the schematic first integrator. With the extraction's
capacitances to VSS and VDD set equal within each P/N pair and the couplings
between signals left out, it read 0.09 uT, and set equal within each set
A/B pair instead, 21 uT (netlists edited by hand, outside CI). Twins now lie
side by side between shields, a net of one set or one side runs on a track
cut at the middle, every jog and strap crosses its whole band, and the
switch, cascode, sink and CMFB rows are mirror images. Every P/N and A/B
pair then matches within 0.32 fF to VSS and 0.01 fF to each clock, except
foldn, which keeps 4.3 fF more to VDD than foldp: both end strips of the
input pair are foldn drains. The block grew from 104,055 to 110,802 um2.
The same chopped reading then read a residual of 0.28 uT, and its
conversion with CHOP low, the plain zero-field reading, 0.002 mT against
-0.188 mT before (signoff sim of chopped at tt on each drawing).

**Groups sharing a capacitor channel.** After the new track order, sumn
still coupled 2.9 fF to topan against 0.8 fF from sump to topap, and FBP
4.5 fF to botan against 1.05 fF from FBN to botap, because only some Cs1
and Cf1 groups share their channel with a group of another kind. Every
channel now has a VSS line down its middle on met2, met3 and met4, in a
channel 5.0 um wide. Shields 0.5 um wide then added about 40 fF to VSS on
each summing node and top plate; at 0.3 um, with the top-plate buses 1.35 um
from their plates, about 14 fF of it was recovered, and OTA1's margin at tt
stayed at 75.7 degrees.

**met3 spacing in the OTA capacitor band.** Moving the top-plate buses left
0.25 um between their via stacks and the bottom-plate straps of the CMFB
band (16 m3.2 markers in KLayout, 128 met3.2 in Magic). The bottom-plate
buses now run 0.5 um from their plates.

**CMFB sets A and B.** Columns of the OTA's capacitor array with the same
row parity gave the buses of set B's switched capacitors one row more than
set A's, and 3.4 fF more to VSS. Adjacent columns now alternate parity.

1.5 Real-number model
---------------------

**The model missed the hot offsets.** With the block parameters of the
first list alone (OTA gain, settling, slew and limits, the comparator, OTA1's
noise) the model read 99.80 mT at +100 mT at ff_hot, while the crossing runs
gave the channel offsets of -0.1 to -0.4 mT at the slow hot vertices and up
to -0.7 mT at the fast hot ones. The offset comes from the front end as
drawn and does not scale with the transfer's charge, so no OTA figure
carries it. A block run of the plate drive, the plate and the extracted
first integrator at zero field now measures it (benches/model_front.sp).
The decision is fed from a bench source, two phases high and two low, so y1
holds; the drift of y1 over whole cycles is the offset less the finite
gain's leak, and two patterns that hold y1 on either side of zero give both.
At tt it read -22.7 uV (-0.20 mT) with a leak that matches a gain of 5,565,
against 5,645 from the OTA's own run.

**Noise referred twice.** .noise refers OTA1's noise to the plate side of
Cs1 through the continuous noise gain (Cs1 + Cf1) / Cs1. A transfer keeps
only the summing node's noise at the instant the top plates open, so the
first model carried twice the OTA's input noise, 112 uV a sample at tt, and
a resolution near the 0.1 mT limit. The model now scales the density by
Cs1 / (Cs1 + Cf1) before it applies the settling's noise bandwidth, 1 / (4
tau): 56 uV a sample at tt, 0.054 mT rms over 32 seeds.

**Icarus 13 and a string case.** A case on a string with several labels
for one empty statement left every later label unmatched, with VVP errors
on stderr and a zero exit status, so the model ran with its defaults and
read 96.08 mT. The parameter names are compared one by one, and the model
bench fails on any text on stderr.

**An integrator output that alternates by phase.** In the block runs of the
extracted first integrator, y1 at the end of each phase sits about 1.1 mV
higher after set A's transfers than after set B's, with no net drift
(front-end run at tt, with the first drawing of the integrator; not
measured again on the redrawn one), so a single transfer seems 1.3 mV off at a 22 mV
step. It is a level that depends on which set's Cs1 hangs
on the summing node, not a charge, so the loop integrates none of it; the
model leaves it out.

**The model's offset fold depends on the loop's operating point.** With
the front end's offset at -22.7 uV (the first drawing of the integrator),
the model's zero shift for a set A/B gain mismatch d was about d/2 times
3.7 mV, not the plan's d/2 times 27 mV: y1 took up most of the offset's tone
at half the sample rate. With the redrawn integrator the front-end offset is
-0.09 uV at tt, and the same sweep gives -0.028, -0.063, -0.124 and
-0.316 mT at 0.05, 0.1, 0.2 and 0.5 % and -0.071 mT at 1 % (make sweeps,
commit bd6cdc4's model parameters at tt), about d/2 times 14 mV up to 0.5 %.
The same parameters with the front-end offset set to -22.7, 0 and +22.7 uV
gave -0.013, -0.063 and -0.033 mT at 0.1 % and +0.097, -0.301 and -0.535 mT
at 0.5 % (runs of the model outside the project's commands), so the fold
follows the loop's idle pattern near zero input, whose content at half the
sample rate the set mismatch turns into a DC term through the DAC charge as
well as the plate's. In the transistors the kit draws every 11 um MIM unit of Cs1
on its own, about 0.25 % sigma a unit, so the gains of the two sets, 16
units a side each, differ by about 0.064 % sigma. Yet the zero shifts of
offset_fold at the nine samples of run 8 of .ci/run follow the orientation
currents' prediction within 0.0042 mT (section 1.1), where the model's sweep
gives 0.03 to 0.06 mT for a set mismatch of that size. Either these seeds
drew little set mismatch or the transistor loop folds it far less than the
model; the set gains of each seed were not measured, so which is not known,
and the model's figure stands as an upper estimate of that term.

**y2 runs higher in the transistors than in the model.** At +150 mT with
5 mV of plate offset at ss_cold, the channel's y2 peaked at 0.141 V
differential from 40 us on (make overload), against 0.10 to 0.11 V in the
model with the block parameters of ss_cold, with and without its noise.
y1 agreed within 20 %. The peak of 0.362 V in the same run came at 20 us,
while the loop still left its start-up. Both stay inside OTA2's 0.49 V at
that corner. The model's overload figures therefore understate y2 by about
a quarter; the cause is not found.

**The planted cascode fault.** With the OTA's NMOS cascodes at the minimum
length, in the schematic and the layout alike, OTA1's gain in the model's
block run fell from 5,645 to 680 (56.7 dB, against the 60 dB row) at tt.
The model followed the transistors, 99.265 against 99.261 mT at +100 mT,
and its span error moved from -0.28 to -0.54 % (signoff sim of the model
bench at tt on a patched copy). OTA2's gain, on its schematic, fell to 674.
In CI run 5 the fault check read OTA1's gain as 56.7, 58.3 and 53.2 dB and
the model's span error as -0.54, -0.51 and -0.62 % at tt, ss_cold and
ff_hot (bench model_fit on the patched copy).

**The front-end run lowered the reference difference.** The bench decision
of model_front changed 0.75 us into every phiB phase. Each select is the AND
of its main phase and Q, so every second transfer moved set A's bottom
plates from one reference to the other while it ran. Each move drew about
84 fC from VREFP and returned 79 fC to VREFN through the bench's 100 ohm,
which lowered the mean reference difference to 21.967 mV at tt, against
21.981 mV in the channel at +-100 mT. The model scales its reading by that
mean, so its span error was 0.054 to 0.063 % more negative than the
transistors' at the three corners, while its reading at +100 mT still
agreed within 0.05 mT, because its zero-field offset was 0.007 to 0.037 mT
less negative. The bench decision now reaches Q only while the strobe is
high, as the comparator's does, and the block run fails if Q changes while
a main phase is high. The span errors then agree within 0.020 % (section 6
of the datasheet gives both comparisons with their runs).

**ota_bias needs gmin stepping.** No DC operating point of a deck with
ota_bias converges by Newton steps alone, whatever the swept source; the
VBN replica loop with the cascode biases needs gmin stepping. The gain and
swing of the OTAs are therefore taken from a slow, servoed transient. At tt
its gain agrees with an AC analysis at 10 Hz to 0.01 %.

**No operating point with the redrawn first integrator.** With the drawing
whose two sides couple alike, the transfer block run (both integrators, the
comparator and the phase logic from a DC start) failed gmin and source
stepping, and ngspice fell back to a transient operating point that left
both OTAs' outputs near 1.1 V, which the block run rejects. The deck sets
the bias and common-mode nodes to their levels with a nodeset, and the
operating point converges at once, with the output common modes at 0.600
and 0.595 V at tt, as with the earlier drawing.

1.6 Decimator and chop sequencer
--------------------------------

**Icarus 13 and $isunknown.** Inside a task, ``$isunknown`` of a
concatenation took the wrong branch while its value printed 0. The bench and
the reset test check each bit with ``!==``.

**The flow lost the clock's waveform.** The first routed run of the channel
logic reported 7.811 ns of setup slack on the path into the CHOP register,
which has only the 4 ns while DCLK is low. The stock flow's global route
creates the only clock again from its period alone, so routing and the final
report timed the path over 250 ns. The ports are now timed against a virtual
copy of DCLK with the same waveform, and with two clocks the step leaves both
alone: 2.915 ns of setup slack on the 4 ns path, 0.210 ns of hold slack and
no violation (flow/decimator.sh on the final logic).

**Counters freed at different falls.** The sequencer counts bits beside the
decimator, and an asynchronous release of reset close to a DCLK fall can free
the two counters at different falls. A count one bit ahead takes the
previous output as every conversion. The sequencer's count is set again by
every valid of the decimator. With the bench's count moved one bit ahead
and one behind by force, the chop bench found 1,556 and 20 failures before
and none after.

**A keyword as a signal name.** ``large`` is a Verilog strength keyword, and
a signal of that name stopped Icarus with a syntax error. It is
``high_field``.

1.7 Spin switch, plate bias and comparator layouts
--------------------------------------------------

**Mirrored unit order left one pair of terminals apart.** The four switched
cascodes are one diffusion of 40 two-finger units, and the drive-low
switches one of 16. An order mirrored about the middle (1234...4321) gives
every terminal the same centroid but puts H4 beside H1 8 times against 10
for the other pairs, and the cascode gates coupled 7.82 against 9.11 fF. The
orders drawn (4211324134233432413214142312231421213434 for the cascodes,
4231241133432214 for the switches) keep the centroids and put every two
terminals side by side equally often; the cascode gates now couple 6.57 to
6.60 fF. Terminal 4 holds both ends of each array, so DRVB and gated carry
about 1 fF more to VSS and VDD than their twins; that moves edges only, not
the static currents. Dummy fingers sharing the cascode diffusion would
join a PMIR strip, an off device that LVS keeps, so the cascode dummies
stand in islands of their own wholly on VDD, which LVS drops.

**The reference drain of the plate mirror couples more per finger.** refc
reaches the cascode fingers at both ends of the row for a tenth of the
fingers, so it carries 68.9 fF against 26.8 fF, a tenth of PMIR's. Swapping
the two tracks only moved the excess from IBP to VDD. It sets the
reference's settling alone, not the mirror ratio or any difference between
orientations, so it was left.

**Output resistance of the plate drive.** The drawn plate bias with the
spin switch and the bench plate gives 37.0, 26.2 and 39.8 kohm at tt,
ss_cold and ff_hot (plate_drive), and 22.8 kohm at ff, 1.62 V, 125 C, the
worst crossing of those run. The row asks 18 kohm: the chopped goal of
10 uT at three sigma leaves 2.9 uT of sigma to the four orientation
currents, which allows 0.072 % of current a mV of cascode threshold, and
the largest product of that sensitivity and the output resistance in
section 1.1 is 1.25 % kohm/mV, at ss_cold.

**A schematic change for the layout moved the channel's draws.** For the
drawn blocks the comparator's input pair and latch pairs were first written
with nf = 2 at the same width, and a held-off dummy device was added to the
spin switch for the end fingers of its cascode diffusion. In run 10 of
.ci/run, offset_fold at ff_hot, sample 2, then decided y2 of -40 to -43 mV
as positive 14 times in the record without plate offset and 15 times with
it, so the comparator tripped near -43 mV and the reading was refused. The
nf change moves the comparator's devices into other size bins of the kit's
models, and the added device shifts every later mismatch draw of the seed;
which of the two set the trip point was not separated. Neither is needed for
LVS, which merges the drawn fingers and drops shorted dummies, so both
schematics are again those of run 8 and the cascode dummies are drawn on VDD
alone. A comparator offset of that size under some draw is not excluded by
the seeds run so far.

**A fraction of a femtofarad decided the comparator.** Early drawings of the
comparator put 0.1 to 0.3 fF more on outp than on outn, or coupled outp more
to one qualifier node than outn to its twin, and at ss_cold every 1 mV input
was decided the same way. The input pair and both latch pairs are now cross
quads (two fingers each, which LVS merges into the schematic's one), the halves
are mirror images with supply shields between twin tracks, and outp and outn
differ by 0.07 fF in 22.9 fF.

**The drawn comparator decided too slowly at ss_cold.** The extracted
comparator, loaded by the select drivers and DOUT inverter that Q and QB
drive, first decided 1 mV in 3.53 ns at tt against 1.49 ns for the
schematic, and in 5.29 ns at ss_cold against the project's own 5 ns.
Deleting the wiring capacitance of the latch nodes from a copy of the
extraction recovered about 3 ns, so the long outp and outn straps across
the four core rows set it. Narrower tracks and a tighter pitch (6.09 to
5.69 ns), a shorter band offset (5.41 ns) and the PMOS buffers beside the
NMOS qualifiers (5.29 ns) did not meet it. The latch straps moved to met4
at 0.3 um, the shared outp/outn track nearest the qualifier row, whose
buffers had the longest gate jogs, and the shared tracks first in the top
NMOS strip band bring outp to 19.09 fF and the decision to 3.30, 4.58 and
2.42 ns at tt, ss_cold and ff_hot. Sharing tracks between the two cross-quad
lines, or dropping the row-side shield of the PMOS gate bands, unbalanced
outp and outn by 0.14 to 0.38 fF and was reverted. The channel's strobe at
ss_cold lasts about 3.2 ns, so the drawing cannot replace the schematic in
the channel until the two PMOS and the two NMOS lines are restacked as
pairs; about 9.3 fF of outp's wiring goes to the substrate.

2. Simulation
=============

**Wrong decisions from trapezoidal integration.** With trapezoidal steps of
0.1 to 1 ns across the regeneration of the latch, a comparator alone at DC
inputs of 0.62 V and 0.58 V gave Q low, and a 40 us channel run gave 15
decisions against the sign of y2, some at several hundred mV. Gear
integration gives none after start-up. With Gear at the default truncation
tolerance a 1 ns step across a select-driver edge still upset the set-reset
latch in 3 of 108 phases. The channel decks of the first landing therefore
ran Gear with trtol = 3, at the cost of about twice the time points of the
trapezoidal runs; the notes below replace that setting.

**Cost of a reading.** One reading at +100 mT cost 11.2 CPU-minutes at tt in
the first landing's CI run, at about 480 accepted time points a microsecond.
The table lists the attempts since, in order. Short runs start from the
supply ramp, so their rates are higher than a whole reading's.

.. list-table::
   :header-rows: 1

   * - Change
     - Settings
     - Run
     - Accepted points a microsecond
     - Outcome
   * - first landing
     - Gear, trtol = 3, 20 ns
     - 40 us at ss, 125 C, 1.62 V
     - 577
     - 15 of 40 selects against their bits
   * - decision held as charge
     - Gear, default trtol, 20 ns
     - 30 us at ss, 125 C, 1.62 V
     - 327 (all points)
     - no select against its bit in 20
   * - two-stage phase drivers, strobe for the whole gap
     - Gear, default trtol, 100 ns
     - reading bench at tt
     - 327 (all points), 301 CPU-seconds
     - valid, but a reading at ss, 125 C, 1.62 V had 28 decisions against y2
   * - strobe for half the gap
     - Gear, default trtol, 100 ns
     - 60 us at tt, ss/125 C/1.62 V, ff_hot
     - 245 to 250, 1.0e5 Newton iterations
     - no decision against y2 in 103 at each
   * - strobe for half the gap
     - Gear, trtol = 3, 20 ns
     - same three runs
     - 430 to 450, 1.5e5 Newton iterations
     - no decision against y2
   * - strobe for half the gap
     - Gear, trtol = 10, 100 ns
     - same three runs
     - 185 to 195, 0.85e5 Newton iterations
     - 11 decisions against y2 at ff_hot
   * - strobe for half the gap
     - Gear, trtol = 10, reltol = 2e-3
     - same three runs
     - 87 to 95
     - loop broken at every corner
   * - strobe for half the gap
     - Gear, default trtol, chgtol = 1e-13
     - 60 us at tt
     - 131
     - 9 decisions against y2 by up to 16 mV
   * - device bypass (the decision still in the whole gap)
     - bypass = 1
     - span bench at tt
     - 301
     - span moved by 3.1 %

The channel decks keep Gear at ngspice's default tolerances with a 100 ns
maximum step: 266 accepted points a microsecond and 5.2e5 Newton iterations
for a whole reading (reading bench at ff_hot). The CPU time of one reading in
the CI run is given in the README; the 4-minute target is missed.

**Default tolerances against a tight reference.** The span bench ran at the
three corners with the channel settings and with a tight reference (Gear,
reltol = 1e-4, trtol = 3, 5 ns maximum step, about 1,000 accepted points a
microsecond), both on the schematic of the first integrator. The table gives
the readings in mT.

.. list-table::
   :header-rows: 1

   * - Corner
     - +100 mT, channel
     - +100 mT, tight
     - Difference
     - -100 mT, channel
     - -100 mT, tight
     - Difference
   * - tt
     - 99.789
     - 99.769
     - +0.021
     - -99.782
     - -99.764
     - -0.019
   * - ss_cold
     - 99.779
     - 99.772
     - +0.007
     - -99.777
     - -99.774
     - -0.003
   * - ff_hot
     - 99.806
     - 99.785
     - +0.021
     - -99.812
     - -99.786
     - -0.027

Three of the six readings miss the 0.02 mT agreement, by up to 0.007 mT. The
channel settings read the span 0.005 to 0.024 % larger. A truncation
tolerance of 5 did not come closer: its readings differed from the tight
ones by -0.003 and -0.021 mT at tt and by +0.037 and -0.001 mT at ff_hot. A
field change of 0.001 mT or a 50 ns maximum step moved the ff_hot reading at
+100 mT by at most 0.005 mT, so the difference belongs to the setting, not
to the reading's own scatter. The ideal loop gives a single reading a
quantization error within 0.007 mT over u = 0.518 to 0.519 (the second-order
loop and sinc3 of the reading tests, in Python). The
first landing's setting (trtol = 3, 20 ns) agreed within 0.009 mT at tt on
the earlier circuit, at 1.5 times the Newton iterations. The agreement stays
in the pending list.

**Extraction doubled the cost of a reading.** Magic writes each finger of
the first integrator as its own transistor, 232 in all against 50 in the
schematic. A 60 us channel run at tt took the same 1.04e5 Newton iterations
with the extracted block, but 433 CPU-seconds against 224 on the schematic.
layout/parallel_fingers.py joins the fingers of each transistor into one
device with w summed and nf the count, as the schematic writes them, and
keeps every capacitor of the extraction. The same run then took 210
CPU-seconds. signoff checks the joined netlist against the schematic and
against Magic's capacitance.

**Where the time of a reading goes.** A 60 us run of the span deck at tt,
from the supply ramp, on one thread of an idle machine, took 156
CPU-seconds: 15,096 accepted and 6,782 rejected time points and 103,112
Newton iterations. Device evaluation took 73 % of it and the matrix
factorisation 15 %. The circuit has 1,608 equations for 286 transistors,
because the kit's transistor model carries a body resistor network (rbodymod
= 1) and adds about five internal nodes to each device. The phase logic holds
112 of the 286 transistors. A 36 us run of the same deck gave the same
counts of points within 0.5 % and of iterations within 2 % with itl4 from 15
to 100, abstol = 1e-10, vntol = 1e-5, maxord = 3, or Sparse in place of KLU,
so Newton's limits and tolerances do not set the cost, and every rejected
point is a truncation-error rejection. Eight copies of a 16 us run side by
side took 44 to 50 CPU-seconds each against 34 alone. The table gives the
accepted points in each half period from 26 to 36 us, 138 in all, by the
time after the clock edge. Fewer transistors alone do not help: with the ten
MOS load capacitors of the delay chain replaced by linear capacitors of about
the same value, a 36 us run had 1,558 equations against 1,608, but 63,292
Newton iterations against 57,761, and took 114 CPU-seconds against 92 (each
alone on the machine).

.. list-table::
   :header-rows: 1

   * - Time after the edge (ns)
     - What switches
     - Points
   * - 0 to 2
     - clock input buffers and non-overlap gates
     - 16
   * - 2 to 14
     - delay chain and early phase of the ending set
     - 13
   * - 14 to 18
     - main phase and select lines, strobe, regeneration, store, reset
     - 48
   * - 18 to 25
     - early and main phase of the next set, spin drive
     - 35
   * - 25 to 500
     - settling of the transfer, quiet part
     - 26

**An XSPICE device cut the truncation tolerance.** With any XSPICE device in
a circuit, ngspice sets trtol to 1 unless the variable xtrtol is set, so the
first chopped reading, with the channel logic behind d_cosim, ran at a third
of its normal step. The chopped deck sets xtrtol to 7, the tolerance of
every other reading, and ngspice reports the override in its log.

**A bridge's output held the step to 0.04 to 0.16 ns.** With CHOP driven
straight from the dac_bridge, a 6.6 us run took 3,616 time points against
453, and the step cycled between 0.041, 0.082 and 0.164 ns all through the
quiet part of each phase. An XSPICE gain block in the bridge's place did the
same, and so did a bridge fed from a constant, while the input bridges alone
did not. Behind a unity voltage-controlled source the run took 453 points
again. The chopped deck drives CHOP from the bridge through that buffer and
100 ohm, as the chip's logic would through its output stage.

**Cost of the chopped mode's hardware.** The two slot latches with their
NOR drivers and the two added cascode gate drivers hold 30 transistors that
are static while CHOP is low. A 46 us channel run at tt took 54.9 CPU-seconds
against 50.9 before them, means of two runs of each, all four side by
side, so every reading costs about 8 % more. Writing the matched
devices with nf instead of m changed the cost by less than the spread of
repeated runs.

**Loop benches held at 0.02 ns steps.** The time-point pulse of the loop
benches had four breakpoints every 0.6 ns from 20.6 us, and each one cut
Gear to first order and the step to a tenth of the gap: a median step of
0.02 ns and 13 to 22 CPU-minutes a run. Two sines in quadrature from the last
clock edge now force the points through truncation error alone. The nine
loop runs of CI went from 805 to 1,331 CPU-seconds each to 106 to 169, with
the phase margins within 0.006 degrees and the crossings within 0.12 %
(reference and final decks on the same commit).

**ota1_loop lost its probes with the extraction.** With the extracted first
integrator OTA1's tail is xota_tail, not xota.tail, and signoff renames nodes
only under a cell that the deck places itself, not inside hall_core. The
bench gave no figure at any corner. It now reads both names, each with
1 Tohm to ground, so the absent one reads 0 V.

**The noise fault no longer reached the noise bench.** The planted fault of
the OTA sinks patched only the schematic, while ota1_noise simulates the
extracted first integrator, so the row did not move. The fault now changes
the sinks in the layout script too, so LVS still matches, and ota1_noise
reads 6.92 uV rms with it (signoff sim at tt on the patched copy).

**The chopped reading started last.** The channel's configuration listed
the chopped bench first, but signoff starts a configuration's benches in
the order of its rows, the locked rows first, so in run 8 of .ci/run the
chopped reading, one serial run of about two readings, started 114
minutes into the run, after every other channel reading had started, and
ran alone for the last 10 of its 20 minutes. The chopped mode's rows, its two benches and its
planted fault are now a configuration of their own, signoff/hall_chopped.toml,
which make signoff starts beside the channel's.

**Planted faults that no longer applied.** Three patches were written
against earlier netlists and layout script (the slot select before the
slot latches, the OTA's sinks and cascodes before the redrawn first
integrator), so signoff's faults check failed at the patch in the landing
run of commit bd6cdc4. They were redrawn against the present files, each
still changing schematic and layout alike where the block is drawn.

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

**Reading cost.** A reading costs 5.2e5 Newton iterations at the channel
settings, against the 4 CPU-minute target; the CPU time in the CI run is in
the README. The attempts are in the table of section 2. The remaining time
points sit in the 12 to 30 ns after each clock edge, where the step is held
by the phase logic and comparator nodes (gap, strobe, DCLK, the comparator's
outputs and the spin drives), one cluster of about 10 to 15 points for each
node that switches at its own instant.

**Agreement with a tight reference.** The channel settings miss the 0.02 mT
agreement by up to 0.007 mT in three of six readings (section 2).

**CI time.** The CPU time of a reading grows with the load: the +100 mT
reading at tt cost 1,084 CPU-seconds in CI run 3 with all eight cores busy,
and 859 in a model bench run beside two others. The first .ci/run with the
model did not finish within two hours, because the planted cascode fault
reran the model bench, transistor reading included, at every corner after
the spec check. The row ota1_gain now reads the model's block runs alone
(bench model_fit), so that fault costs no reading, and the drawn block's
configuration runs beside the channel's. Each run of .ci/run still holds
39 readings (span 6, offset_fold 18, ripple 6, offset_sigma 6, model 3), and
each reading holds about 7.5e4 time points; the README gives the time of
each CI run. Run 11 took 54.1 minutes, with the +100 mT reading at tt at
514 CPU-seconds. Run 8 took 156 minutes, with readings at 1,016 to 1,496 CPU-seconds, while the landing run of the
commit before it, with the same readings, took 45.6 minutes, so the machine
alone moves the time about threefold. The cascode fault's model bench still
reruns the block runs and the model at every corner after the spec check,
22 minutes of run 8's tail.

**Drawn comparator.** The extracted comparator decides 1 mV in 4.58 ns at
ss_cold, within the project's own 5 ns but beyond a channel strobe of about
3.2 ns there, so the channel keeps its schematic (section 1.7).

**Chopped goal.** The chopped residual at 1 mV of plate offset, mean in
magnitude plus three sigma, misses the 10 uT goal at tt and ss_cold
(datasheet, section 9). Without mismatch it is larger at 1 mV than at
5 mV, so a term that does not scale with the plate offset sets it; that
term was not separated from the fold.

4. Crossing runs
================

.. include:: crossings.rst
