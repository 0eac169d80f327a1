current_design encoder

create_clock -name clk -period 10 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_input_transition 0.15 [get_ports clk]

# on-chip variation
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# comparator latches
# The sr latches change after the falling edge of clk plus up to about 1.3 ns
# of decision time at the slow corners, and hold until the next falling edge.
set comparators [get_ports {fine[*] coarse[*] range[*]}]
set_input_delay -clock clk -max 6.5 $comparators
set_input_delay -clock clk -min 5.0 $comparators
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $comparators

# power-down
# pd sets and clears the registers asynchronously and is released at any time
# with respect to clk, so recovery and removal against clk are not timed. A
# register that misses the first edge after the release keeps its cleared
# value for one more clock, which the masked warm-up captures absorb. The
# reset tree is bounded instead, so that every register leaves reset within
# the same clock.
set_max_delay 2.0 -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports pd]

# host outputs, 20 % of the period
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_load 0.010 [all_outputs]
