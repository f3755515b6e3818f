* Reference squarer
.subckt ref_squarer in out en vdd vss

* isolate and delay the input
xrs in lag vss rppd w=1u l=7.4u ; 2 kOhm keeps the squarer's kickback off the 50 ohm pin
xclag lag vss cap_cmim w=5.7u l=5.7u ; 50 fF sets a lag that the replica's RC reproduces
xcc lag gate cap_cmim w=18.2u l=18.2u ; 500 fF coupling, corner well below 1.25 GHz with the feedback resistor

* bias the first stage at its trip point
xrf first gate vss rppd w=0.5u l=96u ; 50 kOhm holds the gate at the trip point
xp1 first gate vdd vdd sg13_lv_pmos w=3u l=0.13u ; 3:2 puts the trip at vdd/2 within 10 mV at every corner
xn1 first gate foot vss sg13_lv_nmos w=2u l=0.13u ; 3:2 puts the trip at vdd/2 within 10 mV at every corner
xf1 foot en vss vss sg13_lv_nmos w=4u l=0.13u ; cuts the 40 uA bias current when disabled

* square up
xp2 second first vdd vdd sg13_lv_pmos w=2u l=0.13u ; light load on the first stage
xn2 second first vss vss sg13_lv_nmos w=1u l=0.13u ; light load on the first stage
xp3 third second vdd vdd sg13_lv_pmos w=2u l=0.13u ; fan-out of one
xn3 third second vss vss sg13_lv_nmos w=1u l=0.13u ; fan-out of one
xp4 out third vdd vdd sg13_lv_pmos w=4u l=0.13u ; drives the divider's clock gates and wire
xn4 out third vss vss sg13_lv_nmos w=2u l=0.13u ; drives the divider's clock gates and wire

.ends ref_squarer
