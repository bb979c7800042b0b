* Duftank coil model

.subckt duftank_coil tank_p tank_n
* 3 nH differential, split so the centre stays symmetric
l1 tank_p mid_p 1.5n
l2 mid_n tank_n 1.5n
* series loss for Q = 10 at 2.4 GHz (4.52 ohm in all)
r1 mid_p centre 2.262
r2 centre mid_n 2.262
.ends duftank_coil
