* ============================================================================
* loop_injection.spice  tone bursts injected at a broken integrator loop
* ============================================================================
* The including deck joins the amplifier outputs to retp/retn and the
* feedback ports to fwdp/fwdn, and sets tone1 to tone5 and cycles1 to cycles5
* (a few settling and eight measured) before including this file.
* The bursts follow one another from 20.6 us, first as a series voltage and
* then, shift later, as a current into the join. A common-mode current step
* into the join follows 0.3 us after the last burst; the deck runs on for
* about 1.5 us after it.

.param start1 = 20.6u        end1 = {start1 + cycles1 / tone1}
.param start2 = {end1}       end2 = {start2 + cycles2 / tone2}
.param start3 = {end2}       end3 = {start3 + cycles3 / tone3}
.param start4 = {end3}       end4 = {start4 + cycles4 / tone4}
.param start5 = {end4}       end5 = {start5 + cycles5 / tone5}
.param volts  = 0.5m         amps = 1u        shift = {end5 - start1 + 0.2u}

.func burst(t) {(t >= start1 && t < end1) * sin(2 * pi * tone1 * (t - start1))
+ + (t >= start2 && t < end2) * sin(2 * pi * tone2 * (t - start2))
+ + (t >= start3 && t < end3) * sin(2 * pi * tone3 * (t - start3))
+ + (t >= start4 && t < end4) * sin(2 * pi * tone4 * (t - start4))
+ + (t >= start5 && t < end5) * sin(2 * pi * tone5 * (t - start5))}

* ----------------------------------------------------------------------------
* Return side, join, series source, forward side
* ----------------------------------------------------------------------------
Vreturnp  retp  joinp 0
Vreturnn  retn  joinn 0
Binjectp  feedp joinp V = volts * burst(time)
Binjectn  feedn joinn V = -volts * burst(time)
Vforwardp feedp fwdp  0
Vforwardn feedn fwdn  0
Bcurrentp 0 joinp I = amps * burst(time - shift)
Bcurrentn 0 joinn I = -amps * burst(time - shift)

* common-mode current step into both sides of the join after the bursts
.param cm_start = {end5 + shift + 0.3u}   cm_amps = 1u
Icommonp  0 joinp PULSE(0 {cm_amps} {cm_start} 1n 1n 1 2)
Icommonn  0 joinn PULSE(0 {cm_amps} {cm_start} 1n 1n 1 2)

* ----------------------------------------------------------------------------
* Time points through the bursts
* ----------------------------------------------------------------------------
* Two sines in quadrature on their own capacitors force the time points.
* Truncation error alone holds the step near a ninth of a tick period at the
* default reltol and trtol, and with no breakpoints Gear keeps its second
* order. Pulse edges cut the order and the step at every edge and took ten
* times as many points. The sines start on the clock's last edge at 20.5 us,
* where a breakpoint cuts the step, because a step that spans whole tick
* periods would not see them.
.param tick = {10 * tone5}
Vticksin  ticksin 0 SIN(1 0.5 {tick} 20.5u 0 0)
Cticksin  ticksin 0 1p
Vtickcos  tickcos 0 SIN(1 0.5 {tick} 20.5u 0 90)
Ctickcos  tickcos 0 1p

* ----------------------------------------------------------------------------
* Burst timing for the reading code
* ----------------------------------------------------------------------------
* printed after the run by the including deck
.csparam tone1_hz = {tone1}
.csparam tone2_hz = {tone2}
.csparam tone3_hz = {tone3}
.csparam tone4_hz = {tone4}
.csparam tone5_hz = {tone5}
.csparam end1_s   = {end1}
.csparam end2_s   = {end2}
.csparam end3_s   = {end3}
.csparam end4_s   = {end4}
.csparam end5_s   = {end5}
.csparam shift_s  = {shift}
.csparam cm_start_s = {cm_start}
