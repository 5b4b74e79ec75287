* ============================================================================
* plate_bias.spice  wide-swing 1:10 PMOS mirror for the plate
* ============================================================================
* The output device drives PMIR, which feeds the four switched cascodes of
* spin_switch. VBC biases those cascodes so that the mirror keeps about
* 0.2 V across it, which a plain cascode cannot do at 1.62 V.

.subckt plate_bias VDD VSS IBP PMIR VBC

* ----------------------------------------------------------------------------
* Reference branch, 100 uA out of IBP
* ----------------------------------------------------------------------------
* lvt, because a standard pfet needs about 1.4 V of Vsg at 1 mA at ss and -40 C
Xref     refc IBP  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=160  l=1    nf=8  as=26.1  ad=23.2 ps=182.61  pd=162.32
* cascode at the output cascodes' current density
Xrefcas  IBP  VBC  refc VDD  sky130_fd_pr__pfet_01v8_lvt w=40   l=0.35 nf=2  as=11.6  ad=5.8  ps=81.16   pd=40.58

* ----------------------------------------------------------------------------
* Mirror output, 1 mA
* ----------------------------------------------------------------------------
* 80 fingers against 8 set the 1:10 ratio. L = 1 um for output resistance:
* a cascode's threshold moves its orientation's current by about 0.03 to
* 0.05 % a mV, where L = 0.5 um gave 0.045 to 0.074 %
Xout     PMIR IBP  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=1600 l=1    nf=80 as=237.8 ad=232  ps=1663.78 pd=1623.2

* ----------------------------------------------------------------------------
* Cascode bias
* ----------------------------------------------------------------------------
* two fingers give about 25 uA into the NMOS diode
Xtap     ntap IBP  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=40   l=1    nf=2  as=11.6  ad=5.8  ps=81.16   pd=40.58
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
