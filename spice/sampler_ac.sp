* AC-coupled sampler
.subckt sampler_ac in ck out vcm vbp freeze ac_zero vclk vdd vss

* clock input
* Every stage from ck to the switch gates runs from vclk, so the sampling instant does not follow vdd.
* freeze and ac_zero are not used yet.
xi1n ckb ck vss vss sg13_lv_nmos w=2u l=0.13u $ first of two stages to the NMOS gate
xi1p ckb ck vclk vclk sg13_lv_pmos w=4u l=0.13u

* track gate drivers
* The NMOS gate follows two inverters and the PMOS gate an always-on transmission gate and
* one inverter, so both halves of the switch open within 2 ps of each other. A closing track
* switch kicks the reference, so both closing edges are slowed through rppd and land well
* after the opposite phase has sampled.
xtnn tn ckb vss vss sg13_lv_nmos w=12u l=0.13u ng=2 $ strong, its falling edge is the sampling instant
xtnp tn ckb tnr vclk sg13_lv_pmos w=4u l=0.13u
xtnr vclk tnr vss rppd w=1u l=3u $ NMOS half closes about 190 ps after the opposite phase samples
xdgn ck vclk ckd vss sg13_lv_nmos w=2u l=0.13u $ delay gate in place of the first inverter
xdgp ck vss ckd vclk sg13_lv_pmos w=4u l=0.13u
xtpn tp ckd tpr vss sg13_lv_nmos w=3u l=0.13u
xtpr tpr vss vss rppd w=1u l=1.4u $ PMOS half closes about 130 ps after it
xtpp tp ckd vclk vclk sg13_lv_pmos w=20u l=0.13u ng=4 $ strong rising edge at the sampling instant

* hold gate drivers
* The hold switch closes only after the track NMOS gate has fallen, and opens on the clock's
* rising edge, at least 60 ps before the track switch starts to close.
xhna hn ck vss vss sg13_lv_nmos w=4u l=0.13u
xhnb hn tn vss vss sg13_lv_nmos w=4u l=0.13u
xhpa hmid ck vclk vclk sg13_lv_pmos w=8u l=0.13u
xhpb hn tn hmid vclk sg13_lv_pmos w=8u l=0.13u
xhpn hp hn vss vss sg13_lv_nmos w=3u l=0.13u
xhpp hp hn vclk vclk sg13_lv_pmos w=6u l=0.13u
xhdn hnd hn vss vss sg13_lv_nmos w=0.5u l=0.13u $ dummy drive, turns on after the hold NMOS is off
xhdp hnd hn vclk vclk sg13_lv_pmos w=1u l=0.13u

* track switch
xsn track tn in vss sg13_lv_nmos w=16u l=0.13u ng=4 $ carries the lower half of the reference
xsp track tp in vdd sg13_lv_pmos w=32u l=0.13u ng=8 $ carries the upper half, matches the NMOS near vcm
xdn track tp track vss sg13_lv_nmos w=8u l=0.13u ng=2 $ half-size dummies take back the channel charge
xdp track tn track vdd sg13_lv_pmos w=16u l=0.13u ng=4
xct track vss cap_cmim w=6u l=6u $ 55 fF on about 40 fF of open-switch capacitance, against 25 fF on the output

* hold switch
xhsn track hn hold vss sg13_lv_nmos w=2u l=0.13u $ shares the track charge within the hold window at the slow corner
xhsp track hp hold vdd sg13_lv_pmos w=4u l=0.13u
xhdmn hold hnd hold vss sg13_lv_nmos w=1u l=0.13u $ half-size dummies on the output side
xhdmp hold hn hold vdd sg13_lv_pmos w=2u l=0.13u

* coupling to the pump input
xcc hold out cap_cmim w=18u l=18u $ 490 fF, about 50 times the pump gate
xpr vcm vbp out vdd sg13_lv_pmos w=0.15u l=10u $ minimum width and long, a few pA in subthreshold sets the 20 to 200 kHz corner

.ends sampler_ac
