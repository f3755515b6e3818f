* Helper charge pump
.subckt helper_pump up dn out en ibias vdd vss

* gate the switches
xupg up_n up en vdd vss sg13g2_nand2_1 ; drives one switch gate
xdng dn_on dn en vdd vss sg13g2_and2_1 ; drives one switch gate

* mirror the bias
xref ibias ibias vss vss sg13_lv_nmos w=1u l=0.5u ; takes the 20 uA bias, W/L of 2 holds the pin at 0.49 to 0.59 V over corners
xsink sink ibias vss vss sg13_lv_nmos w=1.5u l=0.5u ; 30 uA, still saturated with vctrl at 0.3 V
xfeed feed ibias feed_en vss sg13_lv_nmos w=1.5u l=0.5u ; 30 uA into the source mirror
xfeeden feed_en en vss vss sg13_lv_nmos w=2u l=0.13u ; stops the source mirror's current when disabled
xpdiode feed feed vdd vdd sg13_lv_pmos w=16u l=0.25u ; W/L of 64 keeps Vdsat near 0.1 V
xsource source feed vdd vdd sg13_lv_pmos w=16u l=0.25u ; 30 uA with 0.19 V of headroom at vctrl 0.95 V and vdd 1.14 V

* steer into vctrl
xswup out up_n source vdd sg13_lv_pmos w=4u l=0.13u ; wide so its drop stays near 30 mV
xswdn out dn_on sink vss sg13_lv_nmos w=2u l=0.13u ; wide so its drop stays near 30 mV

.ends helper_pump
