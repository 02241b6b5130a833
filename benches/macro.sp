lark-linebuf macro bench: checkerboard and inverse at 100 MHz, reads beside writes
.include ../build/netlist/bitcell.spice
.include ../build/netlist/replica_cell.spice
.include ../build/netlist/rbl_precharge.spice
.include ../build/netlist/rbl_sense.spice
.include ../build/netlist/wbl_precharge.spice
.include ../build/netlist/write_driver.spice
.include ../spice/replica_timing.spice
.include ../spice/predecoder.spice
.include ../build/netlist/row_driver.spice
.include ../spice/row_decoder.spice
.include ../spice/write_timing.spice
.include ../spice/read_timing.spice
.include ../spice/port_timing.spice
.include ../spice/linebuf.spice
.include macro_stimulus.sp

* SUPPLIES
vmacro vdd_macro 0 {vdd}
vbench vdd_bench 0 {vdd}

* MACRO
xdut
+ clk wen waddr0 waddr1 waddr2 waddr3 wdata0 wdata1
+ wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 wdata8 wdata9
+ wdata10 wdata11 wdata12 wdata13 wdata14 wdata15 ren raddr0
+ raddr1 raddr2 raddr3 rdata0 rdata1 rdata2 rdata3 rdata4
+ rdata5 rdata6 rdata7 rdata8 rdata9 rdata10 rdata11 rdata12
+ rdata13 rdata14 rdata15 trim0 trim1 trim2 vdd_macro 0
+ linebuf

* RDATA LOADS
xload0 rdata0 0 0 vdd_bench vdd_bench load0 sky130_fd_sc_hd__inv_1
xload1 rdata1 0 0 vdd_bench vdd_bench load1 sky130_fd_sc_hd__inv_1
xload2 rdata2 0 0 vdd_bench vdd_bench load2 sky130_fd_sc_hd__inv_1
xload3 rdata3 0 0 vdd_bench vdd_bench load3 sky130_fd_sc_hd__inv_1
xload4 rdata4 0 0 vdd_bench vdd_bench load4 sky130_fd_sc_hd__inv_1
xload5 rdata5 0 0 vdd_bench vdd_bench load5 sky130_fd_sc_hd__inv_1
xload6 rdata6 0 0 vdd_bench vdd_bench load6 sky130_fd_sc_hd__inv_1
xload7 rdata7 0 0 vdd_bench vdd_bench load7 sky130_fd_sc_hd__inv_1
xload8 rdata8 0 0 vdd_bench vdd_bench load8 sky130_fd_sc_hd__inv_1
xload9 rdata9 0 0 vdd_bench vdd_bench load9 sky130_fd_sc_hd__inv_1
xload10 rdata10 0 0 vdd_bench vdd_bench load10 sky130_fd_sc_hd__inv_1
xload11 rdata11 0 0 vdd_bench vdd_bench load11 sky130_fd_sc_hd__inv_1
xload12 rdata12 0 0 vdd_bench vdd_bench load12 sky130_fd_sc_hd__inv_1
xload13 rdata13 0 0 vdd_bench vdd_bench load13 sky130_fd_sc_hd__inv_1
xload14 rdata14 0 0 vdd_bench vdd_bench load14 sky130_fd_sc_hd__inv_1
xload15 rdata15 0 0 vdd_bench vdd_bench load15 sky130_fd_sc_hd__inv_1

* SENSE TRIP POINT
* A spare sense stage on the bench supply, outside the power row. gtrip integrates the output's
* error on ctrip, so the operating point holds the input where the output is at half the supply,
* the trim bench's DC trip point, and the run keeps it there. A DC sweep after the transient
* would cost about a second a point on the whole macro, and a high-gain VCVS in place of the
* integrator ran away in the transient.
vtrip_half trip_half 0 {vdd/2}
gtrip 0 trip_in trip_out trip_half 1m
ctrip trip_in 0 10p
xtrip trip_in 0 trip_out trip_q vdd_bench 0 rbl_sense

.save i(vmacro)
.save
+ v(clk) v(rdata0) v(rdata1) v(rdata2) v(rdata3) v(rdata4) v(rdata5) v(rdata6)
+ v(rdata7) v(rdata8) v(rdata9) v(rdata10) v(rdata11) v(rdata12) v(rdata13) v(rdata14)
+ v(rdata15) v(xdut.wwl0) v(xdut.wwl1) v(xdut.wwl2) v(xdut.wwl3) v(xdut.wwl4) v(xdut.wwl5) v(xdut.wwl6)
+ v(xdut.wwl7) v(xdut.wwl8) v(xdut.wwl9) v(xdut.wwl10) v(xdut.wwl11) v(xdut.wwl12) v(xdut.wwl13) v(xdut.wwl14)
+ v(xdut.wwl15) v(xdut.rwl0) v(xdut.rwl1) v(xdut.rwl2) v(xdut.rwl3) v(xdut.rwl4) v(xdut.rwl5) v(xdut.rwl6)
+ v(xdut.rwl7) v(xdut.rwl8) v(xdut.rwl9) v(xdut.rwl10) v(xdut.rwl11) v(xdut.rwl12) v(xdut.rwl13) v(xdut.rwl14)
+ v(xdut.rwl15) v(xdut.wpre_b) v(xdut.wdrv) v(xdut.rpre_b) v(xdut.sae) v(xdut.wen_en) v(xdut.ren_en) v(xdut.xcolumn0.wbl)
+ v(xdut.xcolumn1.wbl) v(xdut.xcolumn2.wbl) v(xdut.xcolumn3.wbl) v(xdut.xcolumn4.wbl) v(xdut.xcolumn5.wbl) v(xdut.xcolumn6.wbl) v(xdut.xcolumn7.wbl) v(xdut.xcolumn8.wbl)
+ v(xdut.xcolumn9.wbl) v(xdut.xcolumn10.wbl) v(xdut.xcolumn11.wbl) v(xdut.xcolumn12.wbl) v(xdut.xcolumn13.wbl) v(xdut.xcolumn14.wbl) v(xdut.xcolumn15.wbl) v(xdut.xcolumn0.wblb)
+ v(xdut.xcolumn1.wblb) v(xdut.xcolumn2.wblb) v(xdut.xcolumn3.wblb) v(xdut.xcolumn4.wblb) v(xdut.xcolumn5.wblb) v(xdut.xcolumn6.wblb) v(xdut.xcolumn7.wblb) v(xdut.xcolumn8.wblb)
+ v(xdut.xcolumn9.wblb) v(xdut.xcolumn10.wblb) v(xdut.xcolumn11.wblb) v(xdut.xcolumn12.wblb) v(xdut.xcolumn13.wblb) v(xdut.xcolumn14.wblb) v(xdut.xcolumn15.wblb)
.save
+ v(xdut.xcolumn0.rbl) v(xdut.xcolumn1.rbl) v(xdut.xcolumn2.rbl) v(xdut.xcolumn3.rbl) v(xdut.xcolumn4.rbl) v(xdut.xcolumn5.rbl) v(xdut.xcolumn6.rbl) v(xdut.xcolumn7.rbl)
+ v(xdut.xcolumn8.rbl) v(xdut.xcolumn9.rbl) v(xdut.xcolumn10.rbl) v(xdut.xcolumn11.rbl) v(xdut.xcolumn12.rbl) v(xdut.xcolumn13.rbl) v(xdut.xcolumn14.rbl) v(xdut.xcolumn15.rbl)
+ v(xdut.xread_decoder.xpredecode.a0_b) v(xdut.xread_decoder.xpredecode.a1_b) v(xdut.xread_decoder.xpredecode.a2_b) v(xdut.xread_decoder.xpredecode.a3_b)
+ v(trip_in) v(trip_out)

* TIME STEP
* A truncation-error tolerance of 1 (ngspice's default is 7) shortens the steps at every edge and keeps the
* 100 ps cap in quiet stretches. With the default tolerance sae landed 100 to 240 ps late, so the errors row
* could pass while the latch read wrong. At fs_hot sae's lead and read access lie within 1 ps of a 25 ps run
* and within 7 ps of a 10 ps run at the default tolerance, for 1.7 times the default's time. A tolerance of 2
* read access 12 ps late. make step-check holds the timing figures against a quarter step. Device bypass cut
* a run at fs_hot to 29 minutes from about 35 and moved every printed time by 1 ps or less.
.option trtol=1 bypass=1

.control
set wr_singlescale
set wr_vecnames
tran 100p 532n
wrdata macro.dat i(vmacro)
+ v(clk) v(rdata0) v(rdata1) v(rdata2) v(rdata3) v(rdata4) v(rdata5) v(rdata6)
+ v(rdata7) v(rdata8) v(rdata9) v(rdata10) v(rdata11) v(rdata12) v(rdata13) v(rdata14)
+ v(rdata15) v(xdut.wwl0) v(xdut.wwl1) v(xdut.wwl2) v(xdut.wwl3) v(xdut.wwl4) v(xdut.wwl5) v(xdut.wwl6)
+ v(xdut.wwl7) v(xdut.wwl8) v(xdut.wwl9) v(xdut.wwl10) v(xdut.wwl11) v(xdut.wwl12) v(xdut.wwl13) v(xdut.wwl14)
+ v(xdut.wwl15) v(xdut.rwl0) v(xdut.rwl1) v(xdut.rwl2) v(xdut.rwl3) v(xdut.rwl4) v(xdut.rwl5) v(xdut.rwl6)
+ v(xdut.rwl7) v(xdut.rwl8) v(xdut.rwl9) v(xdut.rwl10) v(xdut.rwl11) v(xdut.rwl12) v(xdut.rwl13) v(xdut.rwl14)
+ v(xdut.rwl15) v(xdut.wpre_b) v(xdut.wdrv) v(xdut.rpre_b) v(xdut.sae) v(xdut.wen_en) v(xdut.ren_en) v(xdut.xcolumn0.wbl)
+ v(xdut.xcolumn1.wbl) v(xdut.xcolumn2.wbl) v(xdut.xcolumn3.wbl) v(xdut.xcolumn4.wbl) v(xdut.xcolumn5.wbl) v(xdut.xcolumn6.wbl) v(xdut.xcolumn7.wbl) v(xdut.xcolumn8.wbl)
+ v(xdut.xcolumn9.wbl) v(xdut.xcolumn10.wbl) v(xdut.xcolumn11.wbl) v(xdut.xcolumn12.wbl) v(xdut.xcolumn13.wbl) v(xdut.xcolumn14.wbl) v(xdut.xcolumn15.wbl) v(xdut.xcolumn0.wblb)
+ v(xdut.xcolumn1.wblb) v(xdut.xcolumn2.wblb) v(xdut.xcolumn3.wblb) v(xdut.xcolumn4.wblb) v(xdut.xcolumn5.wblb) v(xdut.xcolumn6.wblb) v(xdut.xcolumn7.wblb) v(xdut.xcolumn8.wblb)
+ v(xdut.xcolumn9.wblb) v(xdut.xcolumn10.wblb) v(xdut.xcolumn11.wblb) v(xdut.xcolumn12.wblb) v(xdut.xcolumn13.wblb) v(xdut.xcolumn14.wblb) v(xdut.xcolumn15.wblb)
+ v(xdut.xcolumn0.rbl) v(xdut.xcolumn1.rbl) v(xdut.xcolumn2.rbl) v(xdut.xcolumn3.rbl) v(xdut.xcolumn4.rbl) v(xdut.xcolumn5.rbl) v(xdut.xcolumn6.rbl) v(xdut.xcolumn7.rbl)
+ v(xdut.xcolumn8.rbl) v(xdut.xcolumn9.rbl) v(xdut.xcolumn10.rbl) v(xdut.xcolumn11.rbl) v(xdut.xcolumn12.rbl) v(xdut.xcolumn13.rbl) v(xdut.xcolumn14.rbl) v(xdut.xcolumn15.rbl)
+ v(xdut.xread_decoder.xpredecode.a0_b) v(xdut.xread_decoder.xpredecode.a1_b) v(xdut.xread_decoder.xpredecode.a2_b) v(xdut.xread_decoder.xpredecode.a3_b)
+ v(trip_in) v(trip_out)
.endc
.end
