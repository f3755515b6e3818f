* Pivot sampler
.subckt sampler_pivot in ck out freeze vclk vdd vss

* freeze at vdd
* The PMOS gates are pulled to vdd in freeze, so they stay open with vclk off.
xfzn frzb freeze vss vss sg13_lv_nmos w=0.5u l=0.13u
xfzp frzb freeze vdd vdd sg13_lv_pmos w=1u l=0.13u

* clock input
xckn ckb ck vss vss sg13_lv_nmos w=8u l=0.13u $ drives the sampling edge of tn
xckp ckb ck vclk vclk sg13_lv_pmos w=16u l=0.13u
xdgn ck vclk ckd vss sg13_lv_nmos w=4u l=0.13u $ always-on gate, matches the inverter's delay for tp
xdgp ck vss ckd vclk sg13_lv_pmos w=8u l=0.13u

* track NMOS gate, NOR of ckb and the hold sense
xtna tn ckb vss vss sg13_lv_nmos w=16u l=0.13u ng=4 $ strong, its falling edge is the sampling instant
xtnb tn hs vss vss sg13_lv_nmos w=1u l=0.13u
xtnc tn freeze vss vss sg13_lv_nmos w=1u l=0.13u $ holds the gate low with vclk off
xtpb tnb hs vclk vclk sg13_lv_pmos w=24u l=0.13u ng=4
xtpa tn ckb tnb vclk sg13_lv_pmos w=24u l=0.13u ng=4 $ two in series, the closing edge may be slow

* track PMOS gate, NAND of ckd and the inverted hold sense
* The pull-ups sit in vdd wells behind a header cut by freeze, so a gate held at vdd
* never reaches vclk while the regulator is off.
xtqa tp ckd tqa vss sg13_lv_nmos w=12u l=0.13u ng=2
xtqb tqa hsb vss vss sg13_lv_nmos w=12u l=0.13u ng=2
xthd tph freeze vclk vdd sg13_lv_pmos w=48u l=0.13u ng=8 $ header, carries the sampling edge of tp
xtua tp ckd tph vdd sg13_lv_pmos w=36u l=0.13u ng=6 $ strong rising edge at the sampling instant
xtub tp hsb tph vdd sg13_lv_pmos w=1u l=0.13u
xtuf tp frzb vdd vdd sg13_lv_pmos w=1u l=0.13u

* track sense, high while either half may conduct or in freeze
xsnn tnx tn vss vss sg13_lv_nmos w=2u l=0.13u $ NMOS-heavy, trips low so the NMOS is surely off
xsnp tnx tn vclk vclk sg13_lv_pmos w=1u l=0.13u
xs1n ts tnx ts1 vss sg13_lv_nmos w=4u l=0.13u
xs2n ts1 tp ts2 vss sg13_lv_nmos w=4u l=0.13u
xs3n ts2 frzb vss vss sg13_lv_nmos w=4u l=0.13u
xs1p ts tnx vclk vclk sg13_lv_pmos w=2u l=0.13u
xs2p ts tp vclk vclk sg13_lv_pmos w=2u l=0.13u
xs3p ts frzb vclk vclk sg13_lv_pmos w=2u l=0.13u
xsbn tsb ts vss vss sg13_lv_nmos w=2u l=0.13u
xsbp tsb ts vclk vclk sg13_lv_pmos w=4u l=0.13u

* hold NMOS gate, NOR of ck and the track sense
xhna hn ck vss vss sg13_lv_nmos w=4u l=0.13u $ opens the hold switch on the clock's rising edge
xhnb hn ts vss vss sg13_lv_nmos w=1u l=0.13u
xhnc hn freeze vss vss sg13_lv_nmos w=1u l=0.13u
xhpb hnb ts vclk vclk sg13_lv_pmos w=8u l=0.13u
xhpa hn ck hnb vclk sg13_lv_pmos w=8u l=0.13u

* hold PMOS gate, NAND of ckb and the inverted track sense
xhqa hp ckb hqa vss sg13_lv_nmos w=6u l=0.13u
xhqb hqa tsb vss vss sg13_lv_nmos w=6u l=0.13u
xhhd hph freeze vclk vdd sg13_lv_pmos w=12u l=0.13u
xhua hp ckb hph vdd sg13_lv_pmos w=8u l=0.13u $ opens the hold PMOS on the clock's rising edge
xhub hp tsb hph vdd sg13_lv_pmos w=1u l=0.13u
xhuf hp frzb vdd vdd sg13_lv_pmos w=1u l=0.13u

* hold sense, high while either half may conduct or in freeze
xhsnn hnx hn vss vss sg13_lv_nmos w=2u l=0.13u
xhsnp hnx hn vclk vclk sg13_lv_pmos w=1u l=0.13u
xh1n hs hnx hs1 vss sg13_lv_nmos w=4u l=0.13u
xh2n hs1 hp hs2 vss sg13_lv_nmos w=4u l=0.13u
xh3n hs2 frzb vss vss sg13_lv_nmos w=4u l=0.13u
xh1p hs hnx vclk vclk sg13_lv_pmos w=2u l=0.13u
xh2p hs hp vclk vclk sg13_lv_pmos w=2u l=0.13u
xh3p hs frzb vclk vclk sg13_lv_pmos w=2u l=0.13u
xhbn hsb hs vss vss sg13_lv_nmos w=2u l=0.13u
xhbp hsb hs vclk vclk sg13_lv_pmos w=4u l=0.13u

* hold dummy drive
xhdn hnd hn vss vss sg13_lv_nmos w=0.5u l=0.13u
xhdp hnd hn vclk vclk sg13_lv_pmos w=1u l=0.13u

* track switch
xsn track tn in vss sg13_lv_nmos w=24u l=0.13u ng=6 $ carries the lower half of the reference
xsp track tp in vdd sg13_lv_pmos w=48u l=0.13u ng=12 $ carries the upper half, matches the NMOS near vcm
xdn track tp track vss sg13_lv_nmos w=12u l=0.13u ng=3 $ half-size dummies take back the channel charge
xdp track tn track vdd sg13_lv_pmos w=24u l=0.13u ng=6
xct track vss cap_cmim w=10u l=10u $ 150 fF, with the switches' own, against about 50 fF held, so a step is within 5% after two hold phases

* hold switch
xhsn track hn out vss sg13_lv_nmos w=3u l=0.13u $ settles the charge sharing within the hold phase at the slow corner
xhsp track hp out vdd sg13_lv_pmos w=6u l=0.13u
xhdmn out hnd out vss sg13_lv_nmos w=1.5u l=0.13u $ half-size dummies on the output side
xhdmp out hn out vdd sg13_lv_pmos w=3u l=0.13u

.ends sampler_pivot
