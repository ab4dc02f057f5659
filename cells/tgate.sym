v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}

B 4 -80 -20 80 60 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDDA dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=a dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=b dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=on dir=in}
B 5 97.5 37.5 102.5 42.5 {name=on_b dir=in}
L 4 -100 0 -80 0 {}
T {VDDA} -75 -6 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
T {VSS} -75 14 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
T {a} -75 34 0 0 0.15 0.15 {}
L 4 100 0 80 0 {}
T {b} 75 -6 0 1 0.15 0.15 {}
L 4 100 20 80 20 {}
T {on} 75 14 0 1 0.15 0.15 {}
L 4 100 40 80 40 {}
T {on_b} 75 34 0 1 0.15 0.15 {}
T {@symname} -60 65 0 0 0.2 0.2 {}
T {@name} -60 -40 0 0 0.2 0.2 {}
