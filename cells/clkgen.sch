v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -300 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -700 -270 0 0 {name=p2 lab=VDDD}
C {iopin.sym} -700 -240 0 0 {name=p3 lab=VSS}
C {ipin.sym} -700 -210 0 0 {name=p4 lab=PHI1}
C {ipin.sym} -700 -180 0 0 {name=p5 lab=PHI2}
C {ipin.sym} -700 -150 0 0 {name=p6 lab=en_in}
C {ipin.sym} -700 -120 0 0 {name=p7 lab=en}
C {opin.sym} -700 -90 0 0 {name=p8 lab=p1}
C {opin.sym} -700 -60 0 0 {name=p9 lab=p1_b}
C {opin.sym} -700 -30 0 0 {name=p10 lab=p1e}
C {opin.sym} -700 0 0 0 {name=p11 lab=p1e_b}
C {opin.sym} -700 30 0 0 {name=p12 lab=p2}
C {opin.sym} -700 60 0 0 {name=p13 lab=p2_b}
C {opin.sym} -700 90 0 0 {name=p14 lab=p2e}
C {opin.sym} -700 120 0 0 {name=p15 lab=p2e_b}
T {phase 1} -400 -250 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} -400 0 0 0 {name=x11 VDD=VDDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -460 -20 0 1 {name=l16 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} -460 20 0 1 {name=l17 sig_type=std_logic lab=en_in}
C {lab_pin.sym} -340 0 0 0 {name=l18 sig_type=std_logic lab=phi1_gated}
T {gated at the pin, so nothing behind it toggles in power-down} -320 -40 0 0 0.2 0.2 {}
C {lshift.sym} -150 0 0 0 {name=x12}
C {lab_pin.sym} -250 0 0 1 {name=l19 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -250 20 0 1 {name=l20 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} -250 40 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -250 60 0 1 {name=l22 sig_type=std_logic lab=phi1_gated}
C {lab_pin.sym} -50 0 0 0 {name=l23 sig_type=std_logic lab=phi1_shifted}
C {lab_pin.sym} -50 20 0 0 {name=l24 sig_type=std_logic lab=phi1_shifted_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -100 0 0 {name=M10pa l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 0 {name=l25 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 80 -100 0 1 {name=l26 sig_type=std_logic lab=phi1_shifted}
C {lab_pin.sym} 120 -70 0 0 {name=l27 sig_type=std_logic lab=phi1_n}
C {lab_pin.sym} 120 -100 0 0 {name=l28 sig_type=std_logic lab=VDDA}
T {en holds every phase low} 180 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 -100 0 0 {name=M10pb l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -130 0 0 {name=l29 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 230 -100 0 1 {name=l30 sig_type=std_logic lab=en}
C {lab_pin.sym} 270 -70 0 0 {name=l31 sig_type=std_logic lab=phi1_n}
C {lab_pin.sym} 270 -100 0 0 {name=l32 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 50 0 0 {name=M10na l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 20 0 0 {name=l33 sig_type=std_logic lab=phi1_n}
C {lab_pin.sym} 80 50 0 1 {name=l34 sig_type=std_logic lab=phi1_shifted}
C {lab_pin.sym} 120 80 0 0 {name=l35 sig_type=std_logic lab=phi1_n_mid}
C {lab_pin.sym} 120 50 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 150 0 0 {name=M10nb l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 120 0 0 {name=l37 sig_type=std_logic lab=phi1_n_mid}
C {lab_pin.sym} 80 150 0 1 {name=l38 sig_type=std_logic lab=en}
C {lab_pin.sym} 120 180 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 150 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {early phase} 500 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -100 0 0 {name=M11p l=0.45u w=6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -130 0 0 {name=l41 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 480 -100 0 1 {name=l42 sig_type=std_logic lab=phi1_n}
C {lab_pin.sym} 520 -70 0 0 {name=l43 sig_type=std_logic lab=p1e}
C {lab_pin.sym} 520 -100 0 0 {name=l44 sig_type=std_logic lab=VDDA}
T {output stages sized for 150 fF in about 0.3 ns at slow_cold} 580 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=M11n l=0.45u w=3u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l45 sig_type=std_logic lab=p1e}
C {lab_pin.sym} 480 0 0 1 {name=l46 sig_type=std_logic lab=phi1_n}
C {lab_pin.sym} 520 30 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 0 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -100 0 0 {name=M12p l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -130 0 0 {name=l49 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 680 -100 0 1 {name=l50 sig_type=std_logic lab=phi1_n}
C {lab_pin.sym} 720 -70 0 0 {name=l51 sig_type=std_logic lab=phi1_e_n}
C {lab_pin.sym} 720 -100 0 0 {name=l52 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 0 0 0 {name=M12n l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l53 sig_type=std_logic lab=phi1_e_n}
C {lab_pin.sym} 680 0 0 1 {name=l54 sig_type=std_logic lab=phi1_n}
C {lab_pin.sym} 720 30 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 0 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -100 0 0 {name=M13p l=0.45u w=6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -130 0 0 {name=l57 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 880 -100 0 1 {name=l58 sig_type=std_logic lab=phi1_e_n}
C {lab_pin.sym} 920 -70 0 0 {name=l59 sig_type=std_logic lab=p1e_b}
C {lab_pin.sym} 920 -100 0 0 {name=l60 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=M13n l=0.45u w=3u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l61 sig_type=std_logic lab=p1e_b}
C {lab_pin.sym} 880 0 0 1 {name=l62 sig_type=std_logic lab=phi1_e_n}
C {lab_pin.sym} 920 30 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 0 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {fall delay} 500 230 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 300 0 0 {name=M14p l=0.7u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 0 {name=l65 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 480 300 0 1 {name=l66 sig_type=std_logic lab=phi1_n}
C {lab_pin.sym} 520 330 0 0 {name=l67 sig_type=std_logic lab=phi1_delay1}
C {lab_pin.sym} 520 300 0 0 {name=l68 sig_type=std_logic lab=VDDA}
T {long channel sets about 1 ns} 580 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 400 0 0 {name=M14n l=0.7u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 370 0 0 {name=l69 sig_type=std_logic lab=phi1_delay1}
C {lab_pin.sym} 480 400 0 1 {name=l70 sig_type=std_logic lab=phi1_n}
C {lab_pin.sym} 520 430 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 400 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 300 0 0 {name=M15p l=0.7u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 270 0 0 {name=l73 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 680 300 0 1 {name=l74 sig_type=std_logic lab=phi1_delay1}
C {lab_pin.sym} 720 330 0 0 {name=l75 sig_type=std_logic lab=phi1_delay2}
C {lab_pin.sym} 720 300 0 0 {name=l76 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 400 0 0 {name=M15n l=0.7u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 370 0 0 {name=l77 sig_type=std_logic lab=phi1_delay2}
C {lab_pin.sym} 680 400 0 1 {name=l78 sig_type=std_logic lab=phi1_delay1}
C {lab_pin.sym} 720 430 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 400 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {late phase} 1300 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -100 0 0 {name=M18pa l=0.45u w=6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 0 {name=l81 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1280 -100 0 1 {name=l82 sig_type=std_logic lab=phi1_n}
C {lab_pin.sym} 1320 -70 0 0 {name=l83 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1320 -100 0 0 {name=l84 sig_type=std_logic lab=VDDA}
T {falls one delay after the early phase, rises with it} 1380 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1450 -100 0 0 {name=M18pb l=0.45u w=6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1470 -130 0 0 {name=l85 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1430 -100 0 1 {name=l86 sig_type=std_logic lab=phi1_delay2}
C {lab_pin.sym} 1470 -70 0 0 {name=l87 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1470 -100 0 0 {name=l88 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 50 0 0 {name=M18na l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 20 0 0 {name=l89 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1280 50 0 1 {name=l90 sig_type=std_logic lab=phi1_n}
C {lab_pin.sym} 1320 80 0 0 {name=l91 sig_type=std_logic lab=p1_mid}
C {lab_pin.sym} 1320 50 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 150 0 0 {name=M18nb l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 120 0 0 {name=l93 sig_type=std_logic lab=p1_mid}
C {lab_pin.sym} 1280 150 0 1 {name=l94 sig_type=std_logic lab=phi1_delay2}
C {lab_pin.sym} 1320 180 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 150 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1650 -100 0 0 {name=M19pa l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1670 -130 0 0 {name=l97 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1630 -100 0 1 {name=l98 sig_type=std_logic lab=phi1_n}
C {lab_pin.sym} 1670 -70 0 0 {name=l99 sig_type=std_logic lab=phi1_l_n}
C {lab_pin.sym} 1670 -100 0 0 {name=l100 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -100 0 0 {name=M19pb l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 0 {name=l101 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1780 -100 0 1 {name=l102 sig_type=std_logic lab=phi1_delay2}
C {lab_pin.sym} 1820 -70 0 0 {name=l103 sig_type=std_logic lab=phi1_l_n}
C {lab_pin.sym} 1820 -100 0 0 {name=l104 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1650 50 0 0 {name=M19na l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 20 0 0 {name=l105 sig_type=std_logic lab=phi1_l_n}
C {lab_pin.sym} 1630 50 0 1 {name=l106 sig_type=std_logic lab=phi1_n}
C {lab_pin.sym} 1670 80 0 0 {name=l107 sig_type=std_logic lab=phi1_l_n_mid}
C {lab_pin.sym} 1670 50 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1650 150 0 0 {name=M19nb l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 120 0 0 {name=l109 sig_type=std_logic lab=phi1_l_n_mid}
C {lab_pin.sym} 1630 150 0 1 {name=l110 sig_type=std_logic lab=phi1_delay2}
C {lab_pin.sym} 1670 180 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1670 150 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -100 0 0 {name=M110p l=0.45u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -130 0 0 {name=l113 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1980 -100 0 1 {name=l114 sig_type=std_logic lab=phi1_l_n}
C {lab_pin.sym} 2020 -70 0 0 {name=l115 sig_type=std_logic lab=p1_b}
C {lab_pin.sym} 2020 -100 0 0 {name=l116 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=M110n l=0.45u w=3u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l117 sig_type=std_logic lab=p1_b}
C {lab_pin.sym} 1980 0 0 1 {name=l118 sig_type=std_logic lab=phi1_l_n}
C {lab_pin.sym} 2020 30 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 0 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {phase 2} -400 650 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} -400 900 0 0 {name=x21 VDD=VDDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -460 880 0 1 {name=l121 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} -460 920 0 1 {name=l122 sig_type=std_logic lab=en_in}
C {lab_pin.sym} -340 900 0 0 {name=l123 sig_type=std_logic lab=phi2_gated}
C {lshift.sym} -150 900 0 0 {name=x22}
C {lab_pin.sym} -250 900 0 1 {name=l124 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -250 920 0 1 {name=l125 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} -250 940 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -250 960 0 1 {name=l127 sig_type=std_logic lab=phi2_gated}
C {lab_pin.sym} -50 900 0 0 {name=l128 sig_type=std_logic lab=phi2_shifted}
C {lab_pin.sym} -50 920 0 0 {name=l129 sig_type=std_logic lab=phi2_shifted_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 800 0 0 {name=M20pa l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 770 0 0 {name=l130 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 80 800 0 1 {name=l131 sig_type=std_logic lab=phi2_shifted}
C {lab_pin.sym} 120 830 0 0 {name=l132 sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} 120 800 0 0 {name=l133 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 800 0 0 {name=M20pb l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 270 770 0 0 {name=l134 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 230 800 0 1 {name=l135 sig_type=std_logic lab=en}
C {lab_pin.sym} 270 830 0 0 {name=l136 sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} 270 800 0 0 {name=l137 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 950 0 0 {name=M20na l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 920 0 0 {name=l138 sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} 80 950 0 1 {name=l139 sig_type=std_logic lab=phi2_shifted}
C {lab_pin.sym} 120 980 0 0 {name=l140 sig_type=std_logic lab=phi2_n_mid}
C {lab_pin.sym} 120 950 0 0 {name=l141 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1050 0 0 {name=M20nb l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1020 0 0 {name=l142 sig_type=std_logic lab=phi2_n_mid}
C {lab_pin.sym} 80 1050 0 1 {name=l143 sig_type=std_logic lab=en}
C {lab_pin.sym} 120 1080 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 1050 0 0 {name=l145 sig_type=std_logic lab=VSS}
T {early phase} 500 650 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 800 0 0 {name=M21p l=0.45u w=14u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 770 0 0 {name=l146 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 480 800 0 1 {name=l147 sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} 520 830 0 0 {name=l148 sig_type=std_logic lab=p2e}
C {lab_pin.sym} 520 800 0 0 {name=l149 sig_type=std_logic lab=VDDA}
T {output stages sized for 250 fF in about 0.3 ns at slow_cold} 580 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 900 0 0 {name=M21n l=0.45u w=5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 870 0 0 {name=l150 sig_type=std_logic lab=p2e}
C {lab_pin.sym} 480 900 0 1 {name=l151 sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} 520 930 0 0 {name=l152 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 900 0 0 {name=l153 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 800 0 0 {name=M22p l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 770 0 0 {name=l154 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 680 800 0 1 {name=l155 sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} 720 830 0 0 {name=l156 sig_type=std_logic lab=phi2_e_n}
C {lab_pin.sym} 720 800 0 0 {name=l157 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 900 0 0 {name=M22n l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 870 0 0 {name=l158 sig_type=std_logic lab=phi2_e_n}
C {lab_pin.sym} 680 900 0 1 {name=l159 sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} 720 930 0 0 {name=l160 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 900 0 0 {name=l161 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 800 0 0 {name=M23p l=0.45u w=14u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 0 {name=l162 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 880 800 0 1 {name=l163 sig_type=std_logic lab=phi2_e_n}
C {lab_pin.sym} 920 830 0 0 {name=l164 sig_type=std_logic lab=p2e_b}
C {lab_pin.sym} 920 800 0 0 {name=l165 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 900 0 0 {name=M23n l=0.45u w=5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 870 0 0 {name=l166 sig_type=std_logic lab=p2e_b}
C {lab_pin.sym} 880 900 0 1 {name=l167 sig_type=std_logic lab=phi2_e_n}
C {lab_pin.sym} 920 930 0 0 {name=l168 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 900 0 0 {name=l169 sig_type=std_logic lab=VSS}
T {fall delay} 500 1130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1200 0 0 {name=M24p l=0.5u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1170 0 0 {name=l170 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 480 1200 0 1 {name=l171 sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} 520 1230 0 0 {name=l172 sig_type=std_logic lab=phi2_delay1}
C {lab_pin.sym} 520 1200 0 0 {name=l173 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1300 0 0 {name=M24n l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1270 0 0 {name=l174 sig_type=std_logic lab=phi2_delay1}
C {lab_pin.sym} 480 1300 0 1 {name=l175 sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} 520 1330 0 0 {name=l176 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 1300 0 0 {name=l177 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1200 0 0 {name=M25p l=0.5u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1170 0 0 {name=l178 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 680 1200 0 1 {name=l179 sig_type=std_logic lab=phi2_delay1}
C {lab_pin.sym} 720 1230 0 0 {name=l180 sig_type=std_logic lab=phi2_delay2}
C {lab_pin.sym} 720 1200 0 0 {name=l181 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1300 0 0 {name=M25n l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1270 0 0 {name=l182 sig_type=std_logic lab=phi2_delay2}
C {lab_pin.sym} 680 1300 0 1 {name=l183 sig_type=std_logic lab=phi2_delay1}
C {lab_pin.sym} 720 1330 0 0 {name=l184 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 1300 0 0 {name=l185 sig_type=std_logic lab=VSS}
T {late phase} 1300 650 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 800 0 0 {name=M28pa l=0.45u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 770 0 0 {name=l186 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1280 800 0 1 {name=l187 sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} 1320 830 0 0 {name=l188 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1320 800 0 0 {name=l189 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1450 800 0 0 {name=M28pb l=0.45u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1470 770 0 0 {name=l190 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1430 800 0 1 {name=l191 sig_type=std_logic lab=phi2_delay2}
C {lab_pin.sym} 1470 830 0 0 {name=l192 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1470 800 0 0 {name=l193 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 950 0 0 {name=M28na l=0.45u w=14u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 920 0 0 {name=l194 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1280 950 0 1 {name=l195 sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} 1320 980 0 0 {name=l196 sig_type=std_logic lab=p2_mid}
C {lab_pin.sym} 1320 950 0 0 {name=l197 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1050 0 0 {name=M28nb l=0.45u w=14u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1020 0 0 {name=l198 sig_type=std_logic lab=p2_mid}
C {lab_pin.sym} 1280 1050 0 1 {name=l199 sig_type=std_logic lab=phi2_delay2}
C {lab_pin.sym} 1320 1080 0 0 {name=l200 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 1050 0 0 {name=l201 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1650 800 0 0 {name=M29pa l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1670 770 0 0 {name=l202 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1630 800 0 1 {name=l203 sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} 1670 830 0 0 {name=l204 sig_type=std_logic lab=phi2_l_n}
C {lab_pin.sym} 1670 800 0 0 {name=l205 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 800 0 0 {name=M29pb l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l206 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1780 800 0 1 {name=l207 sig_type=std_logic lab=phi2_delay2}
C {lab_pin.sym} 1820 830 0 0 {name=l208 sig_type=std_logic lab=phi2_l_n}
C {lab_pin.sym} 1820 800 0 0 {name=l209 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1650 950 0 0 {name=M29na l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 920 0 0 {name=l210 sig_type=std_logic lab=phi2_l_n}
C {lab_pin.sym} 1630 950 0 1 {name=l211 sig_type=std_logic lab=phi2_n}
C {lab_pin.sym} 1670 980 0 0 {name=l212 sig_type=std_logic lab=phi2_l_n_mid}
C {lab_pin.sym} 1670 950 0 0 {name=l213 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1650 1050 0 0 {name=M29nb l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 1020 0 0 {name=l214 sig_type=std_logic lab=phi2_l_n_mid}
C {lab_pin.sym} 1630 1050 0 1 {name=l215 sig_type=std_logic lab=phi2_delay2}
C {lab_pin.sym} 1670 1080 0 0 {name=l216 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1670 1050 0 0 {name=l217 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 800 0 0 {name=M210p l=0.45u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 0 {name=l218 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1980 800 0 1 {name=l219 sig_type=std_logic lab=phi2_l_n}
C {lab_pin.sym} 2020 830 0 0 {name=l220 sig_type=std_logic lab=p2_b}
C {lab_pin.sym} 2020 800 0 0 {name=l221 sig_type=std_logic lab=VDDA}
T {wide pmos, so the late complement rises with the late phase} 2080 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 900 0 0 {name=M210n l=0.45u w=5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 0 {name=l222 sig_type=std_logic lab=p2_b}
C {lab_pin.sym} 1980 900 0 1 {name=l223 sig_type=std_logic lab=phi2_l_n}
C {lab_pin.sym} 2020 930 0 0 {name=l224 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 900 0 0 {name=l225 sig_type=std_logic lab=VSS}
T {wiring estimates, to go when the cell is extracted} -400 -1280 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} -400 -1200 0 0 {name=CW100 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} -400 -1230 2 0 {name=lw900 sig_type=std_logic lab=p1}
C {lab_pin.sym} -400 -1170 2 0 {name=lw901 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -280 -1200 0 0 {name=CW101 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} -280 -1230 2 0 {name=lw902 sig_type=std_logic lab=p1_b}
C {lab_pin.sym} -280 -1170 2 0 {name=lw903 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -160 -1200 0 0 {name=CW102 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} -160 -1230 2 0 {name=lw904 sig_type=std_logic lab=p1e}
C {lab_pin.sym} -160 -1170 2 0 {name=lw905 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -40 -1200 0 0 {name=CW103 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} -40 -1230 2 0 {name=lw906 sig_type=std_logic lab=p1e_b}
C {lab_pin.sym} -40 -1170 2 0 {name=lw907 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 80 -1200 0 0 {name=CW104 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 80 -1230 2 0 {name=lw908 sig_type=std_logic lab=p2}
C {lab_pin.sym} 80 -1170 2 0 {name=lw909 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 -1200 0 0 {name=CW105 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 200 -1230 2 0 {name=lw910 sig_type=std_logic lab=p2_b}
C {lab_pin.sym} 200 -1170 2 0 {name=lw911 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 320 -1200 0 0 {name=CW106 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 320 -1230 2 0 {name=lw912 sig_type=std_logic lab=p2e}
C {lab_pin.sym} 320 -1170 2 0 {name=lw913 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 440 -1200 0 0 {name=CW107 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 440 -1230 2 0 {name=lw914 sig_type=std_logic lab=p2e_b}
C {lab_pin.sym} 440 -1170 2 0 {name=lw915 sig_type=std_logic lab=VSS}
