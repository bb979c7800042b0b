* Duftank bias

.subckt duftank_bias ibias en fast boost pgate vwell vgate vdd vss

* diode reference, 1/26 of the tail
* The tail runs in triode at about 0.3 V of Vds, so a plain 1:25 gives only 2.17 mA at ss_cold.
xdiode ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=17.3 nf=1
+ ad=5.0 as=5.0 pd=35.2 ps=35.2

* filter resistor, 6 Mohm on about 5 pF of Cf and tail gate
* Its noise on pgate at 1 MHz falls as 1 / (C sqrt(R)), to about 1.7 nV/rtHz here.
xrf bias_int pgate vss sky130_fd_pr__res_high_po w=0.35 l=6000

* pin current seen, latched until en falls
* The sense mirror watches the pin node while it is still apart from pgate. It needs the pin
* current to pull the node down, so with no current the switch and boost leg stay open.
* The head cuts the sense in power-down, where the pin node creeps up to vdd for a
* microsecond and the sense's leakage into the clear switch showed up as 0.4 uA at ff_hot.
xseen_head seen_head en_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xseen_sense seen_raw ibias seen_head vdd sky130_fd_pr__pfet_01v8 l=0.5 w=4.33 nf=1
+ ad=1.26 as=1.26 pd=9.24 ps=9.24
* weak sink of two 8 um devices in series, so the sense trips near a fifth of the pin current
* A single 20 um device stopped the operating point converging at ss and -40 C.
xseen_sink1 seen_raw en seen_sink vss sky130_fd_pr__nfet_01v8 l=8 w=0.42 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xseen_sink2 seen_sink en vss vss sky130_fd_pr__nfet_01v8 l=8 w=0.42 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xseen_clear seen_raw en_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
* NOR latch, set by seen_raw, cleared by en_b
xlatch_qp1 latch_q1 en_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatch_qp2 seen latch_qb latch_q1 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatch_qn1 seen en_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xlatch_qn2 seen latch_qb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xlatch_bp1 latch_b1 seen_raw vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatch_bp2 latch_qb seen latch_b1 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatch_bn1 latch_qb seen_raw vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xlatch_bn2 latch_qb seen vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* fast-charge switch across the filter resistor, closed once the pin current is seen
xfast_nand1 fast_b fast fast_nand vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xfast_nand2 fast_nand seen vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xfast_nandp1 fast_b fast vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xfast_nandp2 fast_b seen vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* L = 0.35 um on the pull-up, because its output rests low in power-down, and at 0.15 um
* it leaked 80 nA at ff_hot.
xinv_fast_n fast_on fast_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_fast_p fast_on fast_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xfast_n bias_int fast_on pgate vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.2
xfast_p bias_int fast_b pgate vdd sky130_fd_pr__pfet_01v8 l=0.15 w=16 nf=4
+ ad=2.32 as=3.48 pd=17.2 ps=25.8
* half-size dummy on pgate, so the switch's channel charge stays off pgate as it opens
* At ss_cold pgate sits too low for the PMOS side to conduct, and the NMOS side alone
* dumped some 4 fC, 1 mV on pgate, when the one-shot ended.
xfast_dummy pgate fast_b pgate vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* boost leg for the first part of the one-shot
* The pin is parted from the filter side while the leg runs, and a mirror of its unit diode
* sets the leg to four times the pin current. Four more diode units then hold pgate at the
* unit diode's own current density, so the 5 pC on pgate moves in 20 to 30 ns and the
* early tap leaves only a few millivolts to settle. A resistor leg missed the density by
* 30 to 40 mV over corners, because its current followed pgate's voltage.
xboost_nand1 boost_b boost boost_nand vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xboost_nand2 boost_nand seen vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xboost_nandp1 boost_b boost vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xboost_nandp2 boost_b seen vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* L = 0.35 um on the pull-up for the same leakage
xinv_boost_n boost_on boost_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_boost_p boost_on boost_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* pin to filter side, open while the leg runs
* No DC current flows here in steady state, so its resistance adds nothing to Rf's noise.
xjoin_n ibias boost_b bias_int vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xjoin_p ibias boost_on bias_int vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.2

* pin current sense, one diode unit, behind a wide head switch
* The head drops about 2 mV, 1.6 % of the sense current.
xboost_head boost_head boost_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=40 nf=4
+ ad=5.8 as=8.7 pd=45.8 ps=68.7
xboost_sense leg_gate ibias boost_head vdd sky130_fd_pr__pfet_01v8 l=0.5 w=17.3 nf=1
+ ad=5.0 as=5.0 pd=35.2 ps=35.2
* hold the mirror off between boosts, so its gate never swings up to vdd and drags
* the sink's channel charge out of the filter side
xleg_clear leg_gate boost_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* 1:4.4 NMOS mirror with switched sources
* The extra 10 % makes up for the sense and sink running at lower drain voltages than the
* diodes that they copy. The footers take the full vdd on their gates and are scaled with
* the mirror, so both sources sit at about the same voltage. A switch in the sense's drain
* starved it at ss and -40 C.
xleg_diode leg_gate leg_gate leg_diode_source vss sky130_fd_pr__nfet_01v8 l=0.5 w=20 nf=2
+ ad=2.9 as=5.8 pd=22.9 ps=45.8
xleg_diode_foot leg_diode_source boost_on vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg_sink bias_int leg_gate leg_sink_source vss sky130_fd_pr__nfet_01v8 l=0.5 w=88 nf=8
+ ad=11.6 as=13.05 pd=91.6 ps=103
xleg_sink_foot leg_sink_source boost_on vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=18 nf=4
+ ad=2.32 as=3.48 pd=17.2 ps=25.8

* four diode units on the filter side, switched at the drain
* The switch sits in the drain so that it drops nothing from the units' gate-source voltage.
xboost_units boost_drain bias_int vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=69.2 nf=4
+ ad=10.0 as=10.0 pd=75.4 ps=75.4
xboost_switch boost_drain boost_on bias_int vss sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=4
+ ad=5.8 as=8.7 pd=45.8 ps=68.7

* power-down pull-up of the tail gate
* L = 0.35 um on purpose. Its off-state leakage can only leave pgate through Rf, and a
* 0.15 um device leaks 27 nA at ff and 85 C, a 160 mV offset across 6 Mohm. At 0.35 um it
* leaks a few pA and still lifts the 5 pF on pgate in some 20 ns at power-down.
xpd_pgate pgate en vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* varactor well and gate bias, held by a high-value string on MIM filters
* vwell sits at 0.94 vdd (1.607 V at 1.71 V, above the highest Vtune) and vgate at 0.22 vdd, so
* vwell - vgate is 1.36 V at 1.89 V and gate to well stays below 1.95 V with the coupled swing.
* The hold string draws 0.14 uA. Its 2 Mohm source on 60 pF leaves about 0.2 nV/rtHz on vgate at
* 1 MHz and passes a four-thousandth of the supply there. In power-down vwell rises to vdd
* through the top leg, which draws 0.2 uA at first; half this string's length doubled that.
xhold_top vdd vwell vss sky130_fd_pr__res_high_po w=0.35 l=764
xhold_mid hold_mid vgate vss sky130_fd_pr__res_high_po w=0.35 l=9158
xhold_bottom vgate vss vss sky130_fd_pr__res_high_po w=0.35 l=2798
xhold_switch hold_mid en_b vwell vdd sky130_fd_pr__pfet_01v8 l=0.35 w=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* filters, both MIM layers stacked over one area
xgate_filter1 vgate vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=6
xgate_filter2 vgate vss sky130_fd_pr__cap_mim_m3_2 w=50 l=50 m=6
xwell_filter1 vwell vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=3
xwell_filter2 vwell vss sky130_fd_pr__cap_mim_m3_2 w=50 l=50 m=3

* gate charge string, from the one-shot's start to about 20 ns past the boost
* Its 115 ohm source charges vgate in about 8 ns. The charge paths' ratios match the hold
* string's within 0.6 mV over process and -40 to 85 C (plain ngspice operating points), so
* nothing is left to settle through the hold string's 120 us once they let go. The string stops
* well before the tail gate must hold still, because its 2.7 mA drop in the LDO leaves vdd then,
* and the tail gate and the diode node move with vdd.
xcharge_head charge_head string_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=1000 nf=100 m=3
+ ad=145 as=146.5 pd=1029 ps=1031
xcharge_upper charge_head charge_gate vss sky130_fd_pr__res_high_po w=13.3 l=20
xcharge_lower charge_gate vss vss sky130_fd_pr__res_high_po w=46.96 l=20
xgate_tap charge_gate tap_on vgate vss sky130_fd_pr__nfet_01v8 l=0.35 w=160 nf=16
+ ad=23.2 as=26.1 pd=185 ps=208
* dummy, which takes back the charge that the tap leaves on vgate as it opens
* It turns on only after the tap is open. Half size left vgate 2 to 4 mV low, because the tap's
* overlap takes the gate's swing too, so it is near full size.
xgate_tap_dummy vgate string_b vgate vss sky130_fd_pr__nfet_01v8 l=0.35 w=150 nf=15
+ ad=21.75 as=24.65 pd=173 ps=196

* well charge divider, for the whole one-shot
* vwell follows 0.94 of vdd, so it lets go only after the gate string's drop has left vdd.
* Its own 0.5 mA then moves vwell by 0.5 mV as it stops.
xwell_upper vdd charge_well vss sky130_fd_pr__res_high_po w=31.93 l=20
xwell_lower charge_well well_foot vss sky130_fd_pr__res_high_po w=4 l=40
xwell_foot well_foot well_on vss vss sky130_fd_pr__nfet_01v8 l=0.35 w=40 nf=4
+ ad=5.8 as=6.5 pd=46.3 ps=52
xwell_tap charge_well well_tap_b vwell vdd sky130_fd_pr__pfet_01v8 l=0.35 w=50 nf=5
+ ad=7.25 as=8.7 pd=51.5 ps=61.8
* half-size dummy, as on vgate; without it vwell ended 5 mV high
xwell_tap_dummy vwell well_on vwell vdd sky130_fd_pr__pfet_01v8 l=0.35 w=25 nf=5
+ ad=3.6 as=4.35 pd=26 ps=31

* boost stretched by about 20 ns, 100 kohm on 0.3 pF
* The charge paths take the one-shot's own signals, not those gated by the pin current, so
* that they start at once.
* L = 0.35 um throughout this drive, because every node rests at a rail in power-down.
xdelay_n delay_b boost vss vss sky130_fd_pr__nfet_01v8 l=0.35 w=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xdelay_p delay_top boost vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xdelay_r delay_top delay_b vss sky130_fd_pr__res_high_po w=0.35 l=100
xdelay_c delay_b vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* gate tap drive, the tap opening before its string stops
xgate_inv1_n gate_on delay_b vss vss sky130_fd_pr__nfet_01v8 l=0.35 w=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xgate_inv1_p gate_on delay_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xtap_inv1_n tap_on_b gate_on vss vss sky130_fd_pr__nfet_01v8 l=0.35 w=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xtap_inv1_p tap_on_b gate_on vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xtap_inv2_n tap_on tap_on_b vss vss sky130_fd_pr__nfet_01v8 l=0.35 w=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xtap_inv2_p tap_on tap_on_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=8 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.2
xstring_inv_n string_b tap_on vss vss sky130_fd_pr__nfet_01v8 l=0.35 w=16 nf=4
+ ad=2.32 as=3.48 pd=17.2 ps=25.8
xstring_inv_p string_b tap_on vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=32 nf=8
+ ad=4.64 as=5.8 pd=34.4 ps=43

* well tap drive from the one-shot, the tap opening before the footer
xwell_inv1_n well_tap_b fast vss vss sky130_fd_pr__nfet_01v8 l=0.35 w=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xwell_inv1_p well_tap_b fast vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xwell_inv2_n well_on well_tap_b vss vss sky130_fd_pr__nfet_01v8 l=0.35 w=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xwell_inv2_p well_on well_tap_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* enable inverter, L = 0.35 um on the pull-up for leakage
xinv_en_n en_b en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_en_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends duftank_bias
