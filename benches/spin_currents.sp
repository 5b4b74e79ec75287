spin_currents: plate current in each orientation of the spin switch
* ============================================================================
* spin_currents.sp  plate current in each orientation, held static
* ============================================================================
* Each orientation is a run of its own from a supply ramp, so no orientation
* inherits the operating point of another. The current is the mean into the
* driven terminal over the last 5 us, after 15 us of settling.
.include ../circuits/plate_bias.spice
.include hall_plate.spice

.option klu method=gear

.param field  = 0
.param offset = 5m
.param drive_a = 1
.param drive_b = 0
.param drive_c = 0
.param drive_d = 0

* ----------------------------------------------------------------------------
* Supply and plate bias current, ramped together
* ----------------------------------------------------------------------------
Vsupply   supply  0     PWL(0 0 5u {vdd})
Rsupply   supply  VDD   1
Ibp       IBP     0     PWL(0 0 5u 100u)
Rbp       IBP     0     1meg

* ----------------------------------------------------------------------------
* Drive lines as the phase logic holds them, through 100 ohm
* ----------------------------------------------------------------------------
Vdrva     drva_s  0     PWL(0 0 5u {vdd * drive_a})
Rdrva     drva_s  DRVA  100
Vdrvb     drvb_s  0     PWL(0 0 5u {vdd * drive_b})
Rdrvb     drvb_s  DRVB  100
Vdrvc     drvc_s  0     PWL(0 0 5u {vdd * drive_c})
Rdrvc     drvc_s  DRVC  100
Vdrvd     drvd_s  0     PWL(0 0 5u {vdd * drive_d})
Rdrvd     drvd_s  DRVD  100

* ----------------------------------------------------------------------------
* Mirror, switch and plate
* ----------------------------------------------------------------------------
Xbias     VDD 0 IBP PMIR VBC plate_bias
Xdut      VDD 0 PMIR VBC DRVA DRVB DRVC DRVD H1 H2 H3 H4 spin_switch
Xplate    H1 H2 H3 H4 0 hall_plate field={field} offset={offset}

.control
save i(v.xplate.vsense1) i(v.xplate.vsense2) i(v.xplate.vsense3) i(v.xplate.vsense4) v(pmir)

* orientation A drives H1, B H2, C H3 and D H4
tran 20n 20u 0 50n uic
meas tran current_a avg i(v.xplate.vsense1) from=15u to=20u
meas tran early_a avg i(v.xplate.vsense1) from=10u to=15u

alterparam drive_a = 0
alterparam drive_b = 1
reset
tran 20n 20u 0 50n uic
meas tran current_b avg i(v.xplate.vsense2) from=15u to=20u
meas tran early_b avg i(v.xplate.vsense2) from=10u to=15u

alterparam drive_b = 0
alterparam drive_c = 1
reset
tran 20n 20u 0 50n uic
meas tran current_c avg i(v.xplate.vsense3) from=15u to=20u
meas tran early_c avg i(v.xplate.vsense3) from=10u to=15u

alterparam drive_c = 0
alterparam drive_d = 1
reset
tran 20n 20u 0 50n uic
meas tran current_d avg i(v.xplate.vsense4) from=15u to=20u
meas tran early_d avg i(v.xplate.vsense4) from=10u to=15u

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* A spread is printed only when every orientation drives between 0.8 and
* 1.3 mA and has settled to 0.01 %, so a dead or open orientation fails.
* the four runs are the plots tran1 to tran4
let currents = vector(4)
let earlier = vector(4)
let currents[0] = tran1.current_a
let currents[1] = tran2.current_b
let currents[2] = tran3.current_c
let currents[3] = tran4.current_d
let earlier[0] = tran1.early_a
let earlier[1] = tran2.early_b
let earlier[2] = tran3.early_c
let earlier[3] = tran4.early_d
let current_a_ma = currents[0] * 1e3
let current_b_ma = currents[1] * 1e3
let current_c_ma = currents[2] * 1e3
let current_d_ma = currents[3] * 1e3
print current_a_ma current_b_ma current_c_ma current_d_ma
let settling_pct = vecmax(abs(currents - earlier) / currents) * 100
print settling_pct
if vecmin(currents) > 0.8e-3 and vecmax(currents) < 1.3e-3 and settling_pct < 0.01
  let current_spread_pct = (vecmax(currents) - vecmin(currents)) / mean(currents) * 100
  print current_spread_pct
else
  echo spin_currents: an orientation is outside 0.8 to 1.3 mA or has not settled
end
.endc
