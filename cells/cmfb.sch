v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -200 30 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 60 0 0 {name=p3 lab=outp}
C {iopin.sym} -200 90 0 0 {name=p4 lab=outn}
C {opin.sym} -200 120 0 0 {name=p5 lab=cmfb}
C {ipin.sym} -200 150 0 0 {name=p6 lab=VCM}
C {ipin.sym} -200 180 0 0 {name=p7 lab=vbcm}
C {ipin.sym} -200 210 0 0 {name=p8 lab=p1}
C {ipin.sym} -200 240 0 0 {name=p9 lab=p1_b}
C {ipin.sym} -200 270 0 0 {name=p10 lab=p2}
C {ipin.sym} -200 300 0 0 {name=p11 lab=p2_b}
C {ipin.sym} -200 330 0 0 {name=p12 lab=rst}
C {ipin.sym} -200 360 0 0 {name=p13 lab=rst_b}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=CCP model=cap_cmim w=12.6u l=12.6u m=1 spiceprefix=X}
C {lab_pin.sym} 100 -30 2 0 {name=l1 sig_type=std_logic lab=outp}
C {lab_pin.sym} 100 30 2 0 {name=l2 sig_type=std_logic lab=cmfb}
T {sense, 0.24 pF, sets the divider against the m3/m4 gates} 60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=CCN model=cap_cmim w=12.6u l=12.6u m=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 2 0 {name=l3 sig_type=std_logic lab=outn}
C {lab_pin.sym} 520 30 2 0 {name=l4 sig_type=std_logic lab=cmfb}
C {sg13g2_pr/cap_cmim.sym} 940 0 0 0 {name=CCRP model=cap_cmim w=7.2u l=7.2u m=1 spiceprefix=X}
C {lab_pin.sym} 940 -30 2 0 {name=l5 sig_type=std_logic lab=topp}
C {lab_pin.sym} 940 30 2 0 {name=l6 sig_type=std_logic lab=botp}
T {refresh, 0.08 pF, output load stays under 0.35 pF in p2} 900 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1360 0 0 0 {name=CCRN model=cap_cmim w=7.2u l=7.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1360 -30 2 0 {name=l7 sig_type=std_logic lab=topn}
C {lab_pin.sym} 1360 30 2 0 {name=l8 sig_type=std_logic lab=botn}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 0 0 0 {name=S1PN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 -30 2 0 {name=l9 sig_type=std_logic lab=topp}
C {lab_pin.sym} 1760 0 0 0 {name=l10 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1800 30 2 0 {name=l11 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1800 0 2 0 {name=l12 sig_type=std_logic lab=VSS}
T {equal n and p widths cancel the clock feedthrough} 1740 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 0 0 0 {name=S1PP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 2 0 {name=l13 sig_type=std_logic lab=topp}
C {lab_pin.sym} 2180 0 0 0 {name=l14 sig_type=std_logic lab=p1_b}
C {lab_pin.sym} 2220 30 2 0 {name=l15 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2220 0 2 0 {name=l16 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 220 0 0 {name=S2PN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 190 2 0 {name=l17 sig_type=std_logic lab=botp}
C {lab_pin.sym} 80 220 0 0 {name=l18 sig_type=std_logic lab=p1}
C {lab_pin.sym} 120 250 2 0 {name=l19 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 120 220 2 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 220 0 0 {name=S2PP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 190 2 0 {name=l21 sig_type=std_logic lab=botp}
C {lab_pin.sym} 500 220 0 0 {name=l22 sig_type=std_logic lab=p1_b}
C {lab_pin.sym} 540 250 2 0 {name=l23 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 540 220 2 0 {name=l24 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 220 0 0 {name=S3PN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 960 190 2 0 {name=l25 sig_type=std_logic lab=topp}
C {lab_pin.sym} 920 220 0 0 {name=l26 sig_type=std_logic lab=p2}
C {lab_pin.sym} 960 250 2 0 {name=l27 sig_type=std_logic lab=outp}
C {lab_pin.sym} 960 220 2 0 {name=l28 sig_type=std_logic lab=VSS}
T {small, the offset scales as injected charge over Ccr} 900 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 220 0 0 {name=S3PP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 190 2 0 {name=l29 sig_type=std_logic lab=topp}
C {lab_pin.sym} 1340 220 0 0 {name=l30 sig_type=std_logic lab=p2_b}
C {lab_pin.sym} 1380 250 2 0 {name=l31 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1380 220 2 0 {name=l32 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 220 0 0 {name=S4PN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 190 2 0 {name=l33 sig_type=std_logic lab=botp}
C {lab_pin.sym} 1760 220 0 0 {name=l34 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1800 250 2 0 {name=l35 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1800 220 2 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 220 0 0 {name=S4PP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 190 2 0 {name=l37 sig_type=std_logic lab=botp}
C {lab_pin.sym} 2180 220 0 0 {name=l38 sig_type=std_logic lab=p2_b}
C {lab_pin.sym} 2220 250 2 0 {name=l39 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 2220 220 2 0 {name=l40 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 440 0 0 {name=R1PN l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 410 2 0 {name=l41 sig_type=std_logic lab=outp}
C {lab_pin.sym} 80 440 0 0 {name=l42 sig_type=std_logic lab=rst}
C {lab_pin.sym} 120 470 2 0 {name=l43 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 120 440 2 0 {name=l44 sig_type=std_logic lab=VSS}
T {output reset, carries the ota common-mode error; 4 fingers keep vcm within 20 mV at ready} 60 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 440 0 0 {name=R1PP l=0.45u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 410 2 0 {name=l45 sig_type=std_logic lab=outp}
C {lab_pin.sym} 500 440 0 0 {name=l46 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 540 470 2 0 {name=l47 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 540 440 2 0 {name=l48 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 440 0 0 {name=R2PN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 960 410 2 0 {name=l49 sig_type=std_logic lab=topp}
C {lab_pin.sym} 920 440 0 0 {name=l50 sig_type=std_logic lab=rst}
C {lab_pin.sym} 960 470 2 0 {name=l51 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 960 440 2 0 {name=l52 sig_type=std_logic lab=VSS}
T {holds the refresh cap while the clocks are stopped} 900 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 440 0 0 {name=R2PP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 410 2 0 {name=l53 sig_type=std_logic lab=topp}
C {lab_pin.sym} 1340 440 0 0 {name=l54 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 1380 470 2 0 {name=l55 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1380 440 2 0 {name=l56 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 440 0 0 {name=R3PN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 410 2 0 {name=l57 sig_type=std_logic lab=botp}
C {lab_pin.sym} 1760 440 0 0 {name=l58 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1800 470 2 0 {name=l59 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 1800 440 2 0 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 440 0 0 {name=R3PP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 410 2 0 {name=l61 sig_type=std_logic lab=botp}
C {lab_pin.sym} 2180 440 0 0 {name=l62 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 2220 470 2 0 {name=l63 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 2220 440 2 0 {name=l64 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 660 0 0 {name=S1NN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 630 2 0 {name=l65 sig_type=std_logic lab=topn}
C {lab_pin.sym} 80 660 0 0 {name=l66 sig_type=std_logic lab=p1}
C {lab_pin.sym} 120 690 2 0 {name=l67 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 120 660 2 0 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 660 0 0 {name=S1NP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 630 2 0 {name=l69 sig_type=std_logic lab=topn}
C {lab_pin.sym} 500 660 0 0 {name=l70 sig_type=std_logic lab=p1_b}
C {lab_pin.sym} 540 690 2 0 {name=l71 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 540 660 2 0 {name=l72 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 660 0 0 {name=S2NN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 960 630 2 0 {name=l73 sig_type=std_logic lab=botn}
C {lab_pin.sym} 920 660 0 0 {name=l74 sig_type=std_logic lab=p1}
C {lab_pin.sym} 960 690 2 0 {name=l75 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 960 660 2 0 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 660 0 0 {name=S2NP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 630 2 0 {name=l77 sig_type=std_logic lab=botn}
C {lab_pin.sym} 1340 660 0 0 {name=l78 sig_type=std_logic lab=p1_b}
C {lab_pin.sym} 1380 690 2 0 {name=l79 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 1380 660 2 0 {name=l80 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 660 0 0 {name=S3NN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 630 2 0 {name=l81 sig_type=std_logic lab=topn}
C {lab_pin.sym} 1760 660 0 0 {name=l82 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1800 690 2 0 {name=l83 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1800 660 2 0 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 660 0 0 {name=S3NP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 630 2 0 {name=l85 sig_type=std_logic lab=topn}
C {lab_pin.sym} 2180 660 0 0 {name=l86 sig_type=std_logic lab=p2_b}
C {lab_pin.sym} 2220 690 2 0 {name=l87 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2220 660 2 0 {name=l88 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 880 0 0 {name=S4NN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 850 2 0 {name=l89 sig_type=std_logic lab=botn}
C {lab_pin.sym} 80 880 0 0 {name=l90 sig_type=std_logic lab=p2}
C {lab_pin.sym} 120 910 2 0 {name=l91 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 120 880 2 0 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 880 0 0 {name=S4NP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 850 2 0 {name=l93 sig_type=std_logic lab=botn}
C {lab_pin.sym} 500 880 0 0 {name=l94 sig_type=std_logic lab=p2_b}
C {lab_pin.sym} 540 910 2 0 {name=l95 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 540 880 2 0 {name=l96 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 880 0 0 {name=R1NN l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 960 850 2 0 {name=l97 sig_type=std_logic lab=outn}
C {lab_pin.sym} 920 880 0 0 {name=l98 sig_type=std_logic lab=rst}
C {lab_pin.sym} 960 910 2 0 {name=l99 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 960 880 2 0 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 880 0 0 {name=R1NP l=0.45u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 850 2 0 {name=l101 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1340 880 0 0 {name=l102 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 1380 910 2 0 {name=l103 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1380 880 2 0 {name=l104 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 880 0 0 {name=R2NN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 850 2 0 {name=l105 sig_type=std_logic lab=topn}
C {lab_pin.sym} 1760 880 0 0 {name=l106 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1800 910 2 0 {name=l107 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1800 880 2 0 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 880 0 0 {name=R2NP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 850 2 0 {name=l109 sig_type=std_logic lab=topn}
C {lab_pin.sym} 2180 880 0 0 {name=l110 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 2220 910 2 0 {name=l111 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2220 880 2 0 {name=l112 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1100 0 0 {name=R3NN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1070 2 0 {name=l113 sig_type=std_logic lab=botn}
C {lab_pin.sym} 80 1100 0 0 {name=l114 sig_type=std_logic lab=rst}
C {lab_pin.sym} 120 1130 2 0 {name=l115 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 120 1100 2 0 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1100 0 0 {name=R3NP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1070 2 0 {name=l117 sig_type=std_logic lab=botn}
C {lab_pin.sym} 500 1100 0 0 {name=l118 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 540 1130 2 0 {name=l119 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 540 1100 2 0 {name=l120 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 1100 0 0 {name=R4N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 1070 2 0 {name=l123 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1340 1100 0 0 {name=l124 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1380 1130 2 0 {name=l125 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 1380 1100 2 0 {name=l126 sig_type=std_logic lab=VSS}
T {cmfb to the live vbcm} 1320 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 1100 0 0 {name=R4P l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 1070 2 0 {name=l127 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1760 1100 0 0 {name=l128 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 1800 1130 2 0 {name=l129 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 1800 1100 2 0 {name=l130 sig_type=std_logic lab=VDDA}
