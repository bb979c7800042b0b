* Duftank bias

.subckt duftank_bias ibias en fast boost pgate vwell vgate vdd vss

* diode reference, 1/26 of the tail
* The tail runs in triode at about 0.3 V of Vds, so a plain 1:25 gives only 2.17 mA at ss_cold.
xdiode ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=17.3 nf=1
+ ad=5.0 as=5.0 pd=35.2 ps=35.2

* filter resistor, 6 Mohm on about 5 pF of Cf and tail gate
* Its noise on pgate at 1 MHz falls as 1 / (C sqrt(R)), to about 1.7 nV/rtHz here.
xrf ibias pgate vss sky130_fd_pr__res_high_po w=0.35 l=6000

* fast-charge switch across the filter resistor
xinv_fast_n fast_b fast vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_fast_p fast_b fast vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xfast_n ibias fast pgate vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.2
xfast_p ibias fast_b pgate vdd sky130_fd_pr__pfet_01v8 l=0.15 w=16 nf=4
+ ad=2.32 as=3.48 pd=17.2 ps=25.8
* half-size dummy on pgate, so the switch's channel charge stays off pgate as it opens
* At ss_cold pgate sits too low for the PMOS side to conduct, and the NMOS side alone
* dumped some 4 fC, 1 mV on pgate, when the one-shot ended.
xfast_dummy pgate fast_b pgate vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* boost leg for the first part of the one-shot
* Four more diode units and a 1.6 kohm leg carry 250 to 450 uA over corners, so the 5 pC on
* pgate moves in some 15 ns near the diode's own current density. The leg opens at the early
* tap, and the unit diode alone then settles pgate before the fast-charge switch opens.
xinv_boost_n boost_b boost vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_boost_p boost_b boost vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xboost_head boost_source boost_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=24 nf=4
+ ad=3.48 as=4.64 pd=25.8 ps=34.4
xboost_diode ibias ibias boost_source vdd sky130_fd_pr__pfet_01v8 l=0.5 w=69.2 nf=4
+ ad=10.0 as=10.0 pd=75.4 ps=75.4
xboost_switch ibias boost boost_leg vss sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=2
+ ad=1.45 as=2.9 pd=10.6 ps=21.2
xboost_res boost_leg vss vss sky130_fd_pr__res_high_po w=1.41 l=5.6

* power-down pull-up of the tail gate
* L = 0.35 um on purpose. Its off-state leakage can only leave pgate through Rf, and a
* 0.15 um device leaks 27 nA at ff and 85 C, a 160 mV offset across 6 Mohm. At 0.35 um it
* leaks a few pA and still lifts the 5 pF on pgate in some 20 ns at power-down.
xpd_pgate pgate en vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* varactor well and gate bias from one string, drawn only while enabled
* vwell sits at 0.945 vdd, above the highest Vtune at 1.71 V, and vgate at 0.17 vdd, the lowest
* vgate that keeps the band at ss_cold. Gate to well still exceeds 1.95 V at tt and ff_hot with
* the extracted core's gate swing, which the pending list carries. The string is only 1.3 kohm on
* purpose: vgate moves both varactors with the full Kvco, near 380 MHz/V at the band edges,
* and its 200 ohm source keeps the noise near 1.7 nV/rtHz at 1 MHz. A filtered high-value
* divider would be quiet but would settle in microseconds.
xwell_top1 vdd vwell vss sky130_fd_pr__res_high_po w=5.73 l=3.5
xwell_top2 vdd vwell vss sky130_fd_pr__res_high_po w=5.73 l=3.5
xwell_top3 vdd vwell vss sky130_fd_pr__res_high_po w=5.73 l=3.5
xwell_top4 vdd vwell vss sky130_fd_pr__res_high_po w=5.73 l=3.5
xwell_gate1 string_mid vgate vss sky130_fd_pr__res_high_po w=5.73 l=31.3
xwell_gate2 string_mid vgate vss sky130_fd_pr__res_high_po w=5.73 l=31.3
xgate_bottom1 vgate vss vss sky130_fd_pr__res_high_po w=5.73 l=6.44
xgate_bottom2 vgate vss vss sky130_fd_pr__res_high_po w=5.73 l=6.44

* string switch under vwell, so in power-down vwell rests at vdd and vgate at vss
* With the switch at the bottom, vgate rose to vdd at power-down and kicked the tank up
* through Cc, and the tank's slow fall drew microamperes from vdd for a microsecond.
* L = 0.35 um keeps its off-state leakage at ff and 85 C in the picoamperes.
xinv_en_n en_b en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_en_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xstring_switch string_mid en_b vwell vdd sky130_fd_pr__pfet_01v8 l=0.35 w=160 nf=16
+ ad=23.2 as=26.1 pd=185 ps=208
.ends duftank_bias
