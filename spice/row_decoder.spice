.subckt row_decoder a0 a1 a2 a3 en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss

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

* ROW GATES AND WORDLINE DRIVERS
* inv_8 drives the 32 access gates and 80 um of a row; with the _2 NAND2 before it, 18 ps more off at tt
xnand_row0 low0 high0 vss vss vdd vdd wl0_b sky130_fd_sc_hd__nand2_2
xnand_row1 low1 high0 vss vss vdd vdd wl1_b sky130_fd_sc_hd__nand2_2
xnand_row2 low2 high0 vss vss vdd vdd wl2_b sky130_fd_sc_hd__nand2_2
xnand_row3 low3 high0 vss vss vdd vdd wl3_b sky130_fd_sc_hd__nand2_2
xnand_row4 low0 high1 vss vss vdd vdd wl4_b sky130_fd_sc_hd__nand2_2
xnand_row5 low1 high1 vss vss vdd vdd wl5_b sky130_fd_sc_hd__nand2_2
xnand_row6 low2 high1 vss vss vdd vdd wl6_b sky130_fd_sc_hd__nand2_2
xnand_row7 low3 high1 vss vss vdd vdd wl7_b sky130_fd_sc_hd__nand2_2
xnand_row8 low0 high2 vss vss vdd vdd wl8_b sky130_fd_sc_hd__nand2_2
xnand_row9 low1 high2 vss vss vdd vdd wl9_b sky130_fd_sc_hd__nand2_2
xnand_row10 low2 high2 vss vss vdd vdd wl10_b sky130_fd_sc_hd__nand2_2
xnand_row11 low3 high2 vss vss vdd vdd wl11_b sky130_fd_sc_hd__nand2_2
xnand_row12 low0 high3 vss vss vdd vdd wl12_b sky130_fd_sc_hd__nand2_2
xnand_row13 low1 high3 vss vss vdd vdd wl13_b sky130_fd_sc_hd__nand2_2
xnand_row14 low2 high3 vss vss vdd vdd wl14_b sky130_fd_sc_hd__nand2_2
xnand_row15 low3 high3 vss vss vdd vdd wl15_b sky130_fd_sc_hd__nand2_2

xdrive0 wl0_b vss vss vdd vdd wl0 sky130_fd_sc_hd__inv_8
xdrive1 wl1_b vss vss vdd vdd wl1 sky130_fd_sc_hd__inv_8
xdrive2 wl2_b vss vss vdd vdd wl2 sky130_fd_sc_hd__inv_8
xdrive3 wl3_b vss vss vdd vdd wl3 sky130_fd_sc_hd__inv_8
xdrive4 wl4_b vss vss vdd vdd wl4 sky130_fd_sc_hd__inv_8
xdrive5 wl5_b vss vss vdd vdd wl5 sky130_fd_sc_hd__inv_8
xdrive6 wl6_b vss vss vdd vdd wl6 sky130_fd_sc_hd__inv_8
xdrive7 wl7_b vss vss vdd vdd wl7 sky130_fd_sc_hd__inv_8
xdrive8 wl8_b vss vss vdd vdd wl8 sky130_fd_sc_hd__inv_8
xdrive9 wl9_b vss vss vdd vdd wl9 sky130_fd_sc_hd__inv_8
xdrive10 wl10_b vss vss vdd vdd wl10 sky130_fd_sc_hd__inv_8
xdrive11 wl11_b vss vss vdd vdd wl11 sky130_fd_sc_hd__inv_8
xdrive12 wl12_b vss vss vdd vdd wl12 sky130_fd_sc_hd__inv_8
xdrive13 wl13_b vss vss vdd vdd wl13 sky130_fd_sc_hd__inv_8
xdrive14 wl14_b vss vss vdd vdd wl14 sky130_fd_sc_hd__inv_8
xdrive15 wl15_b vss vss vdd vdd wl15 sky130_fd_sc_hd__inv_8

.ends row_decoder
