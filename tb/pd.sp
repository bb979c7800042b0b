* Duftank power-down current bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/tb/harness.spice
.param vdd=1.8 band0=0 band1=0 vthr=0.15
.options num_threads=1 klu

* enabled for 300 ns, then power-down with the reference still running
ven en_source 0 pwl(0 0 10n 0 10.1n {vdd} 310n {vdd} 310.1n 0)
vtest test_source 0 0

* in power-down, every code at both Vtune ends, 100 ns each
vvtune vtune_source 0 pwl(0 0.2 410n 0.2 411n 1.6 510n 1.6 511n 0.2 610n 0.2 611n 1.6
+ 710n 1.6 711n 0.2 810n 0.2 811n 1.6 910n 1.6 911n 0.2 1010n 0.2 1011n 1.6)
vband0 band0_source 0 pwl(0 0 510n 0 511n {vdd} 710n {vdd} 711n 0 910n 0 911n {vdd})
vband1 band1_source 0 pwl(0 0 710n 0 711n {vdd})

* bias current drawn from the pin, off in power-down
ibias ibias 0 pwl(0 0 10n 0 11n 100u 310n 100u 311n 0)

.control
save i(vdd)
tran 20p 1110n 0 20p

* average each slot over its last two reference periods
meas tran idd0 avg i(vdd) from=347.5n to=410n
meas tran idd1 avg i(vdd) from=447.5n to=510n
meas tran idd2 avg i(vdd) from=547.5n to=610n
meas tran idd3 avg i(vdd) from=647.5n to=710n
meas tran idd4 avg i(vdd) from=747.5n to=810n
meas tran idd5 avg i(vdd) from=847.5n to=910n
meas tran idd6 avg i(vdd) from=947.5n to=1010n
meas tran idd7 avg i(vdd) from=1047.5n to=1110n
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
