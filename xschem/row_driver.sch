v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LAST DECODE STAGE} -40 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -200 0 0 {name=MPLOW0 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=low}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l3 sig_type=std_logic lab=wl_b}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -200 0 0 {name=MPLOW1 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l6 sig_type=std_logic lab=low}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l7 sig_type=std_logic lab=wl_b}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 -200 0 0 {name=MPHIGH0 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l10 sig_type=std_logic lab=high}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l11 sig_type=std_logic lab=wl_b}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 -200 0 0 {name=MPHIGH1 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l14 sig_type=std_logic lab=high}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l15 sig_type=std_logic lab=wl_b}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -40 0 0 {name=MNLOW0 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l17 sig_type=std_logic lab=wl_b}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l18 sig_type=std_logic lab=low}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l19 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 20 -40 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -40 0 0 {name=MNLOW1 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l21 sig_type=std_logic lab=wl_b}
C {devices/lab_pin.sym} 180 -40 0 0 {name=l22 sig_type=std_logic lab=low}
C {devices/lab_pin.sym} 220 -10 0 1 {name=l23 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 220 -40 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -40 0 0 {name=MNHIGH0 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l25 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 380 -40 0 0 {name=l26 sig_type=std_logic lab=high}
C {devices/lab_pin.sym} 420 -10 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -40 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -40 0 0 {name=MNHIGH1 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l29 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 580 -40 0 0 {name=l30 sig_type=std_logic lab=high}
C {devices/lab_pin.sym} 620 -10 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -40 0 1 {name=l32 sig_type=std_logic lab=vss}
T {two fingers of 1.0/0.15 hvt on each input, as in nand2_2} -40 -270 0 0 0.2 0.2 {}
T {two fingers of 0.65/0.15 on each input, as in nand2_2; low next to wl_b, high next to vss} -40 20 0 0 0.2 0.2 {}
T {WORDLINE DRIVER} 960 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 -200 0 0 {name=MPDRIVE0 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l34 sig_type=std_logic lab=wl_b}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l35 sig_type=std_logic lab=wl}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 -200 0 0 {name=MPDRIVE1 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l38 sig_type=std_logic lab=wl_b}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l39 sig_type=std_logic lab=wl}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 -200 0 0 {name=MPDRIVE2 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -230 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l42 sig_type=std_logic lab=wl_b}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=l43 sig_type=std_logic lab=wl}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 -200 0 0 {name=MPDRIVE3 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -230 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l46 sig_type=std_logic lab=wl_b}
C {devices/lab_pin.sym} 1620 -170 0 1 {name=l47 sig_type=std_logic lab=wl}
C {devices/lab_pin.sym} 1620 -200 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 -200 0 0 {name=MPDRIVE4 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -230 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l50 sig_type=std_logic lab=wl_b}
C {devices/lab_pin.sym} 1820 -170 0 1 {name=l51 sig_type=std_logic lab=wl}
C {devices/lab_pin.sym} 1820 -200 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 -200 0 0 {name=MPDRIVE5 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -230 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l54 sig_type=std_logic lab=wl_b}
C {devices/lab_pin.sym} 2020 -170 0 1 {name=l55 sig_type=std_logic lab=wl}
C {devices/lab_pin.sym} 2020 -200 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2200 -200 0 0 {name=MPDRIVE6 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 -230 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2180 -200 0 0 {name=l58 sig_type=std_logic lab=wl_b}
C {devices/lab_pin.sym} 2220 -170 0 1 {name=l59 sig_type=std_logic lab=wl}
C {devices/lab_pin.sym} 2220 -200 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2400 -200 0 0 {name=MPDRIVE7 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -230 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 -200 0 0 {name=l62 sig_type=std_logic lab=wl_b}
C {devices/lab_pin.sym} 2420 -170 0 1 {name=l63 sig_type=std_logic lab=wl}
C {devices/lab_pin.sym} 2420 -200 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -40 0 0 {name=MNDRIVE0 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l65 sig_type=std_logic lab=wl}
C {devices/lab_pin.sym} 980 -40 0 0 {name=l66 sig_type=std_logic lab=wl_b}
C {devices/lab_pin.sym} 1020 -10 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -40 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -40 0 0 {name=MNDRIVE1 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l69 sig_type=std_logic lab=wl}
C {devices/lab_pin.sym} 1180 -40 0 0 {name=l70 sig_type=std_logic lab=wl_b}
C {devices/lab_pin.sym} 1220 -10 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 -40 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -40 0 0 {name=MNDRIVE2 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -70 0 1 {name=l73 sig_type=std_logic lab=wl}
C {devices/lab_pin.sym} 1380 -40 0 0 {name=l74 sig_type=std_logic lab=wl_b}
C {devices/lab_pin.sym} 1420 -10 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 -40 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -40 0 0 {name=MNDRIVE3 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -70 0 1 {name=l77 sig_type=std_logic lab=wl}
C {devices/lab_pin.sym} 1580 -40 0 0 {name=l78 sig_type=std_logic lab=wl_b}
C {devices/lab_pin.sym} 1620 -10 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 -40 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -40 0 0 {name=MNDRIVE4 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -70 0 1 {name=l81 sig_type=std_logic lab=wl}
C {devices/lab_pin.sym} 1780 -40 0 0 {name=l82 sig_type=std_logic lab=wl_b}
C {devices/lab_pin.sym} 1820 -10 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 -40 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -40 0 0 {name=MNDRIVE5 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -70 0 1 {name=l85 sig_type=std_logic lab=wl}
C {devices/lab_pin.sym} 1980 -40 0 0 {name=l86 sig_type=std_logic lab=wl_b}
C {devices/lab_pin.sym} 2020 -10 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 -40 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -40 0 0 {name=MNDRIVE6 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -70 0 1 {name=l89 sig_type=std_logic lab=wl}
C {devices/lab_pin.sym} 2180 -40 0 0 {name=l90 sig_type=std_logic lab=wl_b}
C {devices/lab_pin.sym} 2220 -10 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 -40 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -40 0 0 {name=MNDRIVE7 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -70 0 1 {name=l93 sig_type=std_logic lab=wl}
C {devices/lab_pin.sym} 2380 -40 0 0 {name=l94 sig_type=std_logic lab=wl_b}
C {devices/lab_pin.sym} 2420 -10 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 -40 0 1 {name=l96 sig_type=std_logic lab=vss}
T {eight fingers of 1.0/0.15 hvt, as in inv_8} 960 -270 0 0 0.2 0.2 {}
T {eight fingers of 0.65/0.15, as in inv_8} 960 20 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=low}
C {devices/ipin.sym} -300 -270 0 0 {name=p2 lab=high}
C {devices/opin.sym} -300 -240 0 0 {name=p3 lab=wl}
C {devices/iopin.sym} -300 -210 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 -180 0 0 {name=p5 lab=vss}
