* Duftank enable glitch bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/tb/harness.spice
.param vdd=1.8 vtune=0.9 band0=0 band1=1 vthr=0.15
.options num_threads=1 klu

* en high 60 ns, low 60 ns, high, then low glitches of 5 ns and 20 ns
ven en_source 0 pwl(0 0 10n 0 10.1n {vdd} 70n {vdd} 70.1n 0 130n 0 130.1n {vdd}
+ 200n {vdd} 200.1n 0 205n 0 205.1n {vdd} 280n {vdd} 280.1n 0 300n 0 300.1n {vdd})
vtest test_source 0 0
vband0 band0_source 0 {band0*vdd}
vband1 band1_source 0 {band1*vdd}
vvtune vtune_source 0 {vtune}

* bias current from the bench, following en
ibias ibias 0 pwl(0 0 10n 0 11n 100u 70n 100u 71n 0 130n 0 131n 100u
+ 200n 100u 201n 0 205n 0 206n 100u 280n 100u 281n 0 300n 0 301n 100u)

.control
save v(tank_p) v(tank_n) v(en) v(xdut.fast)
tran 5p 900n 0 5p
set wr_singlescale
set wr_vecnames
let vdiff = v(tank_p) - v(tank_n)
let fast = v(xdut.fast)
wrdata rewake vdiff v(en) fast
.endc
.end
