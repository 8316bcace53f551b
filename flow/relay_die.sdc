# 500 MHz logic clock: the strobe divided by eight (times in ps)
create_clock -name clk -period 2000 [get_ports clk]
# setup: the strobe's cycle-to-cycle jitter and the divider's; hold: one edge launches and captures,
# so jitter cancels and 5 ps stands for the tree's variation beyond the derate below
set_clock_uncertainty -setup 20 [get_clocks clk]
set_clock_uncertainty -hold 5 [get_clocks clk]

# rst_n too: it leaves a synchroniser on the same clock, so recovery and removal are timed
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay 400 -clock clk $inputs
set_output_delay 400 -clock clk [all_outputs]
set_input_transition 20 [all_inputs]
set_load 2 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
