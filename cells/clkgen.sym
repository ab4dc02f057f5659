v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}

B 4 -80 -20 80 160 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDDA dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=VDDD dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=VSS dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=PHI1 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=PHI2 dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=en_in dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=en dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=p1 dir=out}
B 5 97.5 17.5 102.5 22.5 {name=p1_b dir=out}
B 5 97.5 37.5 102.5 42.5 {name=p1e dir=out}
B 5 97.5 57.5 102.5 62.5 {name=p1e_b dir=out}
B 5 97.5 77.5 102.5 82.5 {name=p2 dir=out}
B 5 97.5 97.5 102.5 102.5 {name=p2_b dir=out}
B 5 97.5 117.5 102.5 122.5 {name=p2e dir=out}
B 5 97.5 137.5 102.5 142.5 {name=p2e_b dir=out}
L 4 -100 0 -80 0 {}
T {VDDA} -75 -6 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
T {VDDD} -75 14 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
T {VSS} -75 34 0 0 0.15 0.15 {}
L 4 -100 60 -80 60 {}
T {PHI1} -75 54 0 0 0.15 0.15 {}
L 4 -100 80 -80 80 {}
T {PHI2} -75 74 0 0 0.15 0.15 {}
L 4 -100 100 -80 100 {}
T {en_in} -75 94 0 0 0.15 0.15 {}
L 4 -100 120 -80 120 {}
T {en} -75 114 0 0 0.15 0.15 {}
L 4 100 0 80 0 {}
T {p1} 75 -6 0 1 0.15 0.15 {}
L 4 100 20 80 20 {}
T {p1_b} 75 14 0 1 0.15 0.15 {}
L 4 100 40 80 40 {}
T {p1e} 75 34 0 1 0.15 0.15 {}
L 4 100 60 80 60 {}
T {p1e_b} 75 54 0 1 0.15 0.15 {}
L 4 100 80 80 80 {}
T {p2} 75 74 0 1 0.15 0.15 {}
L 4 100 100 80 100 {}
T {p2_b} 75 94 0 1 0.15 0.15 {}
L 4 100 120 80 120 {}
T {p2e} 75 114 0 1 0.15 0.15 {}
L 4 100 140 80 140 {}
T {p2e_b} 75 134 0 1 0.15 0.15 {}
T {@symname} -60 165 0 0 0.2 0.2 {}
T {@name} -60 -40 0 0 0.2 0.2 {}
