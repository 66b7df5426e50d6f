current_design osc_ctrl

# the fastest untrimmed clock is 21 MHz (47.6 ns)
set clk_period 40.0
create_clock -name clk -period $clk_period [get_ports clk]

# the trim code is static while the oscillator runs
set_false_path -from [get_ports {trim[*]}]

# EN, the no-current flag and the power-on clear arrive at any time. They
# enter through asynchronous clears, the synchroniser and the hold flop,
# which are built to take them with no timing relation to CLK.
set_false_path -from [get_ports {en nocur por_n}]

# eni and enib go to the analog blocks as levels and no register captures them
set_false_path -to [get_ports {eni enib}]

# READY is read by the controller that CLK clocks
set_output_delay -max [expr 0.4 * $clk_period] -clock clk [get_ports ready]
set_output_delay -min 0.0 -clock clk [get_ports ready]

# CLK edges of up to 1 ns from the output buffer; each output drives about
# 150 um of wire and the gates of its blocks
set_input_transition 1.0 [all_inputs]
set_load 0.05 [all_outputs]
