* ============================================================================
* hall_plate.spice  bench model of the horizontal Hall plate
* ============================================================================
* A ring of four 800 ohm arms between H1 to H4, with R12 raised by dr to set
* the offset, and a Hall source in series with each terminal,
*   Vk = (S B / 4) (I(k-1) - I(k+1)),  S = 110 V/(A T),
* where I(k) is the current into terminal k. field is in mT. offset is the
* bridge offset in volts at 1 mA, which appears as -offset in orientation A
* (H1 to H3, V(H2) - V(H4)) and +offset in orientation B (H2 to H4,
* V(H3) - V(H1)).

.subckt hall_plate H1 H2 H3 H4 VSS field=0 offset=0

.param sensitivity = 110
.param arm         = 800
.param hall        = {sensitivity * field * 1e-3 / 4}
.param dr          = {4 * arm * offset / (arm * 1e-3 - offset)}

* terminal current senses, positive into the plate
Vsense1  H1 t1 0
Vsense2  H2 t2 0
Vsense3  H3 t3 0
Vsense4  H4 t4 0

* series Hall sources
Bhall1   t1 r1 V = {hall} * (i(Vsense4) - i(Vsense2))
Bhall2   t2 r2 V = {hall} * (i(Vsense1) - i(Vsense3))
Bhall3   t3 r3 V = {hall} * (i(Vsense2) - i(Vsense4))
Bhall4   t4 r4 V = {hall} * (i(Vsense3) - i(Vsense1))

* ring
R12      r1 r2 {arm + dr}
R23      r2 r3 {arm}
R34      r3 r4 {arm}
R41      r4 r1 {arm}

* a quarter of the n-well junction of a 100 x 100 um plate on each terminal
Cwell1   H1 VSS 0.3p
Cwell2   H2 VSS 0.3p
Cwell3   H3 VSS 0.3p
Cwell4   H4 VSS 0.3p

.ends hall_plate
