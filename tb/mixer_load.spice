* Mixer gate load

.subckt mixer_gate in vdd vss
xn vss in vss vss sky130_fd_pr__nfet_01v8 w=21.5 l=0.15 ad=6.24 as=6.24 pd=44.16 ps=44.16
xp vdd in vdd vdd sky130_fd_pr__pfet_01v8 w=21.5 l=0.15 ad=6.24 as=6.24 pd=44.16 ps=44.16
.ends mixer_gate
