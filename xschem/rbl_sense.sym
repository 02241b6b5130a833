v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -50 -40 50 -40 {}
L 4 50 -40 50 40 {}
L 4 50 40 -50 40 {}
L 4 -50 40 -50 -40 {}
B 5 -72.5 -22.5 -67.5 -17.5 {name=rbl dir=in}
B 5 -72.5 17.5 -67.5 22.5 {name=sae dir=in}
B 5 67.5 -22.5 72.5 -17.5 {name=sense_out dir=out}
B 5 67.5 17.5 72.5 22.5 {name=q dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
L 4 -70 -20 -50 -20 {}
L 4 -70 20 -50 20 {}
L 4 50 -20 70 -20 {}
L 4 50 20 70 20 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
T {@symname} -25 -5 0 0 0.2 0.2 {}
T {@name} -25 10 0 0 0.2 0.2 {}
T {rbl} -45 -27 0 0 0.15 0.15 {}
T {sae} -45 13 0 0 0.15 0.15 {}
T {sense_out} 5 -27 0 0 0.15 0.15 {}
T {q} 35 13 0 0 0.15 0.15 {}
T {vdd} 5 -38 0 0 0.15 0.15 {}
T {vss} 5 25 0 0 0.15 0.15 {}
