current_design linebuf_test

# CLOCK
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]  ;# jitter and the macro's clock-pin skew
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# PORT GROUPS
set host_inputs   [get_ports {wen waddr[*] wdata[*] ren raddr[*] trim[*] test_mode bist_start test_trim[*]}]
set macro_inputs  [get_ports {mem_rdata[*]}]
set host_outputs  [get_ports {rdata[*] bist_done bist_pass}]
set macro_outputs [get_ports {mem_wen mem_waddr[*] mem_wdata[*] mem_ren mem_raddr[*] mem_trim[*]}]

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_8 -pin X [get_ports clk]  ;# a leaf buffer of the top-level tree
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $host_inputs        ;# a register-side buffer in the host or tester logic
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y $macro_inputs       ;# the sense latch's output inverter, about an inv_1
set_load 0.010 $host_outputs   ;# a few gate inputs and a wire across the top level
set_load 0.005 $macro_outputs  ;# one register D pin in the macro and a short wire

# PORT BUDGETS
# The macro's clock pin is taken to be balanced to the mean arrival at this block's registers.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set_input_delay  {*}$outside -max 3.0 $host_inputs     ;# 30% of the period for the host's register and wire
set_input_delay  {*}$outside -min 0.3 $host_inputs     ;# fastest clock-to-Q and buffer of that logic
set_input_delay  {*}$outside -max 4.0 $macro_inputs    ;# read access limit of the macro
set_input_delay  {*}$outside -min 1.5 $macro_inputs    ;# rdata holds until the next read's latch clock
set_output_delay {*}$outside -max 3.0 $host_outputs    ;# 30% of the period for the host's wire and register
set_output_delay {*}$outside -min 0.0 $host_outputs
set_output_delay {*}$outside -max 1.0 $macro_outputs   ;# macro register setup behind its clock buffer, with margin
set_output_delay {*}$outside -min -0.3 $macro_outputs  ;# the macro's clock buffer delays its capture edge
