gain_sweep: DC gain of the OTA against output level, integrator frozen in phase 2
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
xhalfp VDDA 0 vcm vcm vgn outp p1 p1_b p1e p1e_b p2 p2_b rst rst_b sc_half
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

* Each Ci is bridged at DC by an inductor in series with half of a swept
* differential source, so the output follows the sweep (vod = -sweep
* within 1/A) and vg_diff = -vod - sweep is the OTA's own input.
vsweep sweep 0 dc 0
esp vgn_dc outp sweep 0 0.5
esn vgp_dc outn sweep 0 -0.5
lfbp vgn vgn_dc 1g
lfbn vgp vgp_dc 1g
ecm cm_hold 0 vol='v(vbcm)+10*((v(outp)+v(outn))/2-v(vcm))'
lcm cm_hold cmfb 1g

* The OTA's second DC solution (outputs near 0.35 V) is avoided as in stb.
* Without the second line the extracted OTA's operating point fails at
* slow_hot; its values are the schematic's there.
.nodeset v(outp)={vcm} v(outn)={vcm} v(vgp)={vcm} v(vgn)={vcm}
.nodeset v(xota.tp)={vdd} v(xota.tn)={vdd} v(xota.vbl)={vdd-0.9} v(xota.ap)=1.1 v(xota.an)=1.1 v(xota.bp)=0.36 v(xota.bn)=0.36
.option reltol=1e-6 vntol=1e-9

.control
dc vsweep -1.25 1.25 0.01
let vod = v(outp)-v(outn)
let vg_diff = v(vgp)-v(vgn)
let out_cm = (v(outp)+v(outn))/2
write gain_sweep.raw vod vg_diff out_cm
meas dc vod_low_end_v find vod at=1.25
meas dc vod_high_end_v find vod at=-1.25
meas dc out_cm_low_end_v find out_cm at=1.25
meas dc out_cm_high_end_v find out_cm at=-1.25
.endc
.end
