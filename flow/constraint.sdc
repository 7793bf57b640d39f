# lectune_sequencer constraints, for the flow and for the final timing in flow/run.py

# Ring clock
# The ring's fastest period over the corners is about 20 ns. We time at 15 ns so that
# mismatch and the spread of the ring's starving current cannot outrun the logic.
create_clock -name clk -period 15 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.01 [all_outputs]

# Reset
# en and bias_ok form the asynchronous reset. Its release is timed against clk as an
# input, so that recovery and removal are checked at every flip-flop.
set_input_delay -clock clk -max 3 [get_ports {en bias_ok}]
set_input_delay -clock clk -min 0 [get_ports {en bias_ok}]

# Code
# code[3:0] is asynchronous to clk, so it has no hold or removal check. We bound its
# paths to a third of the period instead, which keeps the four bits well inside one
# clock of each other at the copy and the compare. Its zero input delay only puts it
# on the clock for check_setup, because the bound replaces the setup check.
set_input_delay -clock clk 0 [get_ports {code[*]}]
set_max_delay -ignore_clock_latency 5 -from [get_ports {code[*]}]
set_false_path -hold -from [get_ports {code[*]}]

# Outputs
# The outputs drive analog switches and the ring's enable. We only ask that each settles
# within one period of the edge that moved it.
set_output_delay -clock clk 0 [all_outputs]
