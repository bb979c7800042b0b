* Duftank wire loads

.subckt duftank_wires tank_p tank_n pgate vwell lo_p lo_n clk_div vdd vdd_core vss

* tank routing on the top metals to the coil, the buffer and the detector
ctank_p tank_p vss 60f
ctank_n tank_n vss 60f

* supply rail from the macro's vdd to the core's tail and Cf
rcore_supply vdd vdd_core 0.2

* bias and output routing
cpgate pgate vss 20f
cvwell vwell vss 20f
clo_p lo_p vss 15f
clo_n lo_n vss 15f
cclk_div clk_div vss 10f
.ends duftank_wires
