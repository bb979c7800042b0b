* Duftank bench harness

.include $ROOT/spice/duftank_core.spice
.include $ROOT/spice/duftank_bias.spice
.include $ROOT/spice/duftank_control.spice
.include $ROOT/spice/duftank_buffer.spice
.include $ROOT/spice/tspc_div2_first.spice
.include $ROOT/spice/tspc_div2.spice
.include $ROOT/spice/duftank_divider.spice
.include $ROOT/spice/duftank_detector.spice
.include $ROOT/spice/duftank_coil.spice
.include $ROOT/spice/duftank_wires.spice
.include $ROOT/spice/duftank.spice
.include $ROOT/tb/mixer_load.spice
.include $ROOT/tb/logic_load.spice

* supply from the radio's LDO, 1 ohm of output resistance and 100 pF of local decoupling
vdd vdd_ldo 0 {vdd}
rldo vdd_ldo vdd 1
cdecouple vdd 0 100p

* static pins, each through its source resistance
ren en_source en 1k
rtest test_source test 1k
rband0 band0_source band0 1k
rband1 band1_source band1 1k
rvtune vtune_source vtune 1k
vvthr vthr_source 0 {vthr}
rvthr vthr_source vthr 10k

* 32 MHz reference with 0.5 ns edges
vref ref_source 0 pulse(0 {vdd} 3n 500p 500p 15.125n 31.25n)
rref ref_source ref 100

* macro, coil and loads
xdut vdd 0 en test band0 band1 vtune ibias vthr ref tank_p tank_n lo_p lo_n clk_div flag run ref_gated
+ duftank
xcoil tank_p tank_n duftank_coil
xmixer_p lo_p vdd 0 mixer_gate
xmixer_n lo_n vdd 0 mixer_gate
xload_clk clk_div vdd 0 logic_input
xload_flag flag vdd 0 logic_input
xload_run run vdd 0 logic_input
xload_ref ref_gated vdd 0 logic_input
