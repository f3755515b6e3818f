* Loop filter
.subckt loop_filter vctrl loop_on preset_on vpreset vdd vss

* switch controls
xor connect loop_on preset_on vdd vss sg13g2_or2_1 $ logic only
xinvc connect_b connect vdd vss sg13g2_inv_1 $ logic only
xinvp preset_b preset_on vdd vss sg13g2_inv_1 $ logic only

* zero resistor
xr vctrl mid vss rppd w=2u l=17.6u $ 2.4 kOhm, rppd so that it tracks the pump resistors

* isolation switch and integrating capacitor
xsn mid connect top vss sg13_lv_nmos w=10u l=0.13u $ about 100 ohm at mid-range, small against the 2.4 kOhm
xsp mid connect_b top vdd sg13_lv_pmos w=20u l=0.13u $ carries the upper half of the vctrl range
xc1 top vss cap_cmim w=141.4u l=141.4u $ 30 pF

* ripple capacitor
xc2 vctrl vss cap_cmim w=16.33u l=16.33u $ 0.4 pF

* preset switch
xpn vctrl preset_on vpreset vss sg13_lv_nmos w=2u l=0.13u $ 75 ns through R and C1 is well inside a search window
xpp vctrl preset_b vpreset vdd sg13_lv_pmos w=4u l=0.13u $ twice the NMOS for the upper half of the range

.ends loop_filter
