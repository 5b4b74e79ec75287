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

* input c sits next to the output in the PMOS stack
.subckt phase_logic_nor3 a b c y vdd vss wn=0.5 wp=6
Xpa  s1    a  vdd   vdd  sky130_fd_pr__pfet_01v8  w={wp} l=0.15 nf=1 as={wp*0.29} ad={wp*0.29} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
Xpb  s2    b  s1    vdd  sky130_fd_pr__pfet_01v8  w={wp} l=0.15 nf=1 as={wp*0.29} ad={wp*0.29} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
Xpc  y     c  s2    vdd  sky130_fd_pr__pfet_01v8  w={wp} l=0.15 nf=1 as={wp*0.29} ad={wp*0.29} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
Xna  y     a  vss   vss  sky130_fd_pr__nfet_01v8  w={wn} l=0.15 nf=1 as={wn*0.29} ad={wn*0.29} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
Xnb  y     b  vss   vss  sky130_fd_pr__nfet_01v8  w={wn} l=0.15 nf=1 as={wn*0.29} ad={wn*0.29} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
Xnc  y     c  vss   vss  sky130_fd_pr__nfet_01v8  w={wn} l=0.15 nf=1 as={wn*0.29} ad={wn*0.29} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
.ends phase_logic_nor3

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

* AND gate driving about 0.45 pF of switch gates and wire in two stages; yb
* is its inverse, one stage ahead
.subckt phase_logic_driver a b y yb vdd vss wn=3 wp=7.5
Xnand   a   b   yb   vdd vss  phase_logic_nand2  wn=1.6  wp=1.6
Xinv    yb  y        vdd vss  phase_logic_inv    wn={wn} wp={wp}   $ 0.45 pF in about 1 ns at ss_cold
.ends phase_logic_driver

* Select of one drive slot, taken from CHOP while pass is high and held as
* charge on the gates it drives while the slot drives the plate. A node held
* by charge keeps its level through any integration step, where a static
* latch can be upset. drive_0 is the slot's orientation for CHOP low,
* drive_1 for CHOP high, each on while off is low.
.subckt phase_logic_slot chop pass pass_b off drive_0 drive_1 vdd vss
Xpass_n  held  pass    chop vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xpass_p  held  pass_b  chop vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xselect  held  select         vdd vss  phase_logic_inv  wn=0.5 wp=1.2
* held also drives drive_0 directly. Its rise at each release of the slot
* lifts a low held by about 0.1 V, well inside the logic low.
Xdrive0  off   held    drive_0 vdd vss  phase_logic_nor2  wn=1 wp=5   $ 0.12 pF in about 1 ns at ss_cold, as one inverter did
Xdrive1  off   select  drive_1 vdd vss  phase_logic_nor2  wn=1 wp=5
.ends phase_logic_slot

* ============================================================================
* Phase logic
* ============================================================================
.subckt phase_logic VDD VSS CLK CHOP Q QB PHIA PHIB PHIAE PHIBE DRVA DRVB DRVC DRVD STROBE
+ SELAP SELAN SELBP SELBN DOUT DCLK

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
Xgap_a     a_set    a_early   VDD VSS  phase_logic_delay  l=2 cap=10   $ gap over 3 ns at ff, -40 C, 1.98 V, the fastest case
Xlead_a    a_early  a_main    VDD VSS  phase_logic_delay  l=1 cap=3    $ early phase leads by over 1 ns in the fastest case

* Every driver has two stages, so all edges of a phase land within about
* 0.1 ns of each other. The early phase rises with a_main and falls with
* a_early. Its lighter load would let it rise first, so its output stage is
* the smaller one.
Xphia      a_main  VDD         PHIA   phia_b   VDD VSS  phase_logic_driver
Xphiae     a_main  a_early     PHIAE  phiae_b  VDD VSS  phase_logic_driver  wn=2 wp=5
Xselbp     a_main  Q           SELBP  selbp_b  VDD VSS  phase_logic_driver
Xselbn     a_main  QB          SELBN  selbn_b  VDD VSS  phase_logic_driver

* ----------------------------------------------------------------------------
* Phase B
* ----------------------------------------------------------------------------
Xgap_b     b_set    b_early   VDD VSS  phase_logic_delay  l=2 cap=10
Xlead_b    b_early  b_main    VDD VSS  phase_logic_delay  l=1 cap=3

Xphib      b_main  VDD         PHIB   phib_b   VDD VSS  phase_logic_driver
Xphibe     b_main  b_early     PHIBE  phibe_b  VDD VSS  phase_logic_driver  wn=2 wp=5
Xselap     b_main  Q           SELAP  selap_b  VDD VSS  phase_logic_driver
Xselan     b_main  QB          SELAN  selan_b  VDD VSS  phase_logic_driver

* ----------------------------------------------------------------------------
* Spin drive
* ----------------------------------------------------------------------------
* Slot A (orientation A or C) is on while PHIB is low and slot B (B or D)
* while PHIA is low, so both are on through each gap and the plate current
* never opens. Each slot takes CHOP only while it is off, so a change of
* CHOP is an ordinary handover. CHOP must change early in a phase, as it
* does when it is launched from the rise of DCLK.
Xslot_a    CHOP  PHIB phib_b PHIB DRVA DRVC VDD VSS  phase_logic_slot
Xslot_b    CHOP  PHIA phia_b PHIA DRVB DRVD VDD VSS  phase_logic_slot

* ----------------------------------------------------------------------------
* Strobe, decimator clock and bitstream
* ----------------------------------------------------------------------------
* The strobe is a pulse of about half the gap, from the fall of a main phase
* until gap_late rises. A latched StrongARM left in a quiet gap flipped in a
* single long integration step, and the store followed it. The comparator is
* therefore back in reset for the second half of the gap, well before the
* next transfer moves y2.
Xgap       PHIA     PHIB  gap       VDD VSS  phase_logic_nor2  wn=0.5 wp=2
Xgap_late  gap      gap_late        VDD VSS  phase_logic_delay l=1.5  cap=6   $ 3.2 ns at ss_cold for a 1.85 ns decision
Xstrobe    gap_late PHIB  PHIA  STROBE  VDD VSS  phase_logic_nor3  wn=1   wp=8   $ about 30 fF of comparator and wire

* DCLK falls with the early phase, at least 1 ns before the main phase and
* the strobe, so DOUT still holds the previous decision when it is sampled.
Xdclk_nor  PHIAE  PHIBE   dclk_b  VDD VSS  phase_logic_nor2  wn=0.5 wp=2
Xdclk      dclk_b DCLK            VDD VSS  phase_logic_inv   wn=1   wp=2.5

Xdout      QB     DOUT            VDD VSS  phase_logic_inv   wn=1   wp=2.5   $ 50 fF and wire

.ends phase_logic
