# band_select constraints

set ref_period 25.0
set div_period 20.0

# clocks
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name div_out -period $div_period [get_ports div_out]

# port environment
set ref_inputs [get_ports {rst_n start manual band_in[*] preset_in[*] alt_up gsel_in[*] released}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $ref_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {ref_clk div_out}]
set_load 0.01 [all_outputs]

# inputs and outputs against the reference, a fifth of its period
set_input_delay -clock ref_clk -max 5.0 $ref_inputs
set_input_delay -clock ref_clk -min 0.5 $ref_inputs
set_output_delay -clock ref_clk -max 5.0 [all_outputs]
set_output_delay -clock ref_clk -min 0.0 [all_outputs]

# The Gray count is the only crossing into the reference domain. Its bits must land within
# one divider period of each other, so the path is bounded by half of it and has no hold check.
set_max_delay [expr {$div_period / 2}] -ignore_clock_latency -from [get_clocks div_out] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks div_out] -to [get_clocks ref_clk]

# A reset release close to a divider edge can only disturb the starting value of a count that
# is always read as a difference, so rst_n is not timed against div_out.
set_false_path -from [get_ports rst_n] -to [get_clocks div_out]
