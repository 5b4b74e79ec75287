ota1_loop: loop gain of the first integrator held in its transfer state
* ============================================================================
* ota1_loop.sp  first integrator loop gain by double injection at FB1P/FB1N
* ============================================================================
* The clock runs 15 periods, so phiB holds from 20.5 us on with set A of
* both integrators in transfer.
.include ../circuits/hall_channel.spice
.include hall_plate.spice
.include bench_supplies.spice

* gear, because trapezoidal steps across the comparator latch gave wrong decisions
.option klu method=gear
.param field = 0

* ----------------------------------------------------------------------------
* Clock, 15 periods through 50 ohm
* ----------------------------------------------------------------------------
Vclock    clk_s 0 PULSE(0 {vdd} 6u 1n 1n 499n 1u 15)
Rclock    clk_s CLK 50

* ----------------------------------------------------------------------------
* Channel with the first loop broken
* ----------------------------------------------------------------------------
Xdut      VDD 0 CLK 0 IBP IBO VREFP VREFN VCMI VCMO H1 H2 H3 H4 DOUT DCLK
+         fwdp fwdn retp retn Y2P Y2N Y2P Y2N hall_core
Cdout     DOUT 0 20f
Cdclk     DCLK 0 20f

* OTA1's tail and CMFB control are xota.tail on the schematic and xota_tail
* once integrator1 is extracted, and signoff renames nodes only under a cell
* that the deck places itself. Both names get 1 Tohm to ground, so the
* absent one reads 0 V and their sum is the node in either view.
Rtailschem xdut.xint1.xota.tail 0 1T
Rtailext   xdut.xint1.xota_tail 0 1T
Rctrlschem xdut.xint1.xota.ctrl 0 1T
Rctrlext   xdut.xint1.xota_ctrl 0 1T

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
+ v(xdut.xint1.sump) v(xdut.xint1.sumn) v(xdut.xint1.xota.tail) v(xdut.xint1.xota_tail)
+ v(xdut.xint1.xota.ctrl) v(xdut.xint1.xota_ctrl) v(y2p) v(y2n)

tran 1n 33.2u 0 20n uic
rusage accept traniter trantime
print tone1_hz tone2_hz tone3_hz tone4_hz tone5_hz end1_s end2_s end3_s end4_s end5_s shift_s cm_start_s

* operating point at the hold
let out_cm    = (v(retp) + v(retn)) / 2
let out_diff  = 1e3 * (v(retp) - v(retn))
let sum_cm    = (v(xdut.xint1.sump) + v(xdut.xint1.sumn)) / 2
let other_cm  = (v(y2p) + v(y2n)) / 2
let tail      = v(xdut.xint1.xota.tail) + v(xdut.xint1.xota_tail)
let ctrl      = v(xdut.xint1.xota.ctrl) + v(xdut.xint1.xota_ctrl)
meas tran out_cm_v    find out_cm at=20.55u
meas tran out_diff_mv find out_diff at=20.55u
meas tran sum_cm_v    find sum_cm at=20.55u
meas tran tail_v      find tail at=20.55u
meas tran ctrl_v      find ctrl at=20.55u
meas tran other_cm_v  find other_cm at=20.55u

wrdata loop.txt v(feedp) v(feedn) v(retp) v(retn) i(vforwardp) i(vforwardn) i(vreturnp) i(vreturnn)
.endc
