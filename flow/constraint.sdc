current_design umatrim_seq

# CLOCK
create_clock -name clk -period 250 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVE AND LOAD
# The IP drives every pin through a kit buffer and loads each output with another.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# ASYNCHRONOUS INPUTS
# None of these is timed against clk. comp and write reach the state through synchronisers
# (write may also set a flop directly), refresh_en is a static level, and rst_n is released
# while idle, where each flop's next value is its reset value. A 20 ns bound leaves a
# synchroniser nearly the whole cycle to resolve, and no hold or removal check is kept.
set asynchronous [get_ports {write comp refresh_en rst_n}]
set_input_delay 0 -clock clk $asynchronous
set_max_delay 20 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# OUTPUTS
# The phase lines drive switches, not registers, so only a bound on clock-to-output is kept.
set_output_delay 50 -clock clk [all_outputs]
