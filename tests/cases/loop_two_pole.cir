* ============================================================================
* loop_two_pole.cir  two-pole loop for the loop-gain method tests
* ============================================================================
* The forward side (fwd) loads the break with 2 kohm and 96 pF, the driving
* side (ret) has 2 kohm and 64 pF of its own, so the two impedances are
* comparable at the crossing near 1 MHz, where the phase margin is 45 deg.

.subckt loop_two_pole fwd ret

* first stage, pole at 1 kHz
g1      0     mid   fwd   0     1m
r1      mid   0     100k
c1      mid   0     1.59n

* second stage, inverting, into its load
g2      ret   0     mid   0     14m
ro      ret   0     2k
co      ret   0     64p

* input of the first stage
ri      fwd   0     2k
ci      fwd   0     96p

.ends loop_two_pole
