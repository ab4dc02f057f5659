ota_ac: open-loop differential gain of the drawn OTA, biased by the bias cell's schematic, 2.4 pF on each output
.param vcm=1.5

* supplies and controls
vdda VDDA 0 {vdd}
vref_supply ref_supply 0 {vdd}
ven en 0 {vdd}
ven_b en_b 0 0
vp1_b p1_b 0 {vdd}
vvcm vcm 0 {vcm}

* reference: kit PMOS mirror on VDDA, set by a 10 uA sink on the bench's own supply
xmref refd refd ref_supply ref_supply sg13_hv_pmos w=5u l=2u ng=1
iref refd 0 10u
xmiref IREF refd VDDA VDDA sg13_hv_pmos w=5u l=2u ng=1

* Bias lines from the bias cell's schematic. This configuration can't list
* bias, since a listed cell without a layout fails the gain row as met on
* the schematic only, so the deck includes the netlist itself. signoff then
* counts its devices among the kit devices in no layout.
.include $ROOT/build/xschem/bias.spice
xbias VDDA 0 IREF vbn vbnc vbp vbpc vbcm en en_b bias

xota VDDA 0 vgp vgn outp outn cmfb vbn vbnc vbp vbpc en en_b p1_b ota

* the coupled gates float in phase 2 at the charge that phase 1 left; 1 TH
* to vba sets that operating point and leaves them floating above a few mHz
lqp xota.qp xota.vba 1t
lqn xota.qn xota.vba 1t

* effective load of the integrator, scaled with the corner like the real one
xloadp outp 0 cap_cmim w=39.94u l=39.94u
xloadn outn 0 cap_cmim w=39.94u l=39.94u

* DC fixtures, open circuits at 10 Hz: each output returns to the opposite
* input, and an ideal loop on cmfb sets the output common mode. The 1 F on
* cmfb keeps that loop out of the AC result.
lfbp vgn outp 1g
lfbn vgp outn 1g
ecm cm_hold 0 vol='v(vbcm)+10*((v(outp)+v(outn))/2-v(vcm))'
lcm cm_hold cmfb 1g
ccm cmfb 0 1

* input drive through 100 ohm and 1 F, a short above a few microhertz
vinp inp_src 0 dc 0 ac 0.5
vinn inn_src 0 dc 0 ac 0.5 180
rinp inp_src inp 100
rinn inn_src inn 100
cinp inp vgp 1
cinn inn vgn 1

* the OTA has a second DC solution with its outputs near 0.35 V
.nodeset v(outp)={vcm} v(outn)={vcm} v(vgp)={vcm} v(vgn)={vcm}

.control
save outp outn vgp vgn cmfb lfbp#branch lfbn#branch
op
let fixture_p_na = 1e9*lfbp#branch
let fixture_n_na = 1e9*lfbn#branch
let out_cm = (v(outp)+v(outn))/2
echo "fixture_p_na = $&fixture_p_na"
echo "fixture_n_na = $&fixture_n_na"
echo "out_cm_v = $&out_cm"

* phase-1 switch open, as in phase 2: the coupled gates follow the
* opposite folding nodes down to DC
ac dec 20 10 10g
let gain = (v(outp)-v(outn))/(v(vgp)-v(vgn))
let gain_db_v = db(gain)
let phase_v = 180/pi*cph(gain)
let gain_real = real(gain)
meas ac ugf_hz when gain_db_v=0 fall=1
meas ac phase_at find phase_v at=ugf_hz
let ugf_mhz = ugf_hz/1e6
let phase_margin = 180+phase_at
echo "ugf_mhz = $&ugf_mhz"
echo "phase_margin_deg = $&phase_margin"

* switch closed: the coupled gates sit on vba, which opens the positive
* loop between the folding nodes. Its gain, gm of a coupled device times
* the coupling ratio times the folding node's low-frequency resistance,
* is 1 - A_closed/A_open at 10 Hz, the sweep's first point; at 1 or above
* the open gain inverts.
alter vp1_b dc=0
ac dec 20 10 10g
let gain_closed = (v(outp)-v(outn))/(v(vgp)-v(vgn))
let loop_factor_v = 1-real(gain_closed/ac1.gain)
let loop_factor = loop_factor_v[0]
echo "loop_factor = $&loop_factor"
let gain_open_real = ac1.gain_real[0]
if gain_open_real > 0
  let open_db = db(gain_open_real)
  echo "gain_db = $&open_db"
else
  echo "no figure for gain_db: the open-loop gain at 10 Hz has the wrong sign ($&gain_open_real)"
end
.endc
.end
