* integrator: non-inverting, bottom-plate sampled, Cs 1 pF, Ci 2 pF a side
.subckt integrator VDDA VSS INP INN VCM OUTP OUTN p1 p1_b p1e p1e_b p2 p2_b
+ rst rst_b vbn vbnc vbp vbpc vbcm amp_en amp_en_b
* Each half's sampling cap dumps into the vg node whose Ci closes the loop
* around its own output, so OUTP moves by +0.5 (INP - INN) a cycle. S2 and S3
* are four tgate units each to stay within 250 ohm at slow_cold, S1 and S4
* two (their RC only has to settle in phase 1).

* INP half
xcsp topp botp cap_cmim w=25.77u l=25.77u
xcip vgn OUTP cap_cmim w=36.46u l=36.46u
xs1p_1 VDDA VSS INP topp p1 p1_b tgate
xs1p_2 VDDA VSS INP topp p1 p1_b tgate
xs2p_1 VDDA VSS topp VCM p2 p2_b tgate
xs2p_2 VDDA VSS topp VCM p2 p2_b tgate
xs2p_3 VDDA VSS topp VCM p2 p2_b tgate
xs2p_4 VDDA VSS topp VCM p2 p2_b tgate
xs3p_1 VDDA VSS botp vgn p2 p2_b tgate
xs3p_2 VDDA VSS botp vgn p2 p2_b tgate
xs3p_3 VDDA VSS botp vgn p2 p2_b tgate
xs3p_4 VDDA VSS botp vgn p2 p2_b tgate
xs4p_1 VDDA VSS botp VCM p1e p1e_b tgate
xs4p_2 VDDA VSS botp VCM p1e p1e_b tgate
xs5p_1 VDDA VSS vgn OUTP rst rst_b tgate
xs5p_2 VDDA VSS vgn OUTP rst rst_b tgate

* INN half
xcsn topn botn cap_cmim w=25.77u l=25.77u
xcin vgp OUTN cap_cmim w=36.46u l=36.46u
xs1n_1 VDDA VSS INN topn p1 p1_b tgate
xs1n_2 VDDA VSS INN topn p1 p1_b tgate
xs2n_1 VDDA VSS topn VCM p2 p2_b tgate
xs2n_2 VDDA VSS topn VCM p2 p2_b tgate
xs2n_3 VDDA VSS topn VCM p2 p2_b tgate
xs2n_4 VDDA VSS topn VCM p2 p2_b tgate
xs3n_1 VDDA VSS botn vgp p2 p2_b tgate
xs3n_2 VDDA VSS botn vgp p2 p2_b tgate
xs3n_3 VDDA VSS botn vgp p2 p2_b tgate
xs3n_4 VDDA VSS botn vgp p2 p2_b tgate
xs4n_1 VDDA VSS botn VCM p1e p1e_b tgate
xs4n_2 VDDA VSS botn VCM p1e p1e_b tgate
xs5n_1 VDDA VSS vgp OUTN rst rst_b tgate
xs5n_2 VDDA VSS vgp OUTN rst rst_b tgate

* core amplifier and common-mode loop
xota VDDA VSS vgp vgn OUTP OUTN cmfb vbn vbnc vbp vbpc amp_en amp_en_b ota
xcmfb VDDA VSS OUTP OUTN cmfb VCM vbcm p1 p1_b p2 p2_b rst rst_b cmfb
.ends integrator
