* Tank coil, pi model: L_diff 1.0 nH with centre tap, Q 11 at 6.4 GHz, 25 fF to substrate at each end

.subckt coil p n ct vss
* halves of 0.5 nH, uncoupled
l_p p mid_p 0.5n
l_n n mid_n 0.5n
* series loss, 2 pi 6.4 GHz 1 nH / 11 = 3.66 ohm in all
r_p mid_p ct 1.83
r_n mid_n ct 1.83
* substrate capacitance
c_p p vss 25f
c_n n vss 25f
.ends coil
