model_comparator: decision thresholds of the comparator as strobed in the channel
* ============================================================================
* model_comparator.sp  y2 thresholds after a low and after a high decision
* ============================================================================
* phase_logic strobes the comparator at the end of every phase from the
* bench clock, and Q and QB drive its select gates as in the channel. y2
* comes from a source with the output impedance of integrator2 in its
* transfer state at tt, 4 kohm differential falling to 35 ohm at 1 GHz.
*
* The run pauses in the middle of every phase, reads the last decision and
* sets y2 for the next strobe. Each strobe tests the threshold that belongs
* to the decision before it, so two bisections run side by side: one for the
* threshold approached from below (after a low decision) and one from above.
* Once one is resolved, a far level forces the decision that the other one
* needs. y2 changes 250 ns before each strobe, against an 18 ns source time
* constant.
* signoff's corner header and block netlist, which block_runs.py puts beside the deck
.include header.spice
.include cells.spice

* The latch regenerates faster than a 0.1 ns step. Gear integration with a
* tight truncation tolerance keeps the step below its time constant, or a
* decision near the threshold can come out wrong in simulation.
.option klu method=gear trtol=1

* ----------------------------------------------------------------------------
* Supply and clock
* ----------------------------------------------------------------------------
Vsupply   supply  0      {vdd}
Rsupply   supply  VDD    1
Vclock    clk_s   0      PULSE(0 {vdd} 0.25u 1n 1n 499n 1u)
Rclock    clk_s   CLK    50

* ----------------------------------------------------------------------------
* y2 through integrator2's output impedance
* ----------------------------------------------------------------------------
Vcommon   common  0      0.60
Vlevel    level   0      0
By2p      y2p_s   0      V = v(common) + v(level) / 2
By2n      y2n_s   0      V = v(common) - v(level) / 2
Ry2p      y2p_s   y2p    2k
Ry2n      y2n_s   y2n    2k
Cy2p      y2p     0      9p
Cy2n      y2n     0      9p

* ----------------------------------------------------------------------------
* Blocks and loads
* ----------------------------------------------------------------------------
Xcomp     VDD 0 y2p y2n strobe q qb comparator
Xlogic    VDD 0 CLK 0 q qb phia phib phiae phibe drva drvb drvc drvd strobe
+         selap selan selbp selbn dout dclk phase_logic

* wire of the channel top level and the switch gates of both integrators
Cwq       q       0      10f
Cwqb      qb      0      10f
Cwstrobe  strobe  0      20f
Cdout     dout    0      20f
Cdclk     dclk    0      20f
Cdrva     drva    0      0.12p
Cdrvb     drvb    0      0.12p
Cdrvc     drvc    0      0.12p
Cdrvd     drvd    0      0.12p
Cphia     phia    0      0.42p
Cphib     phib    0      0.42p
Cphiae    phiae   0      0.42p
Cphibe    phibe   0      0.42p
Cselap    selap   0      0.42p
Cselan    selan   0      0.42p
Cselbp    selbp   0      0.42p
Cselbn    selbn   0      0.42p

* ----------------------------------------------------------------------------
* Bisections, at most 40 strobes
* ----------------------------------------------------------------------------
.control
save v(y2p) v(y2n) v(q) v(strobe) v(vdd)

* brackets of the threshold after a low (0) and after a high (1) decision
let low0       = -5m
let high0      = 5m
let low1       = -5m
let high1      = 5m
let resolution = 1u
let level      = 0
let previous   = -1
let strobes    = 0
let resolved   = 0
let pause      = 0.5u

* ngspice reports the first pause as too many iterations without convergence
stop when time = $&pause
tran 0.1n 21u 0 20n

while strobes < 40
  let last = length(time) - 1
  let decision = 0
  if v(q)[last] > v(vdd)[last] / 2
    let decision = 1
  end

  * the strobe just taken tested the bracket of the decision before it,
  * and a forcing level outside the bracket leaves it as it is
  if previous = 0
    if decision = 1
      if level < high0
        let high0 = level
      end
    else
      if level > low0
        let low0 = level
      end
    end
  end
  if previous = 1
    if decision = 1
      if level < high1
        let high1 = level
      end
    else
      if level > low1
        let low1 = level
      end
    end
  end

  let done0 = 0
  if high0 - low0 < resolution
    let done0 = 1
  end
  let done1 = 0
  if high1 - low1 < resolution
    let done1 = 1
  end
  if done0 + done1 = 2
    let resolved = 1
    break
  end

  * the next strobe tests the bracket of this decision
  if decision = 0
    if done0
      let level = high0 + 1m
    else
      let level = (low0 + high0) / 2
    end
  else
    if done1
      let level = low1 - 1m
    else
      let level = (low1 + high1) / 2
    end
  end
  alter vlevel dc = $&level

  let previous = decision
  let strobes  = strobes + 1
  let pause    = pause + 0.5u
  delete all
  stop when time = $&pause
  resume
end

echo "comparator_strobes = $&strobes"
echo "comparator_resolved = $&resolved"
echo "comparator_below_low_v = $&low0"
echo "comparator_below_high_v = $&high0"
echo "comparator_above_low_v = $&low1"
echo "comparator_above_high_v = $&high1"
rusage accept traniter trantime

let y2 = v(y2p) - v(y2n)
set wr_singlescale
set wr_vecnames
wrdata comparator.txt y2 v(q) v(strobe) v(vdd)
.endc
.end
