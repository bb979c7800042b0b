* Duftank phase-noise bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/tb/harness.spice
.param vdd=1.8 vtune=0.9 band0=0 band1=1 vthr=0.15
* KLU breaks .noise, so this bench keeps the sparse solver
.options num_threads=1 sparse

* enable, test mode and Vtune
ven en_source 0 dc {vdd} pulse(0 {vdd} 10n 100p 100p 2u 4u)
vtest test_source 0 0
vband0 band0_source 0 {band0*vdd}
vband1 band1_source 0 {band1*vdd}
vvtune vtune_source 0 {vtune}

* bias current drawn from the pin, started with en
ibias ibias 0 dc 100u pulse(0 100u 10n 1n 1n 2u 4u)

* small-signal probes, idle in the transients
iac tank_n tank_p dc 0 ac 0
isource 0 xdut.xcore.source_p dc 0 ac 0
iwell 0 xdut.vwell dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
let supply = @vdd[dc]

* run the carrier at two bias currents for amplitude, f0 and pushing
save v(tank_p) v(tank_n) @m.xdut.xcore.xtail.msky130_fd_pr__pfet_01v8[id]
tran 5p 400n 0 5p
let vdiff = v(tank_p) - v(tank_n)
let tail_id = @m.xdut.xcore.xtail.msky130_fd_pr__pfet_01v8[id]
wrdata pnoise_nominal vdiff tail_id
destroy all
alter @ibias[pulse] = [ 0 110u 10n 1n 1n 2u 4u ]
save v(tank_p) v(tank_n) @m.xdut.xcore.xtail.msky130_fd_pr__pfet_01v8[id]
tran 5p 400n 0 5p
let vdiff = v(tank_p) - v(tank_n)
let tail_id = @m.xdut.xcore.xtail.msky130_fd_pr__pfet_01v8[id]
wrdata pnoise_pushed vdiff tail_id
destroy all
alter @ibias[pulse] = [ 0 100u 10n 1n 1n 2u 4u ]

* clear the transients' save list, which would also hide the noise vectors
delete all

* linearise at the enabled operating point
op
let gm_n = @m.xdut.xcore.xnp.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm_p = @m.xdut.xcore.xpp.msky130_fd_pr__pfet_01v8_lvt[gm]
let gm_tail = @m.xdut.xcore.xtail.msky130_fd_pr__pfet_01v8[gm]
echo "op_gm_n_s = $&gm_n"
echo "op_gm_p_s = $&gm_p"
echo "op_gm_tail_s = $&gm_tail"

* tank admittance around resonance
alter @iac[acmag] = 1
ac lin 401 1.8g 3.2g
let admittance = 1 / (v(tank_p) - v(tank_n))
wrdata pnoise_admittance real(admittance) imag(admittance)
destroy all

* noise of the tank and the active devices at resonance
op
noise v(tank_p, tank_n) iac lin 1 2.442g 2.442g 1
setplot noise1
let total = onoise_spectrum
let active = onoise.m.xdut.xcore.xnp.msky130_fd_pr__nfet_01v8_lvt^2
let active = active + onoise.m.xdut.xcore.xnn.msky130_fd_pr__nfet_01v8_lvt^2
let active = active + onoise.m.xdut.xcore.xpp.msky130_fd_pr__pfet_01v8_lvt^2
let active = active + onoise.m.xdut.xcore.xpn.msky130_fd_pr__pfet_01v8_lvt^2
let active = active + onoise.m.xdut.xcore.xtail.msky130_fd_pr__pfet_01v8^2
let total_sq = total^2
echo "noise_total_v2 = $&total_sq"
echo "noise_active_v2 = $&active"
destroy all
alter @iac[acmag] = 0

* baseband noise at the varactor gate, the gate bias, the well and the tail
* The kit's res_high_po is noisy in .noise, so each node's total already holds its resistors.
op
noise v(xdut.xcore.gate_p) iac lin 1 1meg 1meg 1
setplot noise1
let rb_noise = onoise_r.xdut.xcore.xrbp.rbody^2 + onoise_r.xdut.xcore.xrbp.rhead^2
echo "rb_noise_v2 = $&rb_noise"
destroy all
noise v(xdut.vgate) iac lin 1 1meg 1meg 1
setplot noise1
let vgate_noise = onoise_spectrum^2
echo "vgate_noise_v2 = $&vgate_noise"
destroy all
noise v(xdut.vwell) iac lin 1 1meg 1meg 1
setplot noise1
let well_noise = onoise_spectrum^2
echo "well_noise_v2 = $&well_noise"
destroy all
noise v(xdut.pgate) iac lin 1 1meg 1meg 1
setplot noise1
let pgate_noise = onoise_spectrum^2
echo "pgate_noise_v2 = $&pgate_noise"
destroy all
noise v(xdut.xcore.source_p) iac lin 1 1meg 1meg 1
setplot noise1
let tail_own = onoise.m.xdut.xcore.xtail.msky130_fd_pr__pfet_01v8^2
echo "tail_own_noise_v2 = $&tail_own"
destroy all

* impedance that turns the tail current noise into source_p voltage
alter @isource[acmag] = 1
ac lin 1 1meg 1meg
let source_z = abs(v(xdut.xcore.source_p))
echo "source_impedance_ohm = $&source_z"
destroy all
alter @isource[acmag] = 0

* resonance shifts for Kvco and the well sensitivity
* The well sits behind a large resistance, so a fraction of a microampere moves it some 20 mV.
alter @iac[acmag] = 1
let step = 0
while step < 3
  if step = 1
    alter vvtune dc = 0.92
  end
  if step = 2
    alter vvtune dc = 0.9
    alter iwell dc = 0.2u
  end
  op
  let well_v = v(xdut.vwell)
  let tune_v = v(vtune)
  echo "probe_well_v$&step = $&well_v"
  echo "probe_tune_v$&step = $&tune_v"
  destroy all
  ac lin 401 1.8g 3.2g
  let admittance = 1 / (v(tank_p) - v(tank_n))
  wrdata pnoise_probe$&step imag(admittance)
  destroy all
  let step = step + 1
end
.endc
.end
