# azure-spin

azure-spin is the magnetic-field channel of an automotive position-sensing chip on SKY130. A spinning-current Hall plate is read directly by a double-sampled, second-order, 1-bit switched-capacitor delta-sigma modulator, and a sinc3 decimator by 128 turns the bitstream into a reading. The two sampling sets of the first integrator take the two spinning orientations of the plate, so the Hall voltage enters the loop at DC while the plate offset alternates at half the 2 MS/s sample rate, where the decimator has a zero. The channel resolves +-150 mT with full scale at +-200 mT, runs from one 1.62 to 1.98 V supply shared with the chip's logic, and works from -40 to 125 C.

## 1 Block diagram

```
 IBP ──► plate_bias ──► spin_switch ◄──► H1..H4 (plate) ──► integrator1 ──► integrator2 ──► comparator ──► DOUT
         1:10 lvt       switched lvt                        Cs1 sets A/B     C2s, Cd2,       StrongARM,
         mirror         cascodes, NMOS                      = DAC1, Cf1,     Cf2, OTA2,      decision held
                        drive-low, off                      OTA1, SC CMFB    SC CMFB         as charge
                        copies                              (drawn)
 IBO ──► ota_bias ──► OTA1, OTA2         VREFP, VREFN ──► DAC1, DAC2        VCMI, VCMO ──► integrators
 CLK ──► phase_logic: phiA, phiB, early phases, spin drive, strobe for half of each gap, DAC select, DOUT and DCLK
 DOUT, DCLK ──► sinc3 decimator (rtl/sinc3_decimator.sv) ──► reading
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
| H1, H2, H3, H4 | inout | 0 to 1.2 V | plate terminals in ring order |
| DOUT | output | logic | bitstream, one bit a phase |
| DCLK | output | 2 MHz | high during each phase; it falls with the early phase at the end of each phase, the decimator samples DOUT on that edge, and DOUT changes at least 2.4 ns later (phase_timing at ff, -40 C, 1.98 V) |

A reading in mT is d dV / (S I), from the decimated value d in -1 to +1 after 512 bits taken from 20 us on, the measured reference difference dV, the measured plate current I and S = 110 V/(A T). A reading is valid only with all 512 bits, a ones density between 0.02 and 0.98, a value inside 190 mT, both OTA output common modes within 50 mV of VCMO at the end of the record and, with a field applied, within 30 mT of it. In every phase the select line of the set that transfers must match the bit captured for that phase, and each bit must follow the sign of the y2 it was decided on wherever y2 lies beyond 40 mV.

## 3 Results

The table gives every row of the locked limits, and the project's own row on OTA1's gain, with the figure measured at each corner where the row asks for it. Every figure comes from run 5 of .ci/run on a clean clone of commit 5e2d725 (section 5), with the first integrator extracted from its layout and the other blocks as schematics with estimated wire loads. Runs 3 and 4 of .ci/run, and runs of the same benches by `signoff sim` outside CI, gave the same figures to the last digit printed. The datasheet, doc/datasheet.rst, gives the same figures with the model's parameters, its sweeps and the decimator's timing.

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| span_typical, span error (%) | -1 to 1 at tt | -0.225 | | | extracted | met |
| span, span error (%) | -2 to 2 | -0.225 | -0.230 | -0.188 | extracted | met |
| offset_fold, zero shift (mT), worst of 3 seeds | at most 0.25 | 0.098 | 0.141 | 0.081 | extracted | met |
| ripple, shift of the +100 mT reading (mT) | at most 0.3 | 0.060 | 0.016 | 0.010 | extracted | met |
| ota1_phase_margin (deg), in the channel | at least 60 | 75.6 | 77.3 | 71.0 | extracted | met |
| ota1_phase_margin (deg), first integrator alone | at least 60 | 75.7 | 77.4 | 71.2 | extracted | met |
| ota1_noise, 100 Hz to 7.81 kHz (uV rms) | at most 6 at tt | 4.75 | | | extracted, .noise, an estimate | met |
| power (mW) | at most 6.5 at tt | 3.89 | 3.37 | 4.66 | extracted | met |
| ota2_phase_margin (deg) | at least 60 | 82.7 | 86.0 | 80.5 | extracted | met |
| model_agreement (mT) | at most 0.5 | 0.011 | 0.055 | 0.049 | model against extracted | met |
| ota1_gain, own row (dB) | at least 60 | 75.0 | 76.2 | 71.6 | model block run, extracted | met |
| decimator_bench, failures | 0 | 0 | | | logic, Icarus | met |
| decimator_reset, unknown bits | 0 | 0 | | | logic, Icarus | met |
| decimator setup and hold slack (ns) | at least 0 | 456.663, 0.218 | | | routed, slow and fast Liberty | met |
| decimator_route, violations | 0 | 0 | | | routed | met |
| offset_sigma, sigma of 6 seeds (mV), stretch | at most 1 | 0.533 | | | extracted | met |
| resolution (mT rms), stretch | at most 0.1 | 0.054 | 0.045 | 0.061 | model | met |

The drawn first integrator covers 104,055 um2, and is DRC and LVS clean in the same run. The channel benches also print the figures below, from the same run. The plate current is the mean over the settled part of each phase.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| plate current, both orientations (mA) | 1.038 | 1.010 | 1.164 |
| mirror Vsd (V) | 0.315 | 0.250 | 0.380 |
| reading at +100 mT (mT) | 99.516 | 99.666 | 99.074 |
| reading at -100 mT (mT) | -100.035 | -99.873 | -100.551 |
| OTA1, OTA2 output common-mode error at 20 us (mV) | 0.2, -5.5 | 2.8, -4.2 | -4.3, -8.4 |
| OTA1 loop crossing (MHz) | 14.4 | 17.6 | 12.9 |
| OTA2 loop crossing (MHz) | 7.1 | 9.2 | 6.1 |
| OTA1, OTA2 common-mode step overshoot (%) | 0.5, 3.6 | 1.0, 5.6 | 0.6, 3.8 |
| OTA1, OTA2 common-mode settling to 1 % (ns) | 202, 235 | 161, 220 | 231, 285 |

The loop benches combine a voltage and a current injection at the break by Middlebrook's formula; voltage injection alone reads the margins 5 to 20 degrees high. The span at the sixteen vertices of process, supply and temperature, with the passives at both extremes, lies between -0.188 and -0.309 %, every reading valid (design notes, section 4).

## 4 Sign-off

The project is judged by `signoff`, the machine's sign-off command, which the project needs and does not carry. `signoff run` takes each configuration in `signoff/`. `signoff/hall_channel.toml` runs every bench at the corners and mismatch samples of the locked limits in `signoff/hall_channel.limits.toml` and holds each figure to its row; `signoff/integrator1.toml` checks the drawn first integrator (DRC in the kit's KLayout deck and Magic's full rules, LVS in Magic and netgen, extraction) and holds OTA1's phase margin on the extracted block alone against `signoff/integrator1.limits.toml`. Both simulate the extraction with the parallel fingers of each transistor joined by `layout/parallel_fingers.py`, which signoff checks against the schematic and Magic's capacitance. The last line of each run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the list of rows not yet met and parts not yet built, which CI prints.

## 5 Use

| Command | What it does |
|---|---|
| `make` | one channel reading at +100 mT at the typical corner, with its figures |
| `make bench BENCH=span CORNER=ss_cold` | one bench at one corner |
| `make layout` | draws the first integrator into build/gds/integrator1.gds |
| `make extract` | the layout, its Magic extraction and the extraction with its fingers joined |
| `make unit` | the tests of the reading code, the loop-gain code, the finger joining, the plate model, the block runs and the model sweeps |
| `make test` | the unit tests, then `signoff run` whole on every configuration |
| `make crossings` | outside CI: the span at the eight vertices of process, supply and temperature with the passives both ways, and the block benches at the crossings; writes the tables of the design notes, section 4 |
| `make overload` | outside CI: one reading at +150 mT with 5 mV of plate offset at ss_cold, with the peaks of y1 and y2 |
| `make decimator` | the decimator's self-checking bench and reset test in Icarus |
| `make sweeps` | outside CI: the model's long sweeps at tt (transfer, overload and recovery, offset fold against set mismatch, resolution against field, bitstream spectrum), CSV files in `build/sweeps`, about 4 minutes of one core |
| `make plots` | the datasheet plots in `doc/plots` from the sweeps, the OTA1 loop bench at tt and the drawn first integrator |
| `bash .ci/run` | installs what the tests use, runs `make test` and prints the pending list |

Run 5 of .ci/run, on a clean clone of commit 5e2d725 with an empty HOME and the shared documents beside it, on an otherwise idle machine, took 5,618 s (93.6 minutes) and ended in SIGNOFF PASS for the channel and for the first integrator, with exit code 0. The channel's spec check took 5,343 s and its three planted faults 215 s, and the first integrator's configuration, with the layout fault, ran beside it. It holds 39 channel readings (span 6, offset_fold 18, ripple 6, offset_sigma 6, model 3). With every core busy the reading at +100 mT at tt cost 1,171 CPU-seconds and the one at -100 mT 836, at 273 accepted time points a microsecond and 5.1e5 Newton iterations each. A 60 us run of the same deck alone on the machine took 156 CPU-seconds (design notes, section 2), so a whole reading alone would cost about 700 in proportion. The 4-minute target for a reading and the 45-minute limit for CI are missed and stay in the pending list.

Run 4, on commit d9d77bf, passed all 15 items of the channel's specification after 5,418 s, but its landing run did not finish within two hours: the planted cascode fault was judged on the model bench, so it reran three transistor readings after the spec check. The row ota1_gain now reads the bench model_fit, the same block runs and model without the transistor reading.

## 6 Files

| Folder | Contents |
|---|---|
| circuits/ | the blocks and the channel top level |
| layout/ | the drawing script of the first integrator, its extraction settings and the finger joining |
| benches/ | ngspice decks, the plate model and the bench sources |
| rtl/ | the sinc3 decimator |
| model/ | the real-number model of the channel |
| tb/ | the decimator's bench, its reset test and their command script |
| flow/ | the decimator's OpenROAD flow script, settings and constraints |
| scripts/ | the reading code, the loop-gain code, the crossing runs, the Icarus harness of the decimator, the block runs and bench of the model, its sweeps and the plots |
| tests/ | unit tests, their cases and the planted faults |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| crossings/ | the configuration of the crossing runs |
| doc/ | the datasheet and its plots, the design review, the design notes and the generated crossing tables |

The tools used are ngspice 45, Icarus Verilog 13, KLayout's Python module, Magic and netgen (through `signoff`), Yosys and OpenROAD through the kit's OpenROAD flow scripts under `FLOW_HOME`, jq, Python 3.11 with NumPy and pytest, and `signoff`, with the SKY130 PDK under `PDK_ROOT`. The plots also need Matplotlib.
