noise: noise across the sampling caps of the integrator frozen in phase 2, referred to the differential input
.param vcm=1.5

* supplies and controls, frozen in phase 2
vdda VDDA 0 {vdd}
vref_supply ref_supply 0 {vdd}
ven en 0 {vdd}
ven_b en_b 0 0
vp1 p1 0 0
vp1_b p1_b 0 {vdd}
vp1e p1e 0 0
vp1e_b p1e_b 0 {vdd}
vp2 p2 0 {vdd}
vp2_b p2_b 0 0
vrst rst 0 0
vrst_b rst_b 0 {vdd}
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 50

* reference: kit PMOS mirror on VDDA
xmref refd refd ref_supply ref_supply sg13_hv_pmos w=5u l=2u ng=1
iref refd 0 10u
xmiref IREF refd VDDA VDDA sg13_hv_pmos w=5u l=2u ng=1
xbias VDDA 0 IREF vbn vbnc vbp vbpc vbcm en en_b bias

.include $ROOT/spice/integrator.spice
xhalfp VDDA 0 vcm vcm_p vgn outp p1 p1_b p1e p1e_b p2 p2_b rst rst_b sc_half
xhalfn VDDA 0 vcm vcm vgp outn p1 p1_b p1e p1e_b p2 p2_b rst rst_b sc_half
xota VDDA 0 vgp vgn outp outn cmfb vbn vbnc vbp vbpc en en_b p1_b ota
xcmfb VDDA 0 outp outn cmfb vcm vbcm p1 p1_b p2 p2_b rst rst_b cmfb
xloadp outp 0 cap_cmim w=25.77u l=25.77u
xloadn outn 0 cap_cmim w=25.77u l=25.77u

* the coupled gates of the adaptive folding sources float in phase 2 at
* the charge that phase 1 left; 1 TH to vba gives the operating point that
* charge sets and leaves them floating above a few mHz
lqp xota.qp xota.vba 1t
lqn xota.qn xota.vba 1t

* Only the charge that Cs carries away from vg when S3 opens stays in the
* integrator, and an input sample adds Cs times the input, so the noise
* across vg is referred to the differential input one to one. The voltage
* across the two Cs (vg less the drops on S2 and S3) is printed beside it.
eheld held 0 vol='v(xhalfp.bottom)-v(xhalfp.top)-v(xhalfn.bottom)+v(xhalfn.top)'

* analysis input, where S2 returns the P half's Cs to VCM; DC fixtures
* of 1 TH leave the loop open down to 1 Hz
vnoise_in vcm vcm_p dc 0 ac 1
lfbp vgn outp 1t
lfbn vgp outn 1t
ecm cm_hold 0 vol='v(vbcm)+10*((v(outp)+v(outn))/2-v(vcm))'
lcm cm_hold cmfb 1t
bkelvin kelvin 0 v=temper+273.15
.nodeset v(outp)={vcm} v(outn)={vcm} v(vgp)={vcm} v(vgn)={vcm}

.control
op
let out_cm = (v(outp)+v(outn))/2
echo "out_cm_v = $&out_cm"

* phase 1 samples 2kT/Cs onto the two 1 pF sampling caps, straight at the input
let sampled_uv = 1e6*sqrt(2*1.380649e-23*v(kelvin)/1e-12)
echo "sampled_ktc_uv = $&sampled_uv"

* vg noise from 1 kHz to 100 GHz with each device's part at every
* point; the output noise is the input-referred noise, and onoise_total
* is already in V rms
noise v(vgn,vgp) vnoise_in dec 20 1k 100g 1
setplot noise1
let density_10k_nv = 1e9*onoise_spectrum[20]
let density_1m_nv = 1e9*onoise_spectrum[60]
echo "input_density_10khz_nv = $&density_10k_nv"
echo "input_density_1mhz_nv = $&density_1m_nv"
write noise.raw onoise_spectrum
write noise_devices.raw
setplot noise2
write noise_total.raw onoise_total
let phase2_uv = 1e6*onoise_total
let total_uv = sqrt(phase2_uv^2+op1.sampled_uv^2)
echo "phase2_input_uv = $&phase2_uv"
echo "input_noise_uv = $&total_uv"

* across the two Cs, for comparison
noise v(held) vnoise_in dec 20 1k 100g
let held_uv = 1e6*noise4.onoise_total
echo "across_cs_noise_uv = $&held_uv"
.endc
.end
