* Duftank counter in co-simulation

.subckt duftank_counter_logic ref_gated clk_div run flag sout
* inputs[3:0] of the wrapper, most significant first
abridge_in [run flag clk_div ref_gated] [run_d flag_d clk_div_d ref_d] counter_bridge_in
.model counter_bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* ngspice lowers the case of this line, so an absolute path fails under any folder with a
* capital letter. Each deck that includes this file copies the .vvp, built from rtl/, into its
* run folder before its transient, and the image is named relative to that folder.
acounter [run_d flag_d clk_div_d ref_d] [sout_d] counter_model
.model counter_model d_cosim simulation="ivlng" sim_args=["duftank_counter_cosim.vvp"]

abridge_out [sout_d] [sout_ideal] counter_bridge_out
.model counter_bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
rout sout_ideal sout 100
.ends duftank_counter_logic
