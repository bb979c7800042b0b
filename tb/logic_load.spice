* Logic input load

.subckt logic_input in vdd vss
* one small standard-cell input, about 5 fF
xn out in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1
+ ad=0.19 as=0.19 pd=1.88 ps=1.88
xp out in vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends logic_input
