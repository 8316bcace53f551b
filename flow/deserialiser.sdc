# 4 GHz bit clock, the bit's delayed strobe, and the 500 MHz logic clock (times in ps)
create_clock -name bit_clock -period 250 [get_ports bit_clock]
create_clock -name clk -period 2000 [get_ports clk]
set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold 5 [all_clocks]

# SR latch outputs
# The odd sampler fires on the rising edge and its latch output changes at least 170 ps later at
# slow. The even sampler fires on the falling edge half a period earlier, so its output changes
# 170 - 125 = 45 ps after the rising edge that takes it.
set_input_delay 170 -clock bit_clock [get_ports d_odd]
set_input_delay 45 -clock bit_clock [get_ports d_even]

# resets from synchronisers on their own clocks, a fifth of the period as on relay_die's ports
set_input_delay 50 -clock bit_clock [get_ports bit_rst_n]
set_input_delay 400 -clock clk [get_ports rst_n]

# relay_die takes rx_word 400 ps after the edge, which leaves 1,600 ps here
set_output_delay 1600 -clock clk [all_outputs]
set_input_transition 20 [delete_from_list [all_inputs] [get_ports {bit_clock clk}]]
set_load 2 [all_outputs]

# bit clock to logic clock
# The two clocks come from one strobe with a fixed but unknown phase, so the crossing is bounded
# by a maximum delay and never cut. The Gray pointer takes two logic-clock flip-flops and a compare
# before a word register is read, so a held word is read at least two logic cycles after it is
# written. The pointer itself steps once a logic cycle and must land within one step.
set_max_delay 4000 -from [get_clocks bit_clock] -to [get_clocks clk]
set_max_delay 2000 -from [get_cells write_gray*] -to [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
