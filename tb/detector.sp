* Duftank detector testbench

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/duftank_detector.spice
.param vdd=1.8
.csparam supply={vdd}

* differential peak of the carrier, set by the control script
.param amplitude=0
.param threshold=30m
.param run_level=1

vdd vdd 0 {vdd}

* enable after 18 ns of power-down
ven en_src 0 pwl(0 0 18n 0 18.1n {vdd})
ren en_src en 1k

* run with en in test mode, held low in the last trial
vrun run_src 0 pwl(0 0 18n 0 18.1n {run_level * vdd})
rrun run_src run 1k

* 32 MHz reference with 0.5 ns edges, decisions at 32.25, 63.5 and 94.75 ns
vref ref_src 0 pulse(0 {vdd} 1n 0.5n 0.5n 15.125n 31.25n)
rref ref_src ref 1k

vthr thr_src 0 {threshold}
rthr thr_src vthr 1k

* 2.44 GHz carrier from en on, common mode 0.65 V, 100 ohm a side
vcarrier_p carrier_p 0 sin(0.65 {amplitude / 2} 2.44g 18n)
vcarrier_n carrier_n 0 sin(0.65 {-amplitude / 2} 2.44g 18n)
rcarrier_p carrier_p tank_p 100
rcarrier_n carrier_n tank_n 100

xdut tank_p tank_n vthr ref en run flag vdd 0 duftank_detector

* counter input on the flag
xload_flag flag 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

.control
set num_threads=1
save v(flag) v(tank_p) v(tank_n) v(xdut.peak) v(xdut.replica) i(vdd)

setplot const

* Pelgrom coefficients of the kit (mV um) and the sizes of the offset devices (um)
* Keep the sizes in step with the detector netlist.
let avt_nfet_lvt = 5.456
let avt_pfet_lvt = 10.89
let follower_area = 4 * 0.5
let input_area = 8 * 1

* threshold of the macro benches (V)
let macro_threshold = 0.15

let failures = 0
let trial = 0
let low = 0
let high = 0.5
let level = 0
let flag_zero = -1
let flag_full = -1
let flag_large = -1
let flag_large_macro = -1
let flag_run_low = -1
let step_at_half = -1
let step_at_full = -1
let swing_ratio = -1
let enabled_current = 1
let powerdown_current = 1
let idle_current = 1

* trial 0 at no carrier, trial 1 at 500 mV, five halvings of the bracket, then 1.4 V
* Trials 7 and 8 run above the largest swing of the tank at any corner, trial 8 at the
* macro's threshold. There the comparator inputs are furthest apart, and a comparator
* short of overdrive decides for side r. Trial 9 repeats trial 8 with run low, as in
* normal operation, where the comparator must not decide.
while trial lt 10
  if trial eq 0
    let const.level = 0
  end
  if trial eq 1
    let const.level = 0.5
  end
  if trial gt 1 and trial lt 7
    let const.level = (low + high) / 2
  end
  if trial gt 6
    let const.level = 1.4
  end
  if trial eq 8
    alterparam threshold = $&macro_threshold
    echo "trial $&trial at $&level V differential peak, threshold $&macro_threshold V"
  end
  if trial eq 9
    alterparam run_level = 0
    echo "trial $&trial at $&level V differential peak, threshold $&macro_threshold V, run low"
  end
  if trial lt 8
    echo "trial $&trial at $&level V differential peak"
  end
  alterparam amplitude = $&level
  reset
* 20 ps maximum step: at tt the trip level reads 194.929 mV against 194.936 mV at 5 ps,
* and the offset sigma 28.222 mV at both
  tran 20p 98.5n 0 20p

  let flag_end = -1
  let flag_early = -1
  let step_mean = -9
  meas tran flag_end find v(flag) at=98n
  meas tran flag_early find v(flag) at=31n
  let step = v(xdut.peak) - v(xdut.replica)
  meas tran step_mean avg step from=85n to=94n
  if flag_end lt -0.5 or flag_early lt -0.5 or step_mean lt -1
    echo "error: trial $&trial measured nothing"
    let const.failures = failures + 1
  end
  if flag_early gt (supply / 2)
    echo "error: flag set before the first decision"
    let const.failures = failures + 1
  end
  let tripped = flag_end gt (supply / 2)

  if trial eq 0
    let const.flag_zero = tripped
    let pd_mean = 1
    meas tran pd_mean avg i(vdd) from=3n to=15n
    let const.powerdown_current = -pd_mean
  end
  if trial eq 1
    let const.flag_full = tripped
    let const.step_at_full = step_mean
    let run_mean = 1
    let swing = -1
    meas tran run_mean avg i(vdd) from=64n to=95.25n
    let differential = v(tank_p) - v(tank_n)
    meas tran swing max differential from=80n to=98n
    let const.enabled_current = -run_mean
    let const.swing_ratio = swing / 0.5
  end
  if trial eq 2
    let const.step_at_half = step_mean
  end
  if trial eq 7
    let const.flag_large = tripped
  end
  if trial eq 8
    let const.flag_large_macro = tripped
  end
  if trial eq 9
    let const.flag_run_low = tripped
    let idle_mean = 1
    meas tran idle_mean avg i(vdd) from=64n to=95.25n
    let const.idle_current = -idle_mean
  end
  if trial gt 1 and trial lt 7
    if tripped
      let const.high = level
    else
      let const.low = level
    end
  end
  let const.trial = trial + 1
end
setplot const

if powerdown_current gt 0.5 or enabled_current gt 0.5 or swing_ratio lt 0
  echo "error: supply current or carrier swing not measured"
  let failures = failures + 1
end
if flag_large lt 0 or flag_large_macro lt 0 or flag_run_low lt 0
  echo "error: the 1.4 V trials did not run"
  let failures = failures + 1
end
if flag_zero ne 0 or flag_full ne 1
  echo "error: flag does not bracket the trip point, so the search is void"
  let failures = failures + 1
end
if failures gt 0
  echo "error: $&failures checks failed"
  quit 1
end

* trip point from the bracket, taken at the tank nodes
let trip = (low + high) / 2 * swing_ratio * 1000

* offset referred to the differential peak through the slope of the rectified step
* The followers' four devices give sigma(peak - replica) of one device. Latch mismatch is left out.
let sigma_follower = avt_nfet_lvt / sqrt(follower_area)
let sigma_pair = sqrt(2) * avt_pfet_lvt / sqrt(input_area)
let sigma_input = sqrt(sigma_follower^2 + 2 * sigma_pair^2)
let slope = (step_at_full - step_at_half) / 0.25
let sigma_trip = sigma_input / slope
let margin_low = trip - 3 * sigma_trip - 30
let margin_high = 500 - trip - 3 * sigma_trip - 30

let large_both = flag_large * flag_large_macro
let pd_na = powerdown_current * 1e9
let run_ua = enabled_current * 1e6
let idle_ua = idle_current * 1e6
echo "flag_at_0mv = $&flag_zero"
echo "flag_at_500mv = $&flag_full"
echo "flag_at_1400mv = $&large_both"
echo "flag_run_low = $&flag_run_low"
echo "trip_mv = $&trip"
echo "offset_sigma_mv = $&sigma_trip"
echo "trip_margin_low_mv = $&margin_low"
echo "trip_margin_high_mv = $&margin_high"
echo "det_idd_ua = $&run_ua"
echo "det_idle_idd_ua = $&idle_ua"
echo "pd_idd_na = $&pd_na"
.endc

.end
