* integrator: non-inverting, bottom-plate sampled, Cs 1 pF, Ci 2 pF a side

* one half's switched-capacitor network: Cs sampled from the input on p1
* and dumped into vg on p2, Ci from vg to the output, S5 shorting Ci in
* reset. S2 and S3 are four tgate units each to stay within 250 ohm at
* slow_cold, S1 and S4 two (their RC only has to settle in phase 1).
.subckt sc_half VDDA VSS in VCM vg out p1 p1_b p1e p1e_b p2 p2_b rst rst_b
xcs top bottom cap_cmim w=25.77u l=25.77u
xci vg out cap_cmim w=36.46u l=36.46u
xs1_1 VDDA VSS in top p1 p1_b tgate
xs1_2 VDDA VSS in top p1 p1_b tgate
xs2_1 VDDA VSS top VCM p2 p2_b tgate
xs2_2 VDDA VSS top VCM p2 p2_b tgate
xs2_3 VDDA VSS top VCM p2 p2_b tgate
xs2_4 VDDA VSS top VCM p2 p2_b tgate
xs3_1 VDDA VSS bottom vg p2 p2_b tgate
xs3_2 VDDA VSS bottom vg p2 p2_b tgate
xs3_3 VDDA VSS bottom vg p2 p2_b tgate
xs3_4 VDDA VSS bottom vg p2 p2_b tgate
xs4_1 VDDA VSS bottom VCM p1e p1e_b tgate
xs4_2 VDDA VSS bottom VCM p1e p1e_b tgate
xs5_1 VDDA VSS vg out rst rst_b tgate
xs5_2 VDDA VSS vg out rst rst_b tgate

* Wiring estimates to VSS until the integrator is drawn, from the kit's
* Magic extraction rules (libs.tech/magic/ihp-sg13g2-extract.tech, nominal
* style): Metal2 0.5 um wide gives 0.5 * 18.18 aF/um2 + 2 * 34.80 aF/um =
* 79 aF/um, and a Metal5 plate 7.14 aF/um2 and 27.5 aF/um of edge. The
* Metal5 plates are not in the kit's cap_cmim model.
* Cs top plate: 40 um of Metal2 to S1 and S2
xcw1 top VSS cparasitic c=3.2f
* Cs bottom plate, 25.77 um square: 664 um2 and 103 um of edge
xcw2 bottom VSS cparasitic c=7.6f
* 40 um of Metal2 from it to S3 and S4
xcw3 bottom VSS cparasitic c=3.2f
* vg: 60 um of Metal2 from S3, S5 and Ci to the amplifier's input
xcw4 vg VSS cparasitic c=4.7f
* Ci bottom plate on the output, 36.46 um square: 1329 um2 and 146 um of edge
xcw5 out VSS cparasitic c=13.5f
* out: 100 um of Metal2 from the amplifier to Ci, S5, the CMFB and the pin
xcw6 out VSS cparasitic c=7.9f
.ends sc_half

.subckt integrator VDDA VSS INP INN VCM OUTP OUTN p1 p1_b p1e p1e_b p2 p2_b
+ rst rst_b vbn vbnc vbp vbpc vbcm amp_en amp_en_b
* Each half's sampling cap dumps into the vg node whose Ci closes the loop
* around its own output, so OUTP moves by +0.5 (INP - INN) a cycle.
xhalfp VDDA VSS INP VCM vgn OUTP p1 p1_b p1e p1e_b p2 p2_b rst rst_b sc_half
xhalfn VDDA VSS INN VCM vgp OUTN p1 p1_b p1e p1e_b p2 p2_b rst rst_b sc_half

* core amplifier and common-mode loop
xota VDDA VSS vgp vgn OUTP OUTN cmfb vbn vbnc vbp vbpc amp_en amp_en_b p1_b ota
xcmfb VDDA VSS OUTP OUTN cmfb VCM vbcm p1 p1_b p2 p2_b rst rst_b cmfb
.ends integrator
