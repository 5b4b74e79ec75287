* ============================================================================
* ota_bias.spice  cascode and current-source bias for both OTAs
* ============================================================================

.subckt ota_bias VDD VSS IBO VBP VBPC VBNC VBN

* ----------------------------------------------------------------------------
* Reference
* ----------------------------------------------------------------------------
* sized for 11 uA, the bench's 10 uA sink plus its 1 Mohm shunt
xm_ref  IBO   IBO   VDD   VDD sky130_fd_pr__pfet_01v8     w=18.4  l=4     nf=1   as=5.336   ad=5.336   ps=37.38   pd=37.38
xm_pr   vref  IBO   VDD   VDD sky130_fd_pr__pfet_01v8     w=16.8  l=4     nf=1   as=4.872   ad=4.872   ps=34.18   pd=34.18
* long nfet mirror, its error only scales every current
xm_nr   vref  vref  VSS   VSS sky130_fd_pr__nfet_01v8     w=8     l=6     nf=1   as=2.32    ad=2.32    ps=16.58   pd=16.58

* ----------------------------------------------------------------------------
* Current-source gate VBP
* ----------------------------------------------------------------------------
* a separate diode keeps the OTA gates off the IBO pin
xm_np   VBP   vref  VSS   VSS sky130_fd_pr__nfet_01v8     w=8     l=6     nf=1   as=2.32    ad=2.32    ps=16.58   pd=16.58
* load replica, narrowed so that the OTA runs at 0.40 mA
xm_p    VBP   VBP   VDD   VDD sky130_fd_pr__pfet_01v8     w=15.7  l=4     nf=1   as=4.553   ad=4.553   ps=31.98   pd=31.98

* ----------------------------------------------------------------------------
* Cascode gates VBPC and VBNC
* ----------------------------------------------------------------------------
* narrow diode, about 0.3 V beyond the PMOS cascode gate-source voltage
xm_npc  VBPC  vref  VSS   VSS sky130_fd_pr__nfet_01v8     w=8     l=6     nf=1   as=2.32    ad=2.32    ps=16.58   pd=16.58
xm_pc   VBPC  VBPC  VDD   VDD sky130_fd_pr__pfet_01v8     w=0.42  l=1.5   nf=1   as=0.1218  ad=0.1218  ps=1.42    pd=1.42

* narrow diode whose overdrive tracks the sinks' saturation voltage
xm_pnc  VBNC  VBP   VDD   VDD sky130_fd_pr__pfet_01v8     w=16.8  l=4     nf=1   as=4.872   ad=4.872   ps=34.18   pd=34.18
xm_nc   VBNC  VBNC  VSS   VSS sky130_fd_pr__nfet_01v8     w=1.6   l=2     nf=1   as=0.464   ad=0.464   ps=3.78    pd=3.78

* ----------------------------------------------------------------------------
* Sink gate VBN
* ----------------------------------------------------------------------------
* One OTA side at half its currents: a load with its cascode, half the tail
* with an input device, and the cascoded sink they feed. The sinks then match
* the tail and loads when the CMFB control sits at VBN, at every corner. The
* 0.1 mA of this branch charges the 190 pF of sink gates on VBN within about
* a microsecond at start-up, where a tenth took until 12 us.
xm_pl   vb_pl VBP   VDD   VDD sky130_fd_pr__pfet_01v8     w=42    l=4     nf=5   as=7.308   ad=7.308   ps=52.14   pd=52.14
xm_pcr  VBN   VBPC  vb_pl VDD sky130_fd_pr__pfet_01v8     w=40    l=1     nf=5   as=6.96    ad=6.96    ps=49.74   pd=49.74
xm_tr   vb_tl VBP   VDD   VDD sky130_fd_pr__pfet_01v8     w=126   l=4     nf=5   as=21.924  ad=21.924  ps=152.94  pd=152.94
xm_ir   vb_fd vb_fd vb_tl VDD sky130_fd_pr__pfet_01v8_lvt w=375   l=1.25  nf=5   as=65.25   ad=65.25   ps=451.74  pd=451.74
xm_ncr  VBN   VBNC  vb_fd VSS sky130_fd_pr__nfet_01v8     w=45    l=2     nf=5   as=7.83    ad=7.83    ps=55.74   pd=55.74
xm_sr   vb_fd VBN   VSS   VSS sky130_fd_pr__nfet_01v8     w=360   l=8     nf=5   as=62.64   ad=62.64   ps=433.74  pd=433.74

.ends ota_bias
