* Duftank enabled power bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/tb/harness.spice
.include $ROOT/build/flow/duftank_counter_power.spice
.param vdd=1.8 vtune=0.9 band0=0 band1=1 vthr=0.15
.options num_threads=1 klu

* every block enabled, test mode on
ven en_source 0 pulse(0 {vdd} 10n 100p 100p 2u 4u)
vtest test_source 0 {vdd}
vband0 band0_source 0 {band0*vdd}
vband1 band1_source 0 {band1*vdd}
vvtune vtune_source 0 {vtune}

* bias current drawn from the pin, started with en
ibias ibias 0 pulse(0 100u 10n 1n 1n 2u 4u)

* counter power from its routed netlist at the typical Liberty corner, the clocks at their
* highest rates, the same at every corner of this bench
xcounter vdd 0 duftank_counter_enabled

.control
save i(vdd)
tran 5p 237.5n 0 5p

* average over three reference periods after the one-shot, which ends by 131 ns at every
* corner; the bias current is drawn from vdd too
let supply = @vdd[dc]
meas tran idd avg i(vdd) from=143.75n to=237.5n
let enabled = -idd * supply * 1e3
echo "enabled_mw = $&enabled"
.endc
.end
