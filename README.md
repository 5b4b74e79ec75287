# azure-spin

azure-spin is the magnetic-field channel of an automotive position-sensing chip on SKY130. A spinning-current Hall plate is read directly by a double-sampled, second-order, 1-bit switched-capacitor delta-sigma modulator, and a sinc3 decimator by 128 turns the bitstream into a reading. The two sampling sets of the first integrator take the two spinning orientations of the plate, so the Hall voltage enters the loop at DC while the plate offset alternates at half the 2 MS/s sample rate, where the decimator has a zero. The channel resolves +-150 mT with full scale at +-200 mT, runs from one 1.62 to 1.98 V supply shared with the chip's logic, and works from -40 to 125 C.

## 1 Block diagram

```
 IBP ──► plate_bias ──► spin_switch ◄──► H1..H4 (plate) ──► integrator1 ──► integrator2 ──► comparator ──► DOUT
         1:10 lvt       switched lvt                        Cs1 sets A/B     C2s, Cd2,       StrongARM
         mirror         cascodes, NMOS                      = DAC1, Cf1,     Cf2, OTA2,
                        drive-low                           OTA1, SC CMFB    SC CMFB
 IBO ──► ota_bias ──► OTA1, OTA2         VREFP, VREFN ──► DAC1, DAC2        VCMI, VCMO ──► integrators
 CLK ──► phase_logic: phiA, phiB, early phases, spin drive, strobe, DAC select, DOUT and DCLK buffers
 DOUT, DCLK ──► sinc3 decimator (rtl/sinc3_decimator.sv) ──► reading
```

Every block is a hand-written ngspice subcircuit in `circuits/`. `hall_channel.spice` joins them with estimated wire loads; its `hall_core` brings out the feedback ports of both integrators for the loop benches.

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
| DCLK | output | 2 MHz | high during each phase; the decimator samples DOUT on its falling edge, at the end of each phase, and DOUT changes at least 0.74 ns later |

A reading in mT is d dV / (S I), from the decimated value d in -1 to +1 after 512 bits taken from 20 us on, the measured reference difference dV, the measured plate current I and S = 110 V/(A T). A reading is valid only with all 512 bits, a ones density between 0.02 and 0.98, a value inside 190 mT, both OTA output common modes within 50 mV of VCMO at the end of the record and, with a field applied, within 30 mT of it.

## 3 Results

The table gives every row of the locked limits with the figure measured at each corner where the row asks for it. Every figure comes from the one CI run of .ci/run on a clean clone (run 1, below), from transistor schematics in ngspice, with the estimated wire loads. No block is drawn yet, so no figure is extracted, and the model is not built.

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| span_typical, span error (%) | -1 to 1 at tt | -0.221 | | | schematic | met |
| span, span error (%) | -2 to 2, extracted first integrator | -0.221 | -0.216 | -0.191 | schematic | met on the schematic, layout pending |
| offset_fold, zero shift (mT), worst of 3 seeds | at most 0.25, extracted | 0.105 | 0.144 | 0.079 | schematic | met on the schematic, layout pending |
| ripple, shift of the +100 mT reading (mT) | at most 0.3 | 1.356 | 0.013 | 0.004 | schematic | missed at tt, pending |
| ota1_phase_margin (deg) | at least 60, extracted | 76.3 | 78.3 | 71.1 | schematic | met on the schematic, layout pending |
| ota1_noise, 100 Hz to 7.81 kHz (uV rms) | at most 6 at tt | 4.57 | | | schematic .noise, an estimate | met |
| power (mW) | at most 6.5 at tt | 3.89 | 3.37 | 4.67 | schematic | met |
| ota2_phase_margin (deg) | at least 60 | 82.7 | 86.0 | 80.5 | schematic | met |
| model_agreement (mT) | at most 0.5 | | | | model | not built, pending |
| decimator_bench, failures | 0 | | | | logic | not built, pending |
| decimator_reset, unknown bits | 0 | | | | logic | not built, pending |
| decimator setup and hold slack (ns) | at least 0 | | | | flow | not built, pending |
| decimator_route, violations | 0 | | | | flow | not built, pending |
| offset_sigma, sigma of 6 seeds (mV), stretch | at most 1 | 0.581 | | | schematic | met |
| resolution (mT rms), stretch | at most 0.1 | | | | model | not built |

The span bench also prints the plate drive, shown below for the same run. The plate current is the mean over the settled part of each phase.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| plate current, orientation A (mA) | 1.038 | 1.010 | 1.165 |
| plate current, orientation B (mA) | 1.038 | 1.010 | 1.165 |
| mirror Vsd (V) | 0.315 | 0.250 | 0.380 |
| reading at +100 mT (mT) | 99.781 | 99.785 | 99.809 |
| reading at -100 mT (mT) | -99.778 | -99.784 | -99.810 |
| OTA1, OTA2 output common-mode error at 20 us (mV) | -5.2, -5.5 | -3.9, -4.2 | -7.6, -8.4 |
| OTA1 loop crossing (MHz), margin by voltage injection alone (deg) | 16.1, 96.4 | 19.8, none inside the tones | 14.4, 90.7 |
| OTA2 loop crossing (MHz), margin by voltage injection alone (deg) | 7.1, 87.3 | 9.2, 91.2 | 6.1, 85.0 |

The loop benches combine a voltage and a current injection at the break by Middlebrook's formula. Voltage injection alone reads the margins 5 to 20 degrees high here, which is why it is printed only for comparison.

## 4 Sign-off

The project is judged by `signoff`, the machine's sign-off command, which the project needs and does not carry. `signoff run signoff/hall_channel.toml` runs every bench at the corners and mismatch samples of the locked limits in `signoff/hall_channel.limits.toml` and holds each figure to its row. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the list of rows not yet met and parts not yet built, which CI prints.

## 5 Use

| Command | What it does |
|---|---|
| `make` | one channel reading at +100 mT at the typical corner, with its figures |
| `make bench BENCH=span CORNER=ss_cold` | one bench at one corner |
| `make unit` | the tests of the reading code, the loop-gain code and the plate model |
| `make test` | the unit tests, then `signoff run` whole |
| `bash .ci/run` | installs what the tests use, runs `make test` and prints the pending list |

Run 1 of .ci/run, on a clean clone with an empty HOME and the shared documents beside it on 8 cores, took 4287 s (71.5 minutes) and ended in SIGNOFF FAIL, because the ripple row was missed and not yet listed. With ripple listed, run 2 of .ci/run on a clean clone took 4532 s (75.5 minutes), gave the same figures and ended in SIGNOFF OPEN with exit code 0. The target of 45 minutes is missed by 26.5 minutes: the 36 channel readings of the span, offset_fold, ripple and offset_sigma benches take about 11 minutes of one core each. One channel reading took 11.2 minutes of one core at tt (the +100 mT reading of span in that run), against 3 minutes planned. The cost is Gear integration with a truncation tolerance of 3, which the comparator latch needs for correct decisions and which takes about 470 time points a microsecond.

## 6 Files

| Folder | Contents |
|---|---|
| circuits/ | the blocks and the channel top level |
| benches/ | ngspice decks, the plate model and the bench sources |
| rtl/ | the sinc3 decimator |
| scripts/ | the reading code, the loop-gain code and the Icarus harness of the decimator |
| tests/ | unit tests, their cases and the planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review and the design notes |

The tools used are ngspice 45, Icarus Verilog 13, Python 3.11 with NumPy and pytest, and `signoff`, with the SKY130 PDK under `PDK_ROOT`.
