* ============================================================================
* ota_bias.spice  cascode and current-source bias for both OTAs
* ============================================================================

.subckt ota_bias VDD VSS IBO VBP VBPC VBNC VBN

* ----------------------------------------------------------------------------
* Reference
* ----------------------------------------------------------------------------
* sized for 11 uA, the bench's 10 uA sink plus its 1 Mohm shunt
xm_ref  IBO   IBO   VDD   VDD sky130_fd_pr__pfet_01v8 w=9.2 l=2   nf=1 as=2.668 ad=2.668 ps=18.98 pd=18.98
xm_pr   vref  IBO   VDD   VDD sky130_fd_pr__pfet_01v8 w=8.4 l=2   nf=1 as=2.436 ad=2.436 ps=17.38 pd=17.38
xm_nr   vref  vref  VSS   VSS sky130_fd_pr__nfet_01v8 w=8   l=6   nf=1 as=2.32  ad=2.32  ps=16.58 pd=16.58

* ----------------------------------------------------------------------------
* Current-source gate VBP
* ----------------------------------------------------------------------------
* a separate diode keeps the OTA gates off the IBO pin
xm_np   VBP   vref  VSS   VSS sky130_fd_pr__nfet_01v8 w=8   l=6   nf=1 as=2.32  ad=2.32  ps=16.58 pd=16.58
* load replica, 10 uA
xm_p    VBP   VBP   VDD   VDD sky130_fd_pr__pfet_01v8 w=7.6 l=2   nf=1 as=2.204 ad=2.204 ps=15.78 pd=15.78

* ----------------------------------------------------------------------------
* Cascode gates VBPC and VBNC
* ----------------------------------------------------------------------------
* narrow diode, about 0.3 V beyond the PMOS cascode gate-source voltage
xm_npc  VBPC  vref  VSS   VSS sky130_fd_pr__nfet_01v8 w=8   l=6   nf=1 as=2.32  ad=2.32  ps=16.58 pd=16.58
xm_pc   VBPC  VBPC  VDD   VDD sky130_fd_pr__pfet_01v8 w=1.2 l=1   nf=1 as=0.348 ad=0.348 ps=2.98  pd=2.98

* narrow diode, about 0.28 V beyond the NMOS cascode gate-source voltage
xm_pnc  VBNC  VBP   VDD   VDD sky130_fd_pr__pfet_01v8 w=8.4 l=2   nf=1 as=2.436 ad=2.436 ps=17.38 pd=17.38
xm_nc   VBNC  VBNC  VSS   VSS sky130_fd_pr__nfet_01v8 w=1.1 l=2   nf=1 as=0.319 ad=0.319 ps=2.78  pd=2.78

* ----------------------------------------------------------------------------
* Sink gate VBN
* ----------------------------------------------------------------------------
* replica of one OTA output branch at 1/20 of the sink current, so that
* the sinks match the tail and loads at the CMFB reference level
xm_pl   vb_pl VBP   VDD   VDD sky130_fd_pr__pfet_01v8 w=8.4 l=2   nf=1 as=2.436 ad=2.436 ps=17.38 pd=17.38
xm_pcr  VBN   VBPC  vb_pl VDD sky130_fd_pr__pfet_01v8 w=16  l=1   nf=1 as=4.64  ad=4.64  ps=32.58 pd=32.58
xm_ncr  VBN   VBNC  vb_fd VSS sky130_fd_pr__nfet_01v8 w=12  l=2   nf=1 as=3.48  ad=3.48  ps=24.58 pd=24.58
xm_sr   vb_fd VBN   VSS   VSS sky130_fd_pr__nfet_01v8 w=30  l=10  nf=1 as=8.7   ad=8.7   ps=60.58 pd=60.58

.ends ota_bias
