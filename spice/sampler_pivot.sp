* Pivot sampler
.subckt sampler_pivot in ck out freeze vclk vdd vss

* clock input
* Every stage from ck to the switch gates runs from vclk, so the sampling instant does not follow vdd.
xi1n ckb ck vss vss sg13_lv_nmos w=2u l=0.13u $ first of two stages to the NMOS gate
xi1p ckb ck vclk vclk sg13_lv_pmos w=10u l=0.13u $ wide, its rising edge times the sampling instant

* freeze drive
* freeze_b is made on vclk, so the PMOS that it drives sees no gate voltage while freeze is low.
xfzn freeze_b freeze vss vss sg13_lv_nmos w=0.5u l=0.13u
xfzp freeze_b freeze vclk vclk sg13_lv_pmos w=1u l=0.13u

* track gate drivers
* The NMOS gate follows two inverters and the PMOS gate an always-on transmission gate and
* one inverter, so both halves of the switch open within 2 ps of each other. A closing track
* switch kicks the reference, so both closing edges are slowed through rppd and land well
* after the opposite phase has sampled.
xtnn tn ckb vss vss sg13_lv_nmos w=12u l=0.13u ng=2 $ strong, its falling edge is the sampling instant
xtnp tn ckb tnr vclk sg13_lv_pmos w=4u l=0.13u
xtnc tnc freeze vclk vclk sg13_lv_pmos w=16u l=0.13u $ wide, adds little to the slowed closing edge
xtnr tnc tnr vss rppd w=1u l=2.6u $ shortened for xtnc, NMOS half still closes about 190 ps after the opposite phase samples
xdgn ck vclk ckd vss sg13_lv_nmos w=5u l=0.13u $ delay gate in place of the first inverter
xdgp ck vss ckd vclk sg13_lv_pmos w=10u l=0.13u
xtpn tp ckd tpr vss sg13_lv_nmos w=3u l=0.13u
xtpr tpr tpc vss rppd w=1u l=1.4u $ PMOS half closes about 130 ps after it
xtpc tpc freeze_b vss vss sg13_lv_nmos w=8u l=0.13u $ wide, adds little to the slowed closing edge
xtpp tp ckd vclk vclk sg13_lv_pmos w=20u l=0.13u ng=4 $ strong rising edge at the sampling instant

* hold gate drivers
* The hold switch closes only after the track NMOS gate has fallen, and opens on the clock's
* rising edge, at least 60 ps before the track switch starts to close.
xhna hn ck vss vss sg13_lv_nmos w=4u l=0.13u
xhnb hn tn vss vss sg13_lv_nmos w=4u l=0.13u
xhpc hcut freeze vclk vclk sg13_lv_pmos w=16u l=0.13u $ wide, keeps the hold switch's closing edge
xhpa hmid ck hcut vclk sg13_lv_pmos w=8u l=0.13u
xhpb hn tn hmid vclk sg13_lv_pmos w=8u l=0.13u
xhpn hp hn vss vss sg13_lv_nmos w=3u l=0.13u
xhpe hpc freeze vclk vclk sg13_lv_pmos w=12u l=0.13u $ wide, keeps the hold switch's opening edge
xhpp hp hn hpc vclk sg13_lv_pmos w=6u l=0.13u
xhdn hnd hn vss vss sg13_lv_nmos w=0.5u l=0.13u $ dummy drive, turns on after the hold NMOS is off
xhdc hndc freeze vclk vclk sg13_lv_pmos w=2u l=0.13u $ twice the dummy drive, which it feeds
xhdp hnd hn hndc vclk sg13_lv_pmos w=1u l=0.13u

* freeze holds
* freeze cuts the pull-ups and pull-downs above, and these small devices then hold both switches
* open whatever ck does. The hold switch's gates and its output dummy are held from vdd and vss,
* not vclk, because vclk rises about 0.15 V once the clock path is off, and through the hold
* PMOS's overlap and the dummy's channel that step moved the held node by about 80 mV/V.
xtnf tn freeze vss vss sg13_lv_nmos w=0.5u l=0.13u $ drain on the sampling edge, so minimum size
xtpf tp freeze_b vclk vclk sg13_lv_pmos w=1u l=0.13u $ drain on the sampling edge, so minimum size
xhnf hn freeze vss vss sg13_lv_nmos w=0.5u l=0.13u $ minimum, holds a gate with nothing pulling against it
xhdf hnd freeze vss vss sg13_lv_nmos w=0.3u l=0.13u
xhpf hp freeze_b vdd vdd sg13_lv_pmos w=1u l=0.13u

* track switch
xsn track tn in vss sg13_lv_nmos w=16u l=0.13u ng=4 $ carries the lower half of the reference
xsp track tp in vdd sg13_lv_pmos w=32u l=0.13u ng=8 $ carries the upper half, matches the NMOS near vcm
xdn track tp track vss sg13_lv_nmos w=8u l=0.13u ng=2 $ half-size dummies take back the channel charge
xdp track tn track vdd sg13_lv_pmos w=16u l=0.13u ng=4
xct track vss cap_cmim w=6u l=6u $ 55 fF on about 40 fF of open-switch capacitance, against 25 fF on the output

* hold switch
xhsn track hn out vss sg13_lv_nmos w=2u l=0.13u $ shares the track charge within the hold window at the slow corner
xhsp track hp out vdd sg13_lv_pmos w=4u l=0.13u
xhdmn out hnd out vss sg13_lv_nmos w=1u l=0.13u $ half-size dummies on the output side
xhdmp out hn out vdd sg13_lv_pmos w=2u l=0.13u

.ends sampler_pivot
