* Duftank core tuning bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/spice/duftank_coil.spice
.include $ROOT/spice/duftank_buffer.spice
.include $ROOT/spice/duftank_detector.spice
.include $ROOT/tb/mixer_load.spice
.include $ROOT/tb/logic_load.spice
.param vdd=1.8
.options num_threads=1 klu

vdd vdd 0 {vdd}

* enable after 10 ns of power-down
ven en_source 0 pwl(0 0 10n 0 10.2n {vdd})
ren en_source en 1k

* tail bias: 100 uA into a pfet diode, filtered onto pgate, tail at 1:25
gbias diode 0 en 0 {100u / vdd}
* 100 uA alone takes about 60 ns to pull Cf down, so add 8 pC at en as the
* bias block's fast-charge leg does; the diode takes pgate back within 2k Cf
ifast diode 0 pwl(0 0 10.2n 0 10.3n 1m 18.2n 1m 18.3n 0)
xdiode diode diode vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=18 nf=1
+ ad=5.22 as=5.22 pd=36.58 ps=36.58
rpgate diode pgate 2k

* varactor well on vdd, gate bias from a divider on en
rwell vdd vwell 10k
rgate_top en vgate_divider 15k
rgate_bottom vgate_divider 0 3k
rgate vgate_divider vgate 100

* Vtune at 0.2 V, then 1.6 V from 120 ns
* A B source sets no breakpoint at the step, where a PWL source can stop a 9.7 ps run
* with "Timestep too small".
bvtune vtune_source 0 v = pwl(time, 0, 0.2, 120n, 0.2, 121n, 1.6, 180n, 1.6)
rvtune vtune_source vtune 1k

* bank code on two static nodes, set by the control script
vcode0 code0 0 0
vcode1 code1 0 0
bbank0 bank0_source 0 v = v(code0) * v(en)
bbank1 bank1_source 0 v = v(code1) * v(en)
bbank_off0 bank_off0_source 0 v = (1 - v(code0)) * max(v(en) - 0.6, 0)
bbank_off1 bank_off1_source 0 v = (1 - v(code1)) * max(v(en) - 0.6, 0)
rbank0 bank0_source bank0 1k
rbank1 bank1_source bank1 1k
rbank_off0 bank_off0_source bank_off0 1k
rbank_off1 bank_off1_source bank_off1 1k

* kick on tank_p once the tail has settled
vkick kick_source 0 pwl(0 0 40n 0 40.1n {vdd})
rkick kick_source kick 100
xkick kick tank_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* detector threshold and its 32 MHz clock
vvthr vthr_source 0 0.15
rvthr vthr_source vthr 10k
vref ref_source 0 pulse(0 {vdd} 3n 500p 500p 15.125n 31.25n)
rref ref_source ref 100

* core, coil and loads
xcore tank_p tank_n vtune vwell vgate bank0 bank1 bank_off0 bank_off1 pgate vdd 0 duftank_core
xcoil tank_p tank_n duftank_coil
xbuffer tank_p tank_n en lo_p lo_n vdd 0 duftank_buffer
xmixer_p lo_p vdd 0 mixer_gate
xmixer_n lo_n vdd 0 mixer_gate
xdetector tank_p tank_n vthr ref en flag vdd 0 duftank_detector
xflag flag vdd 0 logic_input

.control
let band_low = 2400
let band_high = 2483.5
let best = -1e9
let failed = 0
let code = 0
while code < 4
  let bit0 = code % 2
  let bit1 = floor(code / 2)
  alter vcode0 dc = $&bit0
  alter vcode1 dc = $&bit1
  save v(tank_p) v(tank_n)
  * 9.7 ps takes about 0.6 times the CPU time of 5 ps. Trapezoidal integration then reads the
  * carrier about 0.2 % low, (w h)^2 / 12, which is removed below with the effective
  * step of each window, sqrt(sum h^3 / sum h), as the tune bench's post script does.
  tran 1p 180n 0 9.7p

  * 30 carrier periods in the last 15 ns of each plateau
  let vdiff = v(tank_p) - v(tank_n)
  let t = time
  let last_index = length(t) - 1
  let h = t[1,last_index] - t[0,last_index - 1]
  let h_end = t[1,last_index]
  let low_first = 0
  let low_last = 0
  let high_first = 0
  let high_last = 0
  meas tran low_first when vdiff=0 rise=1 from=105n
  meas tran low_last when vdiff=0 rise=31 from=105n
  meas tran high_first when vdiff=0 rise=1 from=165n
  meas tran high_last when vdiff=0 rise=31 from=165n
  if low_first <= 0 | low_last <= 0 | low_last > 120e-9 | high_first <= 0 | high_last <= 0
    echo "core: code $&code has no carrier to measure"
    set code_margin = -1e9
    set code_failed = 1
  else
    let in_low = (h_end gt low_first) * (h_end le low_last)
    let in_high = (h_end gt high_first) * (h_end le high_last)
    let step_low = sqrt(mean(h * h * h * in_low) / mean(h * in_low))
    let step_high = sqrt(mean(h * h * h * in_high) / mean(h * in_high))
    let f_low_raw = 30 / (low_last - low_first)
    let f_high_raw = 30 / (high_last - high_first)
    let f_low = f_low_raw / (1 - (2 * pi * f_low_raw * step_low)^2 / 12) / 1e6
    let f_high = f_high_raw / (1 - (2 * pi * f_high_raw * step_high)^2 / 12) / 1e6
    let step_ps = step_low * 1e12
    echo "step_low_ps_code$&code = $&step_ps"
    let margin = min(f_low - band_high, band_low - f_high)
    echo "f_low_mhz_code$&code = $&f_low"
    echo "f_high_mhz_code$&code = $&f_high"
    echo "band_margin_mhz_code$&code = $&margin"
    set code_margin = "$&margin"
    set code_failed = 0
  end

  * keep the running results in the constant plot
  destroy all
  let best = max(best, $code_margin)
  let failed = failed + $code_failed
  let code = code + 1
end
if failed = 0
  echo "band_margin_mhz = $&best"
end
.endc
.end
