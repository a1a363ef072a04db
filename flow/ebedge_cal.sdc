current_design ebedge_cal

set period 10.0

# clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# port budgets count from the registers' mean clock arrival once the tree is built
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# host pins, clocked by clk outside the block
set host_inputs [get_ports {recal host_clear}]
set_input_delay {*}$outside -max 3.0 $host_inputs
set_input_delay {*}$outside -min 0.5 $host_inputs

# host and sensor outputs
set_output_delay {*}$outside -max 3.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# The sensor flags and rst_n are asynchronous to clk and land on two-flop synchronisers, so their paths are bounded to one period and have no hold check.
set async_inputs [get_ports {rst_n flag_n flag_p}]
set_input_delay 0.0 -clock clk $async_inputs
set_max_delay -ignore_clock_latency -from $async_inputs $period
set_false_path -hold -from $async_inputs
