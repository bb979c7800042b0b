* Duftank detector

.subckt duftank_detector tank_p tank_n vthr ref en run flag vdd vss

* buffer the enable
xen_inv_n en_b en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1
+ ad=0.145 as=0.145 pd=2.16 ps=2.16
xen_inv_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=1 nf=1
+ ad=0.29 as=0.29 pd=3.16 ps=3.16
xen_buf_n en_high en_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1
+ ad=0.145 as=0.145 pd=2.16 ps=2.16
xen_buf_p en_high en_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=1 nf=1
+ ad=0.29 as=0.29 pd=3.16 ps=3.16

* sense the tank common mode, 50 kohm a side
xsense_p tank_p tank_cm vss sky130_fd_pr__res_high_po w=0.35 l=53
xsense_n tank_n tank_cm vss sky130_fd_pr__res_high_po w=0.35 l=53
xcm_cap tank_cm vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* switch the follower supply
xsupply follow_supply en_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=2 nf=1
+ ad=0.58 as=0.58 pd=5.16 ps=5.16

* peak followers on both tank nodes
* W = 4 um by L = 0.5 um balances offset (3.9 mV) against about 10 fF on each tank node.
xpeak_p follow_supply tank_p peak vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=4 nf=1
+ ad=1.16 as=1.16 pd=9.16 ps=9.16
xpeak_n follow_supply tank_n peak vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=4 nf=1
+ ad=1.16 as=1.16 pd=9.16 ps=9.16
* 85 kohm keeps the followers in weak inversion, where the rectified step is largest
xpeak_res peak vss vss sky130_fd_pr__res_high_po w=0.35 l=90
xpeak_cap peak vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* replica followers on the common mode
xreplica_1 follow_supply tank_cm replica vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=4 nf=1
+ ad=1.16 as=1.16 pd=9.16 ps=9.16
xreplica_2 follow_supply tank_cm replica vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=4 nf=1
+ ad=1.16 as=1.16 pd=9.16 ps=9.16
xreplica_res replica vss vss sky130_fd_pr__res_high_po w=0.35 l=90
xreplica_cap replica vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* filter the threshold and its zero reference alike
* The comparator kicks both gates of the threshold pair by some 40 mV, so the grounded
* side gets the same RC and the kick stays common mode.
xthr_res vthr thr vss sky130_fd_pr__res_high_po w=0.35 l=20
xthr_cap thr vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xzero_res zero vss vss sky130_fd_pr__res_high_po w=0.35 l=20
xzero_cap zero vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* gate the reference with run
* The followers stay on with en alone, so the tank sees the same load in normal
* operation and in test mode, but each decision kicks the tank, so only run clocks them.
xclk_nand_n1 clk_nand ref clk_mid vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
+ ad=0.29 as=0.29 pd=3.16 ps=3.16
xclk_nand_n2 clk_mid run vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
+ ad=0.29 as=0.29 pd=3.16 ps=3.16
xclk_nand_p1 clk_nand ref vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=1 nf=1
+ ad=0.29 as=0.29 pd=3.16 ps=3.16
xclk_nand_p2 clk_nand run vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=1 nf=1
+ ad=0.29 as=0.29 pd=3.16 ps=3.16
xclk_inv_n clk clk_nand vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
+ ad=0.29 as=0.29 pd=3.16 ps=3.16
xclk_inv_p clk clk_nand vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=2 nf=1
+ ad=0.58 as=0.58 pd=5.16 ps=5.16

* delay the clock
* L = 3 um into 6 um of MIM ends the evaluation 4.5 ns (ff_hot) to 6.9 ns (ss_cold)
* after the clock edge, against about 1 ns to set the flag.
xdelay_1n delay_1 clk vss vss sky130_fd_pr__nfet_01v8 l=3 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelay_1p delay_1 clk vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelay_cap delay_1 vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xdelay_2n delay_2 delay_1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1
+ ad=0.145 as=0.145 pd=2.16 ps=2.16
xdelay_2p delay_2 delay_1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=1 nf=1
+ ad=0.29 as=0.29 pd=3.16 ps=3.16
xdelay_3n late delay_2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1
+ ad=0.145 as=0.145 pd=2.16 ps=2.16
xdelay_3p late delay_2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=1 nf=1
+ ad=0.29 as=0.29 pd=3.16 ps=3.16

* evaluate from the clock edge until the delayed clock falls
* Once decided, the losing side's latch device sinks that side's tail current. Over the
* whole high half of ref this was most of the detector's supply current.
xclk_drv_n1 clk_b clk drive_mid vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1
+ ad=1.16 as=1.16 pd=9.16 ps=9.16
xclk_drv_n2 drive_mid late vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1
+ ad=1.16 as=1.16 pd=9.16 ps=9.16
xclk_drv_p1 clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=4 nf=1
+ ad=1.16 as=1.16 pd=9.16 ps=9.16
xclk_drv_p2 clk_b late vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=4 nf=1
+ ad=1.16 as=1.16 pd=9.16 ps=9.16

* latched comparator with two PMOS input pairs
* Side l wins when peak - replica exceeds thr - zero.
* Each pair has its own tail, so neither pair can add more than its own tail current
* to a side. On one shared tail a large carrier cut off the peak device, and at sf,
* 1.71 V and -40 C the zero device alone then outweighed side l at a 0.15 V threshold.
* Low-Vt inputs keep their overdrive at ss and -40 C, where a standard device on the
* peak is all but off.
* W = 8 um by L = 1 um gives 3.9 mV offset a device.
* The inputs drive the outputs directly and only an NMOS pair regenerates. A PMOS latch
* between them started to conduct after a few hundred millivolts of integration, which
* multiplied its threshold mismatch about four times at the input.
* Each tail is half of the former shared 4 um tail, so every input keeps its current,
* and the wide latch holds the losing output low against that side's current.
xtail_sig tail_sig clk_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=2 nf=1
+ ad=0.58 as=0.58 pd=5.16 ps=5.16
xtail_thr tail_thr clk_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=2 nf=1
+ ad=0.58 as=0.58 pd=5.16 ps=5.16
xin_replica out_l replica tail_sig vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=8 nf=1
+ ad=2.32 as=2.32 pd=17.16 ps=17.16
xin_thr out_l thr tail_thr vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=8 nf=1
+ ad=2.32 as=2.32 pd=17.16 ps=17.16
xin_peak out_r peak tail_sig vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=8 nf=1
+ ad=2.32 as=2.32 pd=17.16 ps=17.16
xin_zero out_r zero tail_thr vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=8 nf=1
+ ad=2.32 as=2.32 pd=17.16 ps=17.16
xlatch_nl out_l out_r vss vss sky130_fd_pr__nfet_01v8 l=1 w=8 nf=1
+ ad=2.32 as=2.32 pd=17.16 ps=17.16
xlatch_nr out_r out_l vss vss sky130_fd_pr__nfet_01v8 l=1 w=8 nf=1
+ ad=2.32 as=2.32 pd=17.16 ps=17.16
xreset_ol out_l clk_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1
+ ad=0.145 as=0.145 pd=2.16 ps=2.16
xreset_or out_r clk_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1
+ ad=0.145 as=0.145 pd=2.16 ps=2.16

* load both outputs alike
xout_l_n out_l_b out_l vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1
+ ad=0.145 as=0.145 pd=2.16 ps=2.16
xout_l_p out_l_b out_l vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=1 nf=1
+ ad=0.29 as=0.29 pd=3.16 ps=3.16
xout_r_n out_r_b out_r vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1
+ ad=0.145 as=0.145 pd=2.16 ps=2.16
xout_r_p out_r_b out_r vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=1 nf=1
+ ad=0.29 as=0.29 pd=3.16 ps=3.16
xout_r_buf_n out_r_buf out_r_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1
+ ad=0.145 as=0.145 pd=2.16 ps=2.16
xout_r_buf_p out_r_buf out_r_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=1 nf=1
+ ad=0.29 as=0.29 pd=3.16 ps=3.16

* set only on a resolved decision, out_l high and out_r low
* Both outputs rise together before the latch regenerates, so out_r gates the set.
xset_n1 set out_l_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1
+ ad=0.145 as=0.145 pd=2.16 ps=2.16
xset_n2 set out_r_buf vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1
+ ad=0.145 as=0.145 pd=2.16 ps=2.16
xset_p1 set_mid out_l_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=2 nf=1
+ ad=0.58 as=0.58 pd=5.16 ps=5.16
xset_p2 set out_r_buf set_mid vdd sky130_fd_pr__pfet_01v8 l=0.25 w=2 nf=1
+ ad=0.58 as=0.58 pd=5.16 ps=5.16

* hold the flag until en falls
xhold_n1 hold en_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1
+ ad=0.145 as=0.145 pd=2.16 ps=2.16
xhold_n2 hold hold_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1
+ ad=0.145 as=0.145 pd=2.16 ps=2.16
xhold_p1 hold_mid en_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=2 nf=1
+ ad=0.58 as=0.58 pd=5.16 ps=5.16
xhold_p2 hold hold_b hold_mid vdd sky130_fd_pr__pfet_01v8 l=0.25 w=2 nf=1
+ ad=0.58 as=0.58 pd=5.16 ps=5.16
xhold_b_n1 hold_b set vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1
+ ad=0.145 as=0.145 pd=2.16 ps=2.16
xhold_b_n2 hold_b hold vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1
+ ad=0.145 as=0.145 pd=2.16 ps=2.16
xhold_b_p1 hold_b_mid set vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=2 nf=1
+ ad=0.58 as=0.58 pd=5.16 ps=5.16
xhold_b_p2 hold_b hold hold_b_mid vdd sky130_fd_pr__pfet_01v8 l=0.25 w=2 nf=1
+ ad=0.58 as=0.58 pd=5.16 ps=5.16

* drive the flag
xflag_n flag hold_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
+ ad=0.29 as=0.29 pd=3.16 ps=3.16
xflag_p flag hold_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=2 nf=1
+ ad=0.58 as=0.58 pd=5.16 ps=5.16
.ends duftank_detector
