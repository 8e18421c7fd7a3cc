set period 100.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]

# The StrongARM decides on the falling edge of clk and its SR latch holds cmp
# until the next falling edge.
set_input_delay -clock clk -clock_fall -max 5.0 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0.5 [get_ports cmp]

set_input_delay -clock clk -max 20.0 [get_ports {code_in[*] code_load}]
set_input_delay -clock clk -min 0.0 [get_ports {code_in[*] code_load}]

# en is asynchronous to clk and only resets the flops. Bound its path to the
# reset pins to half a period instead of a recovery check against clk, and
# drop the removal check, because the synchroniser holds every other flop.
set_input_delay -clock clk 0.0 [get_ports en]
set_max_delay -ignore_clock_latency 50.0 -from [get_ports en]
set_false_path -hold -from [get_ports en]

# OUTPUTS
set_load 0.02 [all_outputs]
set_output_delay -clock clk -max 20.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
