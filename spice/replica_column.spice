.subckt replica_column rwl_rep rpre_b sense_out vdd vss

* REPLICA STACKS
* Four stacks are on, at the far end, so the replica crosses the trip point well ahead of any data bitline.
* The twelve load stacks keep their gates at vss, like unselected rows. On rwl_rep their middle nodes joined
* the bitline in every read, which made the first read after an idle 38 ps late and drove the discharged
* bitline to -0.59 V when rwl_rep fell (tt).
xstack0 vss rbl1 vss vss replica_cell
xstack1 vss rbl1 vss vss replica_cell
xstack2 vss rbl1 vss vss replica_cell
xstack3 vss rbl1 vss vss replica_cell
xstack4 vss rbl2 vss vss replica_cell
xstack5 vss rbl2 vss vss replica_cell
xstack6 vss rbl2 vss vss replica_cell
xstack7 vss rbl2 vss vss replica_cell
xstack8 vss rbl3 vss vss replica_cell
xstack9 vss rbl3 vss vss replica_cell
xstack10 vss rbl3 vss vss replica_cell
xstack11 vss rbl3 vss vss replica_cell
xstack12 rwl_rep rbl4 vdd vss replica_cell
xstack13 rwl_rep rbl4 vdd vss replica_cell
xstack14 rwl_rep rbl4 vdd vss replica_cell
xstack15 rwl_rep rbl4 vdd vss replica_cell

* WORDLINE LOAD
* Twelve access gates with their drains at vdd, so rwl_rep carries sixteen gates like a row
xgate0 rwl_rep vdd vss vss replica_cell
xgate1 rwl_rep vdd vss vss replica_cell
xgate2 rwl_rep vdd vss vss replica_cell
xgate3 rwl_rep vdd vss vss replica_cell
xgate4 rwl_rep vdd vss vss replica_cell
xgate5 rwl_rep vdd vss vss replica_cell
xgate6 rwl_rep vdd vss vss replica_cell
xgate7 rwl_rep vdd vss vss replica_cell
xgate8 rwl_rep vdd vss vss replica_cell
xgate9 rwl_rep vdd vss vss replica_cell
xgate10 rwl_rep vdd vss vss replica_cell
xgate11 rwl_rep vdd vss vss replica_cell

* BITLINE WIRE
* The replica is not drawn, so its bitline takes the wiring of the drawn data column's rbl:
* 21.9 fF extracted, 14.2 fF of it to the rails and their shields, 1.0 fF to the write bitlines
* and the rest to the wordlines and other nets, spread over four segments of four stacks.
rrbl0 rbl rbl1 sky130_fd_pr__res_generic_m1 w=0.14 l=6
rrbl1 rbl1 rbl2 sky130_fd_pr__res_generic_m1 w=0.14 l=12
rrbl2 rbl2 rbl3 sky130_fd_pr__res_generic_m1 w=0.14 l=12
rrbl3 rbl3 rbl4 sky130_fd_pr__res_generic_m1 w=0.14 l=12
crbl0 rbl vss 2.7f
crbl1 rbl1 vss 5.5f
crbl2 rbl2 vss 5.5f
crbl3 rbl3 vss 5.5f
crbl4 rbl4 vss 2.7f

* PRECHARGE AND SENSE
* The latch of this sense cell is unused (sae tied low). The cell is there for its skewed inverter,
* so the replica trips at the same point as the data columns.
xprecharge rpre_b sense_out rbl vdd rbl_precharge
xsense rbl vss sense_out latch_unused vdd vss rbl_sense
.ends replica_column
