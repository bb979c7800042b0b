* Duftank wake-up bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/tb/harness.spice
.param vdd=1.8 vtune=0.9 band0=0 band1=1 vthr=0.15
.options num_threads=1 klu

* enable, test mode and Vtune
ven en_source 0 dc {vdd} pulse(0 {vdd} 10n 100p 100p 2u 4u)
vtest test_source 0 0
vband0 band0_source 0 {band0*vdd}
vband1 band1_source 0 {band1*vdd}
vvtune vtune_source 0 {vtune}

* bias current drawn from the pin, started with en
ibias ibias 0 dc 100u pulse(0 100u 10n 1n 1n 2u 4u)

.control
let supply_end = 0
save v(tank_p) v(tank_n) v(en) v(vdd) v(xdut.fast) v(xdut.boost) v(xdut.pgate) v(ibias) v(xdut.xcore.source_p)
+ v(xdut.vgate) v(xdut.vwell) v(xdut.xcore.gate_p) v(xdut.xcore.gate_n)
+ @r.xdut.xwires.rcore_supply[i] @m.xdut.xbias.xdiode.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbias.xdiode.msky130_fd_pr__pfet_01v8[gm]
* A 5 ps maximum step, which takes about 0.7 times the CPU of 3.5 ps. The tail's gate charge
* under the 2 f0 ripple on its drain then integrates to a false current of some 40 nA out of
* pgate at ss_cold, but only once the one-shot has let pgate go: over the 40 to 60 ns left of
* the run that moves pgate by about 0.12 mV, against the 1 mV of the steady-state check.
tran 5p 170n 0 5p
set wr_singlescale
set wr_vecnames
* The core's supply carries the tail current, and Cf's current, which averages out.
* The diode's gm / Id stands in for the tail's.
let tail_id = @r.xdut.xwires.rcore_supply[i]
let gm_over_id = @m.xdut.xbias.xdiode.msky130_fd_pr__pfet_01v8[gm] / @m.xdut.xbias.xdiode.msky130_fd_pr__pfet_01v8[id]
let source_p = v(xdut.xcore.source_p)
let fast = v(xdut.fast)
let pgate = v(xdut.pgate)
let diode = v(ibias)
let boost = v(xdut.boost)
let vgate = v(xdut.vgate)
let vwell = v(xdut.vwell)
let gate_p = v(xdut.xcore.gate_p)
let gate_n = v(xdut.xcore.gate_n)
let supply = v(vdd)
meas tran supply_end avg v(vdd) from=150n to=170n
wrdata wake.txt v(tank_p) v(tank_n) v(en) fast boost pgate diode source_p tail_id gm_over_id
+ vgate vwell gate_p gate_n supply
let const.supply_end = supply_end
destroy all

* find the DC targets of the slow nodes at the enabled operating point
* The operating point runs from the supply that the macro saw at the end of the transient,
* because vwell, vgate and the diode node all follow vdd and the LDO's drop differs.
alter rldo = 1u
alter vdd dc = $&supply_end
op
* read the tail's own saturation voltage from its BSIM4 operating point
let dc_tail_vdsat = @m.xdut.xcore.xtail.msky130_fd_pr__pfet_01v8[vdsat]
echo "dc_tail_vdsat_v = $&dc_tail_vdsat"
let dc_diode = v(ibias)
let dc_vgate = v(xdut.vgate)
let dc_vwell = v(xdut.vwell)
echo "dc_diode_v = $&dc_diode"
echo "dc_vgate_v = $&dc_vgate"
echo "dc_vwell_v = $&dc_vwell"
.endc
.end
