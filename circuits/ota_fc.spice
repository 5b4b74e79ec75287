* ============================================================================
* ota_fc.spice  folded-cascode OTA with switched-capacitor CMFB
* ============================================================================

.subckt ota_fc VDD VSS INP INN OUTP OUTN VCMO PHIA PHIB VBP VBPC VBNC VBN

* ----------------------------------------------------------------------------
* Input pair and tail
* ----------------------------------------------------------------------------
* lvt pair near weak inversion for gm, its area sets the 1/f noise
xm_inp  foldn INP   tail  VDD sky130_fd_pr__pfet_01v8_lvt w=750   l=1.25  nf=30  as=116     ad=108.75  ps=809.28  pd=758.7
xm_inn  foldp INN   tail  VDD sky130_fd_pr__pfet_01v8_lvt w=750   l=1.25  nf=30  as=116     ad=108.75  ps=809.28  pd=758.7
* six load units, 0.30 mA
xm_tail tail  VBP   VDD   VDD sky130_fd_pr__pfet_01v8     w=504   l=4     nf=24  as=79.17   ad=73.08   ps=553.54  pd=510.96

* ----------------------------------------------------------------------------
* PMOS loads and cascodes
* ----------------------------------------------------------------------------
* 50 uA, about 0.25 V of overdrive
xm_ldp  topp  VBP   VDD   VDD sky130_fd_pr__pfet_01v8     w=84    l=4     nf=4   as=18.27   ad=12.18   ps=127.74  pd=85.16
xm_ldn  topn  VBP   VDD   VDD sky130_fd_pr__pfet_01v8     w=84    l=4     nf=4   as=18.27   ad=12.18   ps=127.74  pd=85.16
xm_pcp  OUTP  VBPC  topp  VDD sky130_fd_pr__pfet_01v8     w=80    l=1     nf=4   as=17.4    ad=11.6    ps=121.74  pd=81.16
xm_pcn  OUTN  VBPC  topn  VDD sky130_fd_pr__pfet_01v8     w=80    l=1     nf=4   as=17.4    ad=11.6    ps=121.74  pd=81.16

* ----------------------------------------------------------------------------
* NMOS cascodes and sinks
* ----------------------------------------------------------------------------
* wide for a low saturation voltage with the output at 0.5 V
xm_ncp  OUTP  VBNC  foldp VSS sky130_fd_pr__nfet_01v8     w=90    l=2     nf=6   as=17.4    ad=13.05   ps=122.32  pd=91.74
xm_ncn  OUTN  VBNC  foldn VSS sky130_fd_pr__nfet_01v8     w=90    l=2     nf=6   as=17.4    ad=13.05   ps=122.32  pd=91.74
* 0.2 mA a side in all, long because the sinks' 1/f current falls as 1/L and
* dominated the input noise at L = 6 um. Their drain capacitance sets the
* folding pole near 30 MHz, which limits L to 8 um.
xm_skp  foldp VBN   VSS   VSS sky130_fd_pr__nfet_01v8     w=684   l=8     nf=19  as=104.4   ad=104.4   ps=725.8   pd=725.8
xm_skn  foldn VBN   VSS   VSS sky130_fd_pr__nfet_01v8     w=684   l=8     nf=19  as=104.4   ad=104.4   ps=725.8   pd=725.8
* CMFB share of the sink, one twentieth, small so that its gate capacitance
* does not swamp the sensing capacitors
xm_scp  foldp ctrl  VSS   VSS sky130_fd_pr__nfet_01v8     w=36    l=8     nf=2   as=10.44   ad=5.22    ps=73.16   pd=36.58
xm_scn  foldn ctrl  VSS   VSS sky130_fd_pr__nfet_01v8     w=36    l=8     nf=2   as=10.44   ad=5.22    ps=73.16   pd=36.58

* ----------------------------------------------------------------------------
* Output compensation
* ----------------------------------------------------------------------------
* 2 pF a side here and 2 pF more in the CMFB sensing capacitors keep both
* integrator loops well below the folding pole
xc_cp   OUTP  VSS   sky130_fd_pr__cap_mim_m3_1 w=11  l=11  m=8
xc_cn   OUTN  VSS   sky130_fd_pr__cap_mim_m3_1 w=11  l=11  m=8

* ----------------------------------------------------------------------------
* Switched-capacitor CMFB
* ----------------------------------------------------------------------------
* 2 pF sensing and 1 pF switched capacitors against about 5 pF of control
* gates, so that the common mode settles within a microsecond of the clock
* starting and the integrators gather no input while their outputs rail
xc_snp  ctrl  OUTP  sky130_fd_pr__cap_mim_m3_1 w=11  l=11  m=8
xc_snn  ctrl  OUTN  sky130_fd_pr__cap_mim_m3_1 w=11  l=11  m=8

* set A, charged on PHIA, across the sensing capacitors on PHIB. Minimum
* nfet switches, every node they touch is near 0.6 V.
xc_ap   ar_p  al_p  sky130_fd_pr__cap_mim_m3_1 w=11  l=11  m=4
xc_an   ar_n  al_n  sky130_fd_pr__cap_mim_m3_1 w=11  l=11  m=4
xs_a1   al_p  PHIA  VCMO  VSS sky130_fd_pr__nfet_01v8     w=1     l=0.15  nf=1   as=0.29    ad=0.29    ps=2.58    pd=2.58
xs_a2   al_n  PHIA  VCMO  VSS sky130_fd_pr__nfet_01v8     w=1     l=0.15  nf=1   as=0.29    ad=0.29    ps=2.58    pd=2.58
xs_a3   ar_p  PHIA  VBN   VSS sky130_fd_pr__nfet_01v8     w=1     l=0.15  nf=1   as=0.29    ad=0.29    ps=2.58    pd=2.58
xs_a4   ar_n  PHIA  VBN   VSS sky130_fd_pr__nfet_01v8     w=1     l=0.15  nf=1   as=0.29    ad=0.29    ps=2.58    pd=2.58
xs_a5   al_p  PHIB  OUTP  VSS sky130_fd_pr__nfet_01v8     w=1     l=0.15  nf=1   as=0.29    ad=0.29    ps=2.58    pd=2.58
xs_a6   al_n  PHIB  OUTN  VSS sky130_fd_pr__nfet_01v8     w=1     l=0.15  nf=1   as=0.29    ad=0.29    ps=2.58    pd=2.58
xs_a7   ar_p  PHIB  ctrl  VSS sky130_fd_pr__nfet_01v8     w=1     l=0.15  nf=1   as=0.29    ad=0.29    ps=2.58    pd=2.58
xs_a8   ar_n  PHIB  ctrl  VSS sky130_fd_pr__nfet_01v8     w=1     l=0.15  nf=1   as=0.29    ad=0.29    ps=2.58    pd=2.58

* set B, charged on PHIB, across the sensing capacitors on PHIA
xc_bp   br_p  bl_p  sky130_fd_pr__cap_mim_m3_1 w=11  l=11  m=4
xc_bn   br_n  bl_n  sky130_fd_pr__cap_mim_m3_1 w=11  l=11  m=4
xs_b1   bl_p  PHIB  VCMO  VSS sky130_fd_pr__nfet_01v8     w=1     l=0.15  nf=1   as=0.29    ad=0.29    ps=2.58    pd=2.58
xs_b2   bl_n  PHIB  VCMO  VSS sky130_fd_pr__nfet_01v8     w=1     l=0.15  nf=1   as=0.29    ad=0.29    ps=2.58    pd=2.58
xs_b3   br_p  PHIB  VBN   VSS sky130_fd_pr__nfet_01v8     w=1     l=0.15  nf=1   as=0.29    ad=0.29    ps=2.58    pd=2.58
xs_b4   br_n  PHIB  VBN   VSS sky130_fd_pr__nfet_01v8     w=1     l=0.15  nf=1   as=0.29    ad=0.29    ps=2.58    pd=2.58
xs_b5   bl_p  PHIA  OUTP  VSS sky130_fd_pr__nfet_01v8     w=1     l=0.15  nf=1   as=0.29    ad=0.29    ps=2.58    pd=2.58
xs_b6   bl_n  PHIA  OUTN  VSS sky130_fd_pr__nfet_01v8     w=1     l=0.15  nf=1   as=0.29    ad=0.29    ps=2.58    pd=2.58
xs_b7   br_p  PHIA  ctrl  VSS sky130_fd_pr__nfet_01v8     w=1     l=0.15  nf=1   as=0.29    ad=0.29    ps=2.58    pd=2.58
xs_b8   br_n  PHIA  ctrl  VSS sky130_fd_pr__nfet_01v8     w=1     l=0.15  nf=1   as=0.29    ad=0.29    ps=2.58    pd=2.58

.ends ota_fc
