current_design ribcoil_cal

create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [all_inputs]
set_load 0.01 [all_outputs]
set_max_transition 1.0 [current_design]

# cmp is the comparator's latch output, which moves 1 ns after a cmp_clk rise and
# is sampled one clock later
set_input_delay -clock clk -max 4.0 [get_ports cmp]
set_input_delay -clock clk -min 1.0 [get_ports cmp]

# every output, low included, comes straight from a flop
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# en is asynchronous: it clears the logic and its rise passes the two-stage synchroniser,
# so only its delay to the reset pins is bounded
set_max_delay 5.0 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# man, code_in and trim are host pins with no relation to clk. Each passes two flops, and
# code_in and trim are taken only when two samples agree, so a skew between bits is
# harmless and only their delay to the first flops is bounded, as for en
set_max_delay 5.0 -ignore_clock_latency -from [get_ports {man code_in[*] trim[*]}]
set_false_path -hold -from [get_ports {man code_in[*] trim[*]}]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
