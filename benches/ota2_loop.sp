ota2_loop: loop gain of the second integrator held in its transfer state
* ============================================================================
* ota2_loop.sp  second integrator loop gain by double injection at FB2P/FB2N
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
* Channel with the second loop broken
* ----------------------------------------------------------------------------
Xdut      VDD 0 CLK 0 IBP IBO VREFP VREFN VCMI VCMO H1 H2 H3 H4 DOUT DCLK
+         Y1P Y1N Y1P Y1N fwdp fwdn retp retn hall_core
Cdout     DOUT 0 20f
Cdclk     DCLK 0 20f

* ----------------------------------------------------------------------------
* Tone bursts around the loop's crossing
* ----------------------------------------------------------------------------
.param tone1 = 3meg   cycles1 = 9
.param tone2 = 5meg   cycles2 = 10
.param tone3 = 8meg   cycles3 = 11
.param tone4 = 12meg  cycles4 = 12
.param tone5 = 18meg  cycles5 = 14
.include loop_injection.spice

.control
set wr_singlescale
set wr_vecnames
save v(feedp) v(feedn) v(retp) v(retn) i(vforwardp) i(vforwardn) i(vreturnp) i(vreturnn)
+ v(xdut.xint2.sump) v(xdut.xint2.sumn) v(xdut.xint2.xota.tail) v(xdut.xint2.xota.ctrl) v(y1p) v(y1n)

tran 1n 39.1u 0 20n uic
rusage accept traniter trantime
print tone1_hz tone2_hz tone3_hz tone4_hz tone5_hz end1_s end2_s end3_s end4_s end5_s shift_s cm_start_s

* operating point at the hold
let out_cm    = (v(retp) + v(retn)) / 2
let out_diff  = 1e3 * (v(retp) - v(retn))
let sum_cm    = (v(xdut.xint2.sump) + v(xdut.xint2.sumn)) / 2
let other_cm  = (v(y1p) + v(y1n)) / 2
meas tran out_cm_v    find out_cm at=20.55u
meas tran out_diff_mv find out_diff at=20.55u
meas tran sum_cm_v    find sum_cm at=20.55u
meas tran tail_v      find v(xdut.xint2.xota.tail) at=20.55u
meas tran ctrl_v      find v(xdut.xint2.xota.ctrl) at=20.55u
meas tran other_cm_v  find other_cm at=20.55u

wrdata loop.txt v(feedp) v(feedn) v(retp) v(retn) i(vforwardp) i(vforwardn) i(vreturnp) i(vreturnn)
.endc
