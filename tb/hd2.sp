* Duftank buffer harmonic bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/tb/harness.spice
.param vdd=1.8 vtune=0.9 band0=0 band1=1 vthr=0.15
.options num_threads=1 klu

* enable, test mode off
ven en_source 0 pulse(0 {vdd} 10n 100p 100p 2u 4u)
vtest test_source 0 0
vband0 band0_source 0 {band0*vdd}
vband1 band1_source 0 {band1*vdd}
vvtune vtune_source 0 {vtune}

* bias current drawn from the pin, started with en
ibias ibias 0 pulse(0 100u 10n 1n 1n 2u 4u)

.control
save v(lo_p) v(lo_n) v(tank_p) v(tank_n)
* The one-shot ends by 131 ns at every corner. The spurs are fitted over eight ref
* periods from 140 ns, and the harmonics over the last 100 carrier periods.
tran 5p 392n 0 5p
set wr_singlescale
set wr_vecnames
let output = v(lo_p) - v(lo_n)
let vdiff = v(tank_p) - v(tank_n)
wrdata hd2 output vdiff
.endc
.end
