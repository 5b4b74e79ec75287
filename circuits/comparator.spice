* ============================================================================
* comparator.spice  StrongARM latch with a charge-held decision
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
* The first stage of each side has its threshold skewed high. outp and outn
* rise together to about 0.8 V before they separate, and neither side may
* reach the store until the latch has resolved.
Xsetbuf_p  set_b   outp   VDD VDD sky130_fd_pr__pfet_01v8      w=2    l=0.15 nf=1 as=0.58  ad=0.58  ps=4.58  pd=4.58   $ threshold well above the regeneration common mode
Xsetbuf_n  set_b   outp   VSS VSS sky130_fd_pr__nfet_01v8      w=0.42 l=0.5  nf=1 as=0.122 ad=0.122 ps=1.42  pd=1.42
Xclrbuf_p  outn_b  outn   VDD VDD sky130_fd_pr__pfet_01v8      w=2    l=0.15 nf=1 as=0.58  ad=0.58  ps=4.58  pd=4.58
Xclrbuf_n  outn_b  outn   VSS VSS sky130_fd_pr__nfet_01v8      w=0.42 l=0.5  nf=1 as=0.122 ad=0.122 ps=1.42  pd=1.42
Xclear_p   clear   outn_b VDD VDD sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 nf=1 as=0.244 ad=0.244 ps=2.26  pd=2.26
Xclear_n   clear   outn_b VSS VSS sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 nf=1 as=0.122 ad=0.122 ps=1.42  pd=1.42

* Each write is qualified by the other side being low. An unresolved latch
* holds both outputs near 0.85 to 0.93 V, above the skewed-high thresholds
* at ss_cold, and set and clear then fought over the store and left it at
* 0.75 V, with DOUT and the selects moving well into the next transfer. The
* qualifiers switch near 0.5 V, so an unresolved latch writes nothing and the
* store keeps the previous decision at a logic level.
Xlop_p     outp_lo outp   VDD VDD sky130_fd_pr__pfet_01v8      w=0.42 l=0.5   nf=1 as=0.122 ad=0.122 ps=1.42  pd=1.42   $ weak pull-up: threshold well below the unresolved level
Xlop_n     outp_lo outp   VSS VSS sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.15 nf=1 as=0.29  ad=0.29  ps=2.58  pd=2.58   $ lvt, so it switches near 0.5 V at ss_cold
Xlon_p     outn_lo outn   VDD VDD sky130_fd_pr__pfet_01v8      w=0.42 l=0.5   nf=1 as=0.122 ad=0.122 ps=1.42  pd=1.42   $ same load on outn as on outp
Xlon_n     outn_lo outn   VSS VSS sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.15 nf=1 as=0.29  ad=0.29  ps=2.58  pd=2.58
Xlonb_p    outn_lob outn_lo VDD VDD sky130_fd_pr__pfet_01v8    w=0.84 l=0.15 nf=1 as=0.244 ad=0.244 ps=2.26  pd=2.26
Xlonb_n    outn_lob outn_lo VSS VSS sky130_fd_pr__nfet_01v8    w=0.42 l=0.15 nf=1 as=0.122 ad=0.122 ps=1.42  pd=1.42
* The qualifiers switch while the latch is still regenerating, so outp_lo and
* outn_lo carry the same loads: a first version without these two dummies
* decided -1 mV as a 1 at ff_hot.
Xlopb_p    outp_lob outp_lo VDD VDD sky130_fd_pr__pfet_01v8    w=0.84 l=0.15 nf=1 as=0.244 ad=0.244 ps=2.26  pd=2.26   $ dummy, the twin of the outn_lo inverter
Xlopb_n    outp_lob outp_lo VSS VSS sky130_fd_pr__nfet_01v8    w=0.42 l=0.15 nf=1 as=0.122 ad=0.122 ps=1.42  pd=1.42
Xlond      VSS     outn_lo VSS VSS sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 nf=1 as=0.435 ad=0.435 ps=3.58  pd=3.58   $ dummy, the twin of the clear qualifier's gate

* ----------------------------------------------------------------------------
* Decision store
* ----------------------------------------------------------------------------
* The decision is kept as charge on the node held from one strobe to the
* next, with no regenerative loop. A set-reset latch here lost its state to
* long integration steps in the quiet part of a phase, while a capacitor node
* has one solution for any step. set_b and clear are both idle while the
* comparator is in reset.
* qualifier at the rail, so that in reset, with the qualifier on and the
* write device off, the small node between them never reaches the store
Xstore_setq setq  outn_lob VDD VDD sky130_fd_pr__pfet_01v8     w=3    l=0.15 nf=1 as=0.87  ad=0.87  ps=6.58  pd=6.58   $ wide, so the stack still overrides the store inside the strobe
Xstore_set  held  set_b  setq VDD sky130_fd_pr__pfet_01v8      w=2    l=0.25 nf=1 as=0.58  ad=0.58  ps=4.58  pd=4.58   $ long for low leakage
Xstore_clrq clrq  outp_lo VSS VSS sky130_fd_pr__nfet_01v8      w=1.5  l=0.15 nf=1 as=0.435 ad=0.435 ps=3.58  pd=3.58
Xstore_clr  held  clear  clrq VSS sky130_fd_pr__nfet_01v8      w=1    l=0.25 nf=1 as=0.29  ad=0.29  ps=2.58  pd=2.58
Xstore_cn   VSS   held   VSS VSS sky130_fd_pr__nfet_01v8       w=2    l=1    nf=1 as=0.58  ad=0.58  ps=4.58  pd=4.58   $ about 20 fF at either level, against leakage and select-edge coupling
Xstore_cp   VDD   held   VDD VDD sky130_fd_pr__pfet_01v8       w=2    l=1    nf=1 as=0.58  ad=0.58  ps=4.58  pd=4.58

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------
* held sees one small gate, so the loads of Q and QB never reach the store
Xqb_p      QB      held    VDD VDD sky130_fd_pr__pfet_01v8     w=2    l=0.15 nf=1 as=0.58  ad=0.58  ps=4.58  pd=4.58   $ two select gates, DOUT and wire
Xqb_n      QB      held    VSS VSS sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 as=0.29  ad=0.29  ps=2.58  pd=2.58
Xq_p       Q       QB      VDD VDD sky130_fd_pr__pfet_01v8     w=2    l=0.15 nf=1 as=0.58  ad=0.58  ps=4.58  pd=4.58
Xq_n       Q       QB      VSS VSS sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 as=0.29  ad=0.29  ps=2.58  pd=2.58

.ends comparator
