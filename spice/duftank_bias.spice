* Duftank bias

.subckt duftank_bias ibias en fast boost pgate vwell vgate vdd vss

* diode reference, one unit of the tail
xdiode ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=18 nf=1
+ ad=5.2 as=5.2 pd=36.6 ps=36.6

* filter resistor, 2 Mohm on about 9 pF of Cf and tail gate
* Its noise on pgate at 1 MHz falls as 1 / (C sqrt(R)), to about 1.6 nV/rtHz here.
xrf ibias pgate vss sky130_fd_pr__res_high_po w=0.35 l=2000

* fast-charge switch across the filter resistor
xinv_fast_n fast_b fast vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_fast_p fast_b fast vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xfast_n ibias fast pgate vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.2
xfast_p ibias fast_b pgate vdd sky130_fd_pr__pfet_01v8 l=0.15 w=16 nf=4
+ ad=2.32 as=3.48 pd=17.2 ps=25.8

* boost leg for the first part of the one-shot
* Four more diode units and a 2.2 kohm leg carry about 400 uA, so the 8 pC of Cf moves in
* some 20 ns at about the diode's own current density. The leg opens at the early tap,
* and the unit diode alone then settles pgate before the fast-charge switch opens.
xinv_boost_n boost_b boost vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_boost_p boost_b boost vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xboost_head boost_source boost_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=24 nf=4
+ ad=3.48 as=4.64 pd=25.8 ps=34.4
xboost_diode ibias ibias boost_source vdd sky130_fd_pr__pfet_01v8 l=0.5 w=72 nf=4
+ ad=10.4 as=10.4 pd=78.3 ps=78.3
xboost_switch ibias boost boost_leg vss sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=2
+ ad=1.45 as=2.9 pd=10.6 ps=21.2
xboost_res boost_leg vss vss sky130_fd_pr__res_high_po w=1.41 l=8

* power-down pull-up of the tail gate
* L = 0.35 um on purpose. Its off-state leakage can only leave pgate through Rf, and a
* 0.15 um device leaks 27 nA at ff and 85 C, a 54 mV offset across 2 Mohm. At 0.35 um it
* leaks a few pA and still lifts the 9 pF on pgate in some 30 ns at power-down.
xpd_pgate pgate en vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* varactor well on vdd through a filter, no DC current
xwell_res vdd vwell vss sky130_fd_pr__res_high_po w=0.35 l=100
xwell_cap vwell vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* varactor gate bias near 0.2 vdd, drawn only while enabled
xgate_top vdd vgate vss sky130_fd_pr__res_high_po w=0.35 l=72
xgate_bottom vgate gate_sink vss sky130_fd_pr__res_high_po w=0.35 l=18
xgate_switch gate_sink en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends duftank_bias
