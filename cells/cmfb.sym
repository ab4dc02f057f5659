v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 260 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDDA dir=inout}
L 4 -100 0 -80 0 {}
T {VDDA} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
L 4 -100 20 -80 20 {}
T {VSS} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=outp dir=inout}
L 4 -100 40 -80 40 {}
T {outp} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=outn dir=inout}
L 4 -100 60 -80 60 {}
T {outn} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=cmfb dir=out}
L 4 -100 80 -80 80 {}
T {cmfb} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=VCM dir=in}
L 4 -100 100 -80 100 {}
T {VCM} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=vbcm dir=in}
L 4 -100 120 -80 120 {}
T {vbcm} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=p1 dir=in}
L 4 -100 140 -80 140 {}
T {p1} -75 134 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=p1_b dir=in}
L 4 -100 160 -80 160 {}
T {p1_b} -75 154 0 0 0.2 0.2 {}
B 5 -102.5 177.5 -97.5 182.5 {name=p2 dir=in}
L 4 -100 180 -80 180 {}
T {p2} -75 174 0 0 0.2 0.2 {}
B 5 -102.5 197.5 -97.5 202.5 {name=p2_b dir=in}
L 4 -100 200 -80 200 {}
T {p2_b} -75 194 0 0 0.2 0.2 {}
B 5 -102.5 217.5 -97.5 222.5 {name=rst dir=in}
L 4 -100 220 -80 220 {}
T {rst} -75 214 0 0 0.2 0.2 {}
B 5 -102.5 237.5 -97.5 242.5 {name=rst_b dir=in}
L 4 -100 240 -80 240 {}
T {rst_b} -75 234 0 0 0.2 0.2 {}
T {@symname} 0 270 0 0 0.3 0.3 {}
T {@name} 0 -40 0 0 0.3 0.3 {}
