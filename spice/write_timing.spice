.subckt write_timing clk wen waddr0 waddr1 waddr2 waddr3
+ wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15
+ wa0 wa1 wa2 wa3 wen_en wdrv wpre_b
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ db0 db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15
+ vdd vss

* CLOCK
xclock clk vss vss vdd vdd clk_buf sky130_fd_sc_hd__clkbuf_8 $ 22 registers and about 100 um

* REGISTERS
xreg_wen clk_buf wen vss vss vdd vdd wen_q sky130_fd_sc_hd__dfxtp_1
xreg_addr0 clk_buf waddr0 vss vss vdd vdd wa0 sky130_fd_sc_hd__dfxtp_1
xreg_addr1 clk_buf waddr1 vss vss vdd vdd wa1 sky130_fd_sc_hd__dfxtp_1
xreg_addr2 clk_buf waddr2 vss vss vdd vdd wa2 sky130_fd_sc_hd__dfxtp_1
xreg_addr3 clk_buf waddr3 vss vss vdd vdd wa3 sky130_fd_sc_hd__dfxtp_1
xreg_data0 clk_buf wdata0 vss vss vdd vdd data0 sky130_fd_sc_hd__dfxtp_1
xreg_data1 clk_buf wdata1 vss vss vdd vdd data1 sky130_fd_sc_hd__dfxtp_1
xreg_data2 clk_buf wdata2 vss vss vdd vdd data2 sky130_fd_sc_hd__dfxtp_1
xreg_data3 clk_buf wdata3 vss vss vdd vdd data3 sky130_fd_sc_hd__dfxtp_1
xreg_data4 clk_buf wdata4 vss vss vdd vdd data4 sky130_fd_sc_hd__dfxtp_1
xreg_data5 clk_buf wdata5 vss vss vdd vdd data5 sky130_fd_sc_hd__dfxtp_1
xreg_data6 clk_buf wdata6 vss vss vdd vdd data6 sky130_fd_sc_hd__dfxtp_1
xreg_data7 clk_buf wdata7 vss vss vdd vdd data7 sky130_fd_sc_hd__dfxtp_1
xreg_data8 clk_buf wdata8 vss vss vdd vdd data8 sky130_fd_sc_hd__dfxtp_1
xreg_data9 clk_buf wdata9 vss vss vdd vdd data9 sky130_fd_sc_hd__dfxtp_1
xreg_data10 clk_buf wdata10 vss vss vdd vdd data10 sky130_fd_sc_hd__dfxtp_1
xreg_data11 clk_buf wdata11 vss vss vdd vdd data11 sky130_fd_sc_hd__dfxtp_1
xreg_data12 clk_buf wdata12 vss vss vdd vdd data12 sky130_fd_sc_hd__dfxtp_1
xreg_data13 clk_buf wdata13 vss vss vdd vdd data13 sky130_fd_sc_hd__dfxtp_1
xreg_data14 clk_buf wdata14 vss vss vdd vdd data14 sky130_fd_sc_hd__dfxtp_1
xreg_data15 clk_buf wdata15 vss vss vdd vdd data15 sky130_fd_sc_hd__dfxtp_1

* DATA DRIVERS
* each of d and db runs up to 80 um to one driver gate
xbuf_d0 data0 vss vss vdd vdd d0 sky130_fd_sc_hd__buf_2
xbuf_d1 data1 vss vss vdd vdd d1 sky130_fd_sc_hd__buf_2
xbuf_d2 data2 vss vss vdd vdd d2 sky130_fd_sc_hd__buf_2
xbuf_d3 data3 vss vss vdd vdd d3 sky130_fd_sc_hd__buf_2
xbuf_d4 data4 vss vss vdd vdd d4 sky130_fd_sc_hd__buf_2
xbuf_d5 data5 vss vss vdd vdd d5 sky130_fd_sc_hd__buf_2
xbuf_d6 data6 vss vss vdd vdd d6 sky130_fd_sc_hd__buf_2
xbuf_d7 data7 vss vss vdd vdd d7 sky130_fd_sc_hd__buf_2
xbuf_d8 data8 vss vss vdd vdd d8 sky130_fd_sc_hd__buf_2
xbuf_d9 data9 vss vss vdd vdd d9 sky130_fd_sc_hd__buf_2
xbuf_d10 data10 vss vss vdd vdd d10 sky130_fd_sc_hd__buf_2
xbuf_d11 data11 vss vss vdd vdd d11 sky130_fd_sc_hd__buf_2
xbuf_d12 data12 vss vss vdd vdd d12 sky130_fd_sc_hd__buf_2
xbuf_d13 data13 vss vss vdd vdd d13 sky130_fd_sc_hd__buf_2
xbuf_d14 data14 vss vss vdd vdd d14 sky130_fd_sc_hd__buf_2
xbuf_d15 data15 vss vss vdd vdd d15 sky130_fd_sc_hd__buf_2
xinv_db0 data0 vss vss vdd vdd db0 sky130_fd_sc_hd__inv_2
xinv_db1 data1 vss vss vdd vdd db1 sky130_fd_sc_hd__inv_2
xinv_db2 data2 vss vss vdd vdd db2 sky130_fd_sc_hd__inv_2
xinv_db3 data3 vss vss vdd vdd db3 sky130_fd_sc_hd__inv_2
xinv_db4 data4 vss vss vdd vdd db4 sky130_fd_sc_hd__inv_2
xinv_db5 data5 vss vss vdd vdd db5 sky130_fd_sc_hd__inv_2
xinv_db6 data6 vss vss vdd vdd db6 sky130_fd_sc_hd__inv_2
xinv_db7 data7 vss vss vdd vdd db7 sky130_fd_sc_hd__inv_2
xinv_db8 data8 vss vss vdd vdd db8 sky130_fd_sc_hd__inv_2
xinv_db9 data9 vss vss vdd vdd db9 sky130_fd_sc_hd__inv_2
xinv_db10 data10 vss vss vdd vdd db10 sky130_fd_sc_hd__inv_2
xinv_db11 data11 vss vss vdd vdd db11 sky130_fd_sc_hd__inv_2
xinv_db12 data12 vss vss vdd vdd db12 sky130_fd_sc_hd__inv_2
xinv_db13 data13 vss vss vdd vdd db13 sky130_fd_sc_hd__inv_2
xinv_db14 data14 vss vss vdd vdd db14 sky130_fd_sc_hd__inv_2
xinv_db15 data15 vss vss vdd vdd db15 sky130_fd_sc_hd__inv_2

* DUMMY REGISTER
* It toggles on every edge, so each cycle has an edge to time from. Its load copies an
* address output: the decoder's inverter, a NAND3 input and the run to the decoder.
xreg_toggle clk_buf toggle_next vss vss vdd vdd toggle sky130_fd_sc_hd__dfxtp_1
xinv_toggle toggle vss vss vdd vdd toggle_next sky130_fd_sc_hd__inv_1
xload_toggle vdd vdd toggle vss vss vdd vdd load_toggle_b sky130_fd_sc_hd__nand3_1
cwire_toggle toggle vss 5f $ wire estimate, 30 um to the decoder

* WINDOW DELAYS
* dlygate4sd3_1 is not used because its 0.42/0.5 PMOS falls in a model bin that stops
* ngspice at ss and -40 C.
* bitline fall ahead of the wordline, about 0.35 ns at tt
xdelay_lead1 toggle vss vss vdd vdd start_lead1 sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay_lead2 start_lead1 vss vss vdd vdd start_lead sky130_fd_sc_hd__dlygate4sd1_1
xdelay_write1 start_lead vss vss vdd vdd start_mid sky130_fd_sc_hd__clkdlybuf4s50_1 $ wordline window, 0.5 ns at tt and 0.83 ns at ss_cold, far end
xdelay_write2 start_mid vss vss vdd vdd start_end sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay_release start_end vss vss vdd vdd start_release sky130_fd_sc_hd__clkdlybuf4s50_1 $ far-end wordline low before the drivers let go

* The windows are XORs of one toggle edge and its delayed copies, so every write
* cycle gets a window, also back to back, and nothing depends on the clock's fall.
xwindow_drive toggle start_release vss vss vdd vdd window_drive sky130_fd_sc_hd__xor2_1
xwindow_wordline start_lead start_end vss vss vdd vdd window_wordline sky130_fd_sc_hd__xor2_1

* PORT ENABLES
xgate_drive wen_q window_drive vss vss vdd vdd drive sky130_fd_sc_hd__and2_1
xbuf_wdrv drive vss vss vdd vdd wdrv sky130_fd_sc_hd__buf_8 $ 32 enable gates of 2 um along 80 um
xbuf_wpre_b drive vss vss vdd vdd wpre_b sky130_fd_sc_hd__buf_8 $ 48 precharge gates along 80 um
xgate_wordline wen_q window_wordline vss vss vdd vdd wen_en sky130_fd_sc_hd__and2_4 $ eight NAND3 inputs

.ends write_timing
