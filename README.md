# azure-spin

azure-spin is the magnetic-field channel of an automotive position-sensing chip on SKY130. A spinning-current Hall plate is read directly by a double-sampled, second-order, 1-bit switched-capacitor delta-sigma modulator, and a sinc3 decimator by 128 turns the bitstream into a reading. The two sampling sets of the first integrator take the two spinning orientations of the plate, so the Hall voltage enters the loop at DC while the plate offset alternates at half the 2 MS/s sample rate, where the decimator has a zero. The channel resolves +-150 mT with full scale at +-200 mT, runs from one 1.62 to 1.98 V supply shared with the chip's logic, and works from -40 to 125 C.

## 1 Block diagram

```
 IBP ──► plate_bias ──► spin_switch ◄──► H1..H4 (plate) ──► integrator1 ──► integrator2 ──► comparator ──► DOUT
         1:10 lvt       switched lvt                        Cs1 sets A/B     C2s, Cd2,       StrongARM,
         mirror         cascodes and                        = DAC1, Cf1,     Cf2, OTA2,      decision held
                        NMOS drive-low                      OTA1, SC CMFB    SC CMFB         as charge,
                        switches, four                      (drawn)                          written only
                        orientations                                                         when resolved
 IBO ──► ota_bias ──► OTA1, OTA2         VREFP, VREFN ──► DAC1, DAC2        VCMI, VCMO ──► integrators
 CLK, CHOP ──► phase_logic: phiA, phiB, early phases, spin drive slots A/C and B/D, strobe, DAC select, DOUT, DCLK
 DOUT, DCLK ──► hall_logic (rtl/): sinc3 decimator and chop sequencer ──► reading, chopped reading, CHOP
```

Every block is a hand-written ngspice subcircuit in `circuits/`. `hall_channel.spice` joins them with estimated wire loads; its `hall_core` brings out the feedback ports of both integrators for the loop benches. The first integrator is drawn by `layout/integrator1.py`, and every channel bench simulates its extraction.

## 2 Ports

The channel top, `hall_channel`, has the ports below. Bench levels are nominal.

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, 0 V | supply of every block |
| CLK | input | 1 MHz, 50 % | clock, 1 ns edges through 50 ohm |
| IBP | input | 100 uA sunk | plate bias reference, mirrored 1:10 |
| IBO | input | 10 uA sunk | OTA bias reference |
| VREFP, VREFN | input | 0.421 V, 0.399 V | DAC references, 22.0 mV apart |
| VCMI | input | 0.30 V | integrator input common mode |
| VCMO | input | 0.60 V | integrator output common mode |
| CHOP | input | logic | mode: low spins orientations A and B, high spins C and D (the plate current reversed); from the chip's logic, which launches it on the rise of DCLK |
| H1, H2, H3, H4 | inout | 0 to 1.2 V | plate terminals in ring order |
| DOUT | output | logic | bitstream, one bit a phase |
| DCLK | output | 2 MHz | high during each phase; it falls with the early phase at the end of each phase, the decimator samples DOUT on that edge, and DOUT changes at least 2.4 ns later (phase_timing at ff, -40 C, 1.98 V) |

A reading in mT is d dV / (S I), from the decimated value d in -1 to +1 after 512 bits taken from 20 us on, the measured reference difference dV, the measured plate current I and S = 110 V/(A T). A reading is valid only with all 512 bits, a ones density between 0.02 and 0.98, a value inside 190 mT, both OTA output common modes within 50 mV of VCMO at the end of the record and, with a field applied, within 30 mT of it. In every phase the select line of the set that transfers must match the bit captured for that phase, and each bit must follow the sign of the y2 it was decided on wherever y2 lies beyond 40 mV.

## 3 Results

The table gives every row of the locked limits and the project's own rows, with the figure measured at each corner where the row asks for it. Every figure comes from run 8 of .ci/run on a clean clone of commit 79fe273 (section 6), with the first integrator extracted from its layout and the other blocks as schematics with estimated wire loads; run 11, on commit 0fbdc8b with the same channel netlists, printed the same figures for every row. In that commit the chopped mode's rows were still part of the channel's configuration; they now have one of their own (section 5). The datasheet, doc/datasheet.rst, gives the same figures with the model's parameters, its sweeps and the logic's timing.

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| span_typical, span error (%) | -1 to 1 at tt | -0.204 | | | extracted | met |
| span, span error (%) | -2 to 2 | -0.204 | -0.191 | -0.222 | extracted | met |
| offset_fold, zero shift (mT), worst of 3 seeds | at most 0.25 | 0.017 | 0.022 | 0.006 | extracted | met |
| ripple, shift of the +100 mT reading (mT) | at most 0.3 | 0.006 | 0.020 | 0.010 | extracted | met |
| ota1_phase_margin (deg), in the channel | at least 60 | 75.6 | 77.4 | 71.1 | extracted | met |
| ota1_phase_margin (deg), first integrator alone | at least 60 | 75.7 | 77.5 | 71.2 | extracted | met |
| ota1_noise, 100 Hz to 7.81 kHz (uV rms) | at most 6 at tt | 4.75 | | | extracted, .noise, an estimate | met |
| power (mW) | at most 6.5 at tt | 3.85 | 3.35 | 4.45 | extracted | met |
| ota2_phase_margin (deg) | at least 60 | 82.7 | 86.0 | 80.5 | extracted | met |
| model_agreement (mT) | at most 0.5 | 0.018 | 0.010 | 0.021 | model against extracted | met |
| decimator_bench, failures | 0 | 0 | | | logic, Icarus | met |
| decimator_reset, unknown bits | 0 | 0 | | | logic, Icarus | met |
| decimator setup and hold slack (ns) | at least 0 | 2.915, 0.210 | | | routed, slow and fast Liberty | met |
| decimator_route, violations | 0 | 0 | | | routed | met |
| offset_sigma, sigma of 6 seeds (mV), stretch | at most 1 | 0.276 | | | extracted | met |
| resolution (mT rms), stretch | at most 0.1 | 0.054 | 0.046 | 0.067 | model | met |
| ota1_gain, own row (dB) | at least 60 | 75.0 | 76.2 | 71.6 | model block run, extracted | met |
| model_chopped_span, own row (%) | -0.05 to 0.05 | -0.0009 | -0.0015 | -0.0017 | model | met |
| chop_bench, own row, failures | 0 | 0 | | | logic with the model, Icarus | met |
| chop_reset, own row, unknown bits | 0 | 0 | | | logic, Icarus | met |
| chop_drive_follow, own row (mV) | at most 1 | 0.00004 | 0.0005 | 0.0001 | extracted | met |
| chop_drive_reversal, own row (mV) | at most 1 | 0.000003 | 0.00001 | 0.0006 | extracted | met |
| chopped_residual, own row (uT) | at most 16 at tt | 0.28 | | | extracted, logic in Icarus | met |

The spin switch, the plate bias and the comparator are drawn too, each with a configuration of its own (section 5); the channel benches above still run them as schematics with estimated wire loads. The channel's netlists are those of run 8: the drawn comparator's two fingers a pair and the spin switch's dummy islands need no change to the schematics, which LVS matches after merging parallel fingers and dropping shorted dummies. The table gives the drawn blocks' figures from run 11 of .ci/run (commit 0fbdc8b), extracted; the comparator's are from `signoff run signoff/comparator.toml` outside .ci/run at commit 6683e3b, which redrew its latch straps after run 11 had started.

| Block, row | Limit | tt | ss_cold | ff_hot | Area (um2) | Status |
|---|---|---|---|---|---|---|
| first integrator, OTA1 phase margin alone (deg) | at least 60 | 75.7 | 77.5 | 71.2 | 110,802 | met |
| spin switch, orientation current spread, worst of 3 seeds (%) | at most 0.5 | 0.125 | 0.190 | 0.102 | 9,130 | met |
| plate bias, drive output resistance (kohm) | at least 18 | 37.0 | 26.2 | 39.8 | 6,123 | met |
| comparator, decision at 1 mV into its real load (ns) | at most 5 | 3.30 | 4.58 | 2.42 | 3,924 | met |

offset_sigma was 0.533 mV in run 5, with the matched devices drawn as copies by the instance multiplier, which the kit draws at a single unit's area (design notes, section 1.1). The drawn first integrator covers 110,802 um2, and is DRC and LVS clean in the same run. The channel benches also print the figures below, from the same run. The plate current is the mean over the settled part of each phase.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| plate current, both orientations (mA) | 1.024 | 1.009 | 1.073 |
| mirror Vsd (V) | 0.293 | 0.233 | 0.342 |
| reading at +100 mT (mT) | 99.795 | 99.812 | 99.773 |
| reading at -100 mT (mT) | -99.798 | -99.806 | -99.782 |
| OTA1, OTA2 output common-mode error at 20 us (mV) | 0.2, -5.5 | 2.7, -4.4 | -4.2, -8.1 |
| OTA1 loop crossing (MHz) | 14.5 | 17.7 | 12.9 |
| OTA2 loop crossing (MHz) | 7.1 | 9.2 | 6.1 |
| OTA1, OTA2 common-mode step overshoot (%) | 0.6, 3.6 | 1.1, 5.6 | 0.7, 3.9 |
| OTA1, OTA2 common-mode settling to 1 % (ns) | 203, 236 | 163, 220 | 233, 285 |
| offset_fold, orientation-current difference, worst of 3 seeds (%) | 0.061 | 0.093 | 0.031 |
| offset_fold, largest miss of the predicted shift (mT) | 0.0029 | 0.0042 | 0.0035 |

The loop benches combine a voltage and a current injection at the break by Middlebrook's formula; voltage injection alone reads the margins 5 to 20 degrees high. The span at the sixteen vertices of process, supply and temperature, with the passives at both extremes, lies between -0.188 and -0.309 %, every reading valid (design notes, section 4, make crossings at commit 5d2d04e). Those runs came before the chopped mode, the mirror at L = 1 um and the redrawn first integrator, and were not repeated since.

## 4 Chopped mode

Spinning cancels the plate's offset but not the channel's own (OTA1's input pair, switch charge, the comparator), which with mismatch reaches several mT. With CHOP high the spin switch drives orientations C and D, which reverse the plate current, so the Hall voltage changes sign at the sampling capacitors while the channel's offset does not. The channel logic (`rtl/hall_logic.sv`) sets CHOP and takes half the difference of a conversion with CHOP low and one with CHOP high, each from a sinc3 output whose window lies wholly in one state.

- Sequence: the decimator runs freely from reset; the first conversion is its fourth output (bits 128 to 511), CHOP toggles at the next rise of DCLK, and each later conversion is the third output after a change (the seventh after one beyond 160 mT, where y2 overshoots). Each conversion pairs with the latest one of the other state.
- Rate: the first chopped reading follows bit 896 (448 us after reset), then one every conversion, every 192 us (5.2 kHz).
- Each drive slot takes CHOP only while it is off, so a change is an ordinary make-before-break handover.

The table gives the channel's residual offset at zero field before and after chopping, at each corner. "make chopped" is the run of `make chopped` outside CI at commit 8cf791b (doc/chopped.rst), with the first integrator extracted and the logic in Icarus inside ngspice; each of its runs takes the conversion with CHOP low, the plain reading of that seed, and the one with CHOP high from the same record. Seeds are 6 at tt and 3 at ss_cold and ff_hot.

| Figure | tt | ss_cold | ff_hot | Source, run |
|---|---|---|---|---|
| plain zero-field offset over seeds, mean and sigma (mT), 1 mV of plate offset | 1.81, 2.44 | 1.00, 0.68 | 0.91, 0.62 | extracted, make chopped |
| plain input-referred offset, sigma of 6 seeds (mV) | 0.276 | | | extracted, run 8 (offset_sigma) |
| chopped residual, mean in magnitude plus 3 sigma, 1 mV of plate offset (uT) | 11.80 | 10.86 | 5.88 | extracted, make chopped |
| chopped residual, mean in magnitude plus 3 sigma, 5 mV of plate offset (uT) | 23.98 | 24.60 | 14.65 | extracted, make chopped |
| chopped residual without mismatch, 5 mV of plate offset (uT) | 0.28 | -0.47 | 0.18 | extracted, make chopped; 0.28 at tt in run 8 too |
| chopped residual without mismatch, 1 mV of plate offset (uT) | 6.60 | -1.51 | 1.15 | extracted, make chopped |
| chopped span error less plain span error (%) | 0.0003 | | | extracted, make chopped |
| chopped span error less plain span error (%) | -0.0009 | -0.0015 | -0.0017 | model, run 8 |

Chopping takes the offset from several mT (mean in magnitude plus three sigma 9.1 mT at tt) to about 10 uT. The goal of 10 uT, mean plus three sigma at 1 mV, is met at ff_hot and missed at tt and ss_cold, and stays in the pending list. Without mismatch the residual at 1 mV is larger than at 5 mV, so a term of a few uT comes from the two noiseless conversions themselves, not from the fold (datasheet, section 9). In run 8 the chopped reading at tt cost 1,207 CPU-seconds, about one ordinary reading (1,016 to 1,496 CPU-seconds there, with every core busy).

## 5 Sign-off

The project is judged by `signoff`, the machine's sign-off command, which the project needs and does not carry. `signoff run` takes each configuration in `signoff/`. `signoff/hall_channel.toml` runs every bench at the corners and mismatch samples of the locked limits in `signoff/hall_channel.limits.toml` and holds each figure to its row; `signoff/hall_chopped.toml` holds the chopped mode's rows of the project's own (the chopped zero-field reading and chop_drive's checks of what each set samples) at the same corners, and runs beside the channel's configuration so that its serial chopped reading starts at once, since signoff starts a configuration's benches in the order of its rows, the locked rows first; `signoff/integrator1.toml` checks the drawn first integrator (DRC in the kit's KLayout deck and Magic's full rules, LVS in Magic and netgen, extraction) and holds OTA1's phase margin on the extracted block alone against `signoff/integrator1.limits.toml`. `signoff/spin_switch.toml`, `signoff/plate_bias.toml` and `signoff/comparator.toml` make the same layout checks on the other drawn blocks, at the corners of their locked limits files, each with one row of the project's own on the extracted block alone: the spread of the four orientations' plate currents over three seeds, the drive's output resistance, and the decision time at 1 mV. The drawn comparator meets its own 5 ns but not the channel's strobe of about 3.2 ns at ss_cold, so the channel keeps its schematic. All of them simulate the extraction with the parallel fingers of each transistor joined by `layout/parallel_fingers.py`, which signoff checks against the schematic and Magic's capacitance. The last line of each run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the list of rows not yet met and parts not yet built, which CI prints.

## 6 Use

| Command | What it does |
|---|---|
| `make setup` | first, on a new machine: installs the Python packages that the tests and CI import (NumPy, pytest and KLayout's Python module); `make plots` needs matplotlib as well |
| `make` | one channel reading at +100 mT at the typical corner, with its figures |
| `make bench BENCH=span CORNER=ss_cold` | one bench at one corner |
| `make layout` | draws the first integrator, spin switch, plate bias and comparator into build/gds |
| `make extract` | the layouts, their Magic extractions and the extractions with their fingers joined |
| `make unit` | the tests of the reading code, the loop-gain code, the finger joining, the plate model, the block runs and the model sweeps |
| `make test` | the unit tests, then `signoff run` whole on every configuration |
| `make crossings` | outside CI: the span at the eight vertices of process, supply and temperature with the passives both ways, and the block benches at the crossings; writes the tables of the design notes, section 4 |
| `make overload` | outside CI: one reading at +150 mT with 5 mV of plate offset at ss_cold, with the peaks of y1 and y2 |
| `make decimator` | the decimator's self-checking bench and reset test, and the channel logic's closed-loop bench and reset test, in Icarus |
| `make cosim` | compiles the channel logic and its bridge module for the chopped transistor reading |
| `make chopped` | outside CI: chopped zero-field readings over six seeds at tt and three at ss_cold and ff_hot, at 1 and 5 mV of plate offset, and chopped readings at +-100 mT at tt; writes doc/chopped.rst, about an hour on 8 cores |
| `make sweeps` | outside CI: the model's long sweeps at tt (transfer, overload and recovery, offset fold against set mismatch, resolution against field, bitstream spectrum), CSV files in `build/sweeps`, about 4 minutes of one core |
| `make plots` | the datasheet plots in `doc/plots` from the sweeps, the OTA1 loop bench at tt and the four drawn blocks |
| `bash .ci/run` | installs what the tests use, runs `make test` and prints the pending list |

Run 11 of .ci/run, on a clean clone of commit 0fbdc8b with an empty HOME and the shared documents beside it, took 3,247 s (54.1 minutes) and ended with exit code 0: SIGNOFF PASS for the channel, the chopped mode, the first integrator, the spin switch and the plate bias, and SIGNOFF OPEN for the comparator, whose decision-time row was then on the pending list (the comparator was redrawn at commit 6683e3b, after which its configuration alone ends in SIGNOFF PASS; the later commits, that one and the documents, did not get a whole run of .ci/run). 219 unit tests passed. The channel's spec check took 2,729 s and its four planted faults 490 s; the chopped mode's configuration ran beside it and took 1,013 s for its spec check. The reading at +100 mT at tt cost 514 CPU-seconds with every core busy, and the chopped reading 979, 1.9 ordinary readings. Run 10, on commit 1fc11d4, ended with exit code 2 after 69 minutes: with the comparator's pairs written with two fingers and a dummy device added to the spin switch for the drawn blocks, one of offset_fold's nine readings was refused for wrong decisions (design notes, section 1.7), and both schematic changes were undone for run 11. Run 9 was stopped before its end to make way for run 10.

Run 8 of .ci/run, on a clean clone of commit 79fe273 with an empty HOME and the shared documents beside it, on a machine otherwise idle until its last 33 minutes, when the chopped configuration's own run and the model sweeps ran beside it, took 9,377 s (156 minutes) and ended in SIGNOFF PASS for the channel and for the first integrator, with exit code 0. The channel's spec check took 7,999 s and its five planted faults 1,350 s, nearly all of it the cascode fault, whose model bench reruns the block runs and the model at three corners; the first integrator's configuration, with the layout fault, ran beside it. The run holds 39 channel readings (span 6, offset_fold 18, ripple 6, offset_sigma 6, model 3) and the chopped reading. With every core busy one reading cost 1,016 to 1,496 CPU-seconds; the reading at +100 mT at tt cost 1,353, at 284 accepted time points a microsecond and 5.3e5 Newton iterations. The chopped reading started 114 minutes into the run, after the locked rows' readings had started, and cost 1,207 CPU-seconds, most of it alone on the machine. The chopped mode's rows now run in their own configuration beside the channel's (section 5); that configuration alone, on the files of commit 0f160c1, ended in SIGNOFF PASS, with its spec check in 1,354 s and its planted fault caught in 101 s. The landing run of commit bd6cdc4, with the same readings, took 2,735 s (45.6 minutes) on the landing machine, so the same work ran about three times as slowly on the machine of run 8; that landing run failed, with exit code 2, because the patch of the planted fault ota_sink_area no longer applied to the redrawn layout script (design notes, section 2), and run 8 is the first run with the patches redrawn. The 4-minute target for a reading, the 45-minute limit for CI and the project's own 100-minute budget are missed and stay in the pending list.

Run 5, on commit 5e2d725, took 5,618 s (93.6 minutes), with the reading at +100 mT at tt at 1,171 CPU-seconds with every core busy. Run 4, on commit d9d77bf, passed all 15 items of the channel's specification after 5,418 s, but its landing run did not finish within two hours: the planted cascode fault was judged on the model bench, so it reran three transistor readings after the spec check. The row ota1_gain now reads the bench model_fit, the same block runs and model without the transistor reading.

## 7 Files

| Folder | Contents |
|---|---|
| circuits/ | the blocks and the channel top level |
| layout/ | the drawing script of the first integrator, its extraction settings and the finger joining |
| benches/ | ngspice decks, the plate model, the bench sources and the bridge module of the chopped reading |
| rtl/ | the channel logic: the sinc3 decimator, the chop sequencer and hall_logic, which joins them |
| model/ | the real-number model of the channel |
| tb/ | the benches and reset tests of the decimator and of the channel logic, the logic's reference in Python and the decimator's checks |
| flow/ | the decimator's OpenROAD flow script, settings and constraints |
| scripts/ | the reading code, the loop-gain code, the crossing runs, the Icarus harness of the decimator, the block runs and bench of the model, its sweeps and the plots |
| tests/ | unit tests, their cases and the planted faults |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| crossings/ | the configurations of the crossing runs and of the chopped runs outside CI |
| doc/ | the datasheet and its plots, the design review, the design notes, and the generated crossing and chopped-run tables |

The tools used are ngspice 45 with its Icarus bridge (ivlng, for d_cosim), Icarus Verilog 13, KLayout's Python module, Magic and netgen (through `signoff`), Yosys and OpenROAD through the kit's OpenROAD flow scripts under `FLOW_HOME`, jq, Python 3.11 with NumPy and pytest, and `signoff`, with the SKY130 PDK under `PDK_ROOT`. The plots also need Matplotlib.
