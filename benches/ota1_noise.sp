ota1_noise  first OTA noise in its integrator network
* ============================================================================
* ota1_noise.sp  first OTA input-referred noise from .noise
* ============================================================================

.include ../circuits/ota_fc.spice
.include ../circuits/ota_bias.spice

* KLU gives wrong .noise results, so the sparse solver is kept
.options sparse

* ----------------------------------------------------------------------------
* Supply, references and bias current
* ----------------------------------------------------------------------------
vsup    vsup   0      {vdd}
rsup    vsup   vdd    0.1    noisy=0
vidd    vdd    vdd_ota 0

vcmi_s  cmi_s  0      0.30
rcmi    cmi_s  vcmi   100    noisy=0
vcmo_s  cmo_s  0      0.60
rcmo    cmo_s  vcmo   100    noisy=0

* the input is the floating 22 mV reference difference, so the gain to the
* output is Cs1/Cf1 and inoise is referred to the plate side of Cs1
vrefn_s refn_s 0      0.399
vin     refp_s refn_s dc 0.022 ac 1
rrefp   refp_s refp   100    noisy=0
rrefn   refn_s refn   100    noisy=0

ibo     ibo    0      10u
rbo     ibo    0      1meg   noisy=0

* ----------------------------------------------------------------------------
* Clocks held in the transfer state of set A
* ----------------------------------------------------------------------------
vphia_s pha_s  0      0
rphia   pha_s  phia   50     noisy=0
vphib_s phb_s  0      {vdd}
rphib   phb_s  phib   50     noisy=0

* ----------------------------------------------------------------------------
* OTA and bias
* ----------------------------------------------------------------------------
xbias   vdd 0 ibo vbp vbpc vbnc vbn ota_bias
xota    vdd_ota 0 sum_p sum_n outp outn vcmo phia phib vbp vbpc vbnc vbn ota_fc

* ----------------------------------------------------------------------------
* Integrator network, set A transferring
* ----------------------------------------------------------------------------
xcs_p   top_p  bot_p   sky130_fd_pr__cap_mim_m3_1 w=11 l=11 m=16
xcs_n   top_n  bot_n   sky130_fd_pr__cap_mim_m3_1 w=11 l=11 m=16
xcf_p   sum_p  outn    sky130_fd_pr__cap_mim_m3_1 w=11 l=11 m=16
xcf_n   sum_n  outp    sky130_fd_pr__cap_mim_m3_1 w=11 l=11 m=16

* transfer switches on
xsw_rp  bot_p  phib refp   0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xsw_rn  bot_n  phib refn   0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xsw_tp  top_p  phib sum_p  0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xsw_tn  top_n  phib sum_n  0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 as=2.9 ad=2.9 ps=20.58 pd=20.58

* The open sampling switches are left out. In a static .noise run the
* channel noise of an open switch at 125 C integrates on the summing node
* for seconds, which a 500 ns transfer phase never sees.

* second integrator's sampling caps, CMFB wiring
xcl_p   outp   0       sky130_fd_pr__cap_mim_m3_1 w=11 l=11 m=6
xcl_n   outn   0       sky130_fd_pr__cap_mim_m3_1 w=11 l=11 m=6

* ----------------------------------------------------------------------------
* DC paths for the operating point
* ----------------------------------------------------------------------------
* The summing nodes and the CMFB control node are only capacitive in a
* static clock state. Noiseless inductors tie the summing nodes to VCMI at DC
* only, because a resistor large enough to leave the band alone loses the
* operating point to junction leakage at 125 C. The differential operating
* point relies on the symmetry of the circuit. The control node follows the
* charge balance of the switched-capacitor CMFB,
* V(ctrl) = VBN + output common mode - VCMO.
ldc_p   sum_p  vcmi    1e9
ldc_n   sum_n  vcmi    1e9
ectl    ctl_dc 0 vol='v(vbn) + 0.5*(v(outp) + v(outn)) - v(vcmo)'
rctl    ctl_dc xota.ctrl 1e8  noisy=0

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------
.control
op
let vout_cm    = 0.5*(v(outp) + v(outn))
let vout_diff  = v(outp) - v(outn)
let vsum_cm    = 0.5*(v(sum_p) + v(sum_n))
let vtail      = v(xota.tail)
let vfold      = v(xota.foldp)
let vctrl      = v(xota.ctrl)
let idd_ota_ma = i(vidd)*1e3
let idd_all_ma = -i(vsup)*1e3
print vout_cm vout_diff vsum_cm vtail vfold vctrl idd_ota_ma idd_all_ma

ac lin 1 1k 1k
let gain_1khz = mag(v(outp) - v(outn))
print gain_1khz

noise v(outp,outn) vin lin 772 100 7.81k
let noise_uvrms = inoise_total*1e6
print noise_uvrms
.endc

.end
