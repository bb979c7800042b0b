* TSPC divide-by-2 stage

.subckt tspc_div2 clk run q vdd vss

* run inverter
xrunp runb run vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.84 ps=2.84
xrunn runb run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2.0 ps=2.0

* clock gate, ck held high while run is low
* clk sits on the upper NMOS, next to the output, because it is the fast input
xgatep1 ck clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=4.16 ps=4.16
xgatep2 ck run vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.84 ps=2.84
xgaten1 ck clk gmid vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=4.16 ps=4.16
xgaten2 gmid run vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=4.16 ps=4.16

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
* The pull-down shares m9, which b holds on while ck is low.
xqbp qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2.0 ps=2.0
xqbn qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2.0 ps=2.0
xkeepqn q qb n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2.0 ps=2.0
xkeepqp1 kp qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2.0 ps=2.0
xkeepqp2 q ck kp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2.0 ps=2.0

* delayed clock for the ck high keepers
xdly1p ckdb ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2.0 ps=2.0
xdly1n ckdb ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2.0 ps=2.0
xdly2p ckd ckdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2.0 ps=2.0
xdly2n ckd ckdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2.0 ps=2.0

* a and b keepers for ck high
* At the start of an evaluation a is high and b must fall, which looks the same
* as a held low with q low. The pull-downs therefore wait for ckd, by when the
* evaluation has settled, and sit behind m6 so that they let go as soon as ck falls.
xkeepa1 a ckd ka vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2.0 ps=2.0
xkeepa2 ka b n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2.0 ps=2.0
xkeepb1 b ckd kb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2.0 ps=2.0
xkeepb2 kb q n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2.0 ps=2.0
* unclocked, so kept long to stay weak against m5 and m6 as an evaluation starts
xkeepbp b q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2.0 ps=2.0

* hold devices for run low
xholda a runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2.0 ps=2.0
xholdb b run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2.0 ps=2.0

.ends tspc_div2
