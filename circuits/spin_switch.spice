* ============================================================================
* spin_switch.spice  switched cascodes and drive-low switches of the plate
* ============================================================================
* Orientation A drives H1 to H3 while DRVA is high, orientation B H2 to H4
* while DRVB is high. The drive-high side has no series switch: each PMOS
* cascode is itself switched, its gate taken to VBC (on) or VDD (off).

.subckt spin_switch VDD VSS PMIR VBC DRVA DRVB H1 H2 H3 H4

* ----------------------------------------------------------------------------
* Switched cascodes
* ----------------------------------------------------------------------------
* 20 units match the mirror's density, about 0.15 V of Vsd at 1 mA
Xcasa    H1   gatea PMIR VDD  sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 m=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
Xcasb    H2   gateb PMIR VDD  sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 m=20 as=5.8 ad=5.8 ps=40.58 pd=40.58

* ----------------------------------------------------------------------------
* Cascode gate drivers
* ----------------------------------------------------------------------------
* VBC lies between 0.6 and 1.1 V, so the on switch is a transmission gate
Xinva    drvab DRVA VSS VSS   sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xinvap   drvab DRVA VDD VDD   sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xtgan    gatea DRVA  VBC VSS  sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xtgap    gatea drvab VBC VDD  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xoffa    gatea DRVA  VDD VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

Xinvb    drvbb DRVB VSS VSS   sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xinvbp   drvbb DRVB VDD VDD   sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xtgbn    gateb DRVB  VBC VSS  sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xtgbp    gateb drvbb VBC VDD  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xoffb    gateb DRVB  VDD VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

* ----------------------------------------------------------------------------
* Drive-low switches
* ----------------------------------------------------------------------------
* 48 um keeps the drop under 20 mV at 1 mA at ss and -40 C
Xlowa    H3   DRVA VSS  VSS   sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=8 as=1.74 ad=1.74 ps=12.58 pd=12.58
Xlowb    H4   DRVB VSS  VSS   sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=8 as=1.74 ad=1.74 ps=12.58 pd=12.58

* ----------------------------------------------------------------------------
* Dummies
* ----------------------------------------------------------------------------
* An off cascode ties its sense terminal to VDD through its drain junction and
* gate overlap, while the other sense terminal sits on an off NMOS. Every
* terminal therefore carries an off copy of the device it lacks, so a supply
* step reaches both sense terminals alike. The cascode copies take their
* sources from PMIR, as the real ones do. With their sources at VDD, and so
* no reverse Vsg, each leaked about 0.2 mA into its terminal at ff, 125 C.
Xdumc    H3   VDD  PMIR VDD   sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 m=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
Xdumd    H4   VDD  PMIR VDD   sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 m=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
Xduma    H1   VSS  VSS  VSS   sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=8 as=1.74 ad=1.74 ps=12.58 pd=12.58
Xdumb    H2   VSS  VSS  VSS   sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=8 as=1.74 ad=1.74 ps=12.58 pd=12.58

.ends spin_switch
