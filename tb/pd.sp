* Duftank power-down current bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/tb/harness.spice
.include $ROOT/build/flow/duftank_counter_power.spice
.param vdd=1.8 band0=0 band1=0 vthr=0.15
.options num_threads=1 klu

* enabled for 150 ns, past the end of the one-shot (about 112 ns at ff_hot), then power-down
* with the reference still running
ven en_source 0 pwl(0 0 10n 0 10.1n {vdd} 160n {vdd} 160.1n 0)
vtest test_source 0 0

* in power-down, every code at both Vtune ends, 100 ns each
vvtune vtune_source 0 pwl(0 0.2 260n 0.2 261n 1.6 360n 1.6 361n 0.2 460n 0.2 461n 1.6
+ 560n 1.6 561n 0.2 660n 0.2 661n 1.6 760n 1.6 761n 0.2 860n 0.2 861n 1.6)
vband0 band0_source 0 pwl(0 0 360n 0 361n {vdd} 560n {vdd} 561n 0 760n 0 761n {vdd})
vband1 band1_source 0 pwl(0 0 560n 0 561n {vdd})

* bias current drawn from the pin, off in power-down
ibias ibias 0 pwl(0 0 10n 0 11n 100u 160n 100u 161n 0)

* counter leakage from its routed netlist at the fast hot Liberty corner (1.95 V, 100 C), the
* same at every corner of this bench
xcounter vdd 0 duftank_counter_leakage

.control
save i(vdd)
tran 20p 960n 0 20p

* average each slot over its last two reference periods
meas tran idd0 avg i(vdd) from=197.5n to=260n
meas tran idd1 avg i(vdd) from=297.5n to=360n
meas tran idd2 avg i(vdd) from=397.5n to=460n
meas tran idd3 avg i(vdd) from=497.5n to=560n
meas tran idd4 avg i(vdd) from=597.5n to=660n
meas tran idd5 avg i(vdd) from=697.5n to=760n
meas tran idd6 avg i(vdd) from=797.5n to=860n
meas tran idd7 avg i(vdd) from=897.5n to=960n
let worst = 0
let slot = -idd0 * 1e6
echo "idd_slot0_ua = $&slot"
let worst = max(worst, slot)
let slot = -idd1 * 1e6
echo "idd_slot1_ua = $&slot"
let worst = max(worst, slot)
let slot = -idd2 * 1e6
echo "idd_slot2_ua = $&slot"
let worst = max(worst, slot)
let slot = -idd3 * 1e6
echo "idd_slot3_ua = $&slot"
let worst = max(worst, slot)
let slot = -idd4 * 1e6
echo "idd_slot4_ua = $&slot"
let worst = max(worst, slot)
let slot = -idd5 * 1e6
echo "idd_slot5_ua = $&slot"
let worst = max(worst, slot)
let slot = -idd6 * 1e6
echo "idd_slot6_ua = $&slot"
let worst = max(worst, slot)
let slot = -idd7 * 1e6
echo "idd_slot7_ua = $&slot"
let worst = max(worst, slot)
echo "idd_ua = $&worst"
.endc
.end
