# Counter power from the routed design

set results $::env(COUNTER_RESULTS)
read_liberty $::env(COUNTER_LIBERTY)
read_db $results/6_final.odb
read_spef $results/6_final.spef

# Clocks at their highest real rates: the reference and the 2.7 GHz carrier divided by 16
create_clock -name ref_clk -period 31.25 [get_ports ref_clk]
create_clock -name clk_div -period 5.926 [get_ports clk_div]
set_propagated_clock [all_clocks]

# Every net is given 0.1 transitions a clk_div cycle, more than the count and its adders
# make while the window is open. The reset and the flag are static in test mode.
set_power_activity -global -activity 0.1 -duty 0.5
set_power_activity -input_ports [get_ports {rst_n flag}] -activity 0 -duty 1

puts "counter_power: report_power with [file tail $::env(COUNTER_LIBERTY)]"
report_power -digits 6 > $::env(COUNTER_REPORT)
