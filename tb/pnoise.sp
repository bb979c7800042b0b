* Duftank phase-noise bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/tb/harness.spice
.param vdd=1.8 vtune=0.9 band0=0 band1=0 vthr=0.15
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
let band_low = 2400e6
let band_high = 2483.5e6

* map the small-signal resonance of every code at Vtune 0.2 to 1.6 V in 0.2 V steps
setplot const
let scan = vector(32)
let carrier = 0
let noise_at = 0
alter @iac[acmag] = 1
let code = 0
while code < 4
  let level0 = (code % 2) * supply
  let level1 = floor(code / 2) * supply
  alter vband0 dc = $&level0
  alter vband1 dc = $&level1
  let point = 0
  while point < 8
    let tune = 0.2 + 0.2 * point
    alter vvtune dc = $&tune
    op
    ac lin 141 1.8g 3.2g
    let susceptance = imag(1 / (v(tank_p) - v(tank_n)))
    meas ac resonance when susceptance=0 rise=1
    let const.scan[8 * const.code + const.point] = resonance
    destroy all
    setplot const
    let point = point + 1
  end
  let code = code + 1
end

* take the code with the largest margin beyond the band edges
* A first pass assumes the carrier at the small-signal resonance; the transients below
* then give the ratio of the two, and the band edges are placed with it.
let ratio = 1
let pass = 0
while pass < 2
  let best_code = 0
  let best_margin = -1e12
  let code = 0
  while code < 4
    let top = ratio * scan[8 * code]
    let bottom = ratio * scan[8 * code + 7]
    let margin = min(top - band_high, band_low - bottom)
    if margin > best_margin
      let best_code = code
      let best_margin = margin
    end
    let code = code + 1
  end

  * find the Vtune of the band centre and of both band edges on the scan, descending in f
  let targets = vector(3)
  let targets[0] = (band_low + band_high) / 2
  let targets[1] = band_high
  let targets[2] = band_low
  let found = vector(3)
  let which = 0
  while which < 3
    let goal = targets[which] / ratio
    let found[which] = 0.2
    if goal < scan[8 * best_code + 7]
      let found[which] = 1.6
    end
    let point = 0
    while point < 7
      let upper = scan[8 * best_code + point]
      let lower = scan[8 * best_code + point + 1]
      if goal <= upper
        if goal >= lower
          let found[which] = 0.2 + 0.2 * (point + (upper - goal) / (upper - lower))
        end
      end
      let point = point + 1
    end
    let which = which + 1
  end
  let tune_centre = found[0]
  let tune_top = found[1]
  let tune_bottom = found[2]

  * run the carrier at the band centre, at two bias currents for amplitude, f0 and pushing
  if pass = 0
    let level0 = (best_code % 2) * supply
    let level1 = floor(best_code / 2) * supply
    alter vband0 dc = $&level0
    alter vband1 dc = $&level1
    alter vvtune dc = $&tune_centre
    alter @iac[acmag] = 0
    save v(tank_p) v(tank_n) @r.xdut.xwires.rcore_supply[i]
    * 9.7 ps takes about 0.6 times the CPU time of 5 ps. Trapezoidal integration then reads the
    * carrier about 0.2 % low, (w h)^2 / 12, which is removed here with the effective
    * step of the window, sqrt(sum h^3 / sum h), and in the post script for both runs.
    tran 1p 200n 0 9.7p
    let vdiff = v(tank_p) - v(tank_n)
    let tail_id = @r.xdut.xwires.rcore_supply[i]
    wrdata pnoise_nominal vdiff tail_id
    meas tran first when vdiff=0 rise=1 td=100n
    meas tran last when vdiff=0 rise=201 td=100n
    let t = time
    let last_index = length(t) - 1
    let h = t[1,last_index] - t[0,last_index - 1]
    let h_end = t[1,last_index]
    let in_window = (h_end gt first) * (h_end le last)
    let step_window = sqrt(mean(h * h * h * in_window) / mean(h * in_window))
    let carrier_raw = 200 / (last - first)
    let const.carrier = carrier_raw / (1 - (2 * pi * carrier_raw * step_window)^2 / 12)
    destroy all
    alter @ibias[pulse] = [ 0 110u 10n 1n 1n 2u 4u ]
    save v(tank_p) v(tank_n) @r.xdut.xwires.rcore_supply[i]
    tran 1p 200n 0 9.7p
    let vdiff = v(tank_p) - v(tank_n)
    let tail_id = @r.xdut.xwires.rcore_supply[i]
    wrdata pnoise_pushed vdiff tail_id
    destroy all
    alter @ibias[pulse] = [ 0 100u 10n 1n 1n 2u 4u ]
    delete all
    setplot const

    * compare with the small-signal resonance at the same point
    alter @iac[acmag] = 1
    op
    ac lin 141 1.8g 3.2g
    let susceptance = imag(1 / (v(tank_p) - v(tank_n)))
    meas ac centre_resonance when susceptance=0 rise=1
    let const.ratio = const.carrier / centre_resonance
    destroy all
    setplot const
  end
  let pass = pass + 1
end
let level0 = (best_code % 2) * supply
let level1 = floor(best_code / 2) * supply
alter vband0 dc = $&level0
alter vband1 dc = $&level1
echo "best_code = $&best_code"
echo "carrier_ratio = $&ratio"
echo "tune_centre_v = $&tune_centre"

* estimate each band edge in turn: the top of the band first, then the bottom
let edge = 0
while edge < 2
  let tune = tune_top
  if edge = 1
    let tune = tune_bottom
  end
  echo "tune_v_edge$&edge = $&tune"
  alter vvtune dc = $&tune

  * tank admittance around resonance, with the core running and with its bias off
  alter @iac[acmag] = 1
  op
  ac lin 401 1.8g 3.2g
  let admittance = 1 / (v(tank_p) - v(tank_n))
  wrdata pnoise_admittance$&edge real(admittance) imag(admittance)
  let susceptance = imag(admittance)
  meas ac resonance when susceptance=0 rise=1
  let const.noise_at = resonance
  destroy all
  setplot const
  alter ibias dc = 0
  op
  ac lin 401 1.8g 3.2g
  let admittance = 1 / (v(tank_p) - v(tank_n))
  wrdata pnoise_passive$&edge real(admittance) imag(admittance)
  destroy all
  setplot const
  alter ibias dc = 100u
  alter @iac[acmag] = 0

  * noise of everything at the tank at its resonance
  op
  noise v(tank_p, tank_n) iac lin 1 $&noise_at $&noise_at 1
  setplot noise1
  let total = onoise_spectrum^2
  let at = const.noise_at
  echo "noise_at_hz_edge$&edge = $&at"
  echo "noise_total_v2_edge$&edge = $&total"
  destroy all
  setplot const

  * baseband noise at 1 MHz on the varactor gate, the gate bias, the well and the tail source
  * Each node's total holds every source there, the kit's resistors included.
  op
  noise v(xdut.xcore.gate_p) iac lin 1 1meg 1meg 1
  setplot noise1
  let density = onoise_spectrum^2
  echo "gate_noise_v2_edge$&edge = $&density"
  destroy all
  setplot const
  op
  noise v(xdut.vgate) iac lin 1 1meg 1meg 1
  setplot noise1
  let density = onoise_spectrum^2
  echo "vgate_noise_v2_edge$&edge = $&density"
  destroy all
  setplot const
  op
  noise v(xdut.vwell) iac lin 1 1meg 1meg 1
  setplot noise1
  let density = onoise_spectrum^2
  echo "well_noise_v2_edge$&edge = $&density"
  destroy all
  setplot const
  op
  noise v(xdut.xcore.source_p) iac lin 1 1meg 1meg 1
  setplot noise1
  let density = onoise_spectrum^2
  echo "source_noise_v2_edge$&edge = $&density"
  destroy all
  setplot const

  * impedance that turns the tail current noise into source_p voltage
  alter @isource[acmag] = 1
  op
  ac lin 1 1meg 1meg
  let source_z = abs(v(xdut.xcore.source_p))
  echo "source_impedance_ohm_edge$&edge = $&source_z"
  destroy all
  setplot const
  alter @isource[acmag] = 0

  * transfer from the LDO's output to vgate, vwell and the core's current, at 1 MHz and at 1 Hz
  * The core's current is the one that the pushing above was measured against.
  alter @vdd[acmag] = 1
  let point = 0
  while point < 2
    let probe_hz = 1e6
    if point = 1
      let probe_hz = 1
    end
    let supply_ohm = @r.xdut.xwires.rcore_supply[r]
    op
    ac lin 1 $&probe_hz $&probe_hz
    let gate_re = real(v(xdut.vgate))
    let gate_im = imag(v(xdut.vgate))
    let well_re = real(v(xdut.vwell))
    let well_im = imag(v(xdut.vwell))
    let core_current = (v(vdd) - v(xdut.vdd_core)) / $&supply_ohm
    let tail_re = real(core_current)
    let tail_im = imag(core_current)
    echo "supply_vgate_re_edge$&edge$&point = $&gate_re"
    echo "supply_vgate_im_edge$&edge$&point = $&gate_im"
    echo "supply_vwell_re_edge$&edge$&point = $&well_re"
    echo "supply_vwell_im_edge$&edge$&point = $&well_im"
    echo "supply_core_re_edge$&edge$&point = $&tail_re"
    echo "supply_core_im_edge$&edge$&point = $&tail_im"
    destroy all
    setplot const
    let point = point + 1
  end
  alter @vdd[acmag] = 0

  * resonance shifts for Kvco and the well sensitivity
  * The well's hold string is about 440 kohm, so 50 nA moves it some 20 mV.
  alter @iac[acmag] = 1
  let step = 0
  while step < 3
    let probe_index = 10 * edge + step
    let probe_tune = tune
    if step = 1
      let probe_tune = tune + 0.02
    end
    alter vvtune dc = $&probe_tune
    if step = 2
      alter iwell dc = 50n
    end
    op
    let well_v = v(xdut.vwell)
    let tune_v = v(vtune)
    echo "probe_well_v$&probe_index = $&well_v"
    echo "probe_tune_v$&probe_index = $&tune_v"
    ac lin 401 1.8g 3.2g
    let admittance = 1 / (v(tank_p) - v(tank_n))
    wrdata pnoise_probe$&probe_index imag(admittance)
    destroy all
    setplot const
    let step = step + 1
  end
  alter iwell dc = 0
  alter @iac[acmag] = 0
  let edge = edge + 1
end
.endc
.end
