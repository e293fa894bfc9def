# rivdiv_test timing constraints
current_design rivdiv_test
set_cmd_units -time ns -capacitance pF

# Clocks
create_clock -name clk_ref -period 20 [get_ports clk_ref]

# clk_pre is fin/32: 152.5 MHz at the 4.88 GHz test frequency and 169 MHz at
# 5.4 GHz, the top of the recorded lock maps. 5 ns (200 MHz) leaves about 15%
# on top of that.
create_clock -name clk_pre -period 5 [get_ports clk_pre]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The tester drives rst_n and strobes the results on its own reference.
set_input_delay -clock clk_ref -max 4 [get_ports rst_n]
set_input_delay -clock clk_ref -min 0 [get_ports rst_n]
set_output_delay -clock clk_ref -max 4 [get_ports {count[*] done pass}]
set_output_delay -clock clk_ref -min 0 [get_ports {count[*] done pass}]

# start is asynchronous and goes straight into its own two-flop synchroniser,
# so only its wire to the first stage is bounded.
set_input_delay -clock clk_ref 0 [get_ports start]
set_max_delay 5 -from [get_ports start]
set_false_path -hold -from [get_ports start]

# The tester sets these before start and holds them until done.
set static_inputs [get_ports {window_sel[*] expected[*] tolerance[*]}]
set_input_delay -clock clk_ref 0 $static_inputs
set_false_path -from $static_inputs

# Crossings
# The clocks are asynchronous. Every crossing is a two-flop synchroniser or
# the Gray-coded count, so we bound only the data path, to one clk_pre period,
# and drop the hold check.
set_max_delay -ignore_clock_latency 5 -from [get_clocks clk_ref] -to [get_clocks clk_pre]
set_max_delay -ignore_clock_latency 5 -from [get_clocks clk_pre] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks clk_pre]
set_false_path -hold -from [get_clocks clk_pre] -to [get_clocks clk_ref]
