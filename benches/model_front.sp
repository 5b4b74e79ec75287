model_front: input-referred offset of the plate drive and first integrator
* ============================================================================
* model_front.sp  front-end offset from the drift of y1 at zero field
* ============================================================================
* The plate, its drive and the first integrator run as in the channel, with
* the decision taken from a bench source: two phases at first, two at the
* other level, so each set transfers both references and y1 holds at zero
* field. The two values of first put the mean of y1 on either side of zero,
* so the finite gain's leak can be told from the offset. Over
* whole cycles of four phases the drift of y1 is four times the front end's
* offset, referred to the plate by Cs1 over Cf1 = 1.
*
* The decision follows its pattern only while the strobe is high, in the gap,
* as the comparator's does. A decision that changes within a transfer moves
* the bottom plates from one reference to the other a second time, which
* lowers the mean reference difference that the model's reading uses.

* signoff's corner header and block netlist, which block_runs.py puts beside
* the deck with the bench supplies and plate, and the value of first
.include header.spice
.include cells.spice

.param field = 0
.param first = 1
.include bench_supplies.spice
.include hall_plate.spice

* ----------------------------------------------------------------------------
* Clock through 50 ohm, and the decision pattern from 5.75 us in steps of two
* phases, passed to Q and QB in each strobe with an edge of about 0.5 ns
* ----------------------------------------------------------------------------
Vclock     clk_s    0      PULSE(0 {vdd} 6u 1n 1n 499n 1u)
Rclock     clk_s    CLK    50
Vpattern   pattern  0      PULSE({(1 - first) * vdd} {first * vdd} 5.75u 1n 1n 999n 2u)
Vpatternb  patternb 0      PULSE({first * vdd} {(1 - first) * vdd} 5.75u 1n 1n 999n 2u)
Shold      pattern  held   strobe 0 strobe_switch
Sholdb     patternb heldb  strobe 0 strobe_switch
Chold      held     0      10f
Choldb     heldb    0      10f
Edecision  q_s      0      held  0 1
Rdecision  q_s      Q      1k
Edecisionb qb_s     0      heldb 0 1
Rdecisionb qb_s     QB     1k
Cdecision  Q        0      0.5p
Cdecisionb QB       0      0.5p
.model strobe_switch sw vt={vdd / 2} vh=0.1 ron=100 roff=1e12

* ----------------------------------------------------------------------------
* Plate drive, first integrator and phase logic, wired as in the channel
* ----------------------------------------------------------------------------
Xplatebias VDD 0 IBP pmir vbc plate_bias
Xspin      VDD 0 pmir vbc drva drvb drvc drvd H1 H2 H3 H4 spin_switch
Xbias      VDD 0 IBO vbp vbpc vbnc vbn ota_bias
Xdut       VDD 0 H2 H4 H3 H1 VREFP VREFN VCMI VCMO phia phib phiae phibe
+          selap selan selbp selbn retp retn retp retn vbp vbpc vbnc vbn integrator1
Xlogic     VDD 0 CLK 0 Q QB phia phib phiae phibe drva drvb drvc drvd strobe
+          selap selan selbp selbn DOUT DCLK phase_logic
Cdout      DOUT 0 20f
Cdclk      DCLK 0 20f

* estimated wiring of the channel top level
Cwphia     phia   0 60f
Cwphib     phib   0 60f
Cwphiae    phiae  0 60f
Cwphibe    phibe  0 60f
Cwselap    selap  0 50f
Cwselan    selan  0 50f
Cwselbp    selbp  0 50f
Cwselbn    selbn  0 50f
Cwdrva     drva   0 20f
Cwdrvb     drvb   0 20f
Cwdrvc     drvc   0 20f
Cwdrvd     drvd   0 20f
Cwh1       H1     0 40f
Cwh2       H2     0 40f
Cwh3       H3     0 40f
Cwh4       H4     0 40f
Cwpmir     pmir   0 30f
Cwy1p      retp   0 30f
Cwy1n      retn   0 30f
Cwrefp     VREFP  0 40f
Cwrefn     VREFN  0 40f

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

.option klu method=gear

.control
set wr_singlescale
set wr_vecnames
save v(retp) v(retn) v(vdd) v(vrefp) v(vrefn) i(v.xplate.vsense1) i(v.xplate.vsense2) v(q) v(phia) v(phib)
tran 10n 38u 0 100n uic
rusage accept traniter trantime
wrdata front.txt v(retp) v(retn) v(vdd) v(vrefp) v(vrefn) i(v.xplate.vsense1) i(v.xplate.vsense2) v(q) v(phia) v(phib)
.endc
.end
