integrator1_loop: loop gain of the drawn first integrator alone in its transfer state
* ============================================================================
* integrator1_loop.sp  first integrator loop gain by double injection at FBP/FBN
* ============================================================================
* The clock runs 15 periods, so phiB holds from 20.5 us on with set A in
* transfer. The decision is held high and each plate input sits at the
* reference that the decision selects, so no charge reaches Cf1 while the
* switched operation sets the operating point.
.include ../circuits/ota_bias.spice
.include ../circuits/phase_logic.spice

.option klu method=gear

* ----------------------------------------------------------------------------
* Supply, references, common modes and bias, ramped with the supply
* ----------------------------------------------------------------------------
Vsupply   supply  0     PWL(0 0 5u {vdd})
Rsupply   supply  VDD   1
Vrefp     refp_s  0     PWL(0 0 5u 0.421)
Rrefp     refp_s  VREFP 100
Vrefn     refn_s  0     PWL(0 0 5u 0.399)
Rrefn     refn_s  VREFN 100
Vcmi      cmi_s   0     PWL(0 0 5u 0.30)
Rcmi      cmi_s   VCMI  100
Vcmo      cmo_s   0     PWL(0 0 5u 0.60)
Rcmo      cmo_s   VCMO  100
Ibo       IBO     0     PWL(0 0 5u 10u)
Rbo       IBO     0     1meg

* plate inputs through about the plate's own resistance
Vhigh     high_s  0     PWL(0 0 5u 0.421)
Rinap     high_s  INAP  400
Rinbp     high_s  INBP  400
Vlow      low_s   0     PWL(0 0 5u 0.399)
Rinan     low_s   INAN  400
Rinbn     low_s   INBN  400

* ----------------------------------------------------------------------------
* Clock, 15 periods through 50 ohm, and the held decision
* ----------------------------------------------------------------------------
Vclock    clk_s   0     PULSE(0 {vdd} 6u 1n 1n 499n 1u 15)
Rclock    clk_s   CLK   50
Vdecision q_s     0     PWL(0 0 5u {vdd})
Rdecision q_s     Q     1k
Vdecisionb qb_s   0     0
Rdecisionb qb_s   QB    1k

* ----------------------------------------------------------------------------
* First integrator with its bias and phases, loop broken at FBP/FBN
* ----------------------------------------------------------------------------
Xbias     VDD 0 IBO vbp vbpc vbnc vbn ota_bias
Xlogic    VDD 0 CLK 0 Q QB phia phib phiae phibe drva drvb drvc drvd strobe
+         selap selan selbp selbn DOUT DCLK phase_logic
Xdut      VDD 0 INAP INAN INBP INBN VREFP VREFN VCMI VCMO phia phib phiae phibe
+         selap selan selbp selbn fwdp fwdn retp retn vbp vbpc vbnc vbn integrator1
Cdout     DOUT 0 20f
Cdclk     DCLK 0 20f

* ----------------------------------------------------------------------------
* Next stage: the input network of integrator2
* ----------------------------------------------------------------------------
* C2s of 2 units a side in both sets with their switches. The summing nodes
* of the second OTA are held at VCMI, where its feedback keeps them.
Xc2ap00   ltopap lbotap sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xc2ap01   ltopap lbotap sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xc2an00   ltopan lbotan sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xc2an01   ltopan lbotan sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xc2bp00   ltopbp lbotbp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xc2bp01   ltopbp lbotbp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xc2bn00   ltopbn lbotbn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xc2bn01   ltopbn lbotbn sky130_fd_pr__cap_mim_m3_1 w=11 l=11

Xinap     lbotap phia  retp 0    sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xinan     lbotan phia  retn 0    sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xcmoap    lbotap phib  VCMO 0    sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xcmoan    lbotan phib  VCMO 0    sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xcmiap    ltopap phiae VCMI 0    sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xcmian    ltopan phiae VCMI 0    sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xsumap    ltopap phibe VCMI 0    sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xsuman    ltopan phibe VCMI 0    sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

Xinbp     lbotbp phib  retp 0    sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xinbn     lbotbn phib  retn 0    sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xcmobp    lbotbp phia  VCMO 0    sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xcmobn    lbotbn phia  VCMO 0    sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xcmibp    ltopbp phibe VCMI 0    sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xcmibn    ltopbn phibe VCMI 0    sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xsumbp    ltopbp phiae VCMI 0    sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xsumbn    ltopbn phiae VCMI 0    sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* ----------------------------------------------------------------------------
* Tone bursts around the loop's crossing
* ----------------------------------------------------------------------------
.param tone1 = 6meg   cycles1 = 10
.param tone2 = 9meg   cycles2 = 11
.param tone3 = 13meg  cycles3 = 12
.param tone4 = 18meg  cycles4 = 14
.param tone5 = 25meg  cycles5 = 16
.include loop_injection.spice

.control
set wr_singlescale
set wr_vecnames
save v(feedp) v(feedn) v(retp) v(retn) i(vforwardp) i(vforwardn) i(vreturnp) i(vreturnn)
+ v(xdut.sump) v(xdut.sumn) v(xdut.xota.tail) v(xdut.xota.ctrl)

tran 1n 33.2u 0 20n uic
rusage accept traniter trantime
print tone1_hz tone2_hz tone3_hz tone4_hz tone5_hz end1_s end2_s end3_s end4_s end5_s shift_s cm_start_s

* operating point at the hold
let out_cm    = (v(retp) + v(retn)) / 2
let out_diff  = 1e3 * (v(retp) - v(retn))
let sum_cm    = (v(xdut.sump) + v(xdut.sumn)) / 2
meas tran out_cm_v    find out_cm at=20.55u
meas tran out_diff_mv find out_diff at=20.55u
meas tran sum_cm_v    find sum_cm at=20.55u
meas tran tail_v      find v(xdut.xota.tail) at=20.55u
meas tran ctrl_v      find v(xdut.xota.ctrl) at=20.55u

wrdata loop.txt v(feedp) v(feedn) v(retp) v(retn) i(vforwardp) i(vforwardn) i(vreturnp) i(vreturnn)
.endc
