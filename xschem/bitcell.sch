v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {latch} -240 -300 0 0 0.4 0.4 {}
T {write access} -560 -300 0 0 0.4 0.4 {}
T {read stack} 400 -300 0 0 0.4 0.4 {}
T {pull-ups L=0.40: under 1 pA off at ff_hot, weak against write access} -260 20 0 0 0.2 0.2 {}
T {pull-downs W=0.55: Vt sigma about 40 mV} -260 50 0 0 0.2 0.2 {}
T {W=0.55: Vt sigma about 40 mV, overpowers the pull-ups} -560 20 0 0 0.2 0.2 {}
T {W=0.65 L=0.40: 104 uA at tt, 75 uA at ss_cold, 47 uA at fs_hot (one stack, gates and drain at vdd); the widest that the pitch holds} 340 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -200 0 0 {name=MPU1 L=0.40 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -230 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -220 -200 0 0 {name=l2 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} -180 -170 0 1 {name=l3 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} -180 -200 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -200 -60 0 0 {name=MPD1 L=0.15 W=0.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -90 0 1 {name=l5 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} -220 -60 0 0 {name=l6 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} -180 -30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -180 -60 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPU2 L=0.40 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l10 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l11 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=MPD2 L=0.15 W=0.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l13 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l14 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -500 -200 0 0 {name=MPG1 L=0.15 W=0.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 -230 0 1 {name=l17 sig_type=std_logic lab=wbl}
C {devices/lab_pin.sym} -520 -200 0 0 {name=l18 sig_type=std_logic lab=wwl}
C {devices/lab_pin.sym} -480 -170 0 1 {name=l19 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} -480 -200 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -500 -60 0 0 {name=MPG2 L=0.15 W=0.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 -90 0 1 {name=l21 sig_type=std_logic lab=wblb}
C {devices/lab_pin.sym} -520 -60 0 0 {name=l22 sig_type=std_logic lab=wwl}
C {devices/lab_pin.sym} -480 -30 0 1 {name=l23 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} -480 -60 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=MRA L=0.40 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l25 sig_type=std_logic lab=rbl}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l26 sig_type=std_logic lab=rwl}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l27 sig_type=std_logic lab=rmid}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -60 0 0 {name=MRD L=0.40 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -90 0 1 {name=l29 sig_type=std_logic lab=rmid}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l30 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -60 0 1 {name=l32 sig_type=std_logic lab=vss}
C {devices/ipin.sym} -700 -360 0 0 {name=p1 lab=wwl}
C {devices/ipin.sym} -700 -330 0 0 {name=p2 lab=rwl}
C {devices/iopin.sym} -700 -300 0 0 {name=p3 lab=wbl}
C {devices/iopin.sym} -700 -270 0 0 {name=p4 lab=wblb}
C {devices/iopin.sym} -700 -240 0 0 {name=p5 lab=rbl}
C {devices/iopin.sym} -700 -210 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -700 -180 0 0 {name=p7 lab=vss}
