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
Xtail      tail  strobe_b VDD  VDD sky130_fd_pr__pfet_01v8     w=6    l=0.15 nf=1 as=1.74  ad=1.74  ps=12.58 pd=12.58  $ stays in triode at ss_cold

* input pair, crossed so that outp rises when INP is above INN
Xin_p      dn    INP   tail  VDD  sky130_fd_pr__pfet_01v8_lvt w=6    l=0.35 nf=1 as=1.74  ad=1.74  ps=12.58 pd=12.58  $ lvt for 0.60 V common mode at ss_cold
Xin_n      dp    INN   tail  VDD  sky130_fd_pr__pfet_01v8_lvt w=6    l=0.35 nf=1 as=1.74  ad=1.74  ps=12.58 pd=12.58

* cross-coupled pairs
Xlatch_pp  outp  outn  dp    VDD  sky130_fd_pr__pfet_01v8_lvt w=3    l=0.35 nf=1 as=0.87  ad=0.87  ps=6.58  pd=6.58   $ lvt, source only reaches about 1.3 V at ss_cold
Xlatch_pn  outn  outp  dn    VDD  sky130_fd_pr__pfet_01v8_lvt w=3    l=0.35 nf=1 as=0.87  ad=0.87  ps=6.58  pd=6.58
Xlatch_np  outp  outn  VSS   VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 as=0.29  ad=0.29  ps=2.58  pd=2.58
Xlatch_nn  outn  outp  VSS   VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 as=0.29  ad=0.29  ps=2.58  pd=2.58

* reset switches
Xreset_op  outp  strobe_b VSS VSS sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58  pd=1.58
Xreset_on  outn  strobe_b VSS VSS sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58  pd=1.58
Xreset_dp  dp    strobe_b VSS VSS sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58  pd=1.58
Xreset_dn  dn    strobe_b VSS VSS sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58  pd=1.58

* ----------------------------------------------------------------------------
* Output inverters
* ----------------------------------------------------------------------------
* equal loads on outp and outn
Xset_p     set_b   outp VDD VDD sky130_fd_pr__pfet_01v8      w=1    l=0.15 nf=1 as=0.29  ad=0.29  ps=2.58  pd=2.58
Xset_n     set_b   outp VSS VSS sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58  pd=1.58
Xclear_p   clear_b outn VDD VDD sky130_fd_pr__pfet_01v8      w=1    l=0.15 nf=1 as=0.29  ad=0.29  ps=2.58  pd=2.58
Xclear_n   clear_b outn VSS VSS sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58  pd=1.58

* ----------------------------------------------------------------------------
* NAND set-reset latch
* ----------------------------------------------------------------------------
Xq_pa      Q     set_b   VDD  VDD sky130_fd_pr__pfet_01v8     w=2    l=0.15 nf=1 as=0.58  ad=0.58  ps=4.58  pd=4.58
Xq_pb      Q     QB      VDD  VDD sky130_fd_pr__pfet_01v8     w=2    l=0.15 nf=1 as=0.58  ad=0.58  ps=4.58  pd=4.58
Xq_na      Q     set_b   q_mid VSS sky130_fd_pr__nfet_01v8    w=2    l=0.15 nf=1 as=0.58  ad=0.58  ps=4.58  pd=4.58
Xq_nb      q_mid QB      VSS  VSS sky130_fd_pr__nfet_01v8     w=2    l=0.15 nf=1 as=0.58  ad=0.58  ps=4.58  pd=4.58

Xqb_pa     QB    clear_b VDD  VDD sky130_fd_pr__pfet_01v8     w=2    l=0.15 nf=1 as=0.58  ad=0.58  ps=4.58  pd=4.58
Xqb_pb     QB    Q       VDD  VDD sky130_fd_pr__pfet_01v8     w=2    l=0.15 nf=1 as=0.58  ad=0.58  ps=4.58  pd=4.58
Xqb_na     QB    clear_b qb_mid VSS sky130_fd_pr__nfet_01v8   w=2    l=0.15 nf=1 as=0.58  ad=0.58  ps=4.58  pd=4.58
Xqb_nb     qb_mid Q      VSS  VSS sky130_fd_pr__nfet_01v8     w=2    l=0.15 nf=1 as=0.58  ad=0.58  ps=4.58  pd=4.58

.ends comparator
