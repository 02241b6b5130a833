.subckt replica_column rwl_rep rpre_b sense_out rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 vdd vss
* rwl0 to rwl15 only cross the replica on metal 3, from the read row drivers to the data columns

* REPLICA STACKS
* Four stacks are on, at the far end, so the replica crosses the trip point well ahead of any data bitline.
* The twelve load stacks keep their gates at vss, like unselected rows. On rwl_rep their middle nodes joined
* the bitline in every read, which made the first read after an idle 38 ps late and drove the discharged
* bitline to -0.59 V when rwl_rep fell (tt).
xstack0 vss rbl vss vss replica_cell
xstack1 vss rbl vss vss replica_cell
xstack2 vss rbl vss vss replica_cell
xstack3 vss rbl vss vss replica_cell
xstack4 vss rbl vss vss replica_cell
xstack5 vss rbl vss vss replica_cell
xstack6 vss rbl vss vss replica_cell
xstack7 vss rbl vss vss replica_cell
xstack8 vss rbl vss vss replica_cell
xstack9 vss rbl vss vss replica_cell
xstack10 vss rbl vss vss replica_cell
xstack11 vss rbl vss vss replica_cell
xstack12 rwl_rep rbl vdd vss replica_cell
xstack13 rwl_rep rbl vdd vss replica_cell
xstack14 rwl_rep rbl vdd vss replica_cell
xstack15 rwl_rep rbl vdd vss replica_cell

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

* PRECHARGE AND SENSE
* The latch of this sense cell is unused (sae tied low). The cell is there for its skewed inverter,
* so the replica trips at the same point as the data columns.
xprecharge rpre_b sense_out rbl vdd rbl_precharge
xsense rbl vss sense_out latch_unused vdd vss rbl_sense
.ends replica_column
