.subckt port_timing clk wen waddr0 waddr1 waddr2 waddr3
+ wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15
+ ren raddr0 raddr1 raddr2 raddr3 trim0 trim1 trim2 sae
+ wa0 wa1 wa2 wa3 wen_en wdrv wpre_b
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ db0 db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15
+ ra0 ra1 ra2 ra3 ren_en rpre_b rwl_rep trim_q0 trim_q1 trim_q2
+ vdd vss

xwrite clk wen waddr0 waddr1 waddr2 waddr3
+ wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15
+ wa0 wa1 wa2 wa3 wen_en wdrv wpre_b
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ db0 db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15
+ vdd vss write_timing

xread clk ren raddr0 raddr1 raddr2 raddr3 trim0 trim1 trim2 sae
+ ra0 ra1 ra2 ra3 ren_en rpre_b rwl_rep trim_q0 trim_q1 trim_q2 vdd vss read_timing

.ends port_timing
