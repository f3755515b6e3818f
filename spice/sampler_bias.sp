* Pseudo-resistor bias
.subckt sampler_bias vcm vbp ibias vdd vss

* input diode
xnd ibias ibias vss vss sg13_lv_nmos w=2u l=2u $ keeps the 20 uA pin above 0.5 V at the fast corner

* nanoampere sink
xns vbp ibias vss vss sg13_lv_nmos w=0.15u l=20u $ narrow and long, mirrors the pin down to about 10 nA

* replica of the pseudo-resistor
xrep vcm vbp vbp vdd sg13_lv_pmos w=10u l=10u $ same length as the pseudo-resistor, 67 times its width

.ends sampler_bias
