* Duftank wire loads

.subckt duftank_wires tank_p tank_n gate_p gate_n bit0_p bit0_n bit1_p bit1_n pgate vwell lo_p lo_n clk_div vss

* tank routing on the top metals, block inputs and the buffer and detector couplings
ctank_p tank_p vss 60f
ctank_n tank_n vss 60f

* MIM bottom plates, 5 % of the plate
cgate_p gate_p vss 137f
cgate_n gate_n vss 137f
cfix_p tank_p vss 19f
cfix_n tank_n vss 19f
cbit0_p bit0_p vss 8f
cbit0_n bit0_n vss 8f
cbit1_p bit1_p vss 16f
cbit1_n bit1_n vss 16f

* bias and output routing
cpgate pgate vss 20f
cvwell vwell vss 20f
clo_p lo_p vss 15f
clo_n lo_n vss 15f
cclk_div clk_div vss 10f
.ends duftank_wires
