v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {READ STACK} -40 -300 0 0 0.4 0.4 {}
T {same as the bitcell stack, so a replica loads and discharges rbl like a data cell} -40 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -160 0 0 {name=MRA L=0.40 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l1 sig_type=std_logic lab=rbl}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l2 sig_type=std_logic lab=rwl}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l3 sig_type=std_logic lab=rmid}
C {devices/lab_pin.sym} 20 -160 0 1 {name=l4 sig_type=std_logic lab=vss}
T {bitcell access device} 80 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -20 0 0 {name=MRD L=0.40 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l5 sig_type=std_logic lab=rmid}
C {devices/lab_pin.sym} -20 -20 0 0 {name=l6 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 20 10 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -20 0 1 {name=l8 sig_type=std_logic lab=vss}
T {bitcell data device} 80 -30 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=rwl}
C {devices/iopin.sym} -300 -270 0 0 {name=p2 lab=rbl}
C {devices/ipin.sym} -300 -240 0 0 {name=p3 lab=on}
C {devices/iopin.sym} -300 -210 0 0 {name=p4 lab=vss}
