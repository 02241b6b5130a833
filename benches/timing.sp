lark-linebuf port timing and row decoders
.include ../spice/predecoder.spice
.include ../build/netlist/row_driver.spice
.include ../spice/row_decoder.spice
.include ../spice/write_timing.spice
.include ../spice/read_timing.spice
.include ../spice/port_timing.spice

* LOADS
* Gate loads are kit devices with drain, source and body on their rail, so each one
* shows its largest gate capacitance. Wires are 0.15 fF/um with res_generic_m1 at 0.14 um.
.subckt nmos_line near far vss segment=20 cwire=3f wgate=1
r1 near n1 sky130_fd_pr__res_generic_m1 w=0.14 l={segment}
r2 n1 n2 sky130_fd_pr__res_generic_m1 w=0.14 l={segment}
r3 n2 n3 sky130_fd_pr__res_generic_m1 w=0.14 l={segment}
r4 n3 far sky130_fd_pr__res_generic_m1 w=0.14 l={segment}
c1 n1 vss {cwire}
c2 n2 vss {cwire}
c3 n3 vss {cwire}
c4 far vss {cwire}
xgate1 vss n1 vss vss sky130_fd_pr__nfet_01v8 w={wgate} l=0.15 ad={0.29*wgate} as={0.29*wgate} pd={2*wgate+0.58} ps={2*wgate+0.58}
xgate2 vss n2 vss vss sky130_fd_pr__nfet_01v8 w={wgate} l=0.15 ad={0.29*wgate} as={0.29*wgate} pd={2*wgate+0.58} ps={2*wgate+0.58}
xgate3 vss n3 vss vss sky130_fd_pr__nfet_01v8 w={wgate} l=0.15 ad={0.29*wgate} as={0.29*wgate} pd={2*wgate+0.58} ps={2*wgate+0.58}
xgate4 vss far vss vss sky130_fd_pr__nfet_01v8 w={wgate} l=0.15 ad={0.29*wgate} as={0.29*wgate} pd={2*wgate+0.58} ps={2*wgate+0.58}
.ends nmos_line

.subckt pmos_line near far vdd segment=20 cwire=3f wgate=1
r1 near n1 sky130_fd_pr__res_generic_m1 w=0.14 l={segment}
r2 n1 n2 sky130_fd_pr__res_generic_m1 w=0.14 l={segment}
r3 n2 n3 sky130_fd_pr__res_generic_m1 w=0.14 l={segment}
r4 n3 far sky130_fd_pr__res_generic_m1 w=0.14 l={segment}
c1 n1 vdd {cwire}
c2 n2 vdd {cwire}
c3 n3 vdd {cwire}
c4 far vdd {cwire}
xgate1 vdd n1 vdd vdd sky130_fd_pr__pfet_01v8 w={wgate} l=0.15 ad={0.29*wgate} as={0.29*wgate} pd={2*wgate+0.58} ps={2*wgate+0.58}
xgate2 vdd n2 vdd vdd sky130_fd_pr__pfet_01v8 w={wgate} l=0.15 ad={0.29*wgate} as={0.29*wgate} pd={2*wgate+0.58} ps={2*wgate+0.58}
xgate3 vdd n3 vdd vdd sky130_fd_pr__pfet_01v8 w={wgate} l=0.15 ad={0.29*wgate} as={0.29*wgate} pd={2*wgate+0.58} ps={2*wgate+0.58}
xgate4 vdd far vdd vdd sky130_fd_pr__pfet_01v8 w={wgate} l=0.15 ad={0.29*wgate} as={0.29*wgate} pd={2*wgate+0.58} ps={2*wgate+0.58}
.ends pmos_line

* one write driver data gate at the end of an 80 um run
.subckt data_line near vss
r1 near far sky130_fd_pr__res_generic_m1 w=0.14 l=80
c1 far vss 12f
xgate vss far vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends data_line

* 80 um along the row to the replica column, then its 16 long access gates
.subckt replica_line near far vss
r1 near n1 sky130_fd_pr__res_generic_m1 w=0.14 l=20
r2 n1 n2 sky130_fd_pr__res_generic_m1 w=0.14 l=20
r3 n2 n3 sky130_fd_pr__res_generic_m1 w=0.14 l=20
r4 n3 far sky130_fd_pr__res_generic_m1 w=0.14 l=20
c1 n1 vss 3f
c2 n2 vss 3f
c3 n3 vss 3f
c4 far vss 3f
xgate1 vss far vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.6 ad=0.49 as=0.49 pd=4.54 ps=4.54
xgate2 vss far vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.6 ad=0.49 as=0.49 pd=4.54 ps=4.54
xgate3 vss far vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.6 ad=0.49 as=0.49 pd=4.54 ps=4.54
xgate4 vss far vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.6 ad=0.49 as=0.49 pd=4.54 ps=4.54
.ends replica_line

* SUPPLY
vvdd vdd 0 {vdd}

* CLOCK
* 100 MHz, rising edges at 5 ns and every 10 ns after
vclock_source clock_source 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
xclock_pin clock_source 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4

* PORT INPUTS
* Inputs change 5 ns ahead of each rising edge. The first edge is a warm-up cycle that
* sets known register contents and is not measured.
*   cycle       warm  0   1   2   3   4   5   6
*   wen          0    1   1   1   1   1   0   1
*   waddr       15    0  15   1  14   5  10   0
*   ren          0    1   1   1   1   0   1   1
*   raddr        0   15   0  14   1  10   5  15
*   wdata     AAAA 5555 AAAA 5555 AAAA 5555 AAAA 5555
vwen_source wen_source 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n {vdd} 30n {vdd} 30.1n {vdd} 40n {vdd} 40.1n {vdd} 50n {vdd} 50.1n {vdd} 60n {vdd} 60.1n 0 70n 0 70.1n {vdd})
vwaddr0_source waddr0_source 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n {vdd} 40n {vdd} 40.1n 0 50n 0 50.1n {vdd} 60n {vdd} 60.1n 0 70n 0 70.1n 0)
vwaddr1_source waddr1_source 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0 40n 0 40.1n {vdd} 50n {vdd} 50.1n 0 60n 0 60.1n {vdd} 70n {vdd} 70.1n 0)
vwaddr2_source waddr2_source 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0 40n 0 40.1n {vdd} 50n {vdd} 50.1n {vdd} 60n {vdd} 60.1n 0 70n 0 70.1n 0)
vwaddr3_source waddr3_source 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0 40n 0 40.1n {vdd} 50n {vdd} 50.1n 0 60n 0 60.1n {vdd} 70n {vdd} 70.1n 0)
vren_source ren_source 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n {vdd} 30n {vdd} 30.1n {vdd} 40n {vdd} 40.1n {vdd} 50n {vdd} 50.1n 0 60n 0 60.1n {vdd} 70n {vdd} 70.1n {vdd})
vraddr0_source raddr0_source 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n 0 40n 0 40.1n {vdd} 50n {vdd} 50.1n 0 60n 0 60.1n {vdd} 70n {vdd} 70.1n {vdd})
vraddr1_source raddr1_source 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0 50n 0 50.1n {vdd} 60n {vdd} 60.1n 0 70n 0 70.1n {vdd})
vraddr2_source raddr2_source 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0 50n 0 50.1n 0 60n 0 60.1n {vdd} 70n {vdd} 70.1n {vdd})
vraddr3_source raddr3_source 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0 50n 0 50.1n {vdd} 60n {vdd} 60.1n 0 70n 0 70.1n {vdd})
vdata_even_source data_even_source 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0 50n 0 50.1n {vdd} 60n {vdd} 60.1n 0 70n 0 70.1n {vdd})
vdata_odd_source data_odd_source 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0 40n 0 40.1n {vdd} 50n {vdd} 50.1n 0 60n 0 60.1n {vdd} 70n {vdd} 70.1n 0)

xwen_pin wen_source 0 0 vdd vdd wen sky130_fd_sc_hd__buf_2
xwaddr0_pin waddr0_source 0 0 vdd vdd waddr0 sky130_fd_sc_hd__buf_2
xwaddr1_pin waddr1_source 0 0 vdd vdd waddr1 sky130_fd_sc_hd__buf_2
xwaddr2_pin waddr2_source 0 0 vdd vdd waddr2 sky130_fd_sc_hd__buf_2
xwaddr3_pin waddr3_source 0 0 vdd vdd waddr3 sky130_fd_sc_hd__buf_2
xren_pin ren_source 0 0 vdd vdd ren sky130_fd_sc_hd__buf_2
xraddr0_pin raddr0_source 0 0 vdd vdd raddr0 sky130_fd_sc_hd__buf_2
xraddr1_pin raddr1_source 0 0 vdd vdd raddr1 sky130_fd_sc_hd__buf_2
xraddr2_pin raddr2_source 0 0 vdd vdd raddr2 sky130_fd_sc_hd__buf_2
xraddr3_pin raddr3_source 0 0 vdd vdd raddr3 sky130_fd_sc_hd__buf_2
xdata_even_pin data_even_source 0 0 vdd vdd data_even sky130_fd_sc_hd__buf_4 $ eight register inputs
xdata_odd_pin data_odd_source 0 0 vdd vdd data_odd sky130_fd_sc_hd__buf_4

* DEVICE UNDER TEST
* trim held at the default code 3
xdut clk wen waddr0 waddr1 waddr2 waddr3
+ data_even data_odd data_even data_odd data_even data_odd data_even data_odd
+ data_even data_odd data_even data_odd data_even data_odd data_even data_odd
+ ren raddr0 raddr1 raddr2 raddr3 vdd vdd 0 sae
+ wa0 wa1 wa2 wa3 wen_en wdrv wpre_b
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ db0 db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15
+ ra0 ra1 ra2 ra3 ren_en rpre_b rwl_rep trim_q0 trim_q1 trim_q2
+ vdd 0 port_timing

xwdec wa0 wa1 wa2 wa3 wen_en wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 vdd 0 row_decoder
xrdec ra0 ra1 ra2 ra3 ren_en rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 vdd 0 row_decoder

* decoder input wire estimates, 30 um and 20 um
cwire_wa0 wa0 0 5f
cwire_wa1 wa1 0 5f
cwire_wa2 wa2 0 5f
cwire_wa3 wa3 0 5f
cwire_ra0 ra0 0 5f
cwire_ra1 ra1 0 5f
cwire_ra2 ra2 0 5f
cwire_ra3 ra3 0 5f
cwire_wen_en wen_en 0 3f
cwire_ren_en ren_en 0 3f

* WORDLINES
* write: 16 cells of two 0.55 um access gates along 80 um
* read: 16 read access gates of 0.84 um along 80 um
xwwl_load0 wwl0 wwl_far0 0 nmos_line wgate=4.4
xwwl_load1 wwl1 wwl_far1 0 nmos_line wgate=4.4
xwwl_load2 wwl2 wwl_far2 0 nmos_line wgate=4.4
xwwl_load3 wwl3 wwl_far3 0 nmos_line wgate=4.4
xwwl_load4 wwl4 wwl_far4 0 nmos_line wgate=4.4
xwwl_load5 wwl5 wwl_far5 0 nmos_line wgate=4.4
xwwl_load6 wwl6 wwl_far6 0 nmos_line wgate=4.4
xwwl_load7 wwl7 wwl_far7 0 nmos_line wgate=4.4
xwwl_load8 wwl8 wwl_far8 0 nmos_line wgate=4.4
xwwl_load9 wwl9 wwl_far9 0 nmos_line wgate=4.4
xwwl_load10 wwl10 wwl_far10 0 nmos_line wgate=4.4
xwwl_load11 wwl11 wwl_far11 0 nmos_line wgate=4.4
xwwl_load12 wwl12 wwl_far12 0 nmos_line wgate=4.4
xwwl_load13 wwl13 wwl_far13 0 nmos_line wgate=4.4
xwwl_load14 wwl14 wwl_far14 0 nmos_line wgate=4.4
xwwl_load15 wwl15 wwl_far15 0 nmos_line wgate=4.4
xrwl_load0 rwl0 rwl_far0 0 nmos_line wgate=3.36
xrwl_load1 rwl1 rwl_far1 0 nmos_line wgate=3.36
xrwl_load2 rwl2 rwl_far2 0 nmos_line wgate=3.36
xrwl_load3 rwl3 rwl_far3 0 nmos_line wgate=3.36
xrwl_load4 rwl4 rwl_far4 0 nmos_line wgate=3.36
xrwl_load5 rwl5 rwl_far5 0 nmos_line wgate=3.36
xrwl_load6 rwl6 rwl_far6 0 nmos_line wgate=3.36
xrwl_load7 rwl7 rwl_far7 0 nmos_line wgate=3.36
xrwl_load8 rwl8 rwl_far8 0 nmos_line wgate=3.36
xrwl_load9 rwl9 rwl_far9 0 nmos_line wgate=3.36
xrwl_load10 rwl10 rwl_far10 0 nmos_line wgate=3.36
xrwl_load11 rwl11 rwl_far11 0 nmos_line wgate=3.36
xrwl_load12 rwl12 rwl_far12 0 nmos_line wgate=3.36
xrwl_load13 rwl13 rwl_far13 0 nmos_line wgate=3.36
xrwl_load14 rwl14 rwl_far14 0 nmos_line wgate=3.36
xrwl_load15 rwl15 rwl_far15 0 nmos_line wgate=3.36

xrwl_rep_load rwl_rep rwl_rep_far 0 replica_line

* COLUMN CONTROL LOADS
* wdrv: two 2 um enable gates a column, wpre_b: 2.64 um of precharge gates a column,
* rpre_b: 1 um a column and the replica's, all along 80 um
xwdrv_load wdrv wdrv_far 0 nmos_line wgate=16
xwpre_b_load wpre_b wpre_b_far vdd pmos_line wgate=10.56
xrpre_b_load rpre_b rpre_b_far vdd pmos_line wgate=4.25

xd_load0 d0 0 data_line
xd_load1 d1 0 data_line
xd_load2 d2 0 data_line
xd_load3 d3 0 data_line
xd_load4 d4 0 data_line
xd_load5 d5 0 data_line
xd_load6 d6 0 data_line
xd_load7 d7 0 data_line
xd_load8 d8 0 data_line
xd_load9 d9 0 data_line
xd_load10 d10 0 data_line
xd_load11 d11 0 data_line
xd_load12 d12 0 data_line
xd_load13 d13 0 data_line
xd_load14 d14 0 data_line
xd_load15 d15 0 data_line
xdb_load0 db0 0 data_line
xdb_load1 db1 0 data_line
xdb_load2 db2 0 data_line
xdb_load3 db3 0 data_line
xdb_load4 db4 0 data_line
xdb_load5 db5 0 data_line
xdb_load6 db6 0 data_line
xdb_load7 db7 0 data_line
xdb_load8 db8 0 data_line
xdb_load9 db9 0 data_line
xdb_load10 db10 0 data_line
xdb_load11 db11 0 data_line
xdb_load12 db12 0 data_line
xdb_load13 db13 0 data_line
xdb_load14 db14 0 data_line
xdb_load15 db15 0 data_line

* SENSE ENABLE
* This buffer chain stands in for the replica column: sae rises about 1.3 ns at tt
* after the far end of rwl_rep and falls the same time after it.
xsae_delay1 rwl_rep_far 0 0 vdd vdd sae_delay1 sky130_fd_sc_hd__clkdlybuf4s50_1
xsae_delay2 sae_delay1 0 0 vdd vdd sae_delay2 sky130_fd_sc_hd__clkdlybuf4s50_1
xsae_delay3 sae_delay2 0 0 vdd vdd sae_delay3 sky130_fd_sc_hd__clkdlybuf4s50_1
xsae_drive sae_delay3 0 0 vdd vdd sae sky130_fd_sc_hd__buf_8
* 16 sense latch clock inverters (0.42 um NMOS, 0.84 um PMOS) along 80 um
xsae_load_n sae sae_far_n 0 nmos_line cwire=1.5f wgate=1.68
xsae_load_p sae sae_far_p vdd pmos_line cwire=1.5f wgate=3.36

* Gaps between edges move by up to 0.12 ns at the default reltol of 1e-3, so this bench
* tightens it.
.option reltol=1e-4
.tran 50p 85n 0 200p

.control
save clk wen_en wdrv wpre_b ren_en rpre_b rwl_rep_far sae vdd
save wa0 wa1 wa2 wa3 xwdec.xpredecode.a0_b xwdec.xpredecode.a1_b xwdec.xpredecode.a2_b xwdec.xpredecode.a3_b
save ra0 ra1 ra2 ra3 xrdec.xpredecode.a0_b xrdec.xpredecode.a1_b xrdec.xpredecode.a2_b xrdec.xpredecode.a3_b
save d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
save db0 db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15
save wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
save rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
save wwl_far0 wwl_far1 wwl_far14 wwl_far15 wwl_far5 rwl_far0 rwl_far1 rwl_far14 rwl_far15 rwl_far5
save xwdec.xrow0.wl_b xwdec.xrow1.wl_b xwdec.xrow14.wl_b xwdec.xrow15.wl_b xwdec.xrow5.wl_b
save xrdec.xrow0.wl_b xrdec.xrow1.wl_b xrdec.xrow14.wl_b xrdec.xrow15.wl_b xrdec.xrow5.wl_b
run

let supply = v(vdd)[0]
let mid = 0.5*supply
let low = 0.1*supply
let high = 0.9*supply

* SELECTED ROWS
* -1 marks a cycle with the port's enable low
set write_row = ( 0 15 1 14 5 -1 0 )
set read_row = ( 15 0 14 1 -1 5 15 )

* PER-CYCLE RESULTS
* Unused entries keep -1 for worst-high figures and 1 for worst-low ones.
let clk_to_wen_en = vector(7)*0 - 1
let clk_to_wdrv = vector(7)*0 - 1
let wdrv_to_wen_en = vector(7)*0 + 1
let wdrv_to_wwl = vector(7)*0 + 1
let wen_en_fall_to_clk_fall = vector(7)*0 + 1
let wwl_low_to_wdrv_off = vector(7)*0 + 1
let wwl_low_to_wpre_b_on = vector(7)*0 + 1
let wwl_driver = vector(7)*0 - 1
let wwl_width = vector(7)*0 + 1
let clk_to_wwl_low = vector(7)*0 - 1
let address_to_wen_en = vector(7)*0 + 1
let data_to_wdrv = vector(7)*0 + 1
let clk_to_ren_en = vector(7)*0 - 1
let clk_to_rwl = vector(7)*0 - 1
let rwl_driver = vector(7)*0 - 1
let rwl_rep_skew = vector(7)*0 - 1
let rpre_b_off_to_rwl = vector(7)*0 + 1
let address_to_ren_en = vector(7)*0 + 1
let clk_to_sae = vector(7)*0 - 1
let sae_to_ren_en_fall = vector(7)*0 + 1
let sae_to_rwl_fall = vector(7)*0 + 1
let ren_en_fall_to_rpre_b_fall = vector(7)*0 + 1
let rwl_low_to_rpre_b_on = vector(7)*0 + 1
let rpre_b_on_to_next_clk = vector(7)*0 + 1
let wwl_unselected_peak = vector(7)*0
let rwl_unselected_peak = vector(7)*0
let idle_write_peak = vector(7)*0
let idle_read_peak = vector(7)*0

foreach n 1 2 3 4 5 6 7
  let k = $n - 1
  let edge = 5e-9 + 10e-9*$n
  let start = edge - 1e-9
  let settled = edge + 3e-9
  let finish = edge + 10e-9
  meas tran t_clk when v(clk)=$&mid rise=1 td=$&start > /dev/null
  meas tran t_clk_fall when v(clk)=$&mid fall=1 td=$&start > /dev/null
  let t_clk_next = t_clk + 10e-9

  * WRITE CYCLE
  let row = $write_row[$n]
  if row >= 0
    meas tran t_wen_on when v(wen_en)=$&low rise=1 td=$&start > /dev/null
    meas tran t_wen_rise when v(wen_en)=$&mid rise=1 td=$&start > /dev/null
    meas tran t_wen_fall when v(wen_en)=$&mid fall=1 td=$&start > /dev/null
    meas tran t_wdrv_on when v(wdrv)=$&low rise=1 td=$&start > /dev/null
    meas tran t_wdrv_rise when v(wdrv)=$&mid rise=1 td=$&start > /dev/null
    meas tran t_wdrv_off when v(wdrv)=$&high fall=1 td=$&start > /dev/null
    meas tran t_wpre_on when v(wpre_b)=$&high fall=1 td=$&start > /dev/null
    meas tran t_driver_in when v(xwdec.xrow$write_row[$n].wl_b)=$&mid fall=1 td=$&start > /dev/null
    meas tran t_wl_rise when v(wwl_far$write_row[$n])=$&mid rise=1 td=$&start > /dev/null
    meas tran t_wl_fall when v(wwl_far$write_row[$n])=$&mid fall=1 td=$&start > /dev/null
    meas tran t_wl_low when v(wwl_far$write_row[$n])=$&low fall=1 td=$&start > /dev/null
    let clk_to_wen_en[k] = t_wen_rise - t_clk
    let clk_to_wdrv[k] = t_wdrv_rise - t_clk
    let wdrv_to_wen_en[k] = t_wen_rise - t_wdrv_rise
    let wdrv_to_wwl[k] = t_wl_rise - t_wdrv_rise
    let wen_en_fall_to_clk_fall[k] = t_clk_fall - t_wen_fall
    let wwl_low_to_wdrv_off[k] = t_wdrv_off - t_wl_low
    let wwl_low_to_wpre_b_on[k] = t_wpre_on - t_wl_low
    let wwl_driver[k] = t_wl_rise - t_driver_in
    let wwl_width[k] = t_wl_fall - t_wl_rise
    let clk_to_wwl_low[k] = t_wl_low - t_clk

    * settled means past 10 % and 90 % of the swing
    let last = start
    foreach net wa0 wa1 wa2 wa3 xwdec.xpredecode.a0_b xwdec.xpredecode.a1_b xwdec.xpredecode.a2_b xwdec.xpredecode.a3_b
      meas tran v_top max v($net) from=$&start to=$&settled > /dev/null
      meas tran v_bottom min v($net) from=$&start to=$&settled > /dev/null
      if v_top - v_bottom > mid
        meas tran t_low when v($net)=$&low cross=1 td=$&start > /dev/null
        meas tran t_high when v($net)=$&high cross=1 td=$&start > /dev/null
        if t_low > last
          let last = t_low
        end
        if t_high > last
          let last = t_high
        end
      end
    end
    let address_to_wen_en[k] = t_wen_on - last

    let last = start
    foreach net d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 db0 db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15
      meas tran v_top max v($net) from=$&start to=$&settled > /dev/null
      meas tran v_bottom min v($net) from=$&start to=$&settled > /dev/null
      if v_top - v_bottom > mid
        meas tran t_low when v($net)=$&low cross=1 td=$&start > /dev/null
        meas tran t_high when v($net)=$&high cross=1 td=$&start > /dev/null
        if t_low > last
          let last = t_low
        end
        if t_high > last
          let last = t_high
        end
      end
    end
    let data_to_wdrv[k] = t_wdrv_on - last
  else
    meas tran v_peak max v(wen_en) from=$&edge to=$&finish > /dev/null
    let idle_write_peak[k] = v_peak
    meas tran v_peak max v(wdrv) from=$&edge to=$&finish > /dev/null
    if v_peak > idle_write_peak[k]
      let idle_write_peak[k] = v_peak
    end
    meas tran v_peak max v(wpre_b) from=$&edge to=$&finish > /dev/null
    if v_peak > idle_write_peak[k]
      let idle_write_peak[k] = v_peak
    end
  end

  foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    if $i <> row
      meas tran v_peak max v(wwl$i) from=$&edge to=$&finish > /dev/null
      if v_peak > wwl_unselected_peak[k]
        let wwl_unselected_peak[k] = v_peak
      end
    end
  end

  * READ CYCLE
  let row = $read_row[$n]
  if row >= 0
    meas tran t_ren_on when v(ren_en)=$&low rise=1 td=$&start > /dev/null
    meas tran t_ren_rise when v(ren_en)=$&mid rise=1 td=$&start > /dev/null
    meas tran t_ren_fall when v(ren_en)=$&mid fall=1 td=$&start > /dev/null
    meas tran t_rpre_off when v(rpre_b)=$&high rise=1 td=$&start > /dev/null
    meas tran t_rpre_fall when v(rpre_b)=$&mid fall=1 td=$&start > /dev/null
    meas tran t_rpre_on when v(rpre_b)=$&high fall=1 td=$&start > /dev/null
    meas tran t_driver_in when v(xrdec.xrow$read_row[$n].wl_b)=$&mid fall=1 td=$&start > /dev/null
    meas tran t_wl_start when v(rwl$read_row[$n])=$&low rise=1 td=$&start > /dev/null
    meas tran t_wl_rise when v(rwl_far$read_row[$n])=$&mid rise=1 td=$&start > /dev/null
    meas tran t_wl_end when v(rwl$read_row[$n])=$&high fall=1 td=$&start > /dev/null
    meas tran t_wl_low when v(rwl_far$read_row[$n])=$&low fall=1 td=$&start > /dev/null
    meas tran t_rep_rise when v(rwl_rep_far)=$&mid rise=1 td=$&start > /dev/null
    meas tran t_sae when v(sae)=$&mid rise=1 td=$&start > /dev/null
    let clk_to_ren_en[k] = t_ren_rise - t_clk
    let clk_to_rwl[k] = t_wl_rise - t_clk
    let rwl_driver[k] = t_wl_rise - t_driver_in
    let rwl_rep_skew[k] = abs(t_rep_rise - t_wl_rise)
    let rpre_b_off_to_rwl[k] = t_wl_start - t_rpre_off
    let clk_to_sae[k] = t_sae - t_clk
    let sae_to_ren_en_fall[k] = t_ren_fall - t_sae
    let sae_to_rwl_fall[k] = t_wl_end - t_sae
    let ren_en_fall_to_rpre_b_fall[k] = t_rpre_fall - t_ren_fall
    let rwl_low_to_rpre_b_on[k] = t_rpre_on - t_wl_low
    let rpre_b_on_to_next_clk[k] = t_clk_next - t_rpre_fall

    let last = start
    foreach net ra0 ra1 ra2 ra3 xrdec.xpredecode.a0_b xrdec.xpredecode.a1_b xrdec.xpredecode.a2_b xrdec.xpredecode.a3_b
      meas tran v_top max v($net) from=$&start to=$&settled > /dev/null
      meas tran v_bottom min v($net) from=$&start to=$&settled > /dev/null
      if v_top - v_bottom > mid
        meas tran t_low when v($net)=$&low cross=1 td=$&start > /dev/null
        meas tran t_high when v($net)=$&high cross=1 td=$&start > /dev/null
        if t_low > last
          let last = t_low
        end
        if t_high > last
          let last = t_high
        end
      end
    end
    let address_to_ren_en[k] = t_ren_on - last
  else
    meas tran v_peak max v(ren_en) from=$&edge to=$&finish > /dev/null
    let idle_read_peak[k] = v_peak
    meas tran v_peak max v(rpre_b) from=$&edge to=$&finish > /dev/null
    if v_peak > idle_read_peak[k]
      let idle_read_peak[k] = v_peak
    end
    meas tran v_peak max v(rwl_rep_far) from=$&edge to=$&finish > /dev/null
    if v_peak > idle_read_peak[k]
      let idle_read_peak[k] = v_peak
    end
  end

  foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    if $i <> row
      meas tran v_peak max v(rwl$i) from=$&edge to=$&finish > /dev/null
      if v_peak > rwl_unselected_peak[k]
        let rwl_unselected_peak[k] = v_peak
      end
    end
  end
end

* FIGURES
* times in ns, worst over the measured cycles
let figure = vecmax(clk_to_wen_en)*1e9
echo "clk_to_wen_en_ns = $&figure"
let figure = vecmax(clk_to_wdrv)*1e9
echo "clk_to_wdrv_ns = $&figure"
let figure = vecmin(address_to_wen_en)*1e9
echo "address_settled_to_wen_en_ns = $&figure"
let figure = vecmin(data_to_wdrv)*1e9
echo "data_settled_to_wdrv_ns = $&figure"
let figure = vecmin(wdrv_to_wen_en)*1e9
echo "wdrv_to_wen_en_ns = $&figure"
let figure = vecmin(wdrv_to_wwl)*1e9
echo "wdrv_to_wwl_far_ns = $&figure"
let figure = vecmax(wwl_driver)*1e9
echo "wwl_driver_to_far_end_ns = $&figure"
let figure = vecmin(wwl_width)*1e9
echo "wwl_width_ns = $&figure"
let figure = vecmax(clk_to_wwl_low)*1e9
echo "clk_to_wwl_low_ns = $&figure"
let figure = vecmin(wen_en_fall_to_clk_fall)*1e9
echo "wen_en_fall_to_clk_fall_ns = $&figure"
let figure = vecmin(wwl_low_to_wdrv_off)*1e9
echo "wwl_low_to_wdrv_off_ns = $&figure"
let figure = vecmin(wwl_low_to_wpre_b_on)*1e9
echo "wwl_low_to_wpre_b_on_ns = $&figure"
let figure = vecmax(clk_to_ren_en)*1e9
echo "clk_to_ren_en_ns = $&figure"
let figure = vecmin(address_to_ren_en)*1e9
echo "address_settled_to_ren_en_ns = $&figure"
let figure = vecmax(clk_to_rwl)*1e9
echo "clk_to_rwl_ns = $&figure"
let figure = vecmax(rwl_driver)*1e9
echo "rwl_driver_to_far_end_ns = $&figure"
let figure = vecmax(rwl_rep_skew)*1e9
echo "rwl_rep_skew_ns = $&figure"
let figure = vecmin(rpre_b_off_to_rwl)*1e9
echo "rpre_b_off_to_rwl_ns = $&figure"
let figure = vecmax(clk_to_sae)*1e9
echo "clk_to_sae_ns = $&figure"
let figure = vecmin(sae_to_ren_en_fall)*1e9
echo "sae_to_ren_en_fall_ns = $&figure"
let figure = vecmin(sae_to_rwl_fall)*1e9
echo "sae_to_rwl_fall_ns = $&figure"
let figure = vecmin(ren_en_fall_to_rpre_b_fall)*1e9
echo "ren_en_fall_to_rpre_b_fall_ns = $&figure"
let figure = vecmin(rwl_low_to_rpre_b_on)*1e9
echo "rwl_low_to_rpre_b_on_ns = $&figure"
let figure = vecmin(rpre_b_on_to_next_clk)*1e9
echo "rpre_b_on_to_next_clk_ns = $&figure"

* voltages in mV
let figure = vecmax(wwl_unselected_peak)*1e3
echo "wwl_unselected_peak_mv = $&figure"
let figure = vecmax(rwl_unselected_peak)*1e3
echo "rwl_unselected_peak_mv = $&figure"
let figure = vecmax(idle_write_peak)*1e3
echo "idle_write_peak_mv = $&figure"
let figure = vecmax(idle_read_peak)*1e3
echo "idle_read_peak_mv = $&figure"
.endc
.end
