* Squarer replica
.subckt squarer_replica in out en vdd vss

* invert phi0 and the enable
xpi ramp_drive in vdd vdd sg13_lv_pmos w=2u l=0.13u ; fast edge into the ramp resistor
xni ramp_drive in vss vss sg13_lv_nmos w=1u l=0.13u ; fast edge into the ramp resistor
xpe en_n en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; static, drives one gate
xne en_n en vss vss sg13_lv_nmos w=0.5u l=0.13u ; static, drives one gate

* shape a ramp at the reference slope
xr1 ramp_drive ramp vss rppd w=0.5u l=25.4u ; 13.3 kOhm, sets the swing at the ramp node to 0.34 of vdd
xr2 upper ramp vss rppd w=0.5u l=26.4u ; 13.8 kOhm, with the lower one centres the ramp on vdd/2
xs2 upper en_n vdd vdd sg13_lv_pmos w=2u l=0.13u ; opens the divider when disabled
xr3 ramp vss vss rppd w=0.5u l=26.4u ; 13.8 kOhm, with the upper one centres the ramp on vdd/2
xcx ramp vss cap_cmim w=1.6u l=1.6u ; 4 fF beside the first stage's gate sets the ramp's slope

* copy the squarer's first stage
xp1 first ramp vdd vdd sg13_lv_pmos w=3u l=0.13u ; copy of the squarer's first stage
xn1 first ramp foot vss sg13_lv_nmos w=2u l=0.13u ; copy of the squarer's first stage
xf1 foot en vss vss sg13_lv_nmos w=4u l=0.13u ; copy of the squarer's footer

* square up
xp2 second first vdd vdd sg13_lv_pmos w=2u l=0.13u ; copy of the squarer
xn2 second first vss vss sg13_lv_nmos w=1u l=0.13u ; copy of the squarer
xp3 third second vdd vdd sg13_lv_pmos w=2u l=0.13u ; copy of the squarer
xn3 third second vss vss sg13_lv_nmos w=1u l=0.13u ; copy of the squarer
xp4 out third vdd vdd sg13_lv_pmos w=4u l=0.13u ; copy of the squarer
xn4 out third vss vss sg13_lv_nmos w=2u l=0.13u ; copy of the squarer

.ends squarer_replica
