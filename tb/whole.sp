* Duftank whole-circuit bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/tb/harness.spice
.include $ROOT/tb/counter.spice
.param vdd=1.8 vtune=1.3 band0=0 band1=0 vthr=0.15
.options num_threads=1 klu

* enable with test mode on
ven en_source 0 pulse(0 {vdd} 10n 100p 100p 2u 4u)
vtest test_source 0 {vdd}
vband0 band0_source 0 {band0*vdd}
vband1 band1_source 0 {band1*vdd}
vvtune vtune_source 0 {vtune}

* bias current drawn from the pin, started with en
ibias ibias 0 pulse(0 100u 10n 1n 1n 2u 4u)

* counter on the logic pins, slow pin into a tester load
xcounter ref_gated clk_div run flag sout duftank_counter_logic
csout sout 0 1p

.control
save v(tank_p) v(tank_n) v(clk_div) v(ref_gated) v(sout)
* 10 ps maximum step: trapezoidal integration then reads the carrier about 0.2 % low
* (2449.0 MHz against 2450.9 MHz at 7 ps, tt), 0.15 of a count of the test counter. The count
* rows compare the count with clk_div and with the tank's own zero crossings in the same run.
* The run ends at 1.46 us, 18 ns after the last bit of the frame on sout.
* copy the counter's image next to the run, where its model line finds it
shell cp $ROOT/build/rtl/duftank_counter_cosim.vvp duftank_counter_cosim.vvp
tran 10p 1.46u 0 10p
set wr_singlescale
set wr_vecnames
let vdiff = v(tank_p) - v(tank_n)
wrdata whole vdiff v(clk_div) v(ref_gated) v(sout)
.endc
.end
