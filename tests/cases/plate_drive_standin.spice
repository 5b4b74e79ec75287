* ============================================================================
* plate_drive_standin.spice  plate drive of known output resistance
* ============================================================================
* Each orientation drives its high terminal with 1 mA through a Norton
* resistance of 30, 31, 32 or 33 kohm about 0.8 V, and holds its low
* terminal through 10 ohm.

.subckt plate_bias VDD VSS IBP PMIR VBC
Vmirror   VDD PMIR 0.3
Vgate     VDD IBP  0.7
Vcascode  VDD VBC  0.9
.ends plate_bias

.subckt spin_switch VDD VSS PMIR VBC DRVA DRVB DRVC DRVD H1 H2 H3 H4
Bhigh1    VDD H1 I = v(DRVA) / 1.8 * (1e-3 - (v(H1) - 0.8) / 30e3)
Bhigh2    VDD H2 I = v(DRVB) / 1.8 * (1e-3 - (v(H2) - 0.8) / 31e3)
Bhigh3    VDD H3 I = v(DRVC) / 1.8 * (1e-3 - (v(H3) - 0.8) / 32e3)
Bhigh4    VDD H4 I = v(DRVD) / 1.8 * (1e-3 - (v(H4) - 0.8) / 33e3)
Blow3     H3 VSS I = v(DRVA) / 1.8 * v(H3) / 10
Blow4     H4 VSS I = v(DRVB) / 1.8 * v(H4) / 10
Blow1     H1 VSS I = v(DRVC) / 1.8 * v(H1) / 10
Blow2     H2 VSS I = v(DRVD) / 1.8 * v(H2) / 10
.ends spin_switch
