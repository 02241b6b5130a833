* The slave latch of the kit's dfxtp_2 by its node names in Magic's extraction of the kit's layout, enough for a read deck to start the dummy register
.subckt sky130_fd_sc_hd__dfxtp_2 CLK D VGND VNB VPB VPWR Q
X0 Q a_1059_315 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X23 VGND a_891_413 a_1059_315 VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15
.ends sky130_fd_sc_hd__dfxtp_2
