v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=1.5u w=20.8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=xn}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=bn}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {input pair, source on the vgn follower
10 x the follower device, 105 uA
l 1.5u keeps its drain-voltage pull
small, so I_F holds at 3.0 V} -80 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=M2 l=1.5u w=20.8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l5 sig_type=std_logic lab=xp}
C {lab_pin.sym} -20 400 0 0 {name=l6 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 20 430 0 1 {name=l7 sig_type=std_logic lab=bp}
C {lab_pin.sym} 20 400 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M5 l=1.5u w=4.2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 sig_type=std_logic lab=ap}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 620 30 0 1 {name=l11 sig_type=std_logic lab=bp}
C {lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {follower input, 20 uA; two fingers halve its offset share} 520 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=M6 l=1.5u w=4.2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l13 sig_type=std_logic lab=an}
C {lab_pin.sym} 580 400 0 0 {name=l14 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 620 430 0 1 {name=l15 sig_type=std_logic lab=bn}
C {lab_pin.sym} 620 400 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M7 l=0.5u w=8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1220 30 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {follower shunt, 116 uA
short l for a fast shunt gate} 1120 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=M8 l=0.5u w=8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l21 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1180 400 0 0 {name=l22 sig_type=std_logic lab=an}
C {lab_pin.sym} 1220 430 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 400 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=M9 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l25 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1780 0 0 0 {name=l26 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1820 30 0 1 {name=l27 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1820 0 0 1 {name=l28 sig_type=std_logic lab=VDDA}
T {follower source, 2 units} 1720 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 400 0 0 {name=M10 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l29 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1780 400 0 0 {name=l30 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1820 430 0 1 {name=l31 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1820 400 0 1 {name=l32 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=M11 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l33 sig_type=std_logic lab=cp}
C {lab_pin.sym} 2380 0 0 0 {name=l34 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2420 30 0 1 {name=l35 sig_type=std_logic lab=ap}
C {lab_pin.sym} 2420 0 0 1 {name=l36 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 400 0 0 {name=M12 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 370 0 1 {name=l37 sig_type=std_logic lab=cn}
C {lab_pin.sym} 2380 400 0 0 {name=l38 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2420 430 0 1 {name=l39 sig_type=std_logic lab=an}
C {lab_pin.sym} 2420 400 0 1 {name=l40 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 0 0 0 {name=M3 l=1u w=105u ng=21 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l41 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2980 0 0 0 {name=l42 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 3020 30 0 1 {name=l43 sig_type=std_logic lab=xp}
C {lab_pin.sym} 3020 0 0 1 {name=l44 sig_type=std_logic lab=VDDA}
T {folding source, 21 units
the NMOS ratios set I_F near 210 uA} 2920 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 400 0 0 {name=M4 l=1u w=105u ng=21 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 370 0 1 {name=l45 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2980 400 0 0 {name=l46 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 3020 430 0 1 {name=l47 sig_type=std_logic lab=xn}
C {lab_pin.sym} 3020 400 0 1 {name=l48 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 0 0 0 {name=M13 l=1u w=60u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 1 {name=l49 sig_type=std_logic lab=xp}
C {lab_pin.sym} 3580 0 0 0 {name=l50 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 3620 30 0 1 {name=l51 sig_type=std_logic lab=outp}
C {lab_pin.sym} 3620 0 0 1 {name=l52 sig_type=std_logic lab=VDDA}
T {cascode, 12 units for 104 uA} 3520 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 400 0 0 {name=M14 l=1u w=60u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 370 0 1 {name=l53 sig_type=std_logic lab=xn}
C {lab_pin.sym} 3580 400 0 0 {name=l54 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 3620 430 0 1 {name=l55 sig_type=std_logic lab=outn}
C {lab_pin.sym} 3620 400 0 1 {name=l56 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 0 0 0 {name=M15 l=1u w=40u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -30 0 1 {name=l57 sig_type=std_logic lab=outp}
C {lab_pin.sym} 4180 0 0 0 {name=l58 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 4220 30 0 1 {name=l59 sig_type=std_logic lab=sp}
C {lab_pin.sym} 4220 0 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {twice the unit density
so the sink stays saturated} 4120 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 400 0 0 {name=M16 l=1u w=40u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 370 0 1 {name=l61 sig_type=std_logic lab=outn}
C {lab_pin.sym} 4180 400 0 0 {name=l62 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 4220 430 0 1 {name=l63 sig_type=std_logic lab=sn}
C {lab_pin.sym} 4220 400 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 0 0 0 {name=M17 l=0.5u w=7u ng=7 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 -30 0 1 {name=l65 sig_type=std_logic lab=sp}
C {lab_pin.sym} 4780 0 0 0 {name=l66 sig_type=std_logic lab=ap}
C {lab_pin.sym} 4820 30 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4820 0 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {class AB sink, 7/8 of the shunt} 4720 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 400 0 0 {name=M18 l=0.5u w=7u ng=7 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 370 0 1 {name=l69 sig_type=std_logic lab=sn}
C {lab_pin.sym} 4780 400 0 0 {name=l70 sig_type=std_logic lab=an}
C {lab_pin.sym} 4820 430 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4820 400 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 5400 0 0 0 {name=M19 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 -30 0 1 {name=l73 sig_type=std_logic lab=ap}
C {lab_pin.sym} 5380 0 0 0 {name=l74 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 5420 30 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5420 0 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {power-down pulls} 5320 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5400 400 0 0 {name=M20 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 370 0 1 {name=l77 sig_type=std_logic lab=an}
C {lab_pin.sym} 5380 400 0 0 {name=l78 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 5420 430 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5420 400 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=vgp}
C {ipin.sym} -400 120 0 0 {name=p4 lab=vgn}
C {opin.sym} -400 160 0 0 {name=p5 lab=outp}
C {opin.sym} -400 200 0 0 {name=p6 lab=outn}
C {ipin.sym} -400 240 0 0 {name=p7 lab=cmfb}
C {ipin.sym} -400 280 0 0 {name=p8 lab=vbn}
C {ipin.sym} -400 320 0 0 {name=p9 lab=vbnc}
C {ipin.sym} -400 360 0 0 {name=p10 lab=vbp}
C {ipin.sym} -400 400 0 0 {name=p11 lab=vbpc}
C {ipin.sym} -400 440 0 0 {name=p12 lab=en}
C {ipin.sym} -400 480 0 0 {name=p13 lab=en_b}
T {vbn is unused: the sinks take their gate from the follower shunts} -600 600 0 0 0.25 0.25 {}
T {en is unused: in power-down and reset the CMFB ties cmfb to vbcm, which the bias pulls to VDDA; a pull-up here fought vbcm} -600 650 0 0 0.25 0.25 {}
