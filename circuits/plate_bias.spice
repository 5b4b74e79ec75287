* ============================================================================
* plate_bias.spice  wide-swing 1:10 PMOS mirror for the plate
* ============================================================================
* The output device drives PMIR, which feeds the two switched cascodes of
* spin_switch. VBC biases those cascodes so that the mirror keeps about
* 0.2 V across it, which a plain cascode cannot do at 1.62 V.

.subckt plate_bias VDD VSS IBP PMIR VBC

* ----------------------------------------------------------------------------
* Reference branch, 100 uA out of IBP
* ----------------------------------------------------------------------------
* lvt, because a standard pfet needs about 1.4 V of Vsg at 1 mA at ss and -40 C
Xref     refc IBP  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 m=4  as=5.8 ad=5.8 ps=40.58 pd=40.58
* cascode at the output cascodes' current density
Xrefcas  IBP  VBC  refc VDD  sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 m=2 as=5.8 ad=5.8 ps=40.58 pd=40.58

* ----------------------------------------------------------------------------
* Mirror output, 1 mA
* ----------------------------------------------------------------------------
* 40 units against 4 sets the 1:10 ratio; L = 0.5 um for output resistance
Xout     PMIR IBP  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 m=40 as=5.8 ad=5.8 ps=40.58 pd=40.58

* ----------------------------------------------------------------------------
* Cascode bias
* ----------------------------------------------------------------------------
* one unit gives about 25 uA into the NMOS diode
Xtap     ntap IBP  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 m=1  as=5.8 ad=5.8 ps=40.58 pd=40.58
* long NMOS pair, so the sink copies the tap current closely
Xndiode  ntap ntap VSS  VSS  sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xnsink   VBC  ntap VSS  VSS  sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
* narrow and long, so VBC sits about 0.2 V below the cascode's own Vsg
Xbias    VBC  VBC  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
* holds VBC while the cascode gates switch onto it, about 8 units
Xdecap1  VBC  VDD  sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xdecap2  VBC  VDD  sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xdecap3  VBC  VDD  sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xdecap4  VBC  VDD  sky130_fd_pr__cap_mim_m3_1 w=11 l=11

.ends plate_bias
