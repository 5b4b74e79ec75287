plate model check: Hall voltage and offset in both orientations
* ============================================================================
* plate_check.sp  plate model at 100 mT and with 5 mV of offset
* ============================================================================
.include ../../benches/hall_plate.spice

* orientation A at 100 mT, no offset
Xa  a1 a2 a3 a4 0 hall_plate field=100 offset=0
Ia  0 a1 1m
Va  a3 0 0
* orientation B at 100 mT, no offset
Xb  b1 b2 b3 b4 0 hall_plate field=100 offset=0
Ib  0 b2 1m
Vb  b4 0 0
* both orientations at zero field with 5 mV of offset
Xoa oa1 oa2 oa3 oa4 0 hall_plate field=0 offset=5m
Ioa 0 oa1 1m
Voa oa3 0 0
Xob ob1 ob2 ob3 ob4 0 hall_plate field=0 offset=5m
Iob 0 ob2 1m
Vob ob4 0 0

.control
op
print v(a2)-v(a4) v(b3)-v(b1) v(oa2)-v(oa4) v(ob3)-v(ob1) v(a2) v(b3)
.endc
.end
