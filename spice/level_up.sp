* vdd to vcc level shifter
.subckt level_up in out vdd vcc vss

* invert the input at vdd
xinp in_n in vdd vdd sg13_lv_pmos w=1u l=0.13u ; minimum length, drives two small gates
xinn in_n in vss vss sg13_lv_nmos w=0.5u l=0.13u ; minimum length, drives two small gates

* pull down either side of the latch
xpdn lat_n in vss vss sg13_hv_nmos w=4u l=0.5u ; wide, its gate sees only vdd and must beat the pmos at the slow corner
xpdp lat_p in_n vss vss sg13_hv_nmos w=4u l=0.5u ; wide, its gate sees only vdd and must beat the pmos at the slow corner

* hold the state at vcc
xlatn lat_n lat_p vcc vcc sg13_hv_pmos w=0.5u l=0.8u ; weak and long so the pull-downs win
xlatp lat_p lat_n vcc vcc sg13_hv_pmos w=0.5u l=0.8u ; weak and long so the pull-downs win

* buffer the output
xoutp out lat_n vcc vcc sg13_hv_pmos w=2u l=0.45u ; drives the enable input of one vcc block
xoutn out lat_n vss vss sg13_hv_nmos w=1u l=0.5u ; drives the enable input of one vcc block

.ends level_up
