current_design nowsar_ctrl

# CLOCK, BOTH EDGES USED
set period 153.8
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 % derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Liberty's fanout limit, clock tree included
set_max_fanout 8 [current_design]

# DRIVERS AND LOADS
# each output into one analog input inverter and its wire
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# INPUTS
# cmp settles within 40 ns of the strobe's rising edge and holds through the comparator's reset.
# The controller takes it at the next falling edge.
set_input_delay -clock clk -max 40.0 [get_ports cmp]
set_input_delay -clock clk -min 1.0 [get_ports cmp]

# pd is asynchronous and its release passes a two-flop synchroniser, so no path from the port is
# timed. The synchroniser's output is timed as recovery and removal.
set_false_path -from [get_ports pd]

# OUTPUTS
# Outputs leave at a falling edge (step also ends at a rising one) and must reach the analog blocks
# within 5 ns, out of the 77 ns that the DAC has to settle. The delay is counted from the next
# rising edge.
set_output_delay -clock clk -max [expr {$period / 2.0 - 5.0}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
