* Duftank control

.subckt duftank_control en test band0 band1 ref ibias fast boost tank_p bank0 bank1
+ bank_off0 bank_off1 run ref_gated vdd vss

* buffer the enable
xen_inv_n en_b en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1
+ ad=0.145 as=0.145 pd=2.16 ps=2.16
xen_inv_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=1 nf=1
+ ad=0.29 as=0.29 pd=3.16 ps=3.16
xen_buf_n en_high en_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
+ ad=0.29 as=0.29 pd=3.16 ps=3.16
xen_buf_p en_high en_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=2 nf=1
+ ad=0.58 as=0.58 pd=5.16 ps=5.16

* connect the copies' gates to the bias diode while en is high
* The switch is in the gate line, so it costs the copies no accuracy. With the pin current off,
* the ibias node creeps up to vdd only as the diode's own current decays, and without the switch
* the copies drew some 60 nA in power-down. The pull-up is weak, so a short low pulse on en
* barely moves the line.
xgate_pass mirror_gate en_high ibias vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
+ ad=0.29 as=0.29 pd=3.16 ps=3.16
xgate_release mirror_gate en_high vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=0.42 nf=1
+ ad=0.122 as=0.122 pd=2 ps=2

* charge the timing capacitor from the pin current
* 4.2 / 17.3 of the diode at its own length gives 24 uA, which takes 3.7 pF to 0.4 vdd in 108 ns.
xtime_mirror timer mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=4.2 nf=1
+ ad=1.218 as=1.218 pd=9.56 ps=9.56
xtime_cap1 timer vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xtime_cap2 timer vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* clear the timing capacitor while en is low
* Sized to empty 3.7 pF from vdd to a few millivolts within 5 ns, so any low pulse re-arms.
xclear timer en_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=1
+ ad=2.9 as=2.9 pd=21.16 ps=21.16

* divide vdd for the end (0.4) and the early tap (0.12)
* A ratio of vdd holds over process and temperature and moves the length by 5 % over the supply
* range, less than a diode voltage would. The switch is at the foot, so in power-down the taps
* rest at vdd above the cleared timer, and neither comparator can trip as en rises.
xthreshold_top vdd end_tap vss sky130_fd_pr__res_high_po w=0.35 l=149.5
xthreshold_mid end_tap early_tap vss sky130_fd_pr__res_high_po w=0.35 l=69.28
xthreshold_bottom early_tap threshold_foot vss sky130_fd_pr__res_high_po w=0.35 l=29.16
xthreshold_switch threshold_foot en_high vss vss sky130_fd_pr__nfet_01v8 l=0.35 w=2 nf=1
+ ad=0.58 as=0.58 pd=5.16 ps=5.16

* compare the timer with the end tap
* An lvt pair with its body on vdd stays saturated from the early tap's 0.2 V to the end's 0.76 V.
xend_tail end_tail mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=1.73 nf=1
+ ad=0.502 as=0.502 pd=4.62 ps=4.62
xend_in_timer end_mirror timer end_tail vdd sky130_fd_pr__pfet_01v8_lvt l=0.5 w=4 nf=1
+ ad=1.16 as=1.16 pd=9.16 ps=9.16
xend_in_tap end_out end_tap end_tail vdd sky130_fd_pr__pfet_01v8_lvt l=0.5 w=4 nf=1
+ ad=1.16 as=1.16 pd=9.16 ps=9.16
xend_load_diode end_mirror end_mirror vss vss sky130_fd_pr__nfet_01v8_lvt l=1 w=2 nf=1
+ ad=0.58 as=0.58 pd=5.16 ps=5.16
xend_load end_out end_mirror vss vss sky130_fd_pr__nfet_01v8_lvt l=1 w=2 nf=1
+ ad=0.58 as=0.58 pd=5.16 ps=5.16
xend_reset end_out en_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.122 pd=2 ps=2

* amplify to trip_b
* Twice the load at twice its current, so it trips with the first stage balanced.
xtrip_gain trip_b end_out vss vss sky130_fd_pr__nfet_01v8_lvt l=1 w=4 nf=1
+ ad=1.16 as=1.16 pd=9.16 ps=9.16
xtrip_source trip_b mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=1.73 nf=1
+ ad=0.502 as=0.502 pd=4.62 ps=4.62
xtrip_reset trip_b en_high vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.122 pd=2 ps=2
xdone_n done trip_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1
+ ad=0.145 as=0.145 pd=2.16 ps=2.16
xdone_p done trip_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=1 nf=1
+ ad=0.29 as=0.29 pd=3.16 ps=3.16

* compare the timer with the early tap
* At 0.3 of the one-shot, so the boost ends early enough for pgate to settle within 80 ns
* of en and the kick comes at least 30 ns before the one-shot ends.
xearly_tail early_tail mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=1.73 nf=1
+ ad=0.502 as=0.502 pd=4.62 ps=4.62
xearly_in_timer early_mirror timer early_tail vdd sky130_fd_pr__pfet_01v8_lvt l=0.5 w=4 nf=1
+ ad=1.16 as=1.16 pd=9.16 ps=9.16
xearly_in_tap early_out early_tap early_tail vdd sky130_fd_pr__pfet_01v8_lvt l=0.5 w=4 nf=1
+ ad=1.16 as=1.16 pd=9.16 ps=9.16
xearly_load_diode early_mirror early_mirror vss vss sky130_fd_pr__nfet_01v8_lvt l=1 w=2 nf=1
+ ad=0.58 as=0.58 pd=5.16 ps=5.16
xearly_load early_out early_mirror vss vss sky130_fd_pr__nfet_01v8_lvt l=1 w=2 nf=1
+ ad=0.58 as=0.58 pd=5.16 ps=5.16
xearly_reset early_out en_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.122 pd=2 ps=2

* amplify to early_b
xearly_gain early_b early_out vss vss sky130_fd_pr__nfet_01v8_lvt l=1 w=4 nf=1
+ ad=1.16 as=1.16 pd=9.16 ps=9.16
xearly_source early_b mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=1.73 nf=1
+ ad=0.502 as=0.502 pd=4.62 ps=4.62
xearly_b_reset early_b en_high vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.122 as=0.122 pd=2 ps=2
xearly_n early early_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1
+ ad=0.145 as=0.145 pd=2.16 ps=2.16
xearly_p early early_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=1 nf=1
+ ad=0.29 as=0.29 pd=3.16 ps=3.16

* gate the pulse with the enable
xfast_nor_n1 fast_int en_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1
+ ad=0.145 as=0.145 pd=2.16 ps=2.16
xfast_nor_n2 fast_int done vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1
+ ad=0.145 as=0.145 pd=2.16 ps=2.16
xfast_nor_p1 fast_nor_mid en_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=2 nf=1
+ ad=0.58 as=0.58 pd=5.16 ps=5.16
xfast_nor_p2 fast_int done fast_nor_mid vdd sky130_fd_pr__pfet_01v8 l=0.25 w=2 nf=1
+ ad=0.58 as=0.58 pd=5.16 ps=5.16

* drive the fast-charge switch
xfast_inv_n fast_b fast_int vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
+ ad=0.29 as=0.29 pd=3.16 ps=3.16
xfast_inv_p fast_b fast_int vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=2 nf=1
+ ad=0.58 as=0.58 pd=5.16 ps=5.16
xfast_drv_n fast fast_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1
+ ad=0.58 as=0.58 pd=5.16 ps=5.16
xfast_drv_p fast fast_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=4 nf=1
+ ad=1.16 as=1.16 pd=9.16 ps=9.16

* boost the tail gate's charge until the early tap
xboost_nand_n1 boost_b fast_int boost_mid vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
+ ad=0.29 as=0.29 pd=3.16 ps=3.16
xboost_nand_n2 boost_mid early_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
+ ad=0.29 as=0.29 pd=3.16 ps=3.16
xboost_nand_p1 boost_b fast_int vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=1 nf=1
+ ad=0.29 as=0.29 pd=3.16 ps=3.16
xboost_nand_p2 boost_b early_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=1 nf=1
+ ad=0.29 as=0.29 pd=3.16 ps=3.16
xboost_drv_n boost boost_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
+ ad=0.29 as=0.29 pd=3.16 ps=3.16
xboost_drv_p boost boost_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=2 nf=1
+ ad=0.58 as=0.58 pd=5.16 ps=5.16

* kick tank_p at the early tap
xkick_inv_n kick_b early vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1
+ ad=0.145 as=0.145 pd=2.16 ps=2.16
xkick_inv_p kick_b early vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=1 nf=1
+ ad=0.29 as=0.29 pd=3.16 ps=3.16
xkick_drv_n kick kick_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
+ ad=0.29 as=0.29 pd=3.16 ps=3.16
xkick_drv_p kick kick_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=2 nf=1
+ ad=0.58 as=0.58 pd=5.16 ps=5.16
* top plate on the tank, so the bottom-plate parasitic stays on the driver
xkick_cap tank_p kick sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4

* select the bank switches
xbank0_nand_n1 bank0_b band0 bank0_mid vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
+ ad=0.29 as=0.29 pd=3.16 ps=3.16
xbank0_nand_n2 bank0_mid en_high vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
+ ad=0.29 as=0.29 pd=3.16 ps=3.16
xbank0_nand_p1 bank0_b band0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=1 nf=1
+ ad=0.29 as=0.29 pd=3.16 ps=3.16
xbank0_nand_p2 bank0_b en_high vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=1 nf=1
+ ad=0.29 as=0.29 pd=3.16 ps=3.16
xbank0_drv_n bank0 bank0_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1
+ ad=0.58 as=0.58 pd=5.16 ps=5.16
xbank0_drv_p bank0 bank0_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=4 nf=1
+ ad=1.16 as=1.16 pd=9.16 ps=9.16
xbank1_nand_n1 bank1_b band1 bank1_mid vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
+ ad=0.29 as=0.29 pd=3.16 ps=3.16
xbank1_nand_n2 bank1_mid en_high vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
+ ad=0.29 as=0.29 pd=3.16 ps=3.16
xbank1_nand_p1 bank1_b band1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=1 nf=1
+ ad=0.29 as=0.29 pd=3.16 ps=3.16
xbank1_nand_p2 bank1_b en_high vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=1 nf=1
+ ad=0.29 as=0.29 pd=3.16 ps=3.16
xbank1_drv_n bank1 bank1_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1
+ ad=0.58 as=0.58 pd=5.16 ps=5.16
xbank1_drv_p bank1 bank1_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=4 nf=1
+ ad=1.16 as=1.16 pd=9.16 ps=9.16

* select the off-state bias, not band and en
xoff0_nor_n1 off0_sel band0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1
+ ad=0.145 as=0.145 pd=2.16 ps=2.16
xoff0_nor_n2 off0_sel en_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1
+ ad=0.145 as=0.145 pd=2.16 ps=2.16
xoff0_nor_p1 off0_mid band0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=2 nf=1
+ ad=0.58 as=0.58 pd=5.16 ps=5.16
xoff0_nor_p2 off0_sel en_b off0_mid vdd sky130_fd_pr__pfet_01v8 l=0.25 w=2 nf=1
+ ad=0.58 as=0.58 pd=5.16 ps=5.16
xoff0_inv_n off0_sel_b off0_sel vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1
+ ad=0.145 as=0.145 pd=2.16 ps=2.16
xoff0_inv_p off0_sel_b off0_sel vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=1 nf=1
+ ad=0.29 as=0.29 pd=3.16 ps=3.16
xoff1_nor_n1 off1_sel band1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1
+ ad=0.145 as=0.145 pd=2.16 ps=2.16
xoff1_nor_n2 off1_sel en_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1
+ ad=0.145 as=0.145 pd=2.16 ps=2.16
xoff1_nor_p1 off1_mid band1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=2 nf=1
+ ad=0.58 as=0.58 pd=5.16 ps=5.16
xoff1_nor_p2 off1_sel en_b off1_mid vdd sky130_fd_pr__pfet_01v8 l=0.25 w=2 nf=1
+ ad=0.58 as=0.58 pd=5.16 ps=5.16
xoff1_inv_n off1_sel_b off1_sel vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1
+ ad=0.145 as=0.145 pd=2.16 ps=2.16
xoff1_inv_p off1_sel_b off1_sel vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=1 nf=1
+ ad=0.29 as=0.29 pd=3.16 ps=3.16

* off-state bias followers, one Vgs below vdd
* The 16 um bleeder draws about 3.5 uA, so the follower's Vgs, not junction leakage,
* sets the level (1.16 V typical, 0.97 V at ss_cold, 1.34 V at ff_hot).
xoff0_follow vdd off0_sel bank_off0 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=4 nf=1
+ ad=1.16 as=1.16 pd=9.16 ps=9.16
xoff0_bleed bank_off0 off0_sel vss vss sky130_fd_pr__nfet_01v8 l=16 w=0.42 nf=1
+ ad=0.122 as=0.122 pd=2 ps=2
xoff0_clamp bank_off0 off0_sel_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
+ ad=0.29 as=0.29 pd=3.16 ps=3.16
xoff1_follow vdd off1_sel bank_off1 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=4 nf=1
+ ad=1.16 as=1.16 pd=9.16 ps=9.16
xoff1_bleed bank_off1 off1_sel vss vss sky130_fd_pr__nfet_01v8 l=16 w=0.42 nf=1
+ ad=0.122 as=0.122 pd=2 ps=2
xoff1_clamp bank_off1 off1_sel_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
+ ad=0.29 as=0.29 pd=3.16 ps=3.16

* run = en and test
xrun_nand_n1 run_b test run_mid vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
+ ad=0.29 as=0.29 pd=3.16 ps=3.16
xrun_nand_n2 run_mid en_high vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
+ ad=0.29 as=0.29 pd=3.16 ps=3.16
xrun_nand_p1 run_b test vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=1 nf=1
+ ad=0.29 as=0.29 pd=3.16 ps=3.16
xrun_nand_p2 run_b en_high vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=1 nf=1
+ ad=0.29 as=0.29 pd=3.16 ps=3.16
xrun_drv_n run run_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
+ ad=0.29 as=0.29 pd=3.16 ps=3.16
xrun_drv_p run run_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=2 nf=1
+ ad=0.58 as=0.58 pd=5.16 ps=5.16

* gate the reference for the counter
xref_nand_n1 ref_b run ref_mid vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
+ ad=0.29 as=0.29 pd=3.16 ps=3.16
xref_nand_n2 ref_mid ref vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
+ ad=0.29 as=0.29 pd=3.16 ps=3.16
xref_nand_p1 ref_b run vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=1 nf=1
+ ad=0.29 as=0.29 pd=3.16 ps=3.16
xref_nand_p2 ref_b ref vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=1 nf=1
+ ad=0.29 as=0.29 pd=3.16 ps=3.16
xref_drv_n ref_gated ref_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
+ ad=0.29 as=0.29 pd=3.16 ps=3.16
xref_drv_p ref_gated ref_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=2 nf=1
+ ad=0.58 as=0.58 pd=5.16 ps=5.16
.ends duftank_control
