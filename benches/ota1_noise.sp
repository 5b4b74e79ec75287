ota1_noise: first OTA noise in integrator1 held in its transfer state
* ============================================================================
* ota1_noise.sp  first OTA input-referred noise from .noise
* ============================================================================
.include ../circuits/integrator1.spice
.include ../circuits/ota_fc.spice
.include ../circuits/ota_bias.spice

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

* the input is the floating 22 mV reference difference, so the gain to the
* output is Cs1/Cf1 and inoise is referred to the plate side of Cs1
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
* In a static transfer state the summing nodes and the CMFB control node are
* joined to the rest only through capacitors and open switches, so junction
* leakage would set them. Noiseless, DC-only inductors tie the summing nodes
* to VCMI, and the control node takes the charge balance of the SC CMFB,
* V(ctrl) = VBN + output common mode - VCMO, through 100 Mohm. Neither moves
* the network in the band: 1e9 H is 600 Gohm at 100 Hz.
ldc_p   xint1.sump      vcmi    1e9
ldc_n   xint1.sumn      vcmi    1e9
ectl    ctl_dc 0 vol='v(vbn) + 0.5*(v(outp) + v(outn)) - v(vcmo)'
rctl    ctl_dc xint1.xota.ctrl  1e8    noisy=0

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------
.control
op
let vout_cm    = 0.5*(v(outp) + v(outn))
let vout_diff  = v(outp) - v(outn)
let vsum_cm    = 0.5*(v(xint1.sump) + v(xint1.sumn))
let vtail      = v(xint1.xota.tail)
let vfold      = v(xint1.xota.foldp)
let vctrl      = v(xint1.xota.ctrl)
let idd_all_ma = -i(vsup)*1e3
print vout_cm vout_diff vsum_cm vtail vfold vctrl idd_all_ma

ac lin 1 1k 1k
let gain_1khz = mag(v(outp) - v(outn))
print gain_1khz

noise v(outp,outn) vin lin 772 100 7.81k
let noise_uvrms = inoise_total*1e6
print noise_uvrms
.endc

.end
