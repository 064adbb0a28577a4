# Sequencer constraints

current_design sequencer

# Clocks
create_clock -name clk -period 10000 [get_ports clk]

# The test pin clocks the edge-flag flop test_flag, so a pulse shorter than a
# clk period still sets it. It has no phase relation to clk.
create_clock -name test -period 10000 [get_ports test]

# Bound the test_flag crossing instead of timing it
# The flag is taken into clk through two synchroniser flops, and flag_clear only
# clears it asynchronously once the flag has been seen, so neither direction has
# a phase to meet. Each crossing keeps a one-period bound and drops its hold check.
set_max_delay 10000 -ignore_clock_latency -from [get_clocks test] -to [get_clocks clk]
set_max_delay 10000 -ignore_clock_latency -from [get_clocks clk] -to [get_clocks test]
set_false_path -hold -from [get_clocks test] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks test]

# Bench drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Port delays
# The bench changes rst_n, frame, test, gain and short from 100 ns to 2 us after
# the rising clk edge, and samples the outputs 2 us ahead of the next one.
set inputs [get_ports {rst_n frame test gain short}]
set_input_delay -clock clk -min 100 $inputs
set_input_delay -clock clk -max 2000 $inputs
set_output_delay -clock clk -min 0 [all_outputs]
set_output_delay -clock clk -max 2000 [all_outputs]
