v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=low dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=high dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=wl dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
L 4 -60 -20 -40 -20 {}
L 4 -60 20 -40 20 {}
L 4 40 0 60 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
T {@symname} -35 -5 0 0 0.2 0.2 {}
T {@name} -35 10 0 0 0.2 0.2 {}
T {low} -35 -27 0 0 0.15 0.15 {}
T {high} -35 13 0 0 0.15 0.15 {}
T {wl} 25 -7 0 0 0.15 0.15 {}
T {vdd} 5 -38 0 0 0.15 0.15 {}
T {vss} 5 25 0 0 0.15 0.15 {}
