v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SKEWED INVERTER} -40 -720 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MSENSEP0 L=0.15 W=1.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -320 0 0 {name=MSENSEP1 L=0.15 W=1.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -320 0 0 {name=l105 sig_type=std_logic lab=rbl}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l106 sig_type=std_logic lab=sense_out}
C {devices/lab_pin.sym} 20 -320 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -440 0 0 {name=MSENSEP2 L=0.15 W=1.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -440 0 0 {name=l109 sig_type=std_logic lab=rbl}
C {devices/lab_pin.sym} 20 -410 0 1 {name=l110 sig_type=std_logic lab=sense_out}
C {devices/lab_pin.sym} 20 -440 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -560 0 0 {name=MSENSEP3 L=0.15 W=1.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -590 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -560 0 0 {name=l113 sig_type=std_logic lab=rbl}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l114 sig_type=std_logic lab=sense_out}
C {devices/lab_pin.sym} 20 -560 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=rbl}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l3 sig_type=std_logic lab=sense_out}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {5 um in all, lifts the trip point and speeds the rising edge; four fingers of 1.25 um as drawn,
since the kit's model bins by the finger's width and one 5 um device trips 21 mV lower (ss_cold)} -40 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -40 0 0 {name=MSENSEN L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l5 sig_type=std_logic lab=sense_out}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l6 sig_type=std_logic lab=rbl}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -40 0 1 {name=l8 sig_type=std_logic lab=vss}
T {narrow and long, weak pull-down} -40 20 0 0 0.2 0.2 {}
T {LOCAL CLOCK} 260 -360 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=MCLKP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l10 sig_type=std_logic lab=sae}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l11 sig_type=std_logic lab=sae_b}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {twice the nfet for balanced edges} 260 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -40 0 0 {name=MCLKN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l13 sig_type=std_logic lab=sae_b}
C {devices/lab_pin.sym} 280 -40 0 0 {name=l14 sig_type=std_logic lab=sae}
C {devices/lab_pin.sym} 320 -10 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -40 0 1 {name=l16 sig_type=std_logic lab=vss}
T {minimum, small load on the shared sae} 260 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MCLKP2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l18 sig_type=std_logic lab=sae_b}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l19 sig_type=std_logic lab=sae_buf}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {twice the nfet for balanced edges} 560 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -40 0 0 {name=MCLKN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l21 sig_type=std_logic lab=sae_buf}
C {devices/lab_pin.sym} 580 -40 0 0 {name=l22 sig_type=std_logic lab=sae_b}
C {devices/lab_pin.sym} 620 -10 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -40 0 1 {name=l24 sig_type=std_logic lab=vss}
T {minimum} 560 20 0 0 0.2 0.2 {}
T {MASTER, OPEN WHILE SAE IS LOW} 860 -360 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=MINP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -230 0 1 {name=l25 sig_type=std_logic lab=sense_out}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l26 sig_type=std_logic lab=sae_buf}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l27 sig_type=std_logic lab=master}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {minimum, little load on sense_out} 860 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -40 0 0 {name=MINN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l29 sig_type=std_logic lab=sense_out}
C {devices/lab_pin.sym} 880 -40 0 0 {name=l30 sig_type=std_logic lab=sae_b}
C {devices/lab_pin.sym} 920 -10 0 1 {name=l31 sig_type=std_logic lab=master}
C {devices/lab_pin.sym} 920 -40 0 1 {name=l32 sig_type=std_logic lab=vss}
T {minimum} 860 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MMASTERP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l34 sig_type=std_logic lab=master}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l35 sig_type=std_logic lab=master_b}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {twice the nfet, drives the slave pass gate} 1160 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -40 0 0 {name=MMASTERN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l37 sig_type=std_logic lab=master_b}
C {devices/lab_pin.sym} 1180 -40 0 0 {name=l38 sig_type=std_logic lab=master}
C {devices/lab_pin.sym} 1220 -10 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 -40 0 1 {name=l40 sig_type=std_logic lab=vss}
T {minimum} 1160 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -200 0 0 {name=MFEEDP1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -230 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l42 sig_type=std_logic lab=master_b}
C {devices/lab_pin.sym} 1520 -170 0 1 {name=l43 sig_type=std_logic lab=master_fb}
C {devices/lab_pin.sym} 1520 -200 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {minimum, only holds} 1460 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -40 0 0 {name=MFEEDN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -70 0 1 {name=l45 sig_type=std_logic lab=master_fb}
C {devices/lab_pin.sym} 1480 -40 0 0 {name=l46 sig_type=std_logic lab=master_b}
C {devices/lab_pin.sym} 1520 -10 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 -40 0 1 {name=l48 sig_type=std_logic lab=vss}
T {minimum, only holds} 1460 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=MHOLDP1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -230 0 1 {name=l49 sig_type=std_logic lab=master_fb}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l50 sig_type=std_logic lab=sae_b}
C {devices/lab_pin.sym} 1820 -170 0 1 {name=l51 sig_type=std_logic lab=master}
C {devices/lab_pin.sym} 1820 -200 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {minimum} 1760 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -40 0 0 {name=MHOLDN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -70 0 1 {name=l53 sig_type=std_logic lab=master_fb}
C {devices/lab_pin.sym} 1780 -40 0 0 {name=l54 sig_type=std_logic lab=sae_buf}
C {devices/lab_pin.sym} 1820 -10 0 1 {name=l55 sig_type=std_logic lab=master}
C {devices/lab_pin.sym} 1820 -40 0 1 {name=l56 sig_type=std_logic lab=vss}
T {minimum} 1760 20 0 0 0.2 0.2 {}
T {SLAVE, OPEN WHILE SAE IS HIGH} 2060 -360 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -200 0 0 {name=MPASSP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -230 0 1 {name=l57 sig_type=std_logic lab=master_b}
C {devices/lab_pin.sym} 2080 -200 0 0 {name=l58 sig_type=std_logic lab=sae_b}
C {devices/lab_pin.sym} 2120 -170 0 1 {name=l59 sig_type=std_logic lab=slave}
C {devices/lab_pin.sym} 2120 -200 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {minimum} 2060 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -40 0 0 {name=MPASSN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -70 0 1 {name=l61 sig_type=std_logic lab=master_b}
C {devices/lab_pin.sym} 2080 -40 0 0 {name=l62 sig_type=std_logic lab=sae_buf}
C {devices/lab_pin.sym} 2120 -10 0 1 {name=l63 sig_type=std_logic lab=slave}
C {devices/lab_pin.sym} 2120 -40 0 1 {name=l64 sig_type=std_logic lab=vss}
T {minimum} 2060 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -200 0 0 {name=MSLAVEP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -230 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 -200 0 0 {name=l66 sig_type=std_logic lab=slave}
C {devices/lab_pin.sym} 2420 -170 0 1 {name=l67 sig_type=std_logic lab=slave_b}
C {devices/lab_pin.sym} 2420 -200 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {twice the nfet for balanced edges} 2360 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -40 0 0 {name=MSLAVEN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -70 0 1 {name=l69 sig_type=std_logic lab=slave_b}
C {devices/lab_pin.sym} 2380 -40 0 0 {name=l70 sig_type=std_logic lab=slave}
C {devices/lab_pin.sym} 2420 -10 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 -40 0 1 {name=l72 sig_type=std_logic lab=vss}
T {minimum} 2360 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -200 0 0 {name=MFEEDP2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -230 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2680 -200 0 0 {name=l74 sig_type=std_logic lab=slave_b}
C {devices/lab_pin.sym} 2720 -170 0 1 {name=l75 sig_type=std_logic lab=slave_fb}
C {devices/lab_pin.sym} 2720 -200 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {minimum, only holds} 2660 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -40 0 0 {name=MFEEDN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -70 0 1 {name=l77 sig_type=std_logic lab=slave_fb}
C {devices/lab_pin.sym} 2680 -40 0 0 {name=l78 sig_type=std_logic lab=slave_b}
C {devices/lab_pin.sym} 2720 -10 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2720 -40 0 1 {name=l80 sig_type=std_logic lab=vss}
T {minimum, only holds} 2660 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -200 0 0 {name=MHOLDP2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -230 0 1 {name=l81 sig_type=std_logic lab=slave_fb}
C {devices/lab_pin.sym} 2980 -200 0 0 {name=l82 sig_type=std_logic lab=sae_buf}
C {devices/lab_pin.sym} 3020 -170 0 1 {name=l83 sig_type=std_logic lab=slave}
C {devices/lab_pin.sym} 3020 -200 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {minimum} 2960 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -40 0 0 {name=MHOLDN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -70 0 1 {name=l85 sig_type=std_logic lab=slave_fb}
C {devices/lab_pin.sym} 2980 -40 0 0 {name=l86 sig_type=std_logic lab=sae_b}
C {devices/lab_pin.sym} 3020 -10 0 1 {name=l87 sig_type=std_logic lab=slave}
C {devices/lab_pin.sym} 3020 -40 0 1 {name=l88 sig_type=std_logic lab=vss}
T {minimum} 2960 20 0 0 0.2 0.2 {}
T {OUTPUT} 3260 -360 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -200 0 0 {name=MOUTP L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 -230 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3280 -200 0 0 {name=l90 sig_type=std_logic lab=slave}
C {devices/lab_pin.sym} 3320 -170 0 1 {name=l91 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 3320 -200 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {one cell input and its wire} 3260 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -40 0 0 {name=MOUTN L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 -70 0 1 {name=l93 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 3280 -40 0 0 {name=l94 sig_type=std_logic lab=slave}
C {devices/lab_pin.sym} 3320 -10 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3320 -40 0 1 {name=l96 sig_type=std_logic lab=vss}
T {half the pfet} 3260 20 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -360 0 0 {name=p1 lab=rbl}
C {devices/ipin.sym} -300 -330 0 0 {name=p2 lab=sae}
C {devices/opin.sym} -300 -300 0 0 {name=p3 lab=sense_out}
C {devices/opin.sym} -300 -270 0 0 {name=p4 lab=q}
C {devices/iopin.sym} -300 -240 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 -210 0 0 {name=p6 lab=vss}
