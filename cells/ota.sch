v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=2.25u w=31.2u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=xn}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=bn}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {input pair, source on the vgn follower
2.5 x the follower density ratio at 104 uA
31.2/2.25: its Vth share at the input
fell from 0.62 to 0.41 mV a device} -80 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=M2 l=2.25u w=31.2u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l5 sig_type=std_logic lab=xp}
C {lab_pin.sym} -20 400 0 0 {name=l6 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 20 430 0 1 {name=l7 sig_type=std_logic lab=bp}
C {lab_pin.sym} 20 400 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M5 l=3u w=21u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 sig_type=std_logic lab=ap}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 620 30 0 1 {name=l11 sig_type=std_logic lab=bp}
C {lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {follower input, 50 uA, the pair's density
21/3 (10 x revision A's area): its Vth
reaches the input at half weight and led
the offset and 10 kHz noise shares} 520 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=M6 l=3u w=21u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l13 sig_type=std_logic lab=an}
C {lab_pin.sym} 580 400 0 0 {name=l14 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 620 430 0 1 {name=l15 sig_type=std_logic lab=bn}
C {lab_pin.sym} 620 400 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M7 l=0.9u w=14.4u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1220 30 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {follower shunt, 154 uA, 16 fingers
common centroid with M17 (9 fingers):
same 0.9 um fingers set the sink ratio} 1120 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=M8 l=0.9u w=14.4u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l21 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1180 400 0 0 {name=l22 sig_type=std_logic lab=an}
C {lab_pin.sym} 1220 430 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 400 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=M17 l=0.9u w=8.1u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l25 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1780 0 0 0 {name=l26 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1820 30 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 0 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {class AB sink, 9/16 of the shunt for 93 uA
2.3 x revision A's area for its offset share;
the ratio balances the falling side against
the adaptive rising side} 1720 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 400 0 0 {name=M18 l=0.9u w=8.1u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l29 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1780 400 0 0 {name=l30 sig_type=std_logic lab=an}
C {lab_pin.sym} 1820 430 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 400 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=M9 l=2u w=25u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l33 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2380 0 0 0 {name=l34 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2420 30 0 1 {name=l35 sig_type=std_logic lab=cp}
C {lab_pin.sym} 2420 0 0 1 {name=l36 sig_type=std_logic lab=VDDA}
T {follower source, 5 units of 5/2 at 10 uA
the 2 um unit of the vbp diode halves
its Vth and length-error shares} 2320 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 400 0 0 {name=M10 l=2u w=25u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 370 0 1 {name=l37 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2380 400 0 0 {name=l38 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2420 430 0 1 {name=l39 sig_type=std_logic lab=cn}
C {lab_pin.sym} 2420 400 0 1 {name=l40 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 0 0 0 {name=M11 l=1u w=25u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l41 sig_type=std_logic lab=cp}
C {lab_pin.sym} 2980 0 0 0 {name=l42 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 3020 30 0 1 {name=l43 sig_type=std_logic lab=ap}
C {lab_pin.sym} 3020 0 0 1 {name=l44 sig_type=std_logic lab=VDDA}
T {follower cascode} 2920 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 400 0 0 {name=M12 l=1u w=25u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 370 0 1 {name=l45 sig_type=std_logic lab=cn}
C {lab_pin.sym} 2980 400 0 0 {name=l46 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 3020 430 0 1 {name=l47 sig_type=std_logic lab=an}
C {lab_pin.sym} 3020 400 0 1 {name=l48 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 0 0 0 {name=M3 l=1u w=100u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 1 {name=l49 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 3580 0 0 0 {name=l50 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 3620 30 0 1 {name=l51 sig_type=std_logic lab=xp}
C {lab_pin.sym} 3620 0 0 1 {name=l52 sig_type=std_logic lab=VDDA}
T {folding source on cmfb, 20 units of the
vbcm unit for the pair and the sink current} 3520 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 400 0 0 {name=M4 l=1u w=100u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 370 0 1 {name=l53 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 3580 400 0 0 {name=l54 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 3620 430 0 1 {name=l55 sig_type=std_logic lab=xn}
C {lab_pin.sym} 3620 400 0 1 {name=l56 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 0 0 0 {name=M13 l=0.5u w=30u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -30 0 1 {name=l57 sig_type=std_logic lab=xp}
C {lab_pin.sym} 4180 0 0 0 {name=l58 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 4220 30 0 1 {name=l59 sig_type=std_logic lab=outp}
C {lab_pin.sym} 4220 0 0 1 {name=l60 sig_type=std_logic lab=VDDA}
T {cascode, 0.5 um: a third of the folding
node capacitance of 60/1, +5 deg in phase 1} 4120 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 400 0 0 {name=M14 l=0.5u w=30u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 370 0 1 {name=l61 sig_type=std_logic lab=xn}
C {lab_pin.sym} 4180 400 0 0 {name=l62 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 4220 430 0 1 {name=l63 sig_type=std_logic lab=outn}
C {lab_pin.sym} 4220 400 0 1 {name=l64 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 0 0 0 {name=M15 l=0.5u w=30u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 -30 0 1 {name=l65 sig_type=std_logic lab=outp}
C {lab_pin.sym} 4780 0 0 0 {name=l66 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 4820 30 0 1 {name=l67 sig_type=std_logic lab=sp}
C {lab_pin.sym} 4820 0 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {sink cascode, 0.5 um for the sp pole;
30 um keeps the sink out of triode
at the falling side's peak current} 4720 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 400 0 0 {name=M16 l=0.5u w=30u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 370 0 1 {name=l69 sig_type=std_logic lab=outn}
C {lab_pin.sym} 4780 400 0 0 {name=l70 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 4820 430 0 1 {name=l71 sig_type=std_logic lab=sn}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=M21 l=1u w=25u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l81 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -20 1000 0 0 {name=l82 sig_type=std_logic lab=qp}
C {lab_pin.sym} 20 1030 0 1 {name=l83 sig_type=std_logic lab=xp}
C {lab_pin.sym} 20 1000 0 1 {name=l84 sig_type=std_logic lab=VDDA}
T {adaptive folding source, gate coupled
from xn: 0.55 uA at rest, hundreds of uA
while xn falls; 1/18 of the vba diode keeps
the positive loop between the folding
nodes at 0.46 to 0.52} -80 1050 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1400 0 0 {name=M22 l=1u w=25u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l85 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -20 1400 0 0 {name=l86 sig_type=std_logic lab=qn}
C {lab_pin.sym} 20 1430 0 1 {name=l87 sig_type=std_logic lab=xn}
C {lab_pin.sym} 20 1400 0 1 {name=l88 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1000 0 0 {name=M23 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l89 sig_type=std_logic lab=vba}
C {lab_pin.sym} 580 1000 0 0 {name=l90 sig_type=std_logic lab=p1_b}
C {lab_pin.sym} 620 1030 0 1 {name=l91 sig_type=std_logic lab=qp}
C {lab_pin.sym} 620 1000 0 1 {name=l92 sig_type=std_logic lab=VDDA}
T {resets the coupled gate in phase 1} 520 1050 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1400 0 0 {name=M24 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 1 {name=l93 sig_type=std_logic lab=vba}
C {lab_pin.sym} 580 1400 0 0 {name=l94 sig_type=std_logic lab=p1_b}
C {lab_pin.sym} 620 1430 0 1 {name=l95 sig_type=std_logic lab=qn}
C {lab_pin.sym} 620 1400 0 1 {name=l96 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1000 0 0 {name=M25 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l97 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1180 1000 0 0 {name=l98 sig_type=std_logic lab=en}
C {lab_pin.sym} 1220 1030 0 1 {name=l99 sig_type=std_logic lab=qp}
C {lab_pin.sym} 1220 1000 0 1 {name=l100 sig_type=std_logic lab=VDDA}
T {holds the coupled gate at VDDA while
the amplifier is off, so its device
stays off in power-down} 1120 1050 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1400 0 0 {name=M26 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 1 {name=l101 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1180 1400 0 0 {name=l102 sig_type=std_logic lab=en}
C {lab_pin.sym} 1220 1430 0 1 {name=l103 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1220 1400 0 1 {name=l104 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1000 0 0 {name=M27 l=1u w=450u ng=18 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 970 0 1 {name=l105 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1780 1000 0 0 {name=l106 sig_type=std_logic lab=vba}
C {lab_pin.sym} 1820 1030 0 1 {name=l107 sig_type=std_logic lab=vba}
C {lab_pin.sym} 1820 1000 0 1 {name=l108 sig_type=std_logic lab=VDDA}
T {vba diode, 10 uA} 1720 1050 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1000 0 0 {name=M28 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 970 0 1 {name=l109 sig_type=std_logic lab=vba}
C {lab_pin.sym} 2380 1000 0 0 {name=l110 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2420 1030 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 1000 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {one vbn unit, 10 uA} 2320 1050 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 3000 1000 0 0 {name=C1 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 970 0 1 {name=l113 sig_type=std_logic lab=qp}
C {lab_pin.sym} 3000 1030 0 1 {name=l114 sig_type=std_logic lab=xn}
T {coupling, 0.49 pF: 0.85 of
xn's fall reaches the gate} 2920 1050 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 3000 1400 0 0 {name=C2 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 1370 0 1 {name=l115 sig_type=std_logic lab=qn}
C {lab_pin.sym} 3000 1430 0 1 {name=l116 sig_type=std_logic lab=xp}
C {sg13g2_pr/cap_cmim.sym} 3600 1000 0 0 {name=C3 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 3600 970 0 1 {name=l117 sig_type=std_logic lab=vba}
C {lab_pin.sym} 3600 1030 0 1 {name=l118 sig_type=std_logic lab=VDDA}
T {vba decoupling, holds the line
while the gates are reset} 3520 1050 0 0 0.25 0.25 {}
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
C {ipin.sym} -400 520 0 0 {name=p14 lab=p1_b}
