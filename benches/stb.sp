stb: differential and common-mode loop gain of the integrator frozen in phase 2, by Middlebrook's double injection
.param vcm=1.5
.csparam supply={vdd}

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

* the integrator's halves, with each vg node and the cmfb node split for a probe
.include $ROOT/spice/integrator.spice
xhalfp VDDA 0 vcm vcm vgn_net outp p1 p1_b p1e p1e_b p2 p2_b rst rst_b sc_half
xhalfn VDDA 0 vcm vcm vgp_net outn p1 p1_b p1e p1e_b p2 p2_b rst rst_b sc_half
xota VDDA 0 vgp_ota vgn_ota outp outn cmfb_gate vbn vbnc vbp vbpc en en_b p1_b ota
xcmfb VDDA 0 outp outn cmfb_net vcm vbcm p1 p1_b p2 p2_b rst rst_b cmfb
xloadp outp 0 cap_cmim w=25.77u l=25.77u
xloadn outn 0 cap_cmim w=25.77u l=25.77u

* the coupled gates of the adaptive folding sources float in phase 2 at
* the charge that phase 1 left; 1 TH to vba gives the operating point that
* charge sets and leaves them floating above a few mHz
lqp xota.qp xota.vba 1t
lqn xota.qn xota.vba 1t

* probes: a series source and a shunt current at each break. Each loop
* gain combines the voltage injection's Tv and the current injection's Ti
* as (Tv Ti - 1)/(Tv + Ti + 2), after Middlebrook's "Measurement of loop
* gain in feedback systems".
vzp vgp_ota vgp_net dc 0 ac 0
vzn vgn_ota vgn_net dc 0 ac 0
izp 0 vgp_ota dc 0 ac 0
izn 0 vgn_ota dc 0 ac 0
vzc cmfb_gate cmfb_net dc 0 ac 0
izc 0 cmfb_gate dc 0 ac 0

* DC fixtures: 1 GH in parallel with each Ci, and the cmfb node held by an
* ideal common-mode loop; both are open circuits above a few kHz
lfbp vgn_net outp 1g
lfbn vgp_net outn 1g
ecm cm_hold 0 vol='v(vbcm)+10*((v(outp)+v(outn))/2-v(vcm))'
lcm cm_hold cmfb_net 1g

* the OTA has a second DC solution with its outputs near 0.35 V; start the
* solver at the operating point that the reset sets up in the macro
.nodeset v(outp)={vcm} v(outn)={vcm} v(vgp_net)={vcm} v(vgn_net)={vcm} v(vgp_ota)={vcm} v(vgn_ota)={vcm}

.control
op
let fixture_p_na = 1e9*i(lfbp)
let fixture_n_na = 1e9*i(lfbn)
let fixture_cm_na = 1e9*i(lcm)
echo "fixture_p_na = $&fixture_p_na"
echo "fixture_n_na = $&fixture_n_na"
echo "fixture_cm_na = $&fixture_cm_na"
print v(outp) v(outn) v(vgp_net) v(vgn_net) v(cmfb_gate) v(vbcm)

* phase 2, differential
alter vzp acmag=1
alter vzn acmag=1
alter vzn acphase=180
ac dec 40 100k 10g
let tv = -(v(vgp_net)-v(vgn_net))/(v(vgp_ota)-v(vgn_ota))
alter vzp acmag=0
alter vzn acmag=0
alter izp acmag=1
alter izn acmag=1
alter izn acphase=180
ac dec 40 100k 10g
let ir = (i(vzp)-i(vzn))/2
let ti = ir/(1-ir)
let tv = ac1.tv
let loop = (tv*ti-1)/(tv+ti+2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_at find loop_deg at=ugf_hz
meas ac dc_loop_db find loop_db at=1e5
let pm = 180+phase_at
let ugf_mhz = ugf_hz/1e6
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugf_mhz"
echo "loop_gain_100k_db = $&dc_loop_db"
alter izp acmag=0
alter izn acmag=0

* phase 2, common mode, broken at the cmfb node
alter vzc acmag=1
ac dec 40 100k 10g
let tv = -v(cmfb_net)/v(cmfb_gate)
alter vzc acmag=0
alter izc acmag=1
ac dec 40 100k 10g
let ir = i(vzc)
let ti = ir/(1-ir)
let tv = ac3.tv
let loop = (tv*ti-1)/(tv+ti+2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac cm_ugf_hz when loop_db=0 fall=1
meas ac cm_phase_at find loop_deg at=cm_ugf_hz
meas ac cm_1m_db find loop_db at=1e6
let cm_pm = 180+cm_phase_at
let cm_ugf_mhz = cm_ugf_hz/1e6
echo "cm_pm_deg = $&cm_pm"
echo "cm_ugf_mhz = $&cm_ugf_mhz"
echo "cm_loop_gain_1mhz_db = $&cm_1m_db"
alter izc acmag=0

* phase 1 (feedback through Ci alone) and reset (vg shorted to the output)
alter vp1 dc=$&supply
alter vp1_b dc=0
alter vp1e dc=$&supply
alter vp1e_b dc=0
alter vp2 dc=0
alter vp2_b dc=$&supply
alter vzp acmag=1
alter vzn acmag=1
alter vzn acphase=180

* phase 1: differential margin, printed only where the loop crosses 0 dB
ac dec 40 100k 10g
let tv = -(v(vgp_net)-v(vgn_net))/(v(vgp_ota)-v(vgn_ota))
alter vzp acmag=0
alter vzn acmag=0
alter izp acmag=1
alter izn acmag=1
ac dec 40 100k 10g
let ir = (i(vzp)-i(vzn))/2
let ti = ir/(1-ir)
let tv = ac5.tv
let loop = (tv*ti-1)/(tv+ti+2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let top = vecmax(loop_db)
let bottom = vecmin(loop_db)
if top > 0
  if bottom < 0
    meas ac phase1_ugf when loop_db=0 fall=1
    meas ac phase1_phase find loop_deg at=phase1_ugf
    let phase1_margin = 180+phase1_phase
    echo "pm_phase1_deg = $&phase1_margin"
  end
end
alter izp acmag=0
alter izn acmag=0
alter vzp acmag=1
alter vzn acmag=1

alter vrst dc=$&supply
alter vrst_b dc=0

* reset: the CMFB's reset switches hold the outputs at VCM, so the loop
* never reaches 0 dB; its peak gain is printed in place of a margin
ac dec 40 100k 10g
let tv = -(v(vgp_net)-v(vgn_net))/(v(vgp_ota)-v(vgn_ota))
alter vzp acmag=0
alter vzn acmag=0
alter izp acmag=1
alter izn acmag=1
ac dec 40 100k 10g
let ir = (i(vzp)-i(vzn))/2
let ti = ir/(1-ir)
let tv = ac7.tv
let loop = (tv*ti-1)/(tv+ti+2)
let loop_db = db(loop)
let reset_peak = vecmax(loop_db)
echo "reset_loop_peak_db = $&reset_peak"

* both phase-2 loops as real curves, for the datasheet's plots
setplot new
let frequency = real(ac2.frequency)
let dm_db = ac2.loop_db
let dm_deg = ac2.loop_deg
let cm_db = ac4.loop_db
let cm_deg = ac4.loop_deg
setscale frequency
write stb.raw frequency dm_db dm_deg cm_db cm_deg
.endc
.end
