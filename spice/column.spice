.subckt column wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rpre_b sae wpre_b wdrv d db q vdd vss

* CELLS, ROW 0 NEAREST THE PERIPHERY
xcell0 wwl0 rwl0 wbl wblb rbl vdd vss bitcell
xcell1 wwl1 rwl1 wbl wblb rbl vdd vss bitcell
xcell2 wwl2 rwl2 wbl wblb rbl vdd vss bitcell
xcell3 wwl3 rwl3 wbl wblb rbl vdd vss bitcell
xcell4 wwl4 rwl4 wbl wblb rbl vdd vss bitcell
xcell5 wwl5 rwl5 wbl wblb rbl vdd vss bitcell
xcell6 wwl6 rwl6 wbl wblb rbl vdd vss bitcell
xcell7 wwl7 rwl7 wbl wblb rbl vdd vss bitcell
xcell8 wwl8 rwl8 wbl wblb rbl vdd vss bitcell
xcell9 wwl9 rwl9 wbl wblb rbl vdd vss bitcell
xcell10 wwl10 rwl10 wbl wblb rbl vdd vss bitcell
xcell11 wwl11 rwl11 wbl wblb rbl vdd vss bitcell
xcell12 wwl12 rwl12 wbl wblb rbl vdd vss bitcell
xcell13 wwl13 rwl13 wbl wblb rbl vdd vss bitcell
xcell14 wwl14 rwl14 wbl wblb rbl vdd vss bitcell
xcell15 wwl15 rwl15 wbl wblb rbl vdd vss bitcell

* WRITE PERIPHERY
xwrite_precharge wpre_b wbl wblb vdd wbl_precharge
xwrite_driver wdrv d db wbl wblb vss write_driver

* READ PERIPHERY
xread_precharge rpre_b sense_out rbl vdd rbl_precharge
xsense rbl sae sense_out q vdd vss rbl_sense
.ends
