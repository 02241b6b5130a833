.subckt column wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rpre_b sae wpre_b wdrv d db q vdd vss

* CELLS, ROW 0 NEAREST THE PERIPHERY
xcell0 wwl0 rwl0 wbl1 wblb1 rbl1 vdd vss bitcell
xcell1 wwl1 rwl1 wbl1 wblb1 rbl1 vdd vss bitcell
xcell2 wwl2 rwl2 wbl1 wblb1 rbl1 vdd vss bitcell
xcell3 wwl3 rwl3 wbl1 wblb1 rbl1 vdd vss bitcell
xcell4 wwl4 rwl4 wbl2 wblb2 rbl2 vdd vss bitcell
xcell5 wwl5 rwl5 wbl2 wblb2 rbl2 vdd vss bitcell
xcell6 wwl6 rwl6 wbl2 wblb2 rbl2 vdd vss bitcell
xcell7 wwl7 rwl7 wbl2 wblb2 rbl2 vdd vss bitcell
xcell8 wwl8 rwl8 wbl3 wblb3 rbl3 vdd vss bitcell
xcell9 wwl9 rwl9 wbl3 wblb3 rbl3 vdd vss bitcell
xcell10 wwl10 rwl10 wbl3 wblb3 rbl3 vdd vss bitcell
xcell11 wwl11 rwl11 wbl3 wblb3 rbl3 vdd vss bitcell
xcell12 wwl12 rwl12 wbl4 wblb4 rbl4 vdd vss bitcell
xcell13 wwl13 rwl13 wbl4 wblb4 rbl4 vdd vss bitcell
xcell14 wwl14 rwl14 wbl4 wblb4 rbl4 vdd vss bitcell
xcell15 wwl15 rwl15 wbl4 wblb4 rbl4 vdd vss bitcell

* BITLINE WIRES
* Four segments of four cells (12 um of m1 each), plus 6 um from the array edge to the periphery.
* Capacitors are wire estimates at 0.15 fF/um.
rwbl0 wbl wbl1 sky130_fd_pr__res_generic_m1 w=0.14 l=6
rwbl1 wbl1 wbl2 sky130_fd_pr__res_generic_m1 w=0.14 l=12
rwbl2 wbl2 wbl3 sky130_fd_pr__res_generic_m1 w=0.14 l=12
rwbl3 wbl3 wbl4 sky130_fd_pr__res_generic_m1 w=0.14 l=12
cwbl0 wbl vss 0.9f
cwbl1 wbl1 vss 1.8f
cwbl2 wbl2 vss 1.8f
cwbl3 wbl3 vss 1.8f
cwbl4 wbl4 vss 0.9f

rwblb0 wblb wblb1 sky130_fd_pr__res_generic_m1 w=0.14 l=6
rwblb1 wblb1 wblb2 sky130_fd_pr__res_generic_m1 w=0.14 l=12
rwblb2 wblb2 wblb3 sky130_fd_pr__res_generic_m1 w=0.14 l=12
rwblb3 wblb3 wblb4 sky130_fd_pr__res_generic_m1 w=0.14 l=12
cwblb0 wblb vss 0.9f
cwblb1 wblb1 vss 1.8f
cwblb2 wblb2 vss 1.8f
cwblb3 wblb3 vss 1.8f
cwblb4 wblb4 vss 0.9f

rrbl0 rbl rbl1 sky130_fd_pr__res_generic_m1 w=0.14 l=6
rrbl1 rbl1 rbl2 sky130_fd_pr__res_generic_m1 w=0.14 l=12
rrbl2 rbl2 rbl3 sky130_fd_pr__res_generic_m1 w=0.14 l=12
rrbl3 rbl3 rbl4 sky130_fd_pr__res_generic_m1 w=0.14 l=12
crbl0 rbl vss 0.9f
crbl1 rbl1 vss 1.8f
crbl2 rbl2 vss 1.8f
crbl3 rbl3 vss 1.8f
crbl4 rbl4 vss 0.9f

* WRITE PERIPHERY
xwrite_precharge wpre_b wbl wblb vdd wbl_precharge
xwrite_driver wdrv d db wbl wblb vss write_driver

* READ PERIPHERY
xread_precharge rpre_b sense_out rbl vdd rbl_precharge
xsense rbl sae sense_out q vdd vss rbl_sense
.ends
