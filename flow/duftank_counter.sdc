# Duftank counter constraints

# Clocks
# clk_div is timed at 5.8 ns, a little under the 5.93 ns of the highest carrier (2.7 GHz) / 16.
create_clock -name ref_clk -period 31.25 [get_ports ref_clk]
create_clock -name clk_div -period 5.8 [get_ports clk_div]
set_clock_uncertainty 0.1 [all_clocks]

# Derate every corner by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Pin environment
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.02 [all_outputs]
set_output_delay 10 -clock ref_clk [get_ports sout]

# Asynchronous inputs
# rst_n is asserted asynchronously and released through a two-flop synchroniser in each
# domain, and flag is synchronised in the reference domain, so neither has an input delay.
set_false_path -from [get_ports rst_n]
set_false_path -from [get_ports flag]

# Crossings between the two asynchronous clocks
# The window enters the clk_div domain through a two-flop synchroniser. Its path is only
# bounded, at one clk_div period, so that the window's latency stays near the synchroniser's.
set_max_delay 5.8 -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks clk_div]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks clk_div]

# The count enters the reference domain without a synchroniser. It stops at most three clk_div
# cycles after the window falls, and the reference domain loads it three reference cycles
# (93.75 ns) after the window falls, so it is quasi-static at the load for any clk_div above
# 64 MHz and needs no clock relation. Its path is only bounded, at one clk_div period.
set_max_delay 5.8 -ignore_clock_latency -from [get_clocks clk_div] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks clk_div] -to [get_clocks ref_clk]
