* Pivot sampler
.subckt sampler_pivot in ck out vdd vss

* clock buffers
xbuf1 ckb ck vdd vss sg13g2_inv_1 $ light load on the phase converter
xbuf2 ckd ckb vdd vss sg13g2_inv_4 $ sharp edge on the 16 um switch gate
xbuf3 ckdb ckd vdd vss sg13g2_inv_2 $ rises after the switch opens, for the dummy

* track switch, closed while ck is high
xtn in ckd track vss sg13_lv_nmos w=16u l=0.13u $ about 150 ohm near vcm, its lag offsets the clock buffer delay
xtd track ckdb track vss sg13_lv_nmos w=8u l=0.13u $ half-size dummy takes back the channel charge
xct track vss cap_cmim w=10u l=10u $ 150 fF keeps kT/C near 0.08 ps at the slow corner

* hold switch, closed while ck is low
xhn track ckdb out vss sg13_lv_nmos w=1u l=0.13u $ small, so its charge on the output stays near 1 mV
xhp track ckd out vdd sg13_lv_pmos w=2u l=0.13u $ matches the NMOS charge to cancel injection
xch out vss cap_cmim w=7u l=7u $ 75 fF, half the track capacitor, swamps the pump gate

.ends sampler_pivot
