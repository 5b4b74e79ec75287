* ============================================================================
* phase_logic.spice  clock phases, strobe and DAC select gates
* ============================================================================

* ----------------------------------------------------------------------------
* Gates
* ----------------------------------------------------------------------------
.subckt phase_logic_inv a y vdd vss wn=0.5 wp=1.2 l=0.15
Xp  y  a  vdd  vdd  sky130_fd_pr__pfet_01v8  w={wp} l={l} nf=1 as={wp*0.29} ad={wp*0.29} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
Xn  y  a  vss  vss  sky130_fd_pr__nfet_01v8  w={wn} l={l} nf=1 as={wn*0.29} ad={wn*0.29} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
.ends phase_logic_inv

* input a sits next to the output in the NMOS stack
.subckt phase_logic_nand2 a b y vdd vss wn=0.8 wp=1.2
Xpa  y    a  vdd   vdd  sky130_fd_pr__pfet_01v8  w={wp} l=0.15 nf=1 as={wp*0.29} ad={wp*0.29} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
Xpb  y    b  vdd   vdd  sky130_fd_pr__pfet_01v8  w={wp} l=0.15 nf=1 as={wp*0.29} ad={wp*0.29} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
Xna  y    a  stack vss  sky130_fd_pr__nfet_01v8  w={wn} l=0.15 nf=1 as={wn*0.29} ad={wn*0.29} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
Xnb  stack b vss   vss  sky130_fd_pr__nfet_01v8  w={wn} l=0.15 nf=1 as={wn*0.29} ad={wn*0.29} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
.ends phase_logic_nand2

.subckt phase_logic_nor2 a b y vdd vss wn=0.5 wp=2
Xpa  y     a  stack vdd  sky130_fd_pr__pfet_01v8  w={wp} l=0.15 nf=1 as={wp*0.29} ad={wp*0.29} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
Xpb  stack b  vdd   vdd  sky130_fd_pr__pfet_01v8  w={wp} l=0.15 nf=1 as={wp*0.29} ad={wp*0.29} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
Xna  y     a  vss   vss  sky130_fd_pr__nfet_01v8  w={wn} l=0.15 nf=1 as={wn*0.29} ad={wn*0.29} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
Xnb  y     b  vss   vss  sky130_fd_pr__nfet_01v8  w={wn} l=0.15 nf=1 as={wn*0.29} ad={wn*0.29} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
.ends phase_logic_nor2

* Long-channel inverter loaded by MOS capacitors to both rails, so the load
* stays near constant over the swing. The delay tracks process and supply.
.subckt phase_logic_slow a y vdd vss wn=0.42 wp=1 l=1 cap=2
Xp    y    a  vdd  vdd  sky130_fd_pr__pfet_01v8  w={wp}  l={l} nf=1 as={wp*0.29}  ad={wp*0.29}  ps={2*(wp+0.29)}  pd={2*(wp+0.29)}
Xn    y    a  vss  vss  sky130_fd_pr__nfet_01v8  w={wn}  l={l} nf=1 as={wn*0.29}  ad={wn*0.29}  ps={2*(wn+0.29)}  pd={2*(wn+0.29)}
Xcapn vss  y  vss  vss  sky130_fd_pr__nfet_01v8  w={cap} l=1   nf=1 as={cap*0.29} ad={cap*0.29} ps={2*(cap+0.29)} pd={2*(cap+0.29)}
Xcapp vdd  y  vdd  vdd  sky130_fd_pr__pfet_01v8  w={cap} l=1   nf=1 as={cap*0.29} ad={cap*0.29} ps={2*(cap+0.29)} pd={2*(cap+0.29)}
.ends phase_logic_slow

* non-inverting delay
.subckt phase_logic_delay a y vdd vss l=1 cap=2
Xslow     a     slow  vdd vss  phase_logic_slow  wn=0.42 wp=1 l={l} cap={cap}   $ narrow, delay set by l and cap
Xrestore  slow  y     vdd vss  phase_logic_inv   wn=0.5  wp=1.2   $ restores the slow edge
.ends phase_logic_delay

* AND gate driving 0.4 pF of switch gates
.subckt phase_logic_driver a b y vdd vss
Xnand   a   b   y1  vdd vss  phase_logic_nand2  wn=0.8 wp=0.8    $ light load on Q and the phase nodes
Xinv1   y1  y2      vdd vss  phase_logic_inv    wn=0.5 wp=1.2    $ taper of about 3 a stage
Xinv2   y2  y3      vdd vss  phase_logic_inv    wn=1.5 wp=3.6
Xinv3   y3  y       vdd vss  phase_logic_inv    wn=4   wp=10    $ 0.42 pF in under 2 ns at ss_cold
.ends phase_logic_driver

* ============================================================================
* Phase logic
* ============================================================================
.subckt phase_logic VDD VSS CLK Q QB PHIA PHIB PHIAE PHIBE DRVA DRVB STROBE SELAP SELAN SELBP SELBN DOUT DCLK

* ----------------------------------------------------------------------------
* Clock input
* ----------------------------------------------------------------------------
Xclock_in    CLK      clock_b    VDD VSS  phase_logic_inv  wn=0.5 wp=1.2   $ light load on the clock line
Xclock_buf   clock_b  clock_buf  VDD VSS  phase_logic_inv  wn=0.5 wp=1.2

* ----------------------------------------------------------------------------
* Non-overlap latch
* ----------------------------------------------------------------------------
* Each side waits for the other phase output itself, so the gap includes the
* delay of the loaded drivers.
Xset_a   clock_b    PHIB  a_set  VDD VSS  phase_logic_nor2
Xset_b   clock_buf  PHIA  b_set  VDD VSS  phase_logic_nor2

* ----------------------------------------------------------------------------
* Phase A
* ----------------------------------------------------------------------------
Xgap_a     a_set    a_early   VDD VSS  phase_logic_delay  l=2 cap=10    $ gap over 3 ns at ff, -40 C, 1.98 V, the fastest case
Xlead_a    a_early  a_main    VDD VSS  phase_logic_delay  l=1 cap=3     $ early phase leads by over 1 ns in the fastest case
Xlag_a     a_main   a_late    VDD VSS  phase_logic_delay  l=0.5 cap=1   $ early phase rises a little after the main phase

* the last arriving input sits next to the output in every driver
Xphia      a_main  VDD      PHIA   VDD VSS  phase_logic_driver
Xphiae     a_late  a_early  PHIAE  VDD VSS  phase_logic_driver
Xselbp     a_main  decision   SELBP  VDD VSS  phase_logic_driver
Xselbn     a_main  decision_b SELBN  VDD VSS  phase_logic_driver

Xdrvb      PHIA  DRVB  VDD VSS  phase_logic_inv  wn=1 wp=2.5   $ 0.12 pF in about 1 ns at ss_cold

* ----------------------------------------------------------------------------
* Phase B
* ----------------------------------------------------------------------------
Xgap_b     b_set    b_early   VDD VSS  phase_logic_delay  l=2 cap=10
Xlead_b    b_early  b_main    VDD VSS  phase_logic_delay  l=1 cap=3
Xlag_b     b_main   b_late    VDD VSS  phase_logic_delay  l=0.5 cap=1

Xphib      b_main  VDD      PHIB   VDD VSS  phase_logic_driver
Xphibe     b_late  b_early  PHIBE  VDD VSS  phase_logic_driver
Xselap     b_main  decision   SELAP  VDD VSS  phase_logic_driver
Xselan     b_main  decision_b SELAN  VDD VSS  phase_logic_driver

Xdrva      PHIB  DRVA  VDD VSS  phase_logic_inv  wn=1 wp=2.5

* ----------------------------------------------------------------------------
* Strobe and decimator clock
* ----------------------------------------------------------------------------
* The comparator decides only in the gap between the phases, so it is reset
* before the next transfer moves y2. A decision held into the next transfer
* was seen to flip there. DCLK falls as the strobe rises, while DOUT still
* holds the previous decision.
Xgap_nor   PHIA   PHIB    gap     VDD VSS  phase_logic_nor2  wn=1 wp=4
Xstrobe1   gap    gap_b           VDD VSS  phase_logic_inv   wn=1 wp=2.5
Xstrobe    gap_b  STROBE          VDD VSS  phase_logic_inv   wn=2 wp=5
Xdclk      gap    DCLK            VDD VSS  phase_logic_inv   wn=1 wp=2.5

* ----------------------------------------------------------------------------
* Decision buffers and bitstream output
* ----------------------------------------------------------------------------
* The select drivers see the decision through two inverters, so their edges
* never reach the set-reset latch of the comparator.
Xhold_q1   Q            decision_n    VDD VSS  phase_logic_inv  wn=0.5 wp=1.2
Xhold_q2   decision_n   decision      VDD VSS  phase_logic_inv  wn=0.5 wp=1.2
Xhold_qb1  QB           decision_bn   VDD VSS  phase_logic_inv  wn=0.5 wp=1.2
Xhold_qb2  decision_bn  decision_b    VDD VSS  phase_logic_inv  wn=0.5 wp=1.2

Xdout1   decision    dout_b  VDD VSS  phase_logic_inv  wn=0.5 wp=1.2
Xdout2   dout_b  DOUT    VDD VSS  phase_logic_inv  wn=1   wp=2.5   $ 50 fF and wire

.ends phase_logic
