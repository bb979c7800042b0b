* Duftank divide-by-16

.subckt duftank_divider lo_p run clk_div vdd vss

* toggle chain
xdiv1 lo_p run q1 vdd vss tspc_div2
xdiv2 q1 run q2 vdd vss tspc_div2
xdiv3 q2 run q3 vdd vss tspc_div2
xdiv4 q3 run q4 vdd vss tspc_div2

* output buffer
xb1p q4b q4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xb1n q4b q4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=2.16 ps=2.16
xb2p clk_div q4b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xb2n clk_div q4b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16

.ends duftank_divider
