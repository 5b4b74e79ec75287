model_ota1_noise: noise spectrum of integrator1 held in its transfer state
* ============================================================================
* model_ota1_noise.sp  input-referred spectrum and in-band noise of OTA1
* ============================================================================
* The network is that of the ota1_noise bench. The input is the floating
* 22 mV reference difference, so the noise is referred to the plate side of
* Cs1, as in that bench.
* signoff's corner header and block netlist, which block_runs.py puts beside the deck
.include header.spice
.include cells.spice

* KLU gives wrong .noise results, so the sparse solver is kept
.options sparse

* ----------------------------------------------------------------------------
* Supply, references and bias current
* ----------------------------------------------------------------------------
vsup    vsup    0       {vdd}
rsup    vsup    vdd     0.1    noisy=0

vcmi_s  cmi_s   0       0.30
rcmi    cmi_s   vcmi    100    noisy=0
vcmo_s  cmo_s   0       0.60
rcmo    cmo_s   vcmo    100    noisy=0

vrefn_s refn_s  0       0.399
vin     refp_s  refn_s  dc 0.022 ac 1
rrefp   refp_s  refp    100    noisy=0
rrefn   refn_s  refn    100    noisy=0

ibo     ibo     0       10u
rbo     ibo     0       1meg   noisy=0

* plate sense terminals at their common mode, through about the plate's arms
vplate  plate_s 0       0.41
rh1     plate_s h1      600    noisy=0
rh2     plate_s h2      600    noisy=0
rh3     plate_s h3      600    noisy=0
rh4     plate_s h4      600    noisy=0

* ----------------------------------------------------------------------------
* Phases held in the transfer state of set A, decision high
* ----------------------------------------------------------------------------
vlow_s  low_s   0       0
rlow    low_s   low     50     noisy=0
vhigh_s high_s  0       {vdd}
rhigh   high_s  high    50     noisy=0

* ----------------------------------------------------------------------------
* First integrator and bias
* ----------------------------------------------------------------------------
xbias   vdd 0 ibo vbp vbpc vbnc vbn ota_bias
* phia phib phiae phibe selap selan selbp selbn, feedback closed at the outputs
xint1   vdd 0 h2 h4 h3 h1 refp refn vcmi vcmo low high low high high low low low
+       outp outn outp outn vbp vbpc vbnc vbn integrator1

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------
* Noiseless, DC-only inductors tie the summing nodes to VCMI, and the CMFB
* control node takes its charge balance through 100 Mohm, as in the
* ota1_noise bench. The control node is xota.ctrl on the schematic and
* xota_ctrl once integrator1 is extracted, so both names are driven. Below
* about 10 Hz the inductors start to shunt the summing nodes, so the fit of
* the spectrum starts at 30 Hz.
ldc_p   xint1.sump      vcmi    1e9
ldc_n   xint1.sumn      vcmi    1e9
ectl    ctl_dc 0 vol='v(vbn) + 0.5*(v(outp) + v(outn)) - v(vcmo)'
rctls   ctl_dc xint1.xota.ctrl  1e8    noisy=0
rctle   ctl_dc xint1.xota_ctrl  1e8    noisy=0

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------
.control
op
let out_cm_v   = 0.5*(v(outp) + v(outn))
let out_diff_v = v(outp) - v(outn)
print out_cm_v out_diff_v

* spectrum for the white level and the flicker corner
noise v(outp,outn) vin dec 20 30 3meg
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata ota1_noise.txt inoise_spectrum

* the band of the ota1_noise bench
noise v(outp,outn) vin lin 772 100 7.81k
let ota1_band_uvrms = inoise_total*1e6
print ota1_band_uvrms
.endc

.end
