* ============================================================================
* spin_switch.spice  switched cascodes and drive-low switches of the plate
* ============================================================================
* Orientation A drives H1 to H3 while DRVA is high, B H2 to H4, C H3 to H1
* and D H4 to H2. The drive-high side has no series switch: each PMOS
* cascode is itself switched, its gate taken to VBC (on) or VDD (off).

* ----------------------------------------------------------------------------
* Cascode gate driver
* ----------------------------------------------------------------------------
* VBC lies between 0.6 and 1.1 V, so the on switch is a transmission gate
.subckt spin_switch_gate DRV GATE VBC VDD VSS
Xinvn    drvb DRV  VSS VSS   sky130_fd_pr__nfet_01v8     w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xinvp    drvb DRV  VDD VDD   sky130_fd_pr__pfet_01v8     w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xtgn     GATE DRV  VBC VSS   sky130_fd_pr__nfet_01v8     w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xtgp     GATE drvb VBC VDD   sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xoff     GATE DRV  VDD VDD   sky130_fd_pr__pfet_01v8     w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
.ends spin_switch_gate

* ============================================================================
* Spin switch
* ============================================================================
.subckt spin_switch VDD VSS PMIR VBC DRVA DRVB DRVC DRVD H1 H2 H3 H4

* ----------------------------------------------------------------------------
* Switched cascodes, one a terminal
* ----------------------------------------------------------------------------
* Each is one device of 20 fingers, so the kit draws its threshold for the
* whole 140 um2 (about 0.9 mV). The orientation currents differ by that
* draw through the mirror's output resistance, and their difference folds
* the plate offset into the reading. 20 fingers of 20 um give about 0.15 V
* of Vsd at 1 mA.
Xcasa    H1   gatea PMIR VDD  sky130_fd_pr__pfet_01v8_lvt w=400 l=0.35 nf=20 as=63.8 ad=58 ps=446.38 pd=405.8
Xcasb    H2   gateb PMIR VDD  sky130_fd_pr__pfet_01v8_lvt w=400 l=0.35 nf=20 as=63.8 ad=58 ps=446.38 pd=405.8
Xcasc    H3   gatec PMIR VDD  sky130_fd_pr__pfet_01v8_lvt w=400 l=0.35 nf=20 as=63.8 ad=58 ps=446.38 pd=405.8
Xcasd    H4   gated PMIR VDD  sky130_fd_pr__pfet_01v8_lvt w=400 l=0.35 nf=20 as=63.8 ad=58 ps=446.38 pd=405.8

Xgatea   DRVA gatea VBC VDD VSS  spin_switch_gate
Xgateb   DRVB gateb VBC VDD VSS  spin_switch_gate
Xgatec   DRVC gatec VBC VDD VSS  spin_switch_gate
Xgated   DRVD gated VBC VDD VSS  spin_switch_gate

* ----------------------------------------------------------------------------
* Drive-low switches, one a terminal
* ----------------------------------------------------------------------------
* 48 um keeps the drop under 20 mV at 1 mA at ss and -40 C. Every terminal
* carries one cascode and one drive-low switch, so a supply step reaches all
* four terminals alike.
Xlowa    H3   DRVA VSS  VSS   sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 as=8.7 ad=6.96 ps=62.9 pd=50.32
Xlowb    H4   DRVB VSS  VSS   sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 as=8.7 ad=6.96 ps=62.9 pd=50.32
Xlowc    H1   DRVC VSS  VSS   sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 as=8.7 ad=6.96 ps=62.9 pd=50.32
Xlowd    H2   DRVD VSS  VSS   sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 as=8.7 ad=6.96 ps=62.9 pd=50.32

.ends spin_switch
