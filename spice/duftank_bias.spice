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

* varactor well on vdd through a filter, no DC current
xwell_res vdd vwell vss sky130_fd_pr__res_high_po w=0.35 l=100
xwell_cap vwell vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* varactor gate bias near 0.2 vdd, drawn only while enabled
xgate_top vdd vgate vss sky130_fd_pr__res_high_po w=0.35 l=72
xgate_bottom vgate gate_sink vss sky130_fd_pr__res_high_po w=0.35 l=18
xgate_switch gate_sink en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends duftank_bias
