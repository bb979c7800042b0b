* Duftank bias

.subckt duftank_bias ibias en fast pgate vwell vgate vdd vss

* diode reference, one unit of the tail
xdiode ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=18 nf=1
+ ad=5.2 as=5.2 pd=36.6 ps=36.6

* filter resistor, 1 Mohm with the tail gate and Cf puts the corner near 50 kHz
xrf ibias pgate vss sky130_fd_pr__res_high_po w=0.35 l=1000

* fast-charge switch across the filter resistor
xinv_fast_n fast_b fast vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_fast_p fast_b fast vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xfast_n ibias fast pgate vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xfast_p ibias fast_b pgate vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.2

* power-down pull-up of the tail gate
* L = 0.35 um on purpose. Its off-state leakage can only leave pgate through Rf, and a
* 0.15 um device leaks 27 nA at ff and 85 C, a 27 mV offset across 1 Mohm. At 0.35 um it
* leaks 2 pA and still lifts the 4 pF on pgate in some 25 ns at power-down.
xpd_pgate pgate en vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* varactor well and gate bias from one string, drawn only while enabled
* vwell sits at 0.945 vdd, above the highest Vtune at 1.71 V, and vgate at 0.17 vdd, so gate to
* well stays below 1.95 V with the coupled swing at 1.89 V. The string is only 1.2 kohm on
* purpose: vgate moves both varactors with the full Kvco, near 380 MHz/V at the band edges,
* and its 180 ohm source keeps the noise near 1.7 nV/rtHz at 1 MHz. A filtered high-value
* divider would be quiet but would settle in microseconds.
xwell_top1 vdd vwell vss sky130_fd_pr__res_high_po w=5.73 l=3.5
xwell_top2 vdd vwell vss sky130_fd_pr__res_high_po w=5.73 l=3.5
xwell_top3 vdd vwell vss sky130_fd_pr__res_high_po w=5.73 l=3.5
xwell_top4 vdd vwell vss sky130_fd_pr__res_high_po w=5.73 l=3.5
xwell_gate1 vwell vgate vss sky130_fd_pr__res_high_po w=5.73 l=32.5
xwell_gate2 vwell vgate vss sky130_fd_pr__res_high_po w=5.73 l=32.5
xgate_bottom1 vgate gate_sink vss sky130_fd_pr__res_high_po w=5.73 l=5.46
xgate_bottom2 vgate gate_sink vss sky130_fd_pr__res_high_po w=5.73 l=5.46

* string switch, L = 0.35 um so its off-state leakage at ff and 85 C stays below a nanoampere
xgate_switch gate_sink en vss vss sky130_fd_pr__nfet_01v8 l=0.35 w=80 nf=16
+ ad=11.6 as=13.1 pd=92.6 ps=104
.ends duftank_bias
