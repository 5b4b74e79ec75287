plate_drive: output resistance of the plate drive at each driven terminal
* ============================================================================
* plate_drive.sp  plate drive output resistance in each orientation
* ============================================================================
* The drawn plate bias feeds the spin switch and the bench plate at zero
* field and offset, with one orientation's drive held on. The driven
* terminal is lifted by 10 mV through a series source, and the output
* resistance is that lift over the change of the plate current.
.include ../circuits/spin_switch.spice
.include hall_plate.spice

* Newton's default tolerance is near the 0.03 % change of current that the
* lift makes, so the operating points are solved tighter.
.option reltol=1e-6 abstol=1e-15 vntol=1e-9

.param orientation = 1

* ----------------------------------------------------------------------------
* Supply, bias current and drive levels
* ----------------------------------------------------------------------------
Vsupply   supply  0     {vdd}
Rsupply   supply  VDD   1
Ibp       IBP     0     100u
Rbp       IBP     0     1meg
Vdrva     drva_s  0     {orientation == 1 ? vdd : 0}
Rdrva     drva_s  DRVA  100
Vdrvb     drvb_s  0     {orientation == 2 ? vdd : 0}
Rdrvb     drvb_s  DRVB  100
Vdrvc     drvc_s  0     {orientation == 3 ? vdd : 0}
Rdrvc     drvc_s  DRVC  100
Vdrvd     drvd_s  0     {orientation == 4 ? vdd : 0}
Rdrvd     drvd_s  DRVD  100

* ----------------------------------------------------------------------------
* Plate bias, spin switch and plate
* ----------------------------------------------------------------------------
Xdut      VDD 0 IBP PMIR VBC plate_bias
Xswitch   VDD 0 PMIR VBC DRVA DRVB DRVC DRVD H1 H2 H3 H4 spin_switch
Vlift1    H1 plate1 0
Vlift2    H2 plate2 0
Vlift3    H3 plate3 0
Vlift4    H4 plate4 0
Xplate    plate1 plate2 plate3 plate4 0 hall_plate field=0 offset=0

.control
foreach terminal 1 2 3 4
  alterparam orientation = $terminal
  reset
  dc vlift$terminal 0 10m 10m
  let drive = v(h$terminal)
  let current = i(vlift$terminal)
  let output_kohm = (drive[1] - drive[0]) / (current[0] - current[1]) / 1e3
  let plate_ma = current[0] * 1e3
  let mirror_v = v(vdd)[0] - v(pmir)[0]
  echo "output_kohm = $&output_kohm"
  echo "plate_ma = $&plate_ma"
  echo "mirror_v = $&mirror_v"
end
.endc
.end
