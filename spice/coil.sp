* oscillator coil pi model
.subckt coil tank_p tank_n ct vss

* winding halves
* 0.25 nH a half gives 0.5 nH across the coil of a two-turn octagon, 120 um across, on TopMetal2
l_p tank_p wind_p 0.25n
l_n tank_n wind_n 0.25n
* 1.0 ohm a half is the 8 um wide, 3 um thick trace with skin effect at 10 GHz, for a Q near 15
r_p wind_p ct 1.0
r_n wind_n ct 1.0

* oxide and substrate
* 11 fF a side is about 2500 um2 of trace over 10 um of oxide, fringe included
c_ox_p tank_p sub_p 11f
c_ox_n tank_n sub_n 11f
* 400 ohm is the lightly doped substrate under the spiral without a patterned shield
r_sub_p sub_p vss 400
r_sub_n sub_n vss 400

* turn to turn
* 5 fF covers the 2 um gaps between turns and the underpass crossing
c_winding tank_p tank_n 5f
.ends coil
