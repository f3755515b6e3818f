* Reference termination and vcm
.subckt ref_input ref vcm ibias vdd vss

* termination
xrt ref vcm vss rppd w=4u l=0.5u $ 50 ohm

* bias diode and copy
xnb ibias ibias vss vss sg13_lv_nmos w=2u l=2u $ keeps the 20 uA pin above 0.5 V at the fast corner
xnm pm ibias vss vss sg13_lv_nmos w=2u l=2u $ 1 to 1 copy of the pin current
xpd pm pm vdd vdd sg13_lv_pmos w=4u l=2u $ long for a quiet copy
xpm vcm pm vdd vdd sg13_lv_pmos w=4u l=2u m=2 $ 40 uA into the vcm diode

* vcm level
xnv vcm vcm vss vss sg13_lv_nmos w=2u l=2u m=2 $ same current density as the bias diodes, 0.51 to 0.61 V over corners
xdec vcm vss cap_cmim w=163u l=163u $ 40 pF carries the termination current with about 3 ohm at 1.25 GHz

.ends ref_input
