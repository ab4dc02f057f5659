v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -140 0 0 {name=p3 lab=a}
C {iopin.sym} -400 -110 0 0 {name=p4 lab=b}
C {ipin.sym} -400 -80 0 0 {name=p5 lab=on}
C {ipin.sym} -400 -50 0 0 {name=p6 lab=on_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l7 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 0 0 1 {name=l8 sig_type=std_logic lab=on}
C {lab_pin.sym} 20 30 0 0 {name=l9 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 0 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {unit switch, about 0.8 kohm at 1.5 V; wider switches are parallel units} 80 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=M2 l=0.45u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l11 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 200 0 1 {name=l12 sig_type=std_logic lab=on_b}
C {lab_pin.sym} 20 230 0 0 {name=l13 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 200 0 0 {name=l14 sig_type=std_logic lab=VDDA}
T {pmos twice the nmos width, carries the upper input range} 80 160 0 0 0.2 0.2 {}
T {wiring estimates to VSS until the cell is drawn: Metal1 0.3 um wide, 0.3 * 35.02 aF/um2 + 2 * 39.59 aF/um = 90 aF/um (libs.tech/magic/ihp-sg13g2-extract.tech, nominal)} 600 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 -120 0 0 {name=CW100 model=cparasitic C=0.9f spiceprefix=X}
C {lab_pin.sym} 600 -150 2 0 {name=lw100a sig_type=std_logic lab=a}
C {lab_pin.sym} 600 -90 2 0 {name=lw100b sig_type=std_logic lab=VSS}
T {a: 10 um of Metal1 joining the nmos and pmos} 660 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 0 0 0 {name=CW101 model=cparasitic C=0.9f spiceprefix=X}
C {lab_pin.sym} 600 -30 2 0 {name=lw101a sig_type=std_logic lab=b}
C {lab_pin.sym} 600 30 2 0 {name=lw101b sig_type=std_logic lab=VSS}
T {b: 10 um of Metal1 joining the nmos and pmos} 660 -10 0 0 0.2 0.2 {}
