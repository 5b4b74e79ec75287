model_integrators: transfer settling and slew of both integrators
* ============================================================================
* model_integrators.sp  small and large transfers through both integrators
* ============================================================================
* integrator1 takes the plate inputs, integrator2 samples y1 and the
* comparator loads y2, all clocked by phase_logic from the bench clock. The
* decision is held high, so DAC1 takes 22 mV from every transfer. DAC2 gets
* equal references and adds nothing, so y2 only sums y1.
*
* Set A samples during phiA (from 0.27 us), set B during phiB. The plate
* inputs change in the middle of the other set's sampling phase and are
* chosen for these transfers of y1, while y2 gains the previous y1:
*
*   phase       1      2      3      4      5      6
*   y1 step   +20    -40    +40    -40   -400   +800   mV
*   y2 step     0    +20    -20    +20    -20   -420   mV
* signoff's corner header and block netlist, which block_runs.py puts beside the deck
.include header.spice
.include cells.spice

* reltol 1e-4 resolves the last 5 % of a 20 mV step
.option klu method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supply, references, common modes and bias current
* ----------------------------------------------------------------------------
Vsupply   supply  0      {vdd}
Rsupply   supply  VDD    1
Vrefp     refp_s  0      0.421
Rrefp     refp_s  VREFP  100
Vrefn     refn_s  0      0.399
Rrefn     refn_s  VREFN  100
Vref2     ref2_s  0      0.41
Rref2     ref2_s  REF2   100
Vcmi      cmi_s   0      0.30
Rcmi      cmi_s   VCMI   100
Vcmo      cmo_s   0      0.60
Rcmo      cmo_s   VCMO   100
Ibo       IBO     0      10u
Rbo       IBO     0      1meg

* ----------------------------------------------------------------------------
* Clock through 50 ohm, decision held high
* ----------------------------------------------------------------------------
Vclock    clk_s   0      PULSE(0 {vdd} 0.25u 1n 1n 499n 1u)
Rclock    clk_s   CLK    50
Vq        q       0      {vdd}
Vqb       qb      0      0

* ----------------------------------------------------------------------------
* Plate sense terminals
* ----------------------------------------------------------------------------
* about the plate's arms and the n-well junction with the plate line
Vseta     seta    0      PWL(0 -0.018  2.0u -0.018  2.005u 0.822  3.0u 0.822  3.005u 0.022)
Vsetb     setb    0      PWL(0 0.042  0.5u 0.042  0.505u 0.062  1.5u 0.062  1.505u -0.378  2.5u -0.378  2.505u -0.398)
Bh2       h2_s    0      V = 0.41 + v(seta) / 2
Bh4       h4_s    0      V = 0.41 - v(seta) / 2
Bh3       h3_s    0      V = 0.41 + v(setb) / 2
Bh1       h1_s    0      V = 0.41 - v(setb) / 2
Rh1       h1_s    H1     400
Rh2       h2_s    H2     400
Rh3       h3_s    H3     400
Rh4       h4_s    H4     400
Ch1       H1      0      0.34p
Ch2       H2      0      0.34p
Ch3       H3      0      0.34p
Ch4       H4      0      0.34p

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
Xbias     VDD 0 IBO vbp vbpc vbnc vbn ota_bias
Xint1     VDD 0 H2 H4 H3 H1 VREFP VREFN VCMI VCMO phia phib phiae phibe
+         selap selan selbp selbn y1p y1n y1p y1n vbp vbpc vbnc vbn integrator1
Xint2     VDD 0 y1p y1n REF2 REF2 VCMI VCMO phia phib phiae phibe
+         selap selan selbp selbn y2p y2n y2p y2n vbp vbpc vbnc vbn integrator2
Xcomp     VDD 0 y2p y2n strobe qc qbc comparator
Xlogic    VDD 0 CLK 0 q qb phia phib phiae phibe drva drvb drvc drvd strobe
+         selap selan selbp selbn dout dclk phase_logic

* ----------------------------------------------------------------------------
* Loads and estimated wiring of the channel top level
* ----------------------------------------------------------------------------
* comparator outputs: the phase logic's gate inputs and wire
Cqc       qc      0      20f
Cqbc      qbc     0      20f
Cdout     dout    0      20f
Cdclk     dclk    0      20f
* spin switch gates and wire
Cdrva     drva    0      0.12p
Cdrvb     drvb    0      0.12p
Cdrvc     drvc    0      0.12p
Cdrvd     drvd    0      0.12p
Cwphia    phia    0      60f
Cwphib    phib    0      60f
Cwphiae   phiae   0      60f
Cwphibe   phibe   0      60f
Cwselap   selap   0      50f
Cwselan   selan   0      50f
Cwselbp   selbp   0      50f
Cwselbn   selbn   0      50f
Cwstrobe  strobe  0      20f
Cwrefp    VREFP   0      40f
Cwrefn    VREFN   0      40f
Cwy1p     y1p     0      30f
Cwy1n     y1n     0      30f
Cwy2p     y2p     0      20f
Cwy2n     y2n     0      20f

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------
* The run starts from an operating point, where the summing nodes and the
* CMFB control nodes sit on capacitors and open switches. Noiseless, DC-only
* inductors tie the summing nodes to VCMI, and each control node takes the
* charge balance of its SC CMFB through 100 Mohm. Neither moves a transfer:
* 1e9 H passes 4e-18 A in the run, and 100 Mohm is 100 times the switched
* capacitors' resistance. Both names of OTA1's control node are driven.
Lsum1p    xint1.sump  VCMI  1e9
Lsum1n    xint1.sumn  VCMI  1e9
Lsum2p    xint2.sump  VCMI  1e9
Lsum2n    xint2.sumn  VCMI  1e9
Ectl1     ctl1    0      vol='v(vbn) + 0.5*(v(y1p) + v(y1n)) - v(vcmo)'
Rctl1s    ctl1    xint1.xota.ctrl  1e8
Rctl1e    ctl1    xint1.xota_ctrl  1e8
Ectl2     ctl2    0      vol='v(vbn) + 0.5*(v(y2p) + v(y2n)) - v(vcmo)'
Rctl2s    ctl2    xint2.xota.ctrl  1e8
Rctl2e    ctl2    xint2.xota_ctrl  1e8

* Newton from the default start finds no operating point of the two OTAs
* and their bias, and gmin and source stepping fail with the drawn first
* integrator, so the bias and common-mode nodes start near their levels.
.nodeset v(vbp)=0.50 v(vbpc)=0.10 v(vbnc)=0.89 v(vbn)=0.66
+ v(y1p)=0.60 v(y1n)=0.60 v(y2p)=0.60 v(y2n)=0.60
+ v(xint1.xota.ctrl)=0.66 v(xint1.xota_ctrl)=0.66 v(xint2.xota.ctrl)=0.65 v(xint2.xota_ctrl)=0.65

* ----------------------------------------------------------------------------
* Run to the end of phase 6
* ----------------------------------------------------------------------------
.control
save v(y1p) v(y1n) v(y2p) v(y2n) v(phia) v(phib) v(phiae) v(phibe) v(vdd)
tran 0.2n 3.3u 0 20n
rusage accept traniter trantime

let out1    = v(y1p) - v(y1n)
let out2    = v(y2p) - v(y2n)
let common1 = (v(y1p) + v(y1n)) / 2
let common2 = (v(y2p) + v(y2n)) / 2
meas tran ota1_cm_start_v find common1 at=0.2u
meas tran ota2_cm_start_v find common2 at=0.2u
meas tran ota1_cm_end_v   find common1 at=3.25u
meas tran ota2_cm_end_v   find common2 at=3.25u

set wr_singlescale
set wr_vecnames
wrdata integrators.txt out1 out2 v(phia) v(phib) v(phiae) v(phibe) v(vdd)
.endc
.end
