* ============================================================================
* integrator2.spice  second integrator, double-sampled y1 input and DAC2
* ============================================================================
* Each set samples y1 on C2s and holds Cd2 at VREFN in its sampling phase.
* In its transfer phase C2s goes to VCMO and Cd2 of one side to VREFP by the
* decision, so y2 gains y1 - 2 v in units of 22 mV.

.subckt integrator2 VDD VSS INP INN VREFP VREFN VCMI VCMO
+ PHIA PHIB PHIAE PHIBE SELAP SELAN SELBP SELBN FBP FBN OUTP OUTN
+ VBP VBPC VBNC VBN

* ----------------------------------------------------------------------------
* OTA2
* ----------------------------------------------------------------------------
Xota     VDD VSS sump sumn OUTP OUTN VCMO PHIA PHIB VBP VBPC VBNC VBN ota_fc

* ----------------------------------------------------------------------------
* Cf2, 2 units a side
* ----------------------------------------------------------------------------
Xcfp00 sumn FBP sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcfp01 sumn FBP sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcfn00 sump FBN sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcfn01 sump FBN sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* ----------------------------------------------------------------------------
* Set A: C2s of 2 units and Cd2 of 4 units a side
* ----------------------------------------------------------------------------
Xc2ap00 topap botap sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xc2ap01 topap botap sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xc2an00 topan botan sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xc2an01 topan botan sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcdap00 topap dacap sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcdap01 topap dacap sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcdap02 topap dacap sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcdap03 topap dacap sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcdan00 topan dacan sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcdan01 topan dacan sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcdan02 topan dacan sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcdan03 topan dacan sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* y1 sits at 0.6 V, so these get the widest switches of the block
Xinap    botap PHIA  INP   VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xinan    botan PHIA  INN   VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xcmoap   botap PHIB  VCMO  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xcmoan   botan PHIB  VCMO  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xrstap   dacap PHIA  VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xrstan   dacan PHIA  VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xdacapp  dacap SELAP VREFP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xdacapn  dacap SELAN VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xdacanp  dacan SELAN VREFP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xdacann  dacan SELAP VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xcmiap   topap PHIAE VCMI  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xcmian   topan PHIAE VCMI  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xsumap   topap PHIBE sumn  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xsuman   topan PHIBE sump  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* ----------------------------------------------------------------------------
* Set B: C2s of 2 units and Cd2 of 4 units a side
* ----------------------------------------------------------------------------
Xc2bp00 topbp botbp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xc2bp01 topbp botbp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xc2bn00 topbn botbn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xc2bn01 topbn botbn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcdbp00 topbp dacbp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcdbp01 topbp dacbp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcdbp02 topbp dacbp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcdbp03 topbp dacbp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcdbn00 topbn dacbn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcdbn01 topbn dacbn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcdbn02 topbn dacbn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcdbn03 topbn dacbn sky130_fd_pr__cap_mim_m3_1 w=11 l=11

Xinbp    botbp PHIB  INP   VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xinbn    botbn PHIB  INN   VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xcmobp   botbp PHIA  VCMO  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xcmobn   botbn PHIA  VCMO  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xrstbp   dacbp PHIB  VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xrstbn   dacbn PHIB  VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xdacbpp  dacbp SELBP VREFP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xdacbpn  dacbp SELBN VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xdacbnp  dacbn SELBN VREFP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xdacbnn  dacbn SELBP VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xcmibp   topbp PHIBE VCMI  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xcmibn   topbn PHIBE VCMI  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xsumbp   topbp PHIAE sumn  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xsumbn   topbn PHIAE sump  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* ----------------------------------------------------------------------------
* Estimated wiring until the block is drawn
* ----------------------------------------------------------------------------
Cwsump   sump  VSS 30f
Cwsumn   sumn  VSS 30f
Cwtopap  topap VSS 15f
Cwtopan  topan VSS 15f
Cwtopbp  topbp VSS 15f
Cwtopbn  topbn VSS 15f

.ends integrator2
