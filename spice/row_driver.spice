.subckt row_driver low high wl vdd vss

* inv_8 drives the 32 access gates and 80 um of a row; with the _2 NAND2 before it, 18 ps more off at tt
xnand low high vss vss vdd vdd wl_b sky130_fd_sc_hd__nand2_2
xdrive wl_b vss vss vdd vdd wl sky130_fd_sc_hd__inv_8
.ends row_driver
