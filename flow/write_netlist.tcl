# Gate netlist with supplies

# Every cell is written, fill and tap cells too, with its supply pins, for the SPICE netlist.
write_verilog -include_pwr_gnd $::env(RESULTS_DIR)/6_final_pg.v
