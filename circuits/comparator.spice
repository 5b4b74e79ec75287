* ============================================================================
* comparator.spice  StrongARM latch with NAND set-reset latch
* ============================================================================

.subckt comparator VDD VSS INP INN STROBE Q QB

* ----------------------------------------------------------------------------
* Strobe inverter
* ----------------------------------------------------------------------------
* STROBEB low turns the tail on, high resets every latch node to VSS
Xstrobe_p  strobe_b STROBE VDD VDD sky130_fd_pr__pfet_01v8     w=3    l=0.15 nf=1 as=0.87  ad=0.87  ps=6.58  pd=6.58   $ drives tail and four resets
Xstrobe_n  strobe_b STROBE VSS VSS sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 nf=1 as=0.435 ad=0.435 ps=3.58  pd=3.58

* ----------------------------------------------------------------------------
* StrongARM core
* ----------------------------------------------------------------------------
Xtail      tail  strobe_b VDD  VDD sky130_fd_pr__pfet_01v8     w=2    l=0.15 nf=1 as=0.58  ad=0.58  ps=4.58  pd=4.58   $ slow enough for the input pair to integrate at ff_hot

* input pair, crossed so that outp rises when INP is above INN
Xin_p      dn    INP   tail  VDD  sky130_fd_pr__pfet_01v8_lvt w=3    l=0.35 nf=1 as=0.87  ad=0.87  ps=6.58  pd=6.58   $ lvt for 0.60 V at ss_cold, narrow for kickback
Xin_n      dp    INN   tail  VDD  sky130_fd_pr__pfet_01v8_lvt w=3    l=0.35 nf=1 as=0.87  ad=0.87  ps=6.58  pd=6.58

* cross-coupled pairs
Xlatch_pp  outp  outn  dp    VDD  sky130_fd_pr__pfet_01v8_lvt w=3    l=0.35 nf=1 as=0.87  ad=0.87  ps=6.58  pd=6.58   $ lvt, conducts while dp is still near 1 V
Xlatch_pn  outn  outp  dn    VDD  sky130_fd_pr__pfet_01v8_lvt w=3    l=0.35 nf=1 as=0.87  ad=0.87  ps=6.58  pd=6.58
Xlatch_np  outp  outn  VSS   VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 as=0.29  ad=0.29  ps=2.58  pd=2.58   $ regeneration well inside 5 ns at ss_cold
Xlatch_nn  outn  outp  VSS   VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 as=0.29  ad=0.29  ps=2.58  pd=2.58

* reset switches
Xreset_op  outp  strobe_b VSS VSS sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58  pd=1.58   $ clears in about 1 ns of a 440 ns reset
Xreset_on  outn  strobe_b VSS VSS sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58  pd=1.58
Xreset_dp  dp    strobe_b VSS VSS sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58  pd=1.58
Xreset_dn  dn    strobe_b VSS VSS sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58  pd=1.58

* ----------------------------------------------------------------------------
* Output buffers
* ----------------------------------------------------------------------------
* Three stages, the first with its threshold skewed high. outp and outn pass
* together through about 0.8 V as they regenerate, and a buffer active there
* loads the two sides by the state of Q, a hysteresis of about 2 mV at ff_hot.
Xbuf_p1a   outp_b  outp   VDD VDD sky130_fd_pr__pfet_01v8      w=2    l=0.15 nf=1 as=0.58  ad=0.58  ps=4.58  pd=4.58   $ threshold well above the regeneration common mode
Xbuf_p1b   outp_b  outp   VSS VSS sky130_fd_pr__nfet_01v8      w=0.42 l=0.5  nf=1 as=0.122 ad=0.122 ps=1.42  pd=1.42
Xbuf_p2a   outp_d  outp_b VDD VDD sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 nf=1 as=0.244 ad=0.244 ps=2.26  pd=2.26   $ small fixed load on the first stage
Xbuf_p2b   outp_d  outp_b VSS VSS sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 nf=1 as=0.122 ad=0.122 ps=1.42  pd=1.42
Xset_p     set_b   outp_d VDD VDD sky130_fd_pr__pfet_01v8      w=1.2  l=0.15 nf=1 as=0.348 ad=0.348 ps=2.98  pd=2.98   $ drives one 2 um NAND input
Xset_n     set_b   outp_d VSS VSS sky130_fd_pr__nfet_01v8      w=0.6  l=0.15 nf=1 as=0.174 ad=0.174 ps=1.78  pd=1.78

Xbuf_n1a   outn_b  outn   VDD VDD sky130_fd_pr__pfet_01v8      w=2    l=0.15 nf=1 as=0.58  ad=0.58  ps=4.58  pd=4.58
Xbuf_n1b   outn_b  outn   VSS VSS sky130_fd_pr__nfet_01v8      w=0.42 l=0.5  nf=1 as=0.122 ad=0.122 ps=1.42  pd=1.42
Xbuf_n2a   outn_d  outn_b VDD VDD sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 nf=1 as=0.244 ad=0.244 ps=2.26  pd=2.26
Xbuf_n2b   outn_d  outn_b VSS VSS sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 nf=1 as=0.122 ad=0.122 ps=1.42  pd=1.42
Xclear_p   clear_b outn_d VDD VDD sky130_fd_pr__pfet_01v8      w=1.2  l=0.15 nf=1 as=0.348 ad=0.348 ps=2.98  pd=2.98
Xclear_n   clear_b outn_d VSS VSS sky130_fd_pr__nfet_01v8      w=0.6  l=0.15 nf=1 as=0.174 ad=0.174 ps=1.78  pd=1.78

* ----------------------------------------------------------------------------
* NAND set-reset latch
* ----------------------------------------------------------------------------
Xq_pa      Q     set_b   VDD  VDD sky130_fd_pr__pfet_01v8     w=2    l=0.15 nf=1 as=0.58  ad=0.58  ps=4.58  pd=4.58   $ about 30 fF of phase logic and wire on Q
Xq_pb      Q     QB      VDD  VDD sky130_fd_pr__pfet_01v8     w=2    l=0.15 nf=1 as=0.58  ad=0.58  ps=4.58  pd=4.58
Xq_na      Q     set_b   q_mid VSS sky130_fd_pr__nfet_01v8   w=2    l=0.15 nf=1 as=0.58  ad=0.58  ps=4.58  pd=4.58
Xq_nb      q_mid QB      VSS  VSS sky130_fd_pr__nfet_01v8     w=2    l=0.15 nf=1 as=0.58  ad=0.58  ps=4.58  pd=4.58

Xqb_pa     QB    clear_b VDD  VDD sky130_fd_pr__pfet_01v8     w=2    l=0.15 nf=1 as=0.58  ad=0.58  ps=4.58  pd=4.58
Xqb_pb     QB    Q       VDD  VDD sky130_fd_pr__pfet_01v8     w=2    l=0.15 nf=1 as=0.58  ad=0.58  ps=4.58  pd=4.58
Xqb_na     QB    clear_b qb_mid VSS sky130_fd_pr__nfet_01v8  w=2    l=0.15 nf=1 as=0.58  ad=0.58  ps=4.58  pd=4.58
Xqb_nb     qb_mid Q      VSS  VSS sky130_fd_pr__nfet_01v8     w=2    l=0.15 nf=1 as=0.58  ad=0.58  ps=4.58  pd=4.58

.ends comparator
