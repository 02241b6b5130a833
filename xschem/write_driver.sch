v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {WBL STACK} -40 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -160 0 0 {name=MENABLE1 L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l1 sig_type=std_logic lab=wbl}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l2 sig_type=std_logic lab=wdrv}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l3 sig_type=std_logic lab=mid1}
C {devices/lab_pin.sym} 20 -160 0 1 {name=l4 sig_type=std_logic lab=vss}
T {far end of a 48 um wbl at 10 percent in 0.08 ns at tt} 80 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -20 0 0 {name=MDATA1 L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l5 sig_type=std_logic lab=mid1}
C {devices/lab_pin.sym} -20 -20 0 0 {name=l6 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 20 10 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -20 0 1 {name=l8 sig_type=std_logic lab=vss}
T {same as the enable device} 80 -30 0 0 0.2 0.2 {}
T {WBLB STACK} 560 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -160 0 0 {name=MENABLE2 L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -190 0 1 {name=l9 sig_type=std_logic lab=wblb}
C {devices/lab_pin.sym} 580 -160 0 0 {name=l10 sig_type=std_logic lab=wdrv}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l11 sig_type=std_logic lab=mid2}
C {devices/lab_pin.sym} 620 -160 0 1 {name=l12 sig_type=std_logic lab=vss}
T {mirror of the wbl stack} 680 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -20 0 0 {name=MDATA2 L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -50 0 1 {name=l13 sig_type=std_logic lab=mid2}
C {devices/lab_pin.sym} 580 -20 0 0 {name=l14 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 620 10 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -20 0 1 {name=l16 sig_type=std_logic lab=vss}
T {mirror of the wbl stack} 680 -30 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=wdrv}
C {devices/ipin.sym} -300 -270 0 0 {name=p2 lab=d}
C {devices/ipin.sym} -300 -240 0 0 {name=p3 lab=db}
C {devices/iopin.sym} -300 -210 0 0 {name=p4 lab=wbl}
C {devices/iopin.sym} -300 -180 0 0 {name=p5 lab=wblb}
C {devices/iopin.sym} -300 -150 0 0 {name=p6 lab=vss}
