* LOGIC, THREE INV_1 AND TWO NAND2_1 ONE LEVEL DOWN
.subckt logic a y vdd vss
xinv0 a n0 vss vss vdd vdd sky130_fd_sc_hd__inv_1
xinv1 n0 n1 vss vss vdd vdd sky130_fd_sc_hd__inv_1
xinv2 n1
+ n2 vss vss vdd vdd sky130_fd_sc_hd__inv_1 $ continued line
xgates n2 y vdd vss gates
.ends

.subckt gates a y vdd vss
xnand0 a a vss vss vdd vdd n sky130_fd_sc_hd__nand2_1
xnand1 n n vss vss vdd vdd y sky130_fd_sc_hd__nand2_1
.ends

* REPLICA, A DRAWN CELL ONE LEVEL DOWN AND ONE INV_1
.subckt replica_column a y vdd vss
xstack a y vdd vss column
xdrive y a vss vss vdd vdd sky130_fd_sc_hd__inv_1
.ends
