# nowsar_ctrl: timing constraints. One clock, used on both edges (architecture section 3).
current_design nowsar_ctrl

set period 153.8
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The kit's Liberty limits fanout to 8; the clock tree is held to it too.
set_max_fanout 8 [current_design]

# Drivers and loads: each input from a 4x buffer; each output into an analog block's input inverter
# and its wire (10 fF).
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# cmp: the comparator's NAND latch changes only after a rising edge (its strobe) and holds through
# the comparator's reset; its decision is budgeted within 40 ns of that edge. The controller takes it
# at the following falling edge, half a period later.
set_input_delay -clock clk -max 40.0 [get_ports cmp]
set_input_delay -clock clk -min 1.0 [get_ports cmp]

# pd: asynchronous power-down; it resets the release synchroniser directly and its release is
# taken by that synchroniser's two flip-flops, so no path from the port is timed. The synchroniser's
# output, which resets every other register, is timed (recovery and removal).
set_false_path -from [get_ports pd]

# Outputs: launched at a falling edge (at a rising edge for the end of step); each must reach the
# analog side within 5 ns of its edge, out of the 77 ns that the DAC has to settle. Counted from
# the rising edge half a period after a falling launch: required at launch + 5 ns.
set_output_delay -clock clk -max [expr {$period / 2.0 - 5.0}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
