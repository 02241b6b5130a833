v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=wwl dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=rwl dir=in}
B 5 -42.5 -82.5 -37.5 -77.5 {name=wbl dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=wblb dir=inout}
B 5 37.5 -82.5 42.5 -77.5 {name=rbl dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=vdd dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=vss dir=inout}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -40 -80 -40 -60 {}
L 4 0 -80 0 -60 {}
L 4 40 -80 40 -60 {}
L 4 60 -40 80 -40 {}
L 4 60 40 80 40 {}
T {@symname} -40 0 0 0 0.25 0.25 {}
T {@name} -40 20 0 0 0.2 0.2 {}
T {wwl} -55 -45 0 0 0.15 0.15 {}
T {rwl} -55 -25 0 0 0.15 0.15 {}
T {wbl} -45 -55 0 0 0.15 0.15 {}
T {wblb} -5 -55 0 0 0.15 0.15 {}
T {rbl} 35 -55 0 0 0.15 0.15 {}
T {vdd} 30 -45 0 0 0.15 0.15 {}
T {vss} 30 35 0 0 0.15 0.15 {}
