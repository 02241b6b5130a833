.subckt predecoder a0 a1 a2 a3 en low0 low1 low2 low3 high0 high1 high2 high3 vdd vss

* ADDRESS COMPLEMENTS
xinv_a0 a0 vss vss vdd vdd a0_b sky130_fd_sc_hd__inv_1
xinv_a1 a1 vss vss vdd vdd a1_b sky130_fd_sc_hd__inv_1
xinv_a2 a2 vss vss vdd vdd a2_b sky130_fd_sc_hd__inv_1
xinv_a3 a3 vss vss vdd vdd a3_b sky130_fd_sc_hd__inv_1

* LOW PREDECODER (a1 a0)
* en sits on input A of every NAND3, as in the replica wordline copy. The _2 NAND3 and the _4 inverter
* took 42 ps off enable to the far wordline at tt (a decoder-only deck, 16 columns' rwl loads).
xnand_low0 en a1_b a0_b vss vss vdd vdd low0_b sky130_fd_sc_hd__nand3_2
xnand_low1 en a1_b a0 vss vss vdd vdd low1_b sky130_fd_sc_hd__nand3_2
xnand_low2 en a1 a0_b vss vss vdd vdd low2_b sky130_fd_sc_hd__nand3_2
xnand_low3 en a1 a0 vss vss vdd vdd low3_b sky130_fd_sc_hd__nand3_2
xinv_low0 low0_b vss vss vdd vdd low0 sky130_fd_sc_hd__inv_4 $ four NAND2 inputs and 48 um
xinv_low1 low1_b vss vss vdd vdd low1 sky130_fd_sc_hd__inv_4
xinv_low2 low2_b vss vss vdd vdd low2 sky130_fd_sc_hd__inv_4
xinv_low3 low3_b vss vss vdd vdd low3 sky130_fd_sc_hd__inv_4

* HIGH PREDECODER (a3 a2)
xnand_high0 en a3_b a2_b vss vss vdd vdd high0_b sky130_fd_sc_hd__nand3_2
xnand_high1 en a3_b a2 vss vss vdd vdd high1_b sky130_fd_sc_hd__nand3_2
xnand_high2 en a3 a2_b vss vss vdd vdd high2_b sky130_fd_sc_hd__nand3_2
xnand_high3 en a3 a2 vss vss vdd vdd high3_b sky130_fd_sc_hd__nand3_2
xinv_high0 high0_b vss vss vdd vdd high0 sky130_fd_sc_hd__inv_4
xinv_high1 high1_b vss vss vdd vdd high1 sky130_fd_sc_hd__inv_4
xinv_high2 high2_b vss vss vdd vdd high2 sky130_fd_sc_hd__inv_4
xinv_high3 high3_b vss vss vdd vdd high3 sky130_fd_sc_hd__inv_4

* predecode line wire estimate, 48 um at 0.15 fF/um
cwire_low0 low0 vss 7f
cwire_low1 low1 vss 7f
cwire_low2 low2 vss 7f
cwire_low3 low3 vss 7f
cwire_high0 high0 vss 7f
cwire_high1 high1 vss 7f
cwire_high2 high2 vss 7f
cwire_high3 high3 vss 7f
.ends predecoder
