* Duftank macro

.subckt duftank vdd vss en test band0 band1 vtune ibias vthr ref tank_p tank_n lo_p lo_n
+ clk_div flag run ref_gated
xcontrol en test band0 band1 ref ibias fast boost tank_p bank0 bank1 bank_off0 bank_off1 run ref_gated
+ vdd vss duftank_control
xbias ibias en fast boost pgate vwell vgate vdd vss duftank_bias
xcore tank_p tank_n vtune vwell vgate bank0 bank1 bank_off0 bank_off1 pgate vdd_core vss duftank_core
xbuffer tank_p tank_n en lo_p lo_n vdd vss duftank_buffer
xdivider lo_p run clk_div vdd vss duftank_divider
xdetector tank_p tank_n vthr ref en run flag vdd vss duftank_detector

* wire loads between the blocks, the core's own from its extracted layout
xwires tank_p tank_n pgate vwell lo_p lo_n clk_div vdd vdd_core vss duftank_wires
.ends duftank
