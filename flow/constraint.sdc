current_design braze_cal

# CLOCK
set clk_period 500
create_clock -name clk -period $clk_period [get_ports clk]

# TIMING DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# en and por clear the reset synchroniser, and ok and cmp enter two-flop synchronisers,
# so all four are asynchronous to clk.
set asynchronous_inputs [get_ports {en por ok cmp}]
set_input_transition 2.0 [all_inputs]
set_false_path -from $asynchronous_inputs

# OUTPUTS
# The outputs drive the up shifters and the macro's pins.
set_output_delay [expr $clk_period * 0.2] -clock clk [all_outputs]
set_load 0.02 [all_outputs]
