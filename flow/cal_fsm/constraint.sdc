current_design cal_fsm

# CLOCK
create_clock -name clk -period 50 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVE AND LOAD
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# COMPARATOR DECISION
# cmp only moves after a cmp_clk rise, one cycle before the edge that samples it.
# The window is set from the comparator's 10 ns decision time at ss_cold.
set_input_delay -max 15 -clock clk [get_ports cmp]
set_input_delay -min 0.5 -clock clk [get_ports cmp]

# RECEIVER DECISIONS
# decision and los_raw come from continuous-time comparators with no relation to clk, and each
# enters only the first flop of its own two-flop synchronizer, so neither path is timed.
set_false_path -from [get_ports {decision los_raw}]

# RESET
# rst_n comes from the bench through kit buffers and is timed as a clocked input,
# so recovery and removal are checked at both corners.
set_input_delay -max 10 -clock clk [get_ports rst_n]
set_input_delay -min 0.5 -clock clk [get_ports rst_n]

# OUTPUTS
# code, fine, la_trim, los_trim, round_coarse, round_fine, test, cmp_clk, cmp_en and done
# drive kit buffers of the analog blocks, and done also goes off the block.
set_output_delay -max 10 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
