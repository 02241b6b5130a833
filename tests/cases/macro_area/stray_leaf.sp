.subckt linebuf a y vdd vss
xlogic a y vdd vss logic
.ends linebuf

.subckt logic a y vdd vss
xinv0 a n0 vss vss vdd vdd sky130_fd_sc_hd__inv_1
xstack a y vss vss replica_cell
.ends
