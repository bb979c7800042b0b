* Duftank buffer

.subckt duftank_buffer tank_p tank_n en lo_p lo_n vdd vss

* enable inverter
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.84 ps=2.84
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2.0 ps=2.0

* coupling capacitors
* The bottom plate (c1) faces the inverter so that its parasitic stays off the tank.
* 100 fF keeps the loss to the inverter gate near 20 % at a small series load on the tank
xccp tank_p in_p sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xccn tank_n in_n sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* self-biased input inverters
* sized for a near-square x at ss and -40 C with the smallest tank swing
xm1p x_p in_p vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=25.16 ps=25.16
xm1n x_p in_p foot_p vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=17.16 ps=17.16
xm2p x_n in_n vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=25.16 ps=25.16
xm2n x_n in_n foot_n vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=17.16 ps=17.16

* footers, wide so that they barely move the trip point
xfootp foot_p en vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=49.16 ps=49.16
xfootn foot_n en vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=49.16 ps=49.16

* feedback resistors, about 31 kohm, RC near 3 ns with the coupling capacitor
xrfp in_p rf_p vss sky130_fd_pr__res_high_po w=0.35 l=30
xrfn in_n rf_n vss sky130_fd_pr__res_high_po w=0.35 l=30

* feedback breaks for power-down
* A full transmission gate is used because x swings rail to rail. An NMOS alone
* stops above about 1 V, rectifies the swing and pulls the bias off the trip point.
xbrkpn x_p en rf_p vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.84 ps=2.84
xbrkpp x_p enb rf_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.84 ps=2.84
xbrknn x_n en rf_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.84 ps=2.84
xbrknp x_n enb rf_n vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.84 ps=2.84

* input clamps for power-down
xclp in_p enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2.0 ps=2.0
xcln in_n enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2.0 ps=2.0

* second stages, NAND with en so that drive is high and lo low in power-down
* A quiet tank leaves x at the first stage's own trip point, and lo must not sit
* mid-rail there because the divider's TSPC stages then run as a ring oscillator.
* The weak pull-down puts this trip point 30 to 90 mV above x, so drive rests high.
xd1p drive_p x_p vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16
xd1e drive_p en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.84 ps=2.84
xd1n drive_p x_p stack_p vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.18 ad=0.73 as=0.73 pd=6.16 ps=6.16
xd1f stack_p en vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=25.16 ps=25.16
xd2p drive_n x_n vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16
xd2e drive_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.84 ps=2.84
xd2n drive_n x_n stack_n vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.18 ad=0.73 as=0.73 pd=6.16 ps=6.16
xd2f stack_n en vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=25.16 ps=25.16

* output inverters, sized with the second stages for 50 % duty at lo
* The sides cross so that lo_p stays in phase with tank_p.
* PMOS that block vdd in power-down use L = 0.18 um. At ff and 85 C a 0.15 um
* pfet_01v8 leaks about 30 nA/um, which alone would take the whole power-down budget.
xo1p lo_p drive_n vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.18 ad=5.22 as=5.22 pd=37.16 ps=37.16
xo1n lo_p drive_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16
xo2p lo_n drive_p vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.18 ad=5.22 as=5.22 pd=37.16 ps=37.16
xo2n lo_n drive_p vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16

* dummy divider clock gate on lo_n, a copy of the one in tspc_div2
xdp1 dummy lo_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=4.16 ps=4.16
xdp2 dummy en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.84 ps=2.84
xdn1 dummy lo_n dmid vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=4.16 ps=4.16
xdn2 dmid en vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=4.16 ps=4.16

.ends duftank_buffer
