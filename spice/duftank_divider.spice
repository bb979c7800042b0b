* Duftank divide-by-16

.subckt duftank_divider lo_p run clk_div vdd vss

* run inverter on the always-on supply
xrunp runb run vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.84 ps=2.84
xrunn runb run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2.0 ps=2.0

* supply header, off unless run is high
* L = 0.35 um leaks about 0.1 pA/um at ff and 85 C, against 48 nA/um at 0.15 um.
xhead vdiv runb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.35 nf=8
+ ad=5.8 as=7.25 pd=22.3 ps=27.9

* local supply decoupling
xdecap1 vdiv vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* toggle chain
xdiv1 lo_p run q1 vdiv vss tspc_div2_first
xdiv2 q1 run q2 vdiv vss tspc_div2
xdiv3 q2 run q3 vdiv vss tspc_div2
xdiv4 q3 run q4 vdiv vss tspc_div2

* output buffer
xb1p q4b q4 vdiv vdiv sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xb1n q4b q4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=2.16 ps=2.16
xb2p clk_div q4b vdiv vdiv sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xb2n clk_div q4b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16

* clamp clk_div low while run is low
xclamp clk_div runb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16

.ends duftank_divider
