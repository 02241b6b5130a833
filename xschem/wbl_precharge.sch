v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PRECHARGE AND EQUALISER} -40 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=MPRE1 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l2 sig_type=std_logic lab=wpre_b}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l3 sig_type=std_logic lab=wbl}
C {devices/lab_pin.sym} 20 -160 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {restores a driven-low wbl in about 0.2 ns at tt} -40 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -160 0 0 {name=MPRE2 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -190 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -160 0 0 {name=l6 sig_type=std_logic lab=wpre_b}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l7 sig_type=std_logic lab=wblb}
C {devices/lab_pin.sym} 420 -160 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {same for wblb} 360 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -160 0 0 {name=MEQ L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -190 0 1 {name=l9 sig_type=std_logic lab=wbl}
C {devices/lab_pin.sym} 780 -160 0 0 {name=l10 sig_type=std_logic lab=wpre_b}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l11 sig_type=std_logic lab=wblb}
C {devices/lab_pin.sym} 820 -160 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {smaller, only shares charge between the pair} 760 -80 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=wpre_b}
C {devices/iopin.sym} -300 -270 0 0 {name=p2 lab=wbl}
C {devices/iopin.sym} -300 -240 0 0 {name=p3 lab=wblb}
C {devices/iopin.sym} -300 -210 0 0 {name=p4 lab=vdd}
