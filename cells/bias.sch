v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -200 30 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 60 0 0 {name=p3 lab=IREF}
C {opin.sym} -200 90 0 0 {name=p4 lab=vbn}
C {opin.sym} -200 120 0 0 {name=p5 lab=vbnc}
C {opin.sym} -200 150 0 0 {name=p6 lab=vbp}
C {opin.sym} -200 180 0 0 {name=p7 lab=vbpc}
C {opin.sym} -200 210 0 0 {name=p8 lab=vbcm}
C {ipin.sym} -200 240 0 0 {name=p9 lab=en}
C {ipin.sym} -200 270 0 0 {name=p10 lab=en_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 0 0 0 {name=MSWN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 2 0 {name=l1 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 120 30 2 0 {name=l3 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 120 0 2 0 {name=l4 sig_type=std_logic lab=VSS}
T {iref switch, opens in power-down} 60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=MSWP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 2 0 {name=l5 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 500 0 0 0 {name=l6 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 540 30 2 0 {name=l7 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 540 0 2 0 {name=l8 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 0 0 0 {name=MN1 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 960 -30 2 0 {name=l9 sig_type=std_logic lab=n1}
C {lab_pin.sym} 920 0 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 960 30 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 0 2 0 {name=l12 sig_type=std_logic lab=VSS}
T {nmos unit 2u/1u at 10 uA, gate from the cascode drain} 900 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 0 0 0 {name=MN1C l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -30 2 0 {name=l13 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1340 0 0 0 {name=l14 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1380 30 2 0 {name=l15 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1380 0 2 0 {name=l16 sig_type=std_logic lab=VSS}
T {low-voltage cascode} 1320 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 0 0 0 {name=MN2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 -30 2 0 {name=l17 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1760 0 0 0 {name=l18 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1800 30 2 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 0 2 0 {name=l20 sig_type=std_logic lab=VSS}
T {vbp branch sink} 1740 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 0 0 0 {name=MN2C l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 2 0 {name=l21 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2180 0 0 0 {name=l22 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 2220 30 2 0 {name=l23 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2220 0 2 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 220 0 0 {name=MP1 l=2u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 190 2 0 {name=l25 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 80 220 0 0 {name=l26 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 120 250 2 0 {name=l27 sig_type=std_logic lab=p1}
C {lab_pin.sym} 120 220 2 0 {name=l28 sig_type=std_logic lab=VDDA}
T {pmos unit 5u/1u at 10 uA; the vbp diode MP1 is 5u/2u, the unit of the OTA follower sources} 60 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 220 0 0 {name=MP1C l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 190 2 0 {name=l29 sig_type=std_logic lab=p1}
C {lab_pin.sym} 500 220 0 0 {name=l30 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 540 250 2 0 {name=l31 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 540 220 2 0 {name=l32 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 220 0 0 {name=MN4 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 960 190 2 0 {name=l33 sig_type=std_logic lab=n4}
C {lab_pin.sym} 920 220 0 0 {name=l34 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 960 250 2 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 220 2 0 {name=l36 sig_type=std_logic lab=VSS}
T {vbcm branch sink} 900 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 220 0 0 {name=MN4C l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 190 2 0 {name=l37 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 1340 220 0 0 {name=l38 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1380 250 2 0 {name=l39 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1380 220 2 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 220 0 0 {name=MP3 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 190 2 0 {name=l41 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1760 220 0 0 {name=l42 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 1800 250 2 0 {name=l43 sig_type=std_logic lab=p3}
C {lab_pin.sym} 1800 220 2 0 {name=l44 sig_type=std_logic lab=VDDA}
T {own vbcm branch, keeps cmfb switching off vbp} 1740 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 220 0 0 {name=MP3C l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 190 2 0 {name=l45 sig_type=std_logic lab=p3}
C {lab_pin.sym} 2180 220 0 0 {name=l46 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2220 250 2 0 {name=l47 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 2220 220 2 0 {name=l48 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 440 0 0 {name=MN3 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 410 2 0 {name=l49 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 80 440 0 0 {name=l50 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 120 470 2 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 440 2 0 {name=l52 sig_type=std_logic lab=VSS}
T {left uncascoded so that vbnc can start from vbn alone} 60 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 440 0 0 {name=MP4 l=7u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 410 2 0 {name=l53 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 500 440 0 0 {name=l54 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 540 470 2 0 {name=l55 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 540 440 2 0 {name=l56 sig_type=std_logic lab=VDDA}
T {long diode, keeps the pmos unit 0.25 V above vdsat} 480 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 440 0 0 {name=MP2 l=7u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 960 410 2 0 {name=l57 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 920 440 0 0 {name=l58 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 960 470 2 0 {name=l59 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 960 440 2 0 {name=l60 sig_type=std_logic lab=VDDA}
T {copy of MP4 into the vbnc diode} 900 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 440 0 0 {name=MN5 l=7.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 410 2 0 {name=l61 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1340 440 0 0 {name=l62 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1380 470 2 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 440 2 0 {name=l64 sig_type=std_logic lab=VSS}
T {long diode, keeps the nmos unit 0.25 V above vdsat} 1320 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 440 0 0 {name=MNPD1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 410 2 0 {name=l65 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1760 440 0 0 {name=l66 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1800 470 2 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 440 2 0 {name=l68 sig_type=std_logic lab=VSS}
T {power-down pulls, minimum size} 1740 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 440 0 0 {name=MNPD2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 410 2 0 {name=l69 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 2180 440 0 0 {name=l70 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 2220 470 2 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 440 2 0 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 660 0 0 {name=MPPU1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 630 2 0 {name=l73 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 80 660 0 0 {name=l74 sig_type=std_logic lab=en}
C {lab_pin.sym} 120 690 2 0 {name=l75 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 120 660 2 0 {name=l76 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 660 0 0 {name=MPPU2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 630 2 0 {name=l77 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 500 660 0 0 {name=l78 sig_type=std_logic lab=en}
C {lab_pin.sym} 540 690 2 0 {name=l79 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 540 660 2 0 {name=l80 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 660 0 0 {name=MPPU3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 960 630 2 0 {name=l81 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 920 660 0 0 {name=l82 sig_type=std_logic lab=en}
C {lab_pin.sym} 960 690 2 0 {name=l83 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 960 660 2 0 {name=l84 sig_type=std_logic lab=VDDA}
T {MN1C is off while vbnc is low, so IREF lifts vbn and MN3 starts the vbpc and vbnc branches from it.} -200 -140 0 0 0.3 0.3 {}
T {wiring estimates, to go when the cell is extracted} -400 -1280 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} -400 -1200 0 0 {name=CW100 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -400 -1230 2 0 {name=lw900 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -400 -1170 2 0 {name=lw901 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -280 -1200 0 0 {name=CW101 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} -280 -1230 2 0 {name=lw902 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} -280 -1170 2 0 {name=lw903 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -160 -1200 0 0 {name=CW102 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} -160 -1230 2 0 {name=lw904 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -160 -1170 2 0 {name=lw905 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -40 -1200 0 0 {name=CW103 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} -40 -1230 2 0 {name=lw906 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} -40 -1170 2 0 {name=lw907 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 80 -1200 0 0 {name=CW104 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 80 -1230 2 0 {name=lw908 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 80 -1170 2 0 {name=lw909 sig_type=std_logic lab=VSS}
