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
B 5 -62.5 -22.5 -57.5 -17.5 {name=wdrv dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=d dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=db dir=in}
B 5 -22.5 -62.5 -17.5 -57.5 {name=wbl dir=inout}
B 5 17.5 -62.5 22.5 -57.5 {name=wblb dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
L 4 -60 -20 -40 -20 {}
L 4 -60 0 -40 0 {}
L 4 -60 20 -40 20 {}
L 4 -20 -60 -20 -40 {}
L 4 20 -60 20 -40 {}
L 4 0 40 0 60 {}
T {@symname} -35 25 0 0 0.2 0.2 {}
T {@name} -5 10 0 0 0.2 0.2 {}
T {wdrv} -35 -27 0 0 0.15 0.15 {}
T {d} -35 -7 0 0 0.15 0.15 {}
T {db} -35 13 0 0 0.15 0.15 {}
T {wbl} -35 -38 0 0 0.15 0.15 {}
T {wblb} 5 -38 0 0 0.15 0.15 {}
T {vss} 5 25 0 0 0.15 0.15 {}
