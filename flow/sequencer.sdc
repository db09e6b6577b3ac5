# Sequencer constraints

current_design sequencer

# Clock from the ring
# The ring runs at 8.5 to 11.5 MHz (87 ns at its fastest), and 80 ns keeps 8% in hand.
create_clock -name clk -period 80 [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive the inputs and load the outputs as the macro does
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Asynchronous enable
# en_rx has no clock and enters through the two-flop synchroniser, so it is held only to a
# short wire (one tenth of the period) and has no hold check.
set_max_delay 8 -ignore_clock_latency -from [get_ports en_rx]
set_false_path -hold -from [get_ports en_rx]

# Asynchronous reset
# The release of bias_ok is not timed, because the ring's first stage is gated by bias_ok and
# no clock edge arrives until the reset is released.
set_false_path -from [get_ports bias_ok]

# Outputs to on-chip gates
# The gates behind run and ready are not clocked, so the outputs have no hold check. run needs
# only settle within the period. ready gates the phases through hold, which must rise before the
# next phase does, so ready is held to 2 ns after the clock, under the shortest dead time (3.28 ns).
set_output_delay 0 -clock clk [get_ports run]
set_output_delay 78 -clock clk [get_ports ready]
set_false_path -hold -to [get_ports {run ready}]
