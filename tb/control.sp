* Duftank control testbench

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/duftank_control.spice
.param vdd=1.8
.csparam supply={vdd}

vdd vdd 0 {vdd}

* enable: 20 ns of power-down, then low pulses of 60, 20 and 5 ns
ven en_src 0 pwl(0 0 20n 0 20.1n {vdd} 200n {vdd} 200.1n 0 260n 0 260.1n {vdd}
+ 420n {vdd} 420.1n 0 440n 0 440.1n {vdd} 600n {vdd} 600.1n 0 605n 0 605.1n {vdd}
+ 765n {vdd} 765.1n 0)
ren en_src en 1k

* test mode from 430 ns on, band code 01
vtest test_src 0 pwl(0 0 430n 0 430.1n {vdd})
rtest test_src test 1k
vband0 band0_src 0 {vdd}
rband0 band0_src band0 1k
vband1 band1_src 0 0
rband1 band1_src band1 1k

* 32 MHz reference with 0.5 ns edges
vref ref_src 0 pulse(0 {vdd} 10n 0.5n 0.5n 15.125n 31.25n)
rref ref_src ref 1k

* bias pin current following en, into a copy of the bias diode
* This node settles within a nanosecond, while the macro's carries pgate and Cf at start-up.
gibias ibias 0 en_src 0 {100u / vdd}
xdiode ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=17.3 nf=1
+ ad=5.0 as=5.0 pd=35.2 ps=35.2

xdut en test band0 band1 ref ibias fast boost tank_p bank0 bank1 bank_off0 bank_off1 run ref_gated vdd 0
+ duftank_control

* stand-in tank node, 2.8 pF returned to 0.65 V
xtank_cap tank_p 0 sky130_fd_pr__cap_mim_m3_1 w=37.3 l=37.3
xtank_res tank_p tank_cm 0 sky130_fd_pr__res_high_po w=0.35 l=107
vtank_cm tank_cm 0 0.65

* next-stage loads: fast-charge switch, bank switch gates, bank bias networks
xload_fast fast 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xload_boost boost 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xload_bank0 bank0 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xload_bank1 bank1 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xbias0_res_p bank_off0 bit0_p 0 sky130_fd_pr__res_high_po w=0.35 l=39
xbias0_res_n bank_off0 bit0_n 0 sky130_fd_pr__res_high_po w=0.35 l=39
xbias0_cap_p bit0_p 0 sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xbias0_cap_n bit0_n 0 sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xbias1_res_p bank_off1 bit1_p 0 sky130_fd_pr__res_high_po w=0.35 l=39
xbias1_res_n bank_off1 bit1_n 0 sky130_fd_pr__res_high_po w=0.35 l=39
xbias1_cap_p bit1_p 0 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
xbias1_cap_n bit1_n 0 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5

.control
set num_threads=1
save v(en) v(fast) v(boost) v(tank_p) v(bank0) v(bank_off0) v(bank_off1) v(run) v(ref_gated) i(vdd)
tran 50p 860n 0 200p
set tran_plot = $curplot

let failures = 0
let half = supply / 2

* one-shot length after each rising edge of en
* An edge that fires no pulse within 10 ns reads 0 ns, and a pulse that never ends
* reads up to the end of the run, so a one-shot that fails to re-arm still gives a figure.
let lengths = vector(4)
let edge = 1
while edge le 4
  let en_edge = -1
  meas tran en_edge when v(en)=$&half rise=$&edge
  if en_edge lt 0
    echo "error: en rising edge $&edge not found"
    let failures = failures + 1
    break
  end
  let search_from = en_edge - 1n
  let pulse_rise = -1
  meas tran pulse_rise when v(fast)=$&half rise=1 td=$&search_from
  if pulse_rise gt 0 and pulse_rise lt en_edge + 10n
    let pulse_fall = -1
    meas tran pulse_fall when v(fast)=$&half fall=1 td=$&pulse_rise
    if pulse_fall lt 0
      let pulse_fall = 860n
    end
    let lengths[edge - 1] = (pulse_fall - pulse_rise) * 1e9
  end
  if edge eq 1
    let en_rise = en_edge
    let fall_start = pulse_fall
  end
  let edge = edge + 1
end
let oneshot = lengths[0]
let after_60 = lengths[1]
let after_20 = lengths[2]
let after_5 = lengths[3]
if oneshot le 0
  echo "error: the first rising edge of en fired no one-shot"
  let failures = failures + 1
end

* early tap after the first rising edge of en, at the end of the boost
let boost_fall = -1
meas tran boost_fall when v(boost)=$&half fall=1
if boost_fall lt 0
  echo "error: boost has no falling edge"
  let failures = failures + 1
end
let kick_delay = (boost_fall - en_rise) * 1e9
let kick_lead = (fall_start - boost_fall) * 1e9

* step on tank_p at the early tap
let before_kick = boost_fall - 1n
let after_kick = boost_fall + 3n
let tank_before = -9
let tank_after = -9
meas tran tank_before find v(tank_p) at=$&before_kick
meas tran tank_after find v(tank_p) at=$&after_kick
if tank_before lt -1 or tank_after lt -1
  echo "error: tank_p not found around the kick"
  let failures = failures + 1
end
let kick = (tank_after - tank_before) * 1e3

* bank drivers with en high, band code 01
let bank_high = -9
let bank_off_high = -9
let bank_off_low = -9
meas tran bank_high find v(bank0) at=190n
meas tran bank_off_high find v(bank_off1) at=190n
meas tran bank_off_low find v(bank_off0) at=190n
if bank_high lt -1 or bank_off_high lt -1 or bank_off_low lt -1
  echo "error: bank drivers not found"
  let failures = failures + 1
end

* power-down current over two reference periods
let pd_avg = 1
meas tran pd_avg avg i(vdd) from=790n to=852.5n
if pd_avg gt 0.5
  echo "error: power-down current not measured"
  let failures = failures + 1
end
let pd_idd = -pd_avg * 1e9

* ref_gated follows ref exactly while run is high, sampled 5 ns after each ref edge
set half_level = $&half
linearize v(run) v(ref_gated)
let level = $half_level
let mismatches = 0
let toggles = 0
let edge = 0
while edge lt 27
  let high_index = floor((10n + edge * 31.25n + 5n) / 50p + 0.5)
  let low_index = floor((25.625n + edge * 31.25n + 5n) / 50p + 0.5)
  let run_high = v(run)[high_index] gt level
  let gated_high = v(ref_gated)[high_index] gt level
  let gated_low_phase = v(ref_gated)[low_index] gt level
  if gated_high ne run_high
    let mismatches = mismatches + 1
  end
  if gated_low_phase
    let mismatches = mismatches + 1
  end
  if gated_high
    let toggles = toggles + 1
  end
  let edge = edge + 1
end
if mismatches eq 0 and toggles gt 3
  let ref_gated_ok = 1
else
  let ref_gated_ok = 0
end
set gated_ok = $&ref_gated_ok
setplot $tran_plot

if failures gt 0
  echo "error: $&failures measurements failed"
  quit 1
end
echo "oneshot_ns = $&oneshot"
echo "kick_delay_ns = $&kick_delay"
echo "kick_lead_ns = $&kick_lead"
echo "oneshot_after_60_ns = $&after_60"
echo "oneshot_after_20_ns = $&after_20"
echo "oneshot_after_5_ns = $&after_5"
echo "kick_mv = $&kick"
echo "bank_high_v = $&bank_high"
echo "bank_off_high_v = $&bank_off_high"
echo "bank_off_low_v = $&bank_off_low"
echo "pd_idd_na = $&pd_idd"
echo "ref_gated_ok = $gated_ok"
.endc

.end
