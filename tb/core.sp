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
* run low, as in normal operation, so the comparator stays idle
xdetector tank_p tank_n vthr ref en 0 flag vdd 0 duftank_detector
xflag flag vdd 0 logic_input

.control
let code = 0
while code < 4
  let bit0 = code % 2
  let bit1 = floor(code / 2)
  alter vcode0 dc = $&bit0
  alter vcode1 dc = $&bit1
  save v(tank_p) v(tank_n)
  * 9.7 ps takes about 0.6 times the CPU time of 5 ps. Trapezoidal integration then reads the
  * carrier about 0.2 % low, which the post script removes from each window.
  tran 1p 180n 0 9.7p

  * record the carrier for the post script
  let vdiff = v(tank_p) - v(tank_n)
  set wr_singlescale
  set wr_vecnames
  wrdata core$&code vdiff
  destroy all
  let code = code + 1
end
.endc
.end
