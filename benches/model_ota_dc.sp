model_ota_dc: gain and output limits of OTA1 and OTA2 in their integrators
* ============================================================================
* model_ota_dc.sp  OTA transfer curves by a slow servoed sweep
* ============================================================================
* Both integrators are held in the transfer state of set A. A servo on each
* summing-node pair makes the integrator output follow a slow ramp from 0 V
* down to -0.85 V, up to +0.85 V and down again, and the record gives the
* OTA input that each output level needed on the last two ramps.
*
* The sweep is a transient because a DC sweep fell back to gmin stepping at
* every point: the VBN loop of ota_bias does not converge by plain Newton
* steps from a neighbouring solution. The ramp needs a constant OTA input of
* about 0.18 mV at tt, of opposite sign on the rising and falling branches,
* which the reading code cancels by averaging the two branches. The gain so
* found at tt agrees with an AC analysis at 10 Hz to 1e-5.
* signoff's corner header and block netlist, which block_runs.py puts beside the deck
.include header.spice
.include cells.spice

* the servo's own node is in mV, so that the default voltage tolerance resolves it
.option klu method=gear reltol=1e-5

* ----------------------------------------------------------------------------
* Supply, references, common modes and bias current
* ----------------------------------------------------------------------------
Vsupply   supply  0      {vdd}
Rsupply   supply  VDD    1
Vrefp     refp_s  0      0.421
Rrefp     refp_s  VREFP  100
Vrefn     refn_s  0      0.399
Rrefn     refn_s  VREFN  100
Vcmi      cmi_s   0      0.30
Rcmi      cmi_s   VCMI   100
Vcmo      cmo_s   0      0.60
Rcmo      cmo_s   VCMO   100
Ibo       IBO     0      10u
Rbo       IBO     0      1meg

* plate sense terminals at their common mode, through about the plate's arms
Vplate    plate_s 0      0.41
Rplate    plate_s H      400

* ----------------------------------------------------------------------------
* Phases held in the transfer state of set A, decision high
* ----------------------------------------------------------------------------
Vhigh     high    0      {vdd}
Vlow      low     0      0

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
Xbias     VDD 0 IBO vbp vbpc vbnc vbn ota_bias
* phia phib phiae phibe selap selan selbp selbn
Xint1     VDD 0 H H H H VREFP VREFN VCMI VCMO low high low high high low low low
+         y1p y1n y1p y1n vbp vbpc vbnc vbn integrator1
Xint2     VDD 0 y1p y1n VREFP VREFN VCMI VCMO low high low high high low low low
+         y2p y2n y2p y2n vbp vbpc vbnc vbn integrator2
Cwy1p     y1p     0      30f
Cwy1n     y1n     0      30f
Cwy2p     y2p     0      20f
Cwy2n     y2n     0      20f

* ----------------------------------------------------------------------------
* Output targets and servos
* ----------------------------------------------------------------------------
Vtarget1  target1 0      PWL(0 0  1u 0  21u -0.85  101u 0.85  181u -0.85)
Vtarget2  target2 0      PWL(0 0  1u 0  21u -0.85  101u 0.85  181u -0.85)

* OTA input in mV, a gain of 0.1 from the output error, which keeps the
* servo loop far below the OTA's crossing, and a 20 mV limit
Bservo1   in1     0      V = 20 * tanh(0.1 * (v(target1) - v(y1p) + v(y1n)) / 20m)
Bservo2   in2     0      V = 20 * tanh(0.1 * (v(target2) - v(y2p) + v(y2n)) / 20m)
Bsum1p    sum1p   0      V = v(vcmi) + v(in1) / 2000
Bsum1n    sum1n   0      V = v(vcmi) - v(in1) / 2000
Bsum2p    sum2p   0      V = v(vcmi) + v(in2) / 2000
Bsum2n    sum2n   0      V = v(vcmi) - v(in2) / 2000
Rsum1p    sum1p   xint1.sump  1k
Rsum1n    sum1n   xint1.sumn  1k
Rsum2p    sum2p   xint2.sump  1k
Rsum2n    sum2n   xint2.sumn  1k

* ----------------------------------------------------------------------------
* Common-mode control
* ----------------------------------------------------------------------------
* A static state leaves the CMFB control node on capacitors alone. It takes
* the charge balance of the SC CMFB, V(ctrl) = VBN + output common mode -
* VCMO, through 100 kohm, fast against the ramp. OTA1's control node is
* xota.ctrl on the schematic and xota_ctrl once integrator1 is extracted,
* and the deck drives both names, so either view works.
Ectl1     ctl1    0      vol='v(vbn) + 0.5*(v(y1p) + v(y1n)) - v(vcmo)'
Rctl1s    ctl1    xint1.xota.ctrl  100k
Rctl1e    ctl1    xint1.xota_ctrl  100k
Ectl2     ctl2    0      vol='v(vbn) + 0.5*(v(y2p) + v(y2n)) - v(vcmo)'
Rctl2s    ctl2    xint2.xota.ctrl  100k
Rctl2e    ctl2    xint2.xota_ctrl  100k

* ----------------------------------------------------------------------------
* Sweep
* ----------------------------------------------------------------------------
.control
save v(y1p) v(y1n) v(y2p) v(y2n) v(in1) v(in2)
tran 100n 181u 0 200n
rusage accept traniter trantime

let out1    = v(y1p) - v(y1n)
let out2    = v(y2p) - v(y2n)
let common1 = (v(y1p) + v(y1n)) / 2
let common2 = (v(y2p) + v(y2n)) / 2
meas tran ota1_cm_v find common1 at=1u
meas tran ota2_cm_v find common2 at=1u

set wr_singlescale
set wr_vecnames
wrdata ota_dc.txt out1 v(in1) common1 out2 v(in2) common2
.endc
.end
