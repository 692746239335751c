v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 -40 -20 {}
L 4 40 -20 60 -20 {}
L 4 -60 20 -40 20 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 4 -40 -40 40 40 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=a dir=inout}
B 5 57.5 -22.5 62.5 -17.5 {name=b dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=en dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {a} -35 -27 0 0 0.2 0.2 {}
T {b} 35 -27 0 1 0.2 0.2 {}
T {en} -35 13 0 0 0.2 0.2 {}
T {vdd} 4 -37 0 0 0.2 0.2 {}
T {vss} 4 27 0 0 0.2 0.2 {}
T {@symname} -38 -6 0 0 0.18 0.18 {}
T {@name} 42 -56 0 0 0.2 0.2 {}
