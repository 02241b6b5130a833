.subckt linebuf a y vdd vss
xlogic a y vdd vss logic
xcolumn0 a y vdd vss column
xcolumn1 a y vdd vss column
xreplica a y vdd vss replica_column
rwire a y sky130_fd_pr__res_generic_m1 w=0.14 l=4.6
cwire y vss 0.69f
.ends linebuf
