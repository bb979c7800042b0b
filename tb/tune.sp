* Duftank tuning bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/tb/harness.spice
.param vdd=1.8 band0=0 band1=0 vthr=0.15
* reltol 1e-4 on purpose. At the default 1e-3 the frequency on the steep part of the C-V
* curve moved by 0.012 % between 5 ps and 2.5 ps, over the 0.01 % that make timestep allows.
.options num_threads=1 klu reltol=1e-4

* enable, test mode and Vtune
ven en_source 0 pulse(0 {vdd} 10n 100p 100p 2u 4u)
vtest test_source 0 0
vband0 band0_source 0 {band0*vdd}
vband1 band1_source 0 {band1*vdd}
* Vtune at 0.2 V through wake-up (96 ns), then steps of 0.2 V to 1.6 V, each one 31.25 ns period of ref
* Each plateau is exactly one ref period because the detector's comparator, clocked by ref,
* pulls the carrier by a few tenths of a megahertz. The last 12 ns of every plateau then sit at
* the same ref phase, so that ripple cannot make a flat part of the curve read as rising.
* A B source sets no breakpoints at the corners, where a PWL source stopped the 9.7 ps
* run with "Timestep too small".
bvtune vtune_source 0 v = pwl(time,
+ 0, 0.2, 106.25n, 0.2, 107.25n, 0.4, 137.5n, 0.4, 138.5n, 0.6, 168.75n, 0.6, 169.75n, 0.8,
+ 200n, 0.8, 201n, 1.0, 231.25n, 1.0, 232.25n, 1.2, 262.5n, 1.2, 263.5n, 1.4, 293.75n, 1.4,
+ 294.75n, 1.6, 325n, 1.6)

* bias current drawn from the pin, started with en
ibias ibias 0 pulse(0 100u 10n 1n 1n 2u 4u)

.control
let supply = @vdd[dc]
let code = 0
while code < 4
  let bit0 = code % 2
  let bit1 = floor(code / 2)
  let level0 = bit0 * supply
  let level1 = bit1 * supply
  alter vband0 dc = $&level0
  alter vband1 dc = $&level1
  save v(tank_p) v(tank_n) v(vtune_source) v(vtune) v(xdut.vwell)
  + v(xdut.xcore.gate_p) v(xdut.xcore.gate_n) v(xdut.bank0) v(xdut.bank1)
  + v(xdut.xcore.bit0_p) v(xdut.xcore.bit0_n) v(xdut.xcore.bit1_p) v(xdut.xcore.bit1_n)
  * 9.7 ps halves the CPU time of 5 ps. The post script removes the trapezoidal bias,
  * about 0.2 % at this step, from every plateau.
  tran 1p 325n 0 9.7p

  * record the carrier for the post script
  let vdiff = v(tank_p) - v(tank_n)
  let vtune_step = v(vtune_source)
  set wr_singlescale
  set wr_vecnames
  wrdata tune$&code vdiff vtune_step

  * find the largest voltage across the bank switches and the varactors
  let switch_max = vecmax(abs(v(xdut.xcore.bit0_p) - v(xdut.bank0)))
  let switch_max = max(switch_max, vecmax(abs(v(xdut.xcore.bit0_n) - v(xdut.bank0))))
  let switch_max = max(switch_max, vecmax(abs(v(xdut.xcore.bit0_p) - v(xdut.xcore.bit0_n))))
  let switch_max = max(switch_max, vecmax(abs(v(xdut.xcore.bit1_p) - v(xdut.bank1))))
  let switch_max = max(switch_max, vecmax(abs(v(xdut.xcore.bit1_n) - v(xdut.bank1))))
  let switch_max = max(switch_max, vecmax(abs(v(xdut.xcore.bit1_p) - v(xdut.xcore.bit1_n))))
  let switch_max = max(switch_max, vecmax(abs(v(xdut.xcore.bit0_p))))
  let switch_max = max(switch_max, vecmax(abs(v(xdut.xcore.bit0_n))))
  let switch_max = max(switch_max, vecmax(abs(v(xdut.xcore.bit1_p))))
  let switch_max = max(switch_max, vecmax(abs(v(xdut.xcore.bit1_n))))
  let switch_max = max(switch_max, vecmax(abs(v(xdut.bank0))))
  let switch_max = max(switch_max, vecmax(abs(v(xdut.bank1))))
  let varactor_max = vecmax(abs(v(xdut.xcore.gate_p) - v(vtune)))
  let varactor_max = max(varactor_max, vecmax(abs(v(xdut.xcore.gate_n) - v(vtune))))
  let varactor_max = max(varactor_max, vecmax(abs(v(xdut.xcore.gate_p) - v(xdut.vwell))))
  let varactor_max = max(varactor_max, vecmax(abs(v(xdut.xcore.gate_n) - v(xdut.vwell))))
  let varactor_max = max(varactor_max, vecmax(abs(v(vtune) - v(xdut.vwell))))
  echo "switch_v_code$&code = $&switch_max"
  echo "varactor_v_code$&code = $&varactor_max"

  * find the largest forward bias of the varactor source and drain junctions
  let forward_max = vecmax(v(vtune) - v(xdut.vwell))
  echo "forward_bias_code$&code = $&forward_max"
  destroy all
  let code = code + 1
end
.endc
.end
