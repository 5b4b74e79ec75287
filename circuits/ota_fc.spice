* ============================================================================
* ota_fc.spice  folded-cascode OTA with switched-capacitor CMFB
* ============================================================================

.subckt ota_fc VDD VSS INP INN OUTP OUTN VCMO PHIA PHIB VBP VBPC VBNC VBN

* ----------------------------------------------------------------------------
* Input pair and tail
* ----------------------------------------------------------------------------
* large lvt pair in weak inversion: high gm, 1/f set by area
xm_inp  foldn INP  tail VDD sky130_fd_pr__pfet_01v8_lvt w=600 l=1   nf=1 as=174  ad=174  ps=1200.58 pd=1200.58
xm_inn  foldp INN  tail VDD sky130_fd_pr__pfet_01v8_lvt w=600 l=1   nf=1 as=174  ad=174  ps=1200.58 pd=1200.58
* tail is six load units, 0.30 mA
xm_tail tail  VBP  VDD  VDD sky130_fd_pr__pfet_01v8     w=252 l=2   nf=1 as=73.08 ad=73.08 ps=504.58 pd=504.58

* ----------------------------------------------------------------------------
* PMOS loads and cascodes
* ----------------------------------------------------------------------------
* load 50 uA at about 0.2 V of overdrive, long for 1/f
xm_ldp  topp  VBP  VDD  VDD sky130_fd_pr__pfet_01v8     w=42  l=2   nf=1 as=12.18 ad=12.18 ps=84.58  pd=84.58
xm_ldn  topn  VBP  VDD  VDD sky130_fd_pr__pfet_01v8     w=42  l=2   nf=1 as=12.18 ad=12.18 ps=84.58  pd=84.58
xm_pcp  OUTP  VBPC topp VDD sky130_fd_pr__pfet_01v8     w=80  l=1   nf=1 as=23.2  ad=23.2  ps=160.58 pd=160.58
xm_pcn  OUTN  VBPC topn VDD sky130_fd_pr__pfet_01v8     w=80  l=1   nf=1 as=23.2  ad=23.2  ps=160.58 pd=160.58

* ----------------------------------------------------------------------------
* NMOS cascodes and sinks
* ----------------------------------------------------------------------------
* cascode 50 uA, wide for a low folding-node impedance
xm_ncp  OUTP  VBNC foldp VSS sky130_fd_pr__nfet_01v8     w=60   l=2   nf=1 as=17.4   ad=17.4   ps=120.58  pd=120.58
xm_ncn  OUTN  VBNC foldn VSS sky130_fd_pr__nfet_01v8     w=60   l=2   nf=1 as=17.4   ad=17.4   ps=120.58  pd=120.58
* sink 0.2 mA in all, L = 10 um because its 1/f current scales with 1/L
xm_skp  foldp VBN  VSS   VSS sky130_fd_pr__nfet_01v8     w=540  l=10  nf=1 as=156.6  ad=156.6  ps=1080.58 pd=1080.58
xm_skn  foldn VBN  VSS   VSS sky130_fd_pr__nfet_01v8     w=540  l=10  nf=1 as=156.6  ad=156.6  ps=1080.58 pd=1080.58
* CMFB part of the sink, one tenth
xm_scp  foldp ctrl VSS   VSS sky130_fd_pr__nfet_01v8     w=60   l=10  nf=1 as=17.4   ad=17.4   ps=120.58  pd=120.58
xm_scn  foldn ctrl VSS   VSS sky130_fd_pr__nfet_01v8     w=60   l=10  nf=1 as=17.4   ad=17.4   ps=120.58  pd=120.58

* ----------------------------------------------------------------------------
* Switched-capacitor CMFB
* ----------------------------------------------------------------------------
* sensing capacitors
xc_snp  ctrl OUTP sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6 m=2
xc_snn  ctrl OUTN sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6 m=2

* set A, charged on PHIA, across the sensing capacitors on PHIB
xc_ap   ar_p al_p sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6 m=2
xc_an   ar_n al_n sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6 m=2
xs_a1   al_p PHIA VCMO VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs_a2   al_n PHIA VCMO VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs_a3   ar_p PHIA VBN  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs_a4   ar_n PHIA VBN  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs_a5   al_p PHIB OUTP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs_a6   al_n PHIB OUTN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs_a7   ar_p PHIB ctrl VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs_a8   ar_n PHIB ctrl VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* set B, charged on PHIB, across the sensing capacitors on PHIA
xc_bp   br_p bl_p sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6 m=2
xc_bn   br_n bl_n sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6 m=2
xs_b1   bl_p PHIB VCMO VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs_b2   bl_n PHIB VCMO VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs_b3   br_p PHIB VBN  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs_b4   br_n PHIB VBN  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs_b5   bl_p PHIA OUTP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs_b6   bl_n PHIA OUTN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs_b7   br_p PHIA ctrl VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs_b8   br_n PHIA ctrl VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

.ends ota_fc
