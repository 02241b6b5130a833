.subckt read_timing clk ren raddr0 raddr1 raddr2 raddr3 trim0 trim1 trim2 sae
+ ra0 ra1 ra2 ra3 ren_en rpre_b rwl_rep trim_q0 trim_q1 trim_q2 vdd vss

* CLOCK
xclock clk vss vss vdd vdd clk_buf sky130_fd_sc_hd__clkbuf_4 $ six registers, a faster edge for the read

* REGISTERS
xreg_ren clk_buf ren vss vss vdd vdd ren_q sky130_fd_sc_hd__dfxtp_2
xreg_addr0 clk_buf raddr0 vss vss vdd vdd ra0 sky130_fd_sc_hd__dfxtp_2
xreg_addr1 clk_buf raddr1 vss vss vdd vdd ra1 sky130_fd_sc_hd__dfxtp_2
xreg_addr2 clk_buf raddr2 vss vss vdd vdd ra2 sky130_fd_sc_hd__dfxtp_2
xreg_addr3 clk_buf raddr3 vss vss vdd vdd ra3 sky130_fd_sc_hd__dfxtp_2

* TRIM REGISTER
* The code is taken at the edge so that a change never reaches a read in flight. Its outputs are needed
* only at the replica crossing, 0.7 ns or more after they settle (ff_hot), so the register has its own
* small clock buffer and adds no load to clk_buf.
xclock_trim clk vss vss vdd vdd clk_trim sky130_fd_sc_hd__clkbuf_1 $ three clock pins
xreg_trim0 clk_trim trim0 vss vss vdd vdd trim_q0 sky130_fd_sc_hd__dfxtp_1 $ an inverter and four AND3 inputs
xreg_trim1 clk_trim trim1 vss vss vdd vdd trim_q1 sky130_fd_sc_hd__dfxtp_1
xreg_trim2 clk_trim trim2 vss vss vdd vdd trim_q2 sky130_fd_sc_hd__dfxtp_1
cwire_trim0 trim_q0 vss 12f $ wire estimate, 80 um along the row to the replica
cwire_trim1 trim_q1 vss 12f
cwire_trim2 trim_q2 vss 12f

* DUMMY REGISTER
xreg_toggle clk_buf toggle_next vss vss vdd vdd toggle sky130_fd_sc_hd__dfxtp_2
xinv_toggle toggle vss vss vdd vdd toggle_next sky130_fd_sc_hd__inv_1
xload_toggle vdd vdd toggle vss vss vdd vdd load_toggle_b sky130_fd_sc_hd__nand3_1
cwire_toggle toggle vss 5f $ wire estimate, 30 um to the decoder

* START PULSE
* The pulse, the set NAND and the state NAND put three gates between the dummy register and the
* predecoder, against one inverter on the address complements, so en arrives two gates later.
xdelay_start toggle vss vss vdd vdd toggle_late sky130_fd_sc_hd__clkdlybuf4s50_1 $ 0.3 ns pulse at tt, a 0.1 ns pulse did not set the state
xpulse toggle toggle_late vss vss vdd vdd start_pulse sky130_fd_sc_hd__xor2_2
xset ren_q start_pulse vss vss vdd vdd set_b sky130_fd_sc_hd__nand2_2 $ drives the two large gates below

* READ STATE
* A NAND latch, set by the start pulse of a cycle with ren high and cleared by sae after
* the latch hold delay. The clear is a level, so the port stays off until sae falls.
xdelay_hold sae vss vss vdd vdd sae_late sky130_fd_sc_hd__clkdlybuf4s25_1 $ wordline starts to fall 0.5 ns after sae at ff_hot
xinv_hold sae_late vss vss vdd vdd sae_late_b sky130_fd_sc_hd__inv_1
xkeep ren_en sae_late_b vss vss vdd vdd keep_b sky130_fd_sc_hd__nand2_1
xstate set_b keep_b vss vss vdd vdd ren_en sky130_fd_sc_hd__nand2_4 $ eight NAND3 inputs, the replica copy and 20 um

* READ PRECHARGE
* rpre_b rises with ren_en and falls a delay after it, once the far-end wordline is low
xdelay_precharge ren_en vss vss vdd vdd ren_en_late sky130_fd_sc_hd__clkdlybuf4s50_1
xinv_precharge ren_en_late vss vss vdd vdd ren_en_late_b sky130_fd_sc_hd__inv_1
xprecharge set_b keep_b ren_en_late_b vss vss vdd vdd rpre_b sky130_fd_sc_hd__nand3_4 $ 17 precharge gates along 80 um

* REPLICA WORDLINE
* A copy of one decoder path from ren_en, so rwl_rep rises with the selected wordline; each gate is the decoder's own size
xreplica_nand3 ren_en vdd vdd vss vss vdd vdd replica_line_b sky130_fd_sc_hd__nand3_2
xreplica_line replica_line_b vss vss vdd vdd replica_line sky130_fd_sc_hd__inv_4
xreplica_load1 replica_line vss vss vss vdd vdd replica_load1 sky130_fd_sc_hd__nand2_2
xreplica_load2 replica_line vss vss vss vdd vdd replica_load2 sky130_fd_sc_hd__nand2_2
xreplica_load3 replica_line vss vss vss vdd vdd replica_load3 sky130_fd_sc_hd__nand2_2
cwire_replica_line replica_line vss 7f $ wire estimate, a predecode line
xreplica_driver replica_line vdd rwl_rep vdd vss row_driver $ the drawn row driver of a data row

.ends read_timing
