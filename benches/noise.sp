noise: output noise of the integrator frozen in phase 2, referred to the differential input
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
xhalfp VDDA 0 vcm_p vcm_p vgn outp p1 p1_b p1e p1e_b p2 p2_b rst rst_b sc_half
xhalfn VDDA 0 vcm vcm vgp outn p1 p1_b p1e p1e_b p2 p2_b rst rst_b sc_half
xota VDDA 0 vgp vgn outp outn cmfb vbn vbnc vbp vbpc en en_b ota
xcmfb VDDA 0 outp outn cmfb vcm vbcm p1 p1_b p2 p2_b rst rst_b cmfb
xloadp outp 0 cap_cmim w=25.77u l=25.77u
xloadn outn 0 cap_cmim w=25.77u l=25.77u

* The reference input sits where S2 returns the P half's Cs to VCM, so it
* moves the output by 0.5 V a volt, as a differential input does. The DC
* fixtures are 1 TH, so they leave the loop open down to 1 Hz.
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

noise v(outp,outn) vnoise_in dec 20 1k 100g
setplot noise1
let input_density_10k = inoise_spectrum[20]
let input_density_1m = inoise_spectrum[60]
let density_10k_nv = 1e9*input_density_10k
let density_1m_nv = 1e9*input_density_1m
echo "input_density_10khz_nv = $&density_10k_nv"
echo "input_density_1mhz_nv = $&density_1m_nv"
write noise.raw onoise_spectrum inoise_spectrum

* the phase-2 noise held on the output at the end of the phase, over 1 kHz
* to 100 GHz (onoise_total is in V rms), referred to the input by the
* 0.5 of a cycle
setplot noise2
let output_uv = 1e6*onoise_total
let phase2_uv = output_uv/0.5
let total_uv = sqrt(phase2_uv^2+op1.sampled_uv^2)
echo "output_noise_uv = $&output_uv"
echo "phase2_input_uv = $&phase2_uv"
echo "input_noise_uv = $&total_uv"
.endc
.end
