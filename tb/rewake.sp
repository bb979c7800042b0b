* Duftank enable glitch bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/tb/harness.spice
.param vdd=1.8 vtune=0.9 band0=0 band1=1 vthr=0.15
.options num_threads=1 klu

* en high 60 ns, low 60 ns, high, then low glitches of 5 ns and 20 ns
ven en_source 0 dc {vdd} pwl(0 0 10n 0 10.1n {vdd} 70n {vdd} 70.1n 0 130n 0 130.1n {vdd}
+ 200n {vdd} 200.1n 0 205n 0 205.1n {vdd} 280n {vdd} 280.1n 0 300n 0 300.1n {vdd})
vtest test_source 0 0
vband0 band0_source 0 {band0*vdd}
vband1 band1_source 0 {band1*vdd}
vvtune vtune_source 0 {vtune}

* bias current from the bench, following en
ibias ibias 0 dc 100u pwl(0 0 10n 0 11n 100u 70n 100u 71n 0 130n 0 131n 100u
+ 200n 100u 201n 0 205n 0 206n 100u 280n 100u 281n 0 300n 0 301n 100u)

.control
let supply_end = 0
save v(vdd) v(tank_p) v(tank_n) v(en) v(xdut.fast) v(xdut.pgate) v(ibias) v(xdut.vgate) v(xdut.vwell)
+ v(xdut.xcore.gate_p) v(xdut.xcore.gate_n)
* A 5 ps maximum step, which takes about 0.7 times the CPU of 3.5 ps. The tail's gate charge
* under the 2 f0 ripple on its drain then integrates to a false current of some 40 nA out of
* pgate at ss_cold, but only once the last one-shot has let pgate go: over the 40 ns left of
* the run that moves pgate by about 0.15 mV, against the 1 mV of the steady-state check.
tran 5p 460n 0 5p
set wr_singlescale
set wr_vecnames
let vdiff = v(tank_p) - v(tank_n)
let fast = v(xdut.fast)
let pgate = v(xdut.pgate)
let vgate = v(xdut.vgate)
let vwell = v(xdut.vwell)
let gate_p = v(xdut.xcore.gate_p)
let gate_n = v(xdut.xcore.gate_n)
wrdata rewake vdiff v(en) fast pgate vgate vwell gate_p gate_n
meas tran supply_end avg v(vdd) from=440n to=460n
let const.supply_end = supply_end
destroy all

* find the DC targets of the slow nodes at the enabled operating point
* The operating point runs from the supply that the macro saw at the end of the transient,
* because vwell, vgate and the diode node all follow vdd and the LDO's drop differs.
alter rldo = 1u
alter vdd dc = $&supply_end
op
let dc_diode = v(ibias)
let dc_vgate = v(xdut.vgate)
let dc_vwell = v(xdut.vwell)
echo "dc_diode_v = $&dc_diode"
echo "dc_vgate_v = $&dc_vgate"
echo "dc_vwell_v = $&dc_vwell"
.endc
.end
