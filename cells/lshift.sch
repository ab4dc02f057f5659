v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -200 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -500 -170 0 0 {name=p2 lab=VDDD}
C {iopin.sym} -500 -140 0 0 {name=p3 lab=VSS}
C {ipin.sym} -500 -110 0 0 {name=p4 lab=in}
C {opin.sym} -500 -80 0 0 {name=p5 lab=out}
C {opin.sym} -500 -50 0 0 {name=p6 lab=out_b}
T {input inverter} -300 -330 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -250 -250 0 0 {name=x1 VDD=VDDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -290 -250 0 1 {name=l7 sig_type=std_logic lab=in}
C {lab_pin.sym} -210 -250 0 0 {name=l8 sig_type=std_logic lab=in_b}
T {cross-coupled latch} 0 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l9 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} -20 0 0 1 {name=l10 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {wide, to pull down against the pmos at 1.08 V gate drive} 80 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=M2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l13 sig_type=std_logic lab=latch}
C {lab_pin.sym} 280 0 0 1 {name=l14 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 320 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=M3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l17 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -20 -200 0 1 {name=l18 sig_type=std_logic lab=latch}
C {lab_pin.sym} 20 -170 0 0 {name=l19 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 20 -200 0 0 {name=l20 sig_type=std_logic lab=VDDA}
T {minimum width, so the weak input wins} 80 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -200 0 0 {name=M4 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l21 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 280 -200 0 1 {name=l22 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 320 -170 0 0 {name=l23 sig_type=std_logic lab=latch}
C {lab_pin.sym} 320 -200 0 0 {name=l24 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 0 0 1 {name=l26 sig_type=std_logic lab=latch}
C {lab_pin.sym} 620 30 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {with M6, makes the latch power up with out low} 680 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=M6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l29 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 580 -200 0 1 {name=l30 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 620 -170 0 0 {name=l31 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 620 -200 0 0 {name=l32 sig_type=std_logic lab=VDDA}
T {digital supply detector} 0 170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=M7 l=300u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l33 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -20 300 0 1 {name=l34 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 20 330 0 0 {name=l35 sig_type=std_logic lab=vddd_off}
C {lab_pin.sym} 20 300 0 0 {name=l36 sig_type=std_logic lab=VDDA}
T {long pull-up, about 40 nA at fast_hot; its gate on VDDD halves the current while VDDD is up} 80 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=M8 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l37 sig_type=std_logic lab=vddd_off}
C {lab_pin.sym} -20 500 0 1 {name=l38 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 20 530 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 500 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 500 0 0 {name=M9 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=l41 sig_type=std_logic lab=latch}
C {lab_pin.sym} 280 500 0 1 {name=l42 sig_type=std_logic lab=vddd_off}
C {lab_pin.sym} 320 530 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 500 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {resets the latch while VDDD is absent} 380 460 0 0 0.2 0.2 {}
T {output inverters} 900 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -200 0 0 {name=M10 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 0 {name=l45 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 880 -200 0 1 {name=l46 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 920 -170 0 0 {name=l47 sig_type=std_logic lab=out}
C {lab_pin.sym} 920 -200 0 0 {name=l48 sig_type=std_logic lab=VDDA}
T {weak pmos: both output edges within 0.2 ns} 980 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=M11 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l49 sig_type=std_logic lab=out}
C {lab_pin.sym} 880 0 0 1 {name=l50 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 920 30 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 0 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -200 0 0 {name=M12 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l53 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1180 -200 0 1 {name=l54 sig_type=std_logic lab=latch}
C {lab_pin.sym} 1220 -170 0 0 {name=l55 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 1220 -200 0 0 {name=l56 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M13 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l57 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 1180 0 0 1 {name=l58 sig_type=std_logic lab=latch}
C {lab_pin.sym} 1220 30 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {wiring estimates to VSS until the cell is drawn: Metal1 0.3 um wide, 0.3 * 35.02 aF/um2 + 2 * 39.59 aF/um = 90 aF/um (libs.tech/magic/ihp-sg13g2-extract.tech, nominal)} 1600 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 -210 0 0 {name=CW100 model=cparasitic C=0.7f spiceprefix=X}
C {lab_pin.sym} 1600 -240 2 0 {name=lw100a sig_type=std_logic lab=in_b}
C {lab_pin.sym} 1600 -180 2 0 {name=lw100b sig_type=std_logic lab=VSS}
T {in_b: 8 um from the inverter to M2} 1660 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 -90 0 0 {name=CW101 model=cparasitic C=1.3f spiceprefix=X}
C {lab_pin.sym} 1600 -120 2 0 {name=lw101a sig_type=std_logic lab=latch}
C {lab_pin.sym} 1600 -60 2 0 {name=lw101b sig_type=std_logic lab=VSS}
T {latch: 15 um joining M2, M3, M4, M5, M9, M12 and M13} 1660 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 30 0 0 {name=CW102 model=cparasitic C=1.3f spiceprefix=X}
C {lab_pin.sym} 1600 0 2 0 {name=lw102a sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 1600 60 2 0 {name=lw102b sig_type=std_logic lab=VSS}
T {latch_b: 15 um joining M1, M3, M4, M6, M10 and M11} 1660 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 150 0 0 {name=CW103 model=cparasitic C=0.45f spiceprefix=X}
C {lab_pin.sym} 1600 120 2 0 {name=lw103a sig_type=std_logic lab=vddd_off}
C {lab_pin.sym} 1600 180 2 0 {name=lw103b sig_type=std_logic lab=VSS}
T {vddd_off: 5 um from M7 and M8 to M9} 1660 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 270 0 0 {name=CW104 model=cparasitic C=0.45f spiceprefix=X}
C {lab_pin.sym} 1600 240 2 0 {name=lw104a sig_type=std_logic lab=out}
C {lab_pin.sym} 1600 300 2 0 {name=lw104b sig_type=std_logic lab=VSS}
T {out: 5 um from M10 and M11 to the cell edge} 1660 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 390 0 0 {name=CW105 model=cparasitic C=0.45f spiceprefix=X}
C {lab_pin.sym} 1600 360 2 0 {name=lw105a sig_type=std_logic lab=out_b}
C {lab_pin.sym} 1600 420 2 0 {name=lw105b sig_type=std_logic lab=VSS}
T {out_b: 5 um from M12 and M13 to the cell edge} 1660 380 0 0 0.2 0.2 {}
