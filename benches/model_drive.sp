model_drive: plate current of the four orientations
* ============================================================================
* model_drive.sp  orientation currents of the plate drive
* ============================================================================
* The plate bias, spin switch and phase logic drive the bench plate at zero
* field and zero offset. CHOP rises 20 ns into the phiA phase at 12 us, so
* orientations A and B run until then and C and D from 13 us.
* signoff's corner header and block netlist, which block_runs.py puts beside the deck
.include header.spice
.include cells.spice

.param field = 0
.include bench_supplies.spice
.include hall_plate.spice

.option klu method=gear

* ----------------------------------------------------------------------------
* Clock and CHOP through their source impedances, decision held
* ----------------------------------------------------------------------------
Vclock    clk_s   0     PULSE(0 {vdd} 6u 1n 1n 499n 1u)
Rclock    clk_s   CLK   50
Vchop     chop_s  0     PULSE(0 {vdd} 12.02u 1n 1n 1 2)
Rchop     chop_s  CHOP  100
Vdecision q_s     0     PWL(0 0 5u {vdd})
Rdecision q_s     Q     1k
Vdecisionb qb_s   0     0
Rdecisionb qb_s   QB    1k

* ----------------------------------------------------------------------------
* Plate drive and phase logic, wired as in the channel
* ----------------------------------------------------------------------------
Xplatebias VDD 0 IBP pmir vbc plate_bias
Xspin      VDD 0 pmir vbc drva drvb drvc drvd H1 H2 H3 H4 spin_switch
Xlogic     VDD 0 CLK CHOP Q QB phia phib phiae phibe drva drvb drvc drvd strobe
+          selap selan selbp selbn DOUT DCLK phase_logic

* switch gates of both integrators and the estimated wiring of the channel
Cphia      phia   0 0.42p
Cphib      phib   0 0.42p
Cphiae     phiae  0 0.42p
Cphibe     phibe  0 0.42p
Cselap     selap  0 0.42p
Cselan     selan  0 0.42p
Cselbp     selbp  0 0.42p
Cselbn     selbn  0 0.42p
Cwdrva     drva   0 20f
Cwdrvb     drvb   0 20f
Cwdrvc     drvc   0 20f
Cwdrvd     drvd   0 20f
Cwpmir     pmir   0 30f
Cstrobe    strobe 0 30f
Cdout      DOUT   0 20f
Cdclk      DCLK   0 20f
* plate lines
Cwh1       H1     0 40f
Cwh2       H2     0 40f
Cwh3       H3     0 40f
Cwh4       H4     0 40f

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(chop) v(pmir) i(v.xplate.vsense1) i(v.xplate.vsense2) i(v.xplate.vsense3) i(v.xplate.vsense4)
tran 10n 18u 0 100n uic
rusage accept traniter trantime
wrdata drive.txt v(vdd) v(chop) v(pmir) i(v.xplate.vsense1) i(v.xplate.vsense2) i(v.xplate.vsense3) i(v.xplate.vsense4)
.endc
.end
