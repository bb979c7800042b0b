* Duftank core

.subckt duftank_core tank_p tank_n vtune vwell vgate bank0 bank1 bank_off0 bank_off1 pgate vdd vss

* tail, 25 fingers of the bias diode's 18 um unit
xtail source_p pgate vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=450 nf=25
+ ad=67.5 as=70.2 pd=474 ps=493

* noise filter capacitor on the tail gate, two 30 um units (3.6 pF)
* More Cf slows the last settling of pgate through the diode's own gm inside the one-shot.
xcf1 pgate vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf2 pgate vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* PMOS pair in its own n-well on its source, for headroom at ss and -40 C
xpp tank_p tank_n source_p source_p sky130_fd_pr__pfet_01v8_lvt l=0.35 w=80 nf=16
+ ad=11.6 as=13.1 pd=92.6 ps=104
xpn tank_n tank_p source_p source_p sky130_fd_pr__pfet_01v8_lvt l=0.35 w=80 nf=16
+ ad=11.6 as=13.1 pd=92.6 ps=104

* NMOS pair, moderate inversion at 1.25 mA a side
xnp tank_p tank_n vss vss sky130_fd_pr__nfet_01v8_lvt l=0.35 w=40 nf=8
+ ad=5.8 as=6.5 pd=46.3 ps=52
xnn tank_n tank_p vss vss sky130_fd_pr__nfet_01v8_lvt l=0.35 w=40 nf=8
+ ad=5.8 as=6.5 pd=46.3 ps=52

* varactor coupling, three times the varactor's largest capacitance, two 26.2 um units a side
xccp1 tank_p gate_p sky130_fd_pr__cap_mim_m3_1 w=26.2 l=26.2
xccp2 tank_p gate_p sky130_fd_pr__cap_mim_m3_1 w=26.2 l=26.2
xccn1 tank_n gate_n sky130_fd_pr__cap_mim_m3_1 w=26.2 l=26.2
xccn2 tank_n gate_n sky130_fd_pr__cap_mim_m3_1 w=26.2 l=26.2

* varactor gate return to vgate, 1.4 kohm keeps the FM noise of Rb low
xrbp gate_p vgate vss sky130_fd_pr__res_high_po w=1.41 l=4.9
xrbn gate_n vgate vss sky130_fd_pr__res_high_po w=1.41 l=4.9

* inversion-mode varactors, n-well on a fixed bias so C rises monotonically with vtune
xvp vtune gate_p vtune vwell sky130_fd_pr__pfet_01v8 l=0.5 w=240 nf=48
+ ad=34.8 as=36.0 pd=278 ps=290
xvn vtune gate_n vtune vwell sky130_fd_pr__pfet_01v8 l=0.5 w=240 nf=48
+ ad=34.8 as=36.0 pd=278 ps=290

* fixed tank capacitance across the tank, two halves with opposite plates so the bottom plates balance
xcfixp tank_p tank_n sky130_fd_pr__cap_mim_m3_1 w=13.63 l=13.63
xcfixn tank_n tank_p sky130_fd_pr__cap_mim_m3_1 w=13.63 l=13.63

* bank bit 0, one unit of 156 fF a side
xb0p tank_p bit0_p sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8
xb0n tank_n bit0_n sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8
xs0 bit0_p bank0 bit0_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=8
+ ad=5.8 as=6.5 pd=46.3 ps=52
xr0p bank_off0 bit0_p vss sky130_fd_pr__res_high_po w=0.35 l=39
xr0n bank_off0 bit0_n vss sky130_fd_pr__res_high_po w=0.35 l=39

* bank bit 1, two units
xb1p tank_p bit1_p sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
xb1n tank_n bit1_n sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
xs1 bit1_p bank1 bit1_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=80 nf=16
+ ad=11.6 as=13.1 pd=92.6 ps=104
xr1p bank_off1 bit1_p vss sky130_fd_pr__res_high_po w=0.35 l=39
xr1n bank_off1 bit1_n vss sky130_fd_pr__res_high_po w=0.35 l=39
.ends duftank_core
