* TSPC divide-by-2 first stage

.subckt tspc_div2_first clk run q vdd vss

* run inverter
xrunp runb run vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.84 ps=2.84
xrunn runb run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2.0 ps=2.0

* clock gate, the same NAND as tspc_div2 so that the buffer's dummy on lo_n still matches
xgatep1 ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=4.16 ps=4.16
xgatep2 ckb run vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.84 ps=2.84
xgaten1 ckb clk gmid vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=4.16 ps=4.16
xgaten2 gmid run vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=4.16 ps=4.16

* clock inverter
* ck follows clk, so it rests low with lo_p. In that phase a and b are driven and
* only q floats, which a keeper clocked by ck can hold without fighting a toggle.
xckp ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=4.16 ps=4.16
xckn ck ckb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.66 ps=2.66

* input stage, d is the fed-back output
xm1 n1 q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xm2 a ck n1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xm3 a q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=2.16 ps=2.16

* precharge stage
xm4 b ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xm5 b a n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xm6 n2 ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16

* output stage
xm7 q b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=4.16 ps=4.16
xm8 q ck n3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=4.16 ps=4.16
xm9 n3 b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=4.16 ps=4.16

* q keeper for ck low, a clocked inverter from qb
* The keeper hangs off q rather than a, because a is the slow node and any gate
* on it costs toggle speed. The pull-down shares m9, so it acts only once b has
* precharged, by when qb has followed a late rise of q.
xqbp qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2.0 ps=2.0
xqbn qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2.0 ps=2.0
xkeepn q qb n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2.0 ps=2.0
xkeepp1 kp qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2.0 ps=2.0
xkeepp2 q ck kp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2.0 ps=2.0

* hold q low while run is low
xholdq q runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2.0 ps=2.0

.ends tspc_div2_first
