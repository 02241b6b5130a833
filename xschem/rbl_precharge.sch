v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PRECHARGE} -40 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=MPRE L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l2 sig_type=std_logic lab=rpre_b}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l3 sig_type=std_logic lab=rbl}
C {devices/lab_pin.sym} 20 -160 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {restores rbl from 0 V in about 0.3 ns at tt} 80 -170 0 0 0.2 0.2 {}
T {HALF-KEEPER} 360 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -160 0 0 {name=MKEEP L=2.0 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -190 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -160 0 0 {name=l6 sig_type=std_logic lab=sense_out}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l7 sig_type=std_logic lab=rbl}
C {devices/lab_pin.sym} 420 -160 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {weak, a tenth of one read stack, small gate load on sense_out} 480 -170 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=rpre_b}
C {devices/ipin.sym} -300 -270 0 0 {name=p2 lab=sense_out}
C {devices/iopin.sym} -300 -240 0 0 {name=p3 lab=rbl}
C {devices/iopin.sym} -300 -210 0 0 {name=p4 lab=vdd}
