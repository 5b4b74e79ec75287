ota1_loop: loop gain of the first integrator held in its transfer state
* ============================================================================
* ota1_loop.sp  first integrator loop gain by double injection at FB1P/FB1N
* ============================================================================
* The clock runs 15 periods, so phiB holds from 20.5 us on with set A of
* both integrators in transfer. Tone bursts of whole cycles then follow one
* another at the break, first as a series voltage and then, from shift on,
* as a current into the join.
.include ../circuits/hall_channel.spice
.include hall_plate.spice
.include bench_supplies.spice

* gear, because trapezoidal steps across the latches gave wrong decisions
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
Xdut      VDD 0 CLK IBP IBO VREFP VREFN VCMI VCMO H1 H2 H3 H4 DOUT DCLK
+         FB1P FB1N Y1P Y1N Y2P Y2N Y2P Y2N hall_core
Cdout     DOUT 0 20f
Cdclk     DCLK 0 20f

* ----------------------------------------------------------------------------
* Tone bursts: frequency, cycles (two to eight settling, eight measured)
* ----------------------------------------------------------------------------
.param tone1 = 6meg   cycles1 = 10  start1 = 20.6u           end1 = {start1 + cycles1 / tone1}
.param tone2 = 9meg   cycles2 = 11  start2 = {end1}          end2 = {start2 + cycles2 / tone2}
.param tone3 = 13meg  cycles3 = 12  start3 = {end2}          end3 = {start3 + cycles3 / tone3}
.param tone4 = 18meg  cycles4 = 14  start4 = {end3}          end4 = {start4 + cycles4 / tone4}
.param tone5 = 25meg  cycles5 = 16  start5 = {end4}          end5 = {start5 + cycles5 / tone5}
.param volts = 0.5m   amps = 1u   shift = {end5 - start1 + 0.2u}

.func burst(t) {(t >= start1 && t < end1) * sin(2 * pi * tone1 * (t - start1))
+ + (t >= start2 && t < end2) * sin(2 * pi * tone2 * (t - start2))
+ + (t >= start3 && t < end3) * sin(2 * pi * tone3 * (t - start3))
+ + (t >= start4 && t < end4) * sin(2 * pi * tone4 * (t - start4))
+ + (t >= start5 && t < end5) * sin(2 * pi * tone5 * (t - start5))}

* return side, junction, series source, forward side
Vreturnp  Y1P  joinp 0
Vreturnn  Y1N  joinn 0
Binjectp  feedp joinp V = volts * burst(time)
Binjectn  feedn joinn V = -volts * burst(time)
Vforwardp feedp FB1P 0
Vforwardn feedn FB1N 0
Bcurrentp 0 joinp I = amps * burst(time - shift)
Bcurrentn 0 joinn I = -amps * burst(time - shift)

* time points of 0.6 ns through the bursts, which no source of the channel would force
Vtick     tick 0 PULSE(0 1 20.6u 0.1n 0.1n 0.05n 0.6n)
Rtick     tick 0 1k

.meas tran tone1_hz param='tone1'
.meas tran tone2_hz param='tone2'
.meas tran tone3_hz param='tone3'
.meas tran tone4_hz param='tone4'
.meas tran tone5_hz param='tone5'
.meas tran end1_s param='end1'
.meas tran end2_s param='end2'
.meas tran end3_s param='end3'
.meas tran end4_s param='end4'
.meas tran end5_s param='end5'
.meas tran shift_s param='shift'

* operating point at the hold
.meas tran out_cm_v   find par('(v(y1p) + v(y1n)) / 2') at=20.55u
.meas tran out_diff_mv find par('1e3 * (v(y1p) - v(y1n))') at=20.55u
.meas tran sum_cm_v   find par('(v(xdut.xint1.sump) + v(xdut.xint1.sumn)) / 2') at=20.55u
.meas tran tail_v     find v(xdut.xint1.xota.tail) at=20.55u
.meas tran ctrl_v     find v(xdut.xint1.xota.ctrl) at=20.55u
.meas tran ocm2_v     find par('(v(y2p) + v(y2n)) / 2') at=20.55u

.control
set wr_singlescale
set wr_vecnames
save v(feedp) v(feedn) v(y1p) v(y1n) i(vforwardp) i(vforwardn) i(vreturnp) i(vreturnn)
+ v(xdut.xint1.sump) v(xdut.xint1.sumn) v(xdut.xint1.xota.tail) v(xdut.xint1.xota.ctrl) v(y2p) v(y2n)

tran 1n 31.3u 0 20n uic
wrdata loop.txt v(feedp) v(feedn) v(y1p) v(y1n) i(vforwardp) i(vforwardn) i(vreturnp) i(vreturnn)
.endc
