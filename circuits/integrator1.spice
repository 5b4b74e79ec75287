* ============================================================================
* integrator1.spice  first integrator, double-sampled plate input and DAC1
* ============================================================================
* Set A samples the plate in orientation A during PHIA and transfers during
* PHIB; set B the reverse. Cs1 is both the sampling and the DAC capacitor:
* in its transfer phase each bottom plate goes to VREFP or VREFN by the
* decision, so a set carries Cs1 (Vin - v dV) onto Cf1. Top-plate switches
* open on the early phases, bottom-plate switches on the main phases.

.subckt integrator1 VDD VSS INAP INAN INBP INBN VREFP VREFN VCMI VCMO
+ PHIA PHIB PHIAE PHIBE SELAP SELAN SELBP SELBN FBP FBN OUTP OUTN
+ VBP VBPC VBNC VBN

* ----------------------------------------------------------------------------
* OTA1
* ----------------------------------------------------------------------------
Xota     VDD VSS sump sumn OUTP OUTN VCMO PHIA PHIB VBP VBPC VBNC VBN ota_fc

* ----------------------------------------------------------------------------
* Cf1, 16 units a side, top plates on the summing nodes
* ----------------------------------------------------------------------------
Xcfp00 sumn FBP sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcfp01 sumn FBP sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcfp02 sumn FBP sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcfp03 sumn FBP sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcfp04 sumn FBP sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcfp05 sumn FBP sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcfp06 sumn FBP sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcfp07 sumn FBP sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcfp08 sumn FBP sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcfp09 sumn FBP sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcfp10 sumn FBP sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcfp11 sumn FBP sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcfp12 sumn FBP sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcfp13 sumn FBP sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcfp14 sumn FBP sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcfp15 sumn FBP sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcfn00 sump FBN sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcfn01 sump FBN sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcfn02 sump FBN sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcfn03 sump FBN sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcfn04 sump FBN sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcfn05 sump FBN sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcfn06 sump FBN sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcfn07 sump FBN sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcfn08 sump FBN sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcfn09 sump FBN sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcfn10 sump FBN sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcfn11 sump FBN sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcfn12 sump FBN sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcfn13 sump FBN sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcfn14 sump FBN sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcfn15 sump FBN sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* ----------------------------------------------------------------------------
* Set A, Cs1 of 16 units a side
* ----------------------------------------------------------------------------
Xcsap00 topap botap sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcsap01 topap botap sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcsap02 topap botap sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcsap03 topap botap sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcsap04 topap botap sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcsap05 topap botap sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcsap06 topap botap sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcsap07 topap botap sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcsap08 topap botap sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcsap09 topap botap sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcsap10 topap botap sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcsap11 topap botap sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcsap12 topap botap sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcsap13 topap botap sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcsap14 topap botap sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcsap15 topap botap sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcsan00 topan botan sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcsan01 topan botan sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcsan02 topan botan sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcsan03 topan botan sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcsan04 topan botan sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcsan05 topan botan sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcsan06 topan botan sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcsan07 topan botan sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcsan08 topan botan sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcsan09 topan botan sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcsan10 topan botan sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcsan11 topan botan sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcsan12 topan botan sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcsan13 topan botan sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcsan14 topan botan sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcsan15 topan botan sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* bottom plates: plate during PHIA, references by the decision during PHIB
* 4 um keeps the bottom-plate time constant near 2 ns with 4 pF at ss
Xinap    botap PHIA  INAP  VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xinan    botan PHIA  INAN  VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xrefapp  botap SELAP VREFP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xrefapn  botap SELAN VREFN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xrefanp  botan SELAN VREFP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xrefann  botan SELAP VREFN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

* top plates: VCMI during PHIAE, summing node during PHIBE
* small, since their charge is the same at every input
Xcmiap   topap PHIAE VCMI  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xcmian   topan PHIAE VCMI  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xsumap   topap PHIBE sumn  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xsuman   topan PHIBE sump  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* ----------------------------------------------------------------------------
* Set B, Cs1 of 16 units a side
* ----------------------------------------------------------------------------
Xcsbp00 topbp botbp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcsbp01 topbp botbp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcsbp02 topbp botbp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcsbp03 topbp botbp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcsbp04 topbp botbp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcsbp05 topbp botbp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcsbp06 topbp botbp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcsbp07 topbp botbp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcsbp08 topbp botbp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcsbp09 topbp botbp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcsbp10 topbp botbp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcsbp11 topbp botbp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcsbp12 topbp botbp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcsbp13 topbp botbp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcsbp14 topbp botbp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcsbp15 topbp botbp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcsbn00 topbn botbn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcsbn01 topbn botbn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcsbn02 topbn botbn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcsbn03 topbn botbn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcsbn04 topbn botbn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcsbn05 topbn botbn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcsbn06 topbn botbn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcsbn07 topbn botbn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcsbn08 topbn botbn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcsbn09 topbn botbn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcsbn10 topbn botbn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcsbn11 topbn botbn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcsbn12 topbn botbn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcsbn13 topbn botbn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcsbn14 topbn botbn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcsbn15 topbn botbn sky130_fd_pr__cap_mim_m3_1 w=11 l=11

Xinbp    botbp PHIB  INBP  VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xinbn    botbn PHIB  INBN  VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xrefbpp  botbp SELBP VREFP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xrefbpn  botbp SELBN VREFN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xrefbnp  botbn SELBN VREFP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xrefbnn  botbn SELBP VREFN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

Xcmibp   topbp PHIBE VCMI  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xcmibn   topbn PHIBE VCMI  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xsumbp   topbp PHIAE sumn  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xsumbn   topbn PHIAE sump  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

.ends integrator1
