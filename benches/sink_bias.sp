sink_bias: quiescent gate voltage and currents of the OTA's output sinks, integrator frozen in phase 2, schematic only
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

* DC fixtures as in stb: an inductor across each Ci and an ideal common-mode loop
lfbp vgn outp 1g
lfbn vgp outn 1g
ecm cm_hold 0 vol='v(vbcm)+10*((v(outp)+v(outn))/2-v(vcm))'
lcm cm_hold cmfb 1g
.nodeset v(outp)={vcm} v(outn)={vcm} v(vgp)={vcm} v(vgn)={vcm}

* device currents, which only the schematic netlist names
.control
op
let sink_p_ua = 1e6*abs(@n.xota.xm17.nsg13_hv_nmos[ids])
let sink_n_ua = 1e6*abs(@n.xota.xm18.nsg13_hv_nmos[ids])
let shunt_p_ua = 1e6*abs(@n.xota.xm7.nsg13_hv_nmos[ids])
let folding_p_ua = 1e6*abs(@n.xota.xm3.nsg13_hv_pmos[ids])
let folding_n_ua = 1e6*abs(@n.xota.xm4.nsg13_hv_pmos[ids])
let vdda_ua = -1e6*i(vdda)
let sink_gate_p = v(xota.ap)
let sink_gate_n = v(xota.an)
let out_cm = (v(outp)+v(outn))/2
echo "sink_gate_v = $&sink_gate_p"
echo "sink_gate_n_v = $&sink_gate_n"
echo "sink_p_ua = $&sink_p_ua"
echo "sink_n_ua = $&sink_n_ua"
echo "shunt_p_ua = $&shunt_p_ua"
echo "folding_p_ua = $&folding_p_ua"
echo "folding_n_ua = $&folding_n_ua"
echo "vdda_ua = $&vdda_ua"
echo "out_cm_v = $&out_cm"
.endc
.end
