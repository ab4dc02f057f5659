v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -200 80 -200 {}
L 4 -80 200 80 200 {}
L 4 -80 -200 -80 200 {}
L 4 80 -200 80 200 {}
T {@symname} -30 -230 0 0 0.3 0.3 {}
T {@name} -30 210 0 0 0.25 0.25 {}
L 7 0 -200 0 -220 {}
T {VDDA} 5 -218 0 0 0.2 0.2 {}
B 5 -2.5 -222.5 2.5 -217.5 {name=VDDA dir=inout}
L 7 0 200 0 220 {}
T {VSS} 5 206 0 0 0.2 0.2 {}
B 5 -2.5 217.5 2.5 222.5 {name=VSS dir=inout}
L 7 -100 -180 -80 -180 {}
T {vgp} -75 -186 0 0 0.2 0.2 {}
B 5 -102.5 -182.5 -97.5 -177.5 {name=vgp dir=in}
L 7 -100 -160 -80 -160 {}
T {vgn} -75 -166 0 0 0.2 0.2 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=vgn dir=in}
L 7 80 -20 100 -20 {}
T {outp} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=outp dir=out}
L 7 80 20 100 20 {}
T {outn} 75 14 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=outn dir=out}
L 7 -100 -140 -80 -140 {}
T {cmfb} -75 -146 0 0 0.2 0.2 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=cmfb dir=in}
L 7 -100 -120 -80 -120 {}
T {vbn} -75 -126 0 0 0.2 0.2 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=vbn dir=in}
L 7 -100 -100 -80 -100 {}
T {vbnc} -75 -106 0 0 0.2 0.2 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=vbnc dir=in}
L 7 -100 -80 -80 -80 {}
T {vbp} -75 -86 0 0 0.2 0.2 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=vbp dir=in}
L 7 -100 -60 -80 -60 {}
T {vbpc} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vbpc dir=in}
L 7 -100 -40 -80 -40 {}
T {en} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=en dir=in}
L 7 -100 -20 -80 -20 {}
T {en_b} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=en_b dir=in}
L 7 -100 0 -80 0 {}
T {p1_b} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=p1_b dir=in}
