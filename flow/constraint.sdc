# Trim search constraints

current_design trimsearch

# Clocks
# Each period is about 5% under its shortest, the tester's 10 ns and CLK's 33.6 ns at code 127, fast_hot
set tester_period 9.5
set oscillator_period 32.0
create_clock -name clock -period $tester_period [get_ports clock]
create_clock -name oscillator -period $oscillator_period [get_ports oscillator]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Tester inputs and outputs
set inputs [get_ports {start target[*] window[*]}]
set_input_delay -clock clock -max 2.0 $inputs
set_input_delay -clock clock -min 0.1 $inputs
set_output_delay -clock clock -max 2.0 [all_outputs]
set_output_delay -clock clock -min 0.0 [all_outputs]

# Release reset on a falling edge of the tester clock
set_input_delay -clock clock -clock_fall -max 2.0 [get_ports reset]
set_input_delay -clock clock -clock_fall -min 0.1 [get_ports reset]

# Bound the Gray bus into the first sampling stage by 30 ns, under one CLK period,
# so that a sample can never mix two counts. A min-delay of 0 stands in for the hold
# check, which has no meaning between the two unrelated clocks.
set gray_meta [get_cells gray_meta*]
set_max_delay 30.0 -ignore_clock_latency -from [get_clocks oscillator] -to $gray_meta
set_min_delay 0.0 -ignore_clock_latency -from [get_clocks oscillator] -to $gray_meta

# Bound the reset into the oscillator domain by the same 30 ns. It asserts the
# counter's reset at once and is released through two flip-flops on CLK, so only its
# arrival within one CLK period matters.
set oscillator_resets [get_cells {reset_meta* counter_reset*}]
set_max_delay 30.0 -ignore_clock_latency -from [get_ports reset] -to $oscillator_resets
set_min_delay 0.0 -ignore_clock_latency -from [get_ports reset] -to $oscillator_resets
