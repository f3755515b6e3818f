* AC-coupled sampler
.subckt sampler_ac in ck out vcm vbp vdd vss

* clock buffers
xbuf1 ckb ck vdd vss sg13g2_inv_1 $ same chain as the pivot, so the NMOS opens at the same instant
xbuf2 ckd ckb vdd vss sg13g2_inv_4 $ same as the pivot
xbuf3 ckdb ckd vdd vss sg13g2_inv_2 $ drives the PMOS half and the hold switch

* track switch, closed while ck is high
xtn in ckd track vss sg13_lv_nmos w=16u l=0.13u $ same as the pivot
xtp in ckdb track vdd sg13_lv_pmos w=32u l=0.13u $ phases 3 to 5 track near the top of the sine, where the NMOS is weak
xct track vss cap_cmim w=10u l=10u $ 150 fF, same as the pivot

* hold switch, closed while ck is low
xhn track ckdb hold vss sg13_lv_nmos w=1u l=0.13u $ same as the pivot
xhp track ckd hold vdd sg13_lv_pmos w=2u l=0.13u $ same as the pivot
xch hold vss cap_cmim w=7u l=7u $ 75 fF, same as the pivot

* coupling to the pump input
xcc hold out cap_cmim w=18u l=18u $ 490 fF, ten times the pump gate, so about 92 % of the step passes
xpr vcm vbp out vdd sg13_lv_pmos w=0.15u l=10u $ minimum width and long, a few pA in subthreshold sets the 20 to 200 kHz corner

.ends sampler_ac
