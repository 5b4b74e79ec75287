* ============================================================================
* hall_channel.spice  channel top level with estimated wire loads
* ============================================================================
* hall_core brings the feedback ports of both integrators out, so that the
* loop benches can break a loop there. hall_channel closes both loops.

.subckt hall_core VDD VSS CLK CHOP IBP IBO VREFP VREFN VCMI VCMO H1 H2 H3 H4
+ DOUT DCLK FB1P FB1N Y1P Y1N FB2P FB2N Y2P Y2N

* ----------------------------------------------------------------------------
* Plate drive
* ----------------------------------------------------------------------------
Xplatebias  VDD VSS IBP pmir vbc plate_bias
Xspin       VDD VSS pmir vbc drva drvb drvc drvd H1 H2 H3 H4 spin_switch

* ----------------------------------------------------------------------------
* Modulator
* ----------------------------------------------------------------------------
Xotabias    VDD VSS IBO vbp vbpc vbnc vbn ota_bias
* set A reads H2 - H4 (orientation A or C), set B H3 - H1 (B or D)
Xint1       VDD VSS H2 H4 H3 H1 VREFP VREFN VCMI VCMO phia phib phiae phibe
+           selap selan selbp selbn FB1P FB1N Y1P Y1N vbp vbpc vbnc vbn integrator1
Xint2       VDD VSS Y1P Y1N VREFP VREFN VCMI VCMO phia phib phiae phibe
+           selap selan selbp selbn FB2P FB2N Y2P Y2N vbp vbpc vbnc vbn integrator2
Xcomp       VDD VSS Y2P Y2N strobe q qb comparator
Xlogic      VDD VSS CLK CHOP q qb phia phib phiae phibe drva drvb drvc drvd strobe
+           selap selan selbp selbn DOUT DCLK phase_logic

* ----------------------------------------------------------------------------
* Estimated wiring until the blocks are drawn
* ----------------------------------------------------------------------------
* phase and select lines run the length of both integrators
Cwphia      phia   VSS 60f
Cwphib      phib   VSS 60f
Cwphiae     phiae  VSS 60f
Cwphibe     phibe  VSS 60f
Cwselap     selap  VSS 50f
Cwselan     selan  VSS 50f
Cwselbp     selbp  VSS 50f
Cwselbn     selbn  VSS 50f
Cwdrva      drva   VSS 20f
Cwdrvb      drvb   VSS 20f
Cwdrvc      drvc   VSS 20f
Cwdrvd      drvd   VSS 20f
Cwstrobe    strobe VSS 20f
* decision lines from the comparator to the select gates and DOUT
Cwq         q      VSS 10f
Cwqb        qb     VSS 10f
* plate lines from the plate to the sampling switches
Cwh1        H1     VSS 40f
Cwh2        H2     VSS 40f
Cwh3        H3     VSS 40f
Cwh4        H4     VSS 40f
Cwpmir      pmir   VSS 30f
Cwy1p       Y1P    VSS 30f
Cwy1n       Y1N    VSS 30f
Cwy2p       Y2P    VSS 20f
Cwy2n       Y2N    VSS 20f
Cwrefp      VREFP  VSS 40f
Cwrefn      VREFN  VSS 40f

.ends hall_core

.subckt hall_channel VDD VSS CLK CHOP IBP IBO VREFP VREFN VCMI VCMO H1 H2 H3 H4
+ DOUT DCLK
Xcore       VDD VSS CLK CHOP IBP IBO VREFP VREFN VCMI VCMO H1 H2 H3 H4 DOUT DCLK
+           y1p y1n y1p y1n y2p y2n y2p y2n hall_core
.ends hall_channel
