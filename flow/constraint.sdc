current_design umatrim_seq

# CLOCK
create_clock -name clk -period 250 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# REFRESH TIMER
# The timer is a ripple counter. Its stages are found from clk along the chain of flip-flops
# that timer_run clears, because synthesis renames their output nets. Each output clocks the
# next stage, so it is declared a clock divided by two from the clock of its own stage, and
# the paths from the stages into the state machine are timed against clk.
# timer_run releases every stage together while all of them are clear, and the first stage
# toggles one clk cycle later, so no later stage sees a clock edge near the release. Their
# removal checks against edges of the divided clocks at that moment are therefore dropped.
# The first stage keeps its removal check against clk.
set stage_source [get_ports clk]
set stage_net [get_nets clk]
for {set i 0} {1} {incr i} {
  set stage_flop ""
  foreach pin [get_pins -quiet -of_objects $stage_net -filter "direction == input"] {
    set cell [get_full_name [get_cells -of_objects $pin]]
    set clear [get_pins -quiet $cell/RESET_B]
    if {[get_property $pin lib_pin_name] == "CLK" && [llength $clear] == 1
        && [get_full_name [get_nets -of_objects $clear]] == "timer_run"} {
      set stage_flop $cell
    }
  }
  if {$stage_flop == ""} {
    break
  }
  set stage_output [get_pins $stage_flop/Q]
  create_generated_clock -name timer$i -source $stage_source -divide_by 2 $stage_output
  if {$i > 0} {
    set_false_path -hold -to [get_pins $stage_flop/RESET_B]
  }
  set stage_source $stage_output
  set stage_net [get_nets -of_objects $stage_output]
}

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
