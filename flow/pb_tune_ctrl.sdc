# pb_tune_ctrl at the fastest reference clock (80 MHz)
current_design pb_tune_ctrl

set clock_period 12.5
set io_delay [expr {0.2 * $clock_period}]

create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# start and rst_n are asynchronous and each goes through its own two-flop synchroniser
set_false_path -from [get_ports {start rst_n}]

set timed_inputs [get_ports {auto ref_sel[*] code_in[*] decision}]
set_input_delay $io_delay -clock clk $timed_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $timed_inputs
set_output_delay $io_delay -clock clk [all_outputs]
set_load 0.02 [all_outputs]

# 5% on-chip variation at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05
