array standby current, 16 by 16 cells with their bitline periphery
.include ../build/netlist/bitcell.spice
.include ../build/netlist/wbl_precharge.spice
.include ../build/netlist/rbl_precharge.spice
.include ../build/netlist/write_driver.spice
.include ../build/netlist/rbl_sense.spice

* CELL PAIR
* Checkerboard: the cell in row r and column c stores q = 1 when r + c is even.
.subckt cell_pair wwl_even rwl_even wwl_odd rwl_odd wbl wblb rbl vcell vss first=1
xeven wwl_even rwl_even wbl wblb rbl vcell vss bitcell
xodd wwl_odd rwl_odd wbl wblb rbl vcell vss bitcell
.ic v(xeven.q)={first*vdd} v(xeven.qb)={(1-first)*vdd} v(xodd.q)={(1-first)*vdd} v(xodd.qb)={first*vdd}
.ends

* COLUMN
* Cells on vcell, precharge cells on vpre, sense on vperiphery and the write drivers' ground on
* vdriver, so that the current that the bitlines carry into the cells can be counted apart.
.subckt standby_column wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rpre_b wpre_b wdrv d db sae vcell vpre vperiphery vdriver vss first=1
xpair0 wwl0 rwl0 wwl1 rwl1 wbl1 wblb1 rbl1 vcell vss cell_pair first={first}
xpair1 wwl2 rwl2 wwl3 rwl3 wbl1 wblb1 rbl1 vcell vss cell_pair first={first}
xpair2 wwl4 rwl4 wwl5 rwl5 wbl2 wblb2 rbl2 vcell vss cell_pair first={first}
xpair3 wwl6 rwl6 wwl7 rwl7 wbl2 wblb2 rbl2 vcell vss cell_pair first={first}
xpair4 wwl8 rwl8 wwl9 rwl9 wbl3 wblb3 rbl3 vcell vss cell_pair first={first}
xpair5 wwl10 rwl10 wwl11 rwl11 wbl3 wblb3 rbl3 vcell vss cell_pair first={first}
xpair6 wwl12 rwl12 wwl13 rwl13 wbl4 wblb4 rbl4 vcell vss cell_pair first={first}
xpair7 wwl14 rwl14 wwl15 rwl15 wbl4 wblb4 rbl4 vcell vss cell_pair first={first}

* bitline wires, four segments of four cells and 6 um to the periphery; capacitors are wire estimates at 0.15 fF/um
rwbl0 wbl wbl1 sky130_fd_pr__res_generic_m1 w=0.14 l=6
rwbl1 wbl1 wbl2 sky130_fd_pr__res_generic_m1 w=0.14 l=12
rwbl2 wbl2 wbl3 sky130_fd_pr__res_generic_m1 w=0.14 l=12
rwbl3 wbl3 wbl4 sky130_fd_pr__res_generic_m1 w=0.14 l=12
cwbl wbl vss 0.9f
cwbl1 wbl1 vss 1.8f
cwbl2 wbl2 vss 1.8f
cwbl3 wbl3 vss 1.8f
cwbl4 wbl4 vss 0.9f
rwblb0 wblb wblb1 sky130_fd_pr__res_generic_m1 w=0.14 l=6
rwblb1 wblb1 wblb2 sky130_fd_pr__res_generic_m1 w=0.14 l=12
rwblb2 wblb2 wblb3 sky130_fd_pr__res_generic_m1 w=0.14 l=12
rwblb3 wblb3 wblb4 sky130_fd_pr__res_generic_m1 w=0.14 l=12
cwblb wblb vss 0.9f
cwblb1 wblb1 vss 1.8f
cwblb2 wblb2 vss 1.8f
cwblb3 wblb3 vss 1.8f
cwblb4 wblb4 vss 0.9f
rrbl0 rbl rbl1 sky130_fd_pr__res_generic_m1 w=0.14 l=6
rrbl1 rbl1 rbl2 sky130_fd_pr__res_generic_m1 w=0.14 l=12
rrbl2 rbl2 rbl3 sky130_fd_pr__res_generic_m1 w=0.14 l=12
rrbl3 rbl3 rbl4 sky130_fd_pr__res_generic_m1 w=0.14 l=12
crbl rbl vss 0.9f
crbl1 rbl1 vss 1.8f
crbl2 rbl2 vss 1.8f
crbl3 rbl3 vss 1.8f
crbl4 rbl4 vss 0.9f

xwrite_precharge wpre_b wbl wblb vpre wbl_precharge
xread_precharge rpre_b sense_out rbl vpre rbl_precharge
xwrite_driver wdrv d db wbl wblb vdriver write_driver
xsense rbl sae sense_out q vperiphery vss rbl_sense
xload q vss vss vperiphery vperiphery load sky130_fd_sc_hd__inv_1
.ends

* ARRAY
xcolumn0 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rpre_b wpre_b wdrv d db sae vcell vpre vperiphery vdriver 0 standby_column first=1
xcolumn1 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rpre_b wpre_b wdrv d db sae vcell vpre vperiphery vdriver 0 standby_column first=0
xcolumn2 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rpre_b wpre_b wdrv d db sae vcell vpre vperiphery vdriver 0 standby_column first=1
xcolumn3 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rpre_b wpre_b wdrv d db sae vcell vpre vperiphery vdriver 0 standby_column first=0
xcolumn4 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rpre_b wpre_b wdrv d db sae vcell vpre vperiphery vdriver 0 standby_column first=1
xcolumn5 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rpre_b wpre_b wdrv d db sae vcell vpre vperiphery vdriver 0 standby_column first=0
xcolumn6 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rpre_b wpre_b wdrv d db sae vcell vpre vperiphery vdriver 0 standby_column first=1
xcolumn7 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rpre_b wpre_b wdrv d db sae vcell vpre vperiphery vdriver 0 standby_column first=0
xcolumn8 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rpre_b wpre_b wdrv d db sae vcell vpre vperiphery vdriver 0 standby_column first=1
xcolumn9 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rpre_b wpre_b wdrv d db sae vcell vpre vperiphery vdriver 0 standby_column first=0
xcolumn10 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rpre_b wpre_b wdrv d db sae vcell vpre vperiphery vdriver 0 standby_column first=1
xcolumn11 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rpre_b wpre_b wdrv d db sae vcell vpre vperiphery vdriver 0 standby_column first=0
xcolumn12 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rpre_b wpre_b wdrv d db sae vcell vpre vperiphery vdriver 0 standby_column first=1
xcolumn13 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rpre_b wpre_b wdrv d db sae vcell vpre vperiphery vdriver 0 standby_column first=0
xcolumn14 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rpre_b wpre_b wdrv d db sae vcell vpre vperiphery vdriver 0 standby_column first=1
xcolumn15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rpre_b wpre_b wdrv d db sae vcell vpre vperiphery vdriver 0 standby_column first=0

* WORDLINE DRIVERS
* Inverters with their inputs high hold every wordline low, each through 80 um of m1 across the row.
.subckt wordline_driver in wordline vperiphery vss
xdriver in vss vss vperiphery vperiphery near sky130_fd_sc_hd__inv_2
rwire near wordline sky130_fd_pr__res_generic_m1 w=0.14 l=80
cwire wordline vss 12f $ wire estimate, 80 um at 0.15 fF/um
.ends
xwwl0 idle_high wwl0 vperiphery 0 wordline_driver
xwwl1 idle_high wwl1 vperiphery 0 wordline_driver
xwwl2 idle_high wwl2 vperiphery 0 wordline_driver
xwwl3 idle_high wwl3 vperiphery 0 wordline_driver
xwwl4 idle_high wwl4 vperiphery 0 wordline_driver
xwwl5 idle_high wwl5 vperiphery 0 wordline_driver
xwwl6 idle_high wwl6 vperiphery 0 wordline_driver
xwwl7 idle_high wwl7 vperiphery 0 wordline_driver
xwwl8 idle_high wwl8 vperiphery 0 wordline_driver
xwwl9 idle_high wwl9 vperiphery 0 wordline_driver
xwwl10 idle_high wwl10 vperiphery 0 wordline_driver
xwwl11 idle_high wwl11 vperiphery 0 wordline_driver
xwwl12 idle_high wwl12 vperiphery 0 wordline_driver
xwwl13 idle_high wwl13 vperiphery 0 wordline_driver
xwwl14 idle_high wwl14 vperiphery 0 wordline_driver
xwwl15 idle_high wwl15 vperiphery 0 wordline_driver
xrwl0 idle_high rwl0 vperiphery 0 wordline_driver
xrwl1 idle_high rwl1 vperiphery 0 wordline_driver
xrwl2 idle_high rwl2 vperiphery 0 wordline_driver
xrwl3 idle_high rwl3 vperiphery 0 wordline_driver
xrwl4 idle_high rwl4 vperiphery 0 wordline_driver
xrwl5 idle_high rwl5 vperiphery 0 wordline_driver
xrwl6 idle_high rwl6 vperiphery 0 wordline_driver
xrwl7 idle_high rwl7 vperiphery 0 wordline_driver
xrwl8 idle_high rwl8 vperiphery 0 wordline_driver
xrwl9 idle_high rwl9 vperiphery 0 wordline_driver
xrwl10 idle_high rwl10 vperiphery 0 wordline_driver
xrwl11 idle_high rwl11 vperiphery 0 wordline_driver
xrwl12 idle_high rwl12 vperiphery 0 wordline_driver
xrwl13 idle_high rwl13 vperiphery 0 wordline_driver
xrwl14 idle_high rwl14 vperiphery 0 wordline_driver
xrwl15 idle_high rwl15 vperiphery 0 wordline_driver

* CONTROL
* Idle port: both precharges on, write drivers off, sense latch closed, last write data 0.
xrpre_b idle_low 0 0 vperiphery vperiphery rpre_b sky130_fd_sc_hd__buf_2
xwpre_b idle_low 0 0 vperiphery vperiphery wpre_b sky130_fd_sc_hd__buf_2
xwdrv idle_low 0 0 vperiphery vperiphery wdrv sky130_fd_sc_hd__buf_2
xsae idle_low 0 0 vperiphery vperiphery sae sky130_fd_sc_hd__buf_2
xd idle_low 0 0 vperiphery vperiphery d sky130_fd_sc_hd__buf_2
xdb idle_high 0 0 vperiphery vperiphery db sky130_fd_sc_hd__buf_2
vidle_high idle_high 0 {vdd}
vidle_low idle_low 0 0

* SUPPLIES
vcell vcell 0 {vdd}
vpre vpre 0 {vdd}
vperiphery vperiphery 0 {vdd}
vdriver vdriver 0 0

.control
tran 10p 20n
linearize i(vcell) i(vpre) i(vperiphery) i(vdriver)

* FIGURES
* array_standby_ua counts the cells' supply and everything that the precharge cells feed into
* the bitlines. That includes the leakage of the 16 off write drivers, which is also printed
* alone as write_driver_standby_ua, so the array figure is an upper bound. ngspice's gmin across
* every junction adds about 3 nA more at ff_hot. Each figure is the mean over the last nanosecond.
* At the cold corners the sense latches take over 3 ns to settle from the operating point, so
* the run lasts 20 ns.
let settled = time ge 19n
let array_standby_ua = -1e6 * mean((i(vcell) + i(vpre)) * settled) / mean(settled)
let periphery_standby_ua = -1e6 * mean(i(vperiphery) * settled) / mean(settled)
let write_driver_standby_ua = 1e6 * mean(i(vdriver) * settled) / mean(settled)
print array_standby_ua periphery_standby_ua write_driver_standby_ua
.endc
.end
