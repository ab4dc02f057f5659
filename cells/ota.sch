v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N -2050 -1600 -2050 -1630 {lab=VDDA}
N -2050 -1630 -2050 -1700 {lab=VDDA}
N -2050 -1570 -2050 -1400 {lab=xp}
N -1600 -1570 -1600 -1400 {lab=xp}
N -1560 -1600 -1560 -1460 {lab=qp}
N -1050 -1600 -1050 -1630 {lab=VDDA}
N -1050 -1630 -1050 -1700 {lab=VDDA}
N -1050 -1570 -1050 -1460 {lab=qp}
N -650 -1600 -720 -1600 {lab=VDDA}
N -650 -1570 -650 -1460 {lab=qp}
N -650 -1630 -600 -1630 {lab=vba}
N -1560 -1460 -1050 -1460 {lab=qp}
N -1050 -1460 -650 -1460 {lab=qp}
N -650 -1460 -200 -1460 {lab=qp}
N -2050 -1310 -1980 -1310 {lab=VDDA}
N -2050 -1340 -2050 -1400 {lab=xp}
N -2050 -1110 -1980 -1110 {lab=VSS}
N -2050 -1280 -2050 -1210 {lab=outp}
N -2050 -1210 -2050 -1140 {lab=outp}
N -1150 -930 -1150 -960 {lab=VDDA}
N -1150 -960 -1150 -1000 {lab=VDDA}
N -1150 -790 -1220 -790 {lab=VDDA}
N -1150 -900 -1150 -820 {lab=cp}
N -1150 -610 -1220 -610 {lab=VSS}
N -1150 -440 -1150 -410 {lab=VSS}
N -1150 -410 -1150 -240 {lab=VSS}
N -1150 -760 -1150 -700 {lab=ap}
N -1150 -700 -1150 -640 {lab=ap}
N -1150 -580 -1150 -530 {lab=bp}
N -1150 -530 -1150 -470 {lab=bp}
N -2050 -440 -2050 -410 {lab=VSS}
N -2050 -1080 -2050 -470 {lab=sp}
N -2050 -410 -2050 -240 {lab=VSS}
N -1150 -700 -1310 -700 {lab=ap}
N -1310 -700 -1310 -440 {lab=ap}
N -1550 -350 -1550 -320 {lab=VSS}
N -2010 -440 -1550 -440 {lab=ap}
N -1550 -440 -1310 -440 {lab=ap}
N -1310 -440 -1190 -440 {lab=ap}
N -1550 -380 -1550 -440 {lab=ap}
N -1550 -320 -1550 -240 {lab=VSS}
N -420 -610 -490 -610 {lab=VSS}
N -420 -580 -420 -530 {lab=bp}
N -420 -530 -1150 -530 {lab=bp}
N -420 -640 -420 -1400 {lab=xp}
N -2050 -1400 -1600 -1400 {lab=xp}
N -1600 -1400 -420 -1400 {lab=xp}
N -420 -1400 -320 -1400 {lab=xp}
N -320 -1400 -320 -1330 {lab=xp}
N -320 -1330 200 -1330 {lab=xp}
N 200 -1330 200 -1400 {lab=xp}
N -380 -610 -260 -610 {lab=vgn}
N 2050 -1600 2050 -1630 {lab=VDDA}
N 2050 -1630 2050 -1700 {lab=VDDA}
N 2050 -1570 2050 -1400 {lab=xn}
N 1600 -1570 1600 -1400 {lab=xn}
N 1560 -1600 1560 -1460 {lab=qn}
N 1050 -1600 1050 -1630 {lab=VDDA}
N 1050 -1630 1050 -1700 {lab=VDDA}
N 1050 -1570 1050 -1460 {lab=qn}
N 650 -1600 720 -1600 {lab=VDDA}
N 650 -1570 650 -1460 {lab=qn}
N 650 -1630 600 -1630 {lab=vba}
N 1560 -1460 1050 -1460 {lab=qn}
N 1050 -1460 650 -1460 {lab=qn}
N 650 -1460 200 -1460 {lab=qn}
N 2050 -1310 1980 -1310 {lab=VDDA}
N 2050 -1340 2050 -1400 {lab=xn}
N 2050 -1110 1980 -1110 {lab=VSS}
N 2050 -1280 2050 -1210 {lab=outn}
N 2050 -1210 2050 -1140 {lab=outn}
N 1150 -930 1150 -960 {lab=VDDA}
N 1150 -960 1150 -1000 {lab=VDDA}
N 1150 -790 1220 -790 {lab=VDDA}
N 1150 -900 1150 -820 {lab=cn}
N 1150 -610 1220 -610 {lab=VSS}
N 1150 -440 1150 -410 {lab=VSS}
N 1150 -410 1150 -240 {lab=VSS}
N 1150 -760 1150 -700 {lab=an}
N 1150 -700 1150 -640 {lab=an}
N 1150 -580 1150 -530 {lab=bn}
N 1150 -530 1150 -470 {lab=bn}
N 2050 -440 2050 -410 {lab=VSS}
N 2050 -1080 2050 -470 {lab=sn}
N 2050 -410 2050 -240 {lab=VSS}
N 1150 -700 1310 -700 {lab=an}
N 1310 -700 1310 -440 {lab=an}
N 1550 -350 1550 -320 {lab=VSS}
N 2010 -440 1550 -440 {lab=an}
N 1550 -440 1310 -440 {lab=an}
N 1310 -440 1190 -440 {lab=an}
N 1550 -380 1550 -440 {lab=an}
N 1550 -320 1550 -240 {lab=VSS}
N 420 -610 490 -610 {lab=VSS}
N 420 -580 420 -530 {lab=bn}
N 420 -530 1150 -530 {lab=bn}
N 420 -640 420 -1400 {lab=xn}
N 2050 -1400 1600 -1400 {lab=xn}
N 1600 -1400 420 -1400 {lab=xn}
N 420 -1400 320 -1400 {lab=xn}
N 320 -1400 320 -1290 {lab=xn}
N 320 -1290 -200 -1290 {lab=xn}
N -200 -1290 -200 -1400 {lab=xn}
N 380 -610 260 -610 {lab=vgp}
N -2900 -1700 -2700 -1700 {lab=VDDA}
N -2700 -1700 -2560 -1700 {lab=VDDA}
N -2560 -1700 -2050 -1700 {lab=VDDA}
N -2050 -1700 -1600 -1700 {lab=VDDA}
N -1600 -1700 -1050 -1700 {lab=VDDA}
N -1050 -1700 1050 -1700 {lab=VDDA}
N 1050 -1700 1600 -1700 {lab=VDDA}
N 1600 -1700 2050 -1700 {lab=VDDA}
N -2900 -240 -2700 -240 {lab=VSS}
N -2700 -240 -2050 -240 {lab=VSS}
N -2050 -240 -1550 -240 {lab=VSS}
N -1550 -240 -1150 -240 {lab=VSS}
N -1150 -240 1150 -240 {lab=VSS}
N 1150 -240 1550 -240 {lab=VSS}
N 1550 -240 2050 -240 {lab=VSS}
N -2700 -1600 -2700 -1630 {lab=VDDA}
N -2700 -1630 -2700 -1700 {lab=VDDA}
N -2700 -440 -2700 -410 {lab=VSS}
N -2700 -410 -2700 -240 {lab=VSS}
N -2560 -1580 -2560 -1700 {lab=VDDA}
N -2660 -1600 -2660 -1490 {lab=vba}
N -2700 -1570 -2700 -1490 {lab=vba}
N -2700 -1490 -2700 -470 {lab=vba}
N -2700 -1490 -2660 -1490 {lab=vba}
N -2660 -1490 -2560 -1490 {lab=vba}
N -2560 -1490 -2560 -1520 {lab=vba}
N -2050 -1210 -2250 -1210 {lab=outp}
N 2050 -1210 2250 -1210 {lab=outn}
N -2090 -1600 -2150 -1600 {lab=cmfb}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -610 0 0 {name=M1 l=2.25u w=31.2u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 -610 0 1 {name=M2 l=2.25u w=31.2u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -1130 -610 0 1 {name=M5 l=3u w=21u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1130 -610 0 0 {name=M6 l=3u w=21u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -1170 -440 0 0 {name=M7 l=0.9u w=14.4u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1170 -440 0 1 {name=M8 l=0.9u w=14.4u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -2030 -440 0 1 {name=M17 l=0.9u w=8.1u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2030 -440 0 0 {name=M18 l=0.9u w=8.1u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -1130 -930 0 1 {name=M9 l=2u w=25u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1130 -930 0 0 {name=M10 l=2u w=25u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -1130 -790 0 1 {name=M11 l=1u w=25u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1130 -790 0 0 {name=M12 l=1u w=25u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -2070 -1600 0 0 {name=M3 l=1u w=100u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2070 -1600 0 1 {name=M4 l=1u w=100u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -2070 -1310 0 0 {name=M13 l=0.5u w=30u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2070 -1310 0 1 {name=M14 l=0.5u w=30u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -2070 -1110 0 0 {name=M15 l=0.5u w=30u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2070 -1110 0 1 {name=M16 l=0.5u w=30u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -1530 -350 0 1 {name=M19 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1530 -350 0 0 {name=M20 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -1580 -1600 0 1 {name=M21 l=1u w=25u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1580 -1600 0 0 {name=M22 l=1u w=25u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -630 -1600 0 1 {name=M23 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 630 -1600 0 0 {name=M24 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -1030 -1600 0 1 {name=M25 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1030 -1600 0 0 {name=M26 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -2680 -1600 0 1 {name=M27 l=1u w=450u ng=18 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -2720 -440 0 0 {name=M28 l=2u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -200 -1430 0 0 {name=C1 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 200 -1430 0 0 {name=C2 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -2560 -1550 2 0 {name=C3 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
T {folding source on cmfb, 20 units of the
vbcm unit for the pair and the sink current} -2020 -1555 0 0 0.25 0.25 {}
T {adaptive folding source, gate coupled
from xn: 0.3 uA at rest, up to the limiter's
100 uA while xn falls; 1/18 of the vba diode
keeps the positive loop between the folding
nodes at 0.10 to 0.12, which keeps the
gain the same in 47.5 ns and stretched phases} -1540 -1610 0 0 0.25 0.25 {}
T {holds the coupled gate at VDDA while
the amplifier is off, so its device
stays off in power-down} -1030 -1545 0 0 0.25 0.25 {}
T {resets the coupled gate in phase 1} -630 -1545 0 0 0.25 0.25 {}
T {coupling, 0.49 pF: 0.85 of
xn's fall reaches the gate} -330 -1500 0 0 0.25 0.25 {}
T {cascode, 0.5 um: a third of the folding
node capacitance of 60/1, +5 deg in phase 1} -2020 -1265 0 0 0.25 0.25 {}
T {sink cascode, 0.5 um for the sp pole;
30 um keeps the sink out of triode
at the falling side's peak current} -2020 -1065 0 0 0.25 0.25 {}
T {class AB sink, 9/16 of the shunt for 93 uA
2.3 x revision A's area for its offset share;
the ratio balances the falling side against
the adaptive rising side} -2150 -480 0 1 0.25 0.25 {}
T {power-down pulls} -1440 -358 0 0 0.25 0.25 {}
T {follower source, 5 units of 5/2 at 10 uA
the 2 um unit of the vbp diode halves
its Vth and length-error shares} -1050 -955 0 0 0.25 0.25 {}
T {follower cascode} -1050 -798 0 0 0.25 0.25 {}
T {follower input, 50 uA, the pair's density
21/3 (10 x revision A's area): its Vth
reaches the input at half weight and led
the offset and 10 kHz noise shares} -1050 -640 0 0 0.25 0.25 {}
T {follower shunt, 154 uA, 16 fingers
common centroid with M17 (9 fingers):
same 0.9 um fingers set the sink ratio} -1120 -395 0 0 0.25 0.25 {}
T {input pair, source on the vgn follower
2.5 x the follower density ratio at 104 uA
31.2/2.25: its Vth share at the input
fell from 0.62 to 0.41 mV a device} 450 -710 0 0 0.25 0.25 {}
T {vba diode, 10 uA} -2790 -1610 0 1 0.25 0.25 {}
T {half a vbn unit, 5 uA} -2800 -448 0 1 0.25 0.25 {}
T {vba decoupling, holds the line
while the gates are reset} -2640 -1475 0 0 0.25 0.25 {}
C {lab_pin.sym} -1010 -1600 0 1 {name=l1 sig_type=std_logic lab=en}
C {lab_pin.sym} -720 -1600 0 0 {name=l2 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -610 -1600 0 1 {name=l3 sig_type=std_logic lab=p1_b}
C {lab_pin.sym} -600 -1630 0 1 {name=l4 sig_type=std_logic lab=vba}
C {lab_wire.sym} -850 -1460 0 0 {name=l5 sig_type=std_logic lab=qp}
C {lab_pin.sym} -1980 -1310 0 1 {name=l6 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -2090 -1310 0 0 {name=l7 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} -1980 -1110 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -2090 -1110 0 0 {name=l9 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} -1150 -1000 0 1 {name=l10 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -1110 -930 0 1 {name=l11 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -1220 -790 0 0 {name=l12 sig_type=std_logic lab=VDDA}
C {lab_wire.sym} -1150 -860 1 0 {name=l13 sig_type=std_logic lab=cp}
C {lab_pin.sym} -1110 -790 0 1 {name=l14 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} -1220 -610 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1110 -610 0 1 {name=l16 sig_type=std_logic lab=vgp}
C {lab_wire.sym} -2050 -775 1 0 {name=l17 sig_type=std_logic lab=sp}
C {lab_pin.sym} -1510 -350 0 1 {name=l18 sig_type=std_logic lab=en_b}
C {lab_wire.sym} -1780 -440 0 0 {name=l19 sig_type=std_logic lab=ap}
C {lab_pin.sym} -490 -610 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -785 -530 0 0 {name=l21 sig_type=std_logic lab=bp}
C {lab_wire.sym} -1825 -1400 0 0 {name=l22 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1010 -1600 0 0 {name=l23 sig_type=std_logic lab=en}
C {lab_pin.sym} 720 -1600 0 1 {name=l24 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 610 -1600 0 0 {name=l25 sig_type=std_logic lab=p1_b}
C {lab_pin.sym} 600 -1630 0 0 {name=l26 sig_type=std_logic lab=vba}
C {lab_wire.sym} 850 -1460 0 1 {name=l27 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1980 -1310 0 0 {name=l28 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2090 -1310 0 1 {name=l29 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1980 -1110 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2090 -1110 0 1 {name=l31 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1150 -1000 0 0 {name=l32 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1110 -930 0 0 {name=l33 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1220 -790 0 1 {name=l34 sig_type=std_logic lab=VDDA}
C {lab_wire.sym} 1150 -860 1 1 {name=l35 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1110 -790 0 0 {name=l36 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1220 -610 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1110 -610 0 0 {name=l38 sig_type=std_logic lab=vgn}
C {lab_wire.sym} 2050 -775 1 1 {name=l39 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1510 -350 0 0 {name=l40 sig_type=std_logic lab=en_b}
C {lab_wire.sym} 1780 -440 0 1 {name=l41 sig_type=std_logic lab=an}
C {lab_pin.sym} 490 -610 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 785 -530 0 1 {name=l43 sig_type=std_logic lab=bn}
C {lab_wire.sym} 1825 -1400 0 1 {name=l44 sig_type=std_logic lab=xn}
C {lab_pin.sym} -2740 -440 0 0 {name=l45 sig_type=std_logic lab=vbn}
C {lab_wire.sym} -2700 -1000 1 0 {name=l46 sig_type=std_logic lab=vba}
C {iopin.sym} -2900 -1700 0 1 {name=p1 lab=VDDA}
C {iopin.sym} -2900 -240 0 1 {name=p2 lab=VSS}
C {ipin.sym} 260 -610 0 0 {name=p3 lab=vgp}
C {ipin.sym} -260 -610 0 1 {name=p4 lab=vgn}
C {opin.sym} -2250 -1210 0 1 {name=p5 lab=outp}
C {opin.sym} 2250 -1210 0 0 {name=p6 lab=outn}
C {ipin.sym} -2150 -1600 0 0 {name=p7 lab=cmfb}
C {lab_pin.sym} 2090 -1600 0 1 {name=l47 sig_type=std_logic lab=cmfb}
C {ipin.sym} -2950 -1200 0 0 {name=p8 lab=vbn}
C {ipin.sym} -2950 -1160 0 0 {name=p9 lab=vbnc}
C {ipin.sym} -2950 -1120 0 0 {name=p10 lab=vbp}
C {ipin.sym} -2950 -1080 0 0 {name=p11 lab=vbpc}
C {ipin.sym} -2950 -1040 0 0 {name=p12 lab=en}
C {ipin.sym} -2950 -1000 0 0 {name=p13 lab=en_b}
C {ipin.sym} -2950 -960 0 0 {name=p14 lab=p1_b}
C {sg13g2_pr/sg13_hv_pmos.sym} -1580 -1850 0 1 {name=M29 l=0.5u w=50u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1580 -1850 0 0 {name=M30 l=0.5u w=50u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -1850 0 1 {name=M31 l=0.5u w=5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -1980 0 0 {name=M32 l=1u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {current limiter, 10 x the vbl diode: 100 uA
lifts the rising output but can't carry the
folding nodes from rail to rail, where the
coupled pair latches at fast, cold, 3.6 V} -1540 -1880 0 0 0.25 0.25 {}
T {vbl diode, 10 uA at half the overdrive
of vbp, so the limiter drops little
below its limit} -470 -1900 0 1 0.25 0.25 {}
T {one vbn unit} 60 -1990 0 0 0.25 0.25 {}
C {lab_pin.sym} -1600 -1630 0 0 {name=l48 sig_type=std_logic lab=tp}
C {lab_pin.sym} -1600 -1600 0 0 {name=l49 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1600 -1630 0 1 {name=l50 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1600 -1600 0 1 {name=l51 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -1600 -1820 0 0 {name=l52 sig_type=std_logic lab=tp}
C {lab_pin.sym} -1600 -1880 0 0 {name=l53 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -1600 -1850 0 0 {name=l54 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -1560 -1850 0 1 {name=l55 sig_type=std_logic lab=vbl}
C {lab_pin.sym} 1600 -1820 0 1 {name=l56 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1600 -1880 0 1 {name=l57 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1600 -1850 0 1 {name=l58 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1560 -1850 0 0 {name=l59 sig_type=std_logic lab=vbl}
C {lab_pin.sym} -420 -1820 0 0 {name=l60 sig_type=std_logic lab=vbl}
C {lab_pin.sym} -420 -1880 0 0 {name=l61 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -420 -1850 0 0 {name=l62 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -380 -1850 0 1 {name=l63 sig_type=std_logic lab=vbl}
C {lab_pin.sym} 20 -2010 0 1 {name=l64 sig_type=std_logic lab=vbl}
C {lab_pin.sym} 20 -1950 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -1980 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -1980 0 0 {name=l67 sig_type=std_logic lab=vbn}
