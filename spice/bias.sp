* bias generator
.subckt bias ibias_dco ibias_buf ibias_pa ibias_sampler ibias_pump ibias_ref ibias_hp ibias_drv
+ ibias_clk ibias_tune ibias_win vdd vcc vss

* constant-gm core on vdd
xm1 nb1 nb1 vss vss sg13_lv_nmos w=2u l=2u ; long, sets 20 uA at about 0.25 V overdrive
xm2 nb2 nb1 nr vss sg13_lv_nmos w=2u l=2u m=4 ; four times the diode, the beta ratio
xrb nr vss vss rppd w=1u l=27.7u ; 7.2 kohm, sets 20 uA at the typical corner
xm3 nb1 nb2 vdd vdd sg13_lv_pmos w=4u l=2u ; long for matching, 20 uA
xm4 nb2 nb2 vdd vdd sg13_lv_pmos w=4u l=2u ; long for matching, 20 uA

* copy the core current up to vcc
xm5 nc nb1 vss vss sg13_lv_nmos w=2u l=2u ; same as the diode, 20 uA
xm6 nhp vdd nc vss sg13_hv_nmos w=10u l=0.5u ; cascode keeps the thin-oxide drain below vdd
xm7 nhp nhp vcc vcc sg13_hv_pmos w=16u l=2u ; long for output resistance, 20 uA at about 1.1 V

* source the block currents
xsampler ibias_sampler nhp vcc vcc sg13_hv_pmos w=16u l=2u ; 1:1 copy of the diode
xpump ibias_pump nhp vcc vcc sg13_hv_pmos w=16u l=2u ; 1:1 copy of the diode
xref ibias_ref nhp vcc vcc sg13_hv_pmos w=16u l=2u ; 1:1 copy of the diode
xhp ibias_hp nhp vcc vcc sg13_hv_pmos w=16u l=2u ; 1:1 copy of the diode
xclk ibias_clk nhp vcc vcc sg13_hv_pmos w=16u l=2u ; 1:1 copy of the diode
xwin ibias_win nhp vcc vcc sg13_hv_pmos w=16u l=2u ; 1:1 copy of the diode

* HBT thermal nodes are tied to vss: with self-heating on, the operating point failed at the fast corner.
* generate the PTAT current
xpta n1 n2 vcc vcc sg13_hv_pmos w=16u l=2u ; matched pair forcing equal currents, 20 uA
xptb n2 n2 vcc vcc sg13_hv_pmos w=16u l=2u ; matched pair forcing equal currents, 20 uA
xqa n1 n1 vss vss vss npn13G2v_5t Nx=1 le=1u ; unit emitter of the 8:1 pair
xqb n2 n1 ne vss vss npn13G2v_5t Nx=1 le=1u m=8 ; eight units, 54 mV of delta Vbe, 2.2 V Vce rating
xrp ne vss vss rppd w=1u l=10.2u ; 2.7 kohm, 20 uA from 54 mV

* generate the Vbe over R current
xcta n3 n3 vcc vcc sg13_hv_pmos w=16u l=2u ; matched pair, 20 uA
xctb n4 n3 vcc vcc sg13_hv_pmos w=16u l=2u ; matched pair, 20 uA
xq3 n4 n5 vss vss vss npn13G2v_5t Nx=1 le=1u ; its Vce is two Vbe, so the 2.2 V device
xq4 n3 n4 n5 vss vss npn13G2_5t Nx=1 ; follower, Vce below 1 V
xrc n5 vss vss rppd w=0.5u l=75.6u ; 39 kohm, 20 uA from one Vbe

* sum both into the driver reference
xdrvp ibias_drv n2 vcc vcc sg13_hv_pmos w=6.4u l=2u ; 0.4 of the PTAT current
xdrvc ibias_drv n3 vcc vcc sg13_hv_pmos w=9.6u l=2u ; 0.6 of the Vbe over R current

* sum both into the tuning reference
* The tuning levels are this current through rppd, so they follow neither vdd nor the resistor corner.
xtunep ibias_tune n2 vcc vcc sg13_hv_pmos w=6.4u l=2u ; 0.4 of the PTAT current
xtunec ibias_tune n3 vcc vcc sg13_hv_pmos w=9.6u l=2u ; 0.6 of the Vbe over R current

* sum both into the oscillator reference
* The core current moves by about 9% for 0.1 V of vdd, which pushed the oscillator by 200 MHz/V.
xdcop ibias_dco n2 vcc vcc sg13_hv_pmos w=6.4u l=2u ; 0.4 of the PTAT current
xdcoc ibias_dco n3 vcc vcc sg13_hv_pmos w=9.6u l=2u ; 0.6 of the Vbe over R current

* sum both into the clock path's references
* The counter's and buffer's tails set the sampling instants, and a copy of the core moved them by 48 ps/V of vdd.
xbufp ibias_buf n2 vcc vcc sg13_hv_pmos w=6.4u l=2u ; 0.4 of the PTAT current
xbufc ibias_buf n3 vcc vcc sg13_hv_pmos w=9.6u l=2u ; 0.6 of the Vbe over R current
xpap ibias_pa n2 vcc vcc sg13_hv_pmos w=6.4u l=2u ; 0.4 of the PTAT current
xpac ibias_pa n3 vcc vcc sg13_hv_pmos w=9.6u l=2u ; 0.6 of the Vbe over R current

* start every loop
xsup nst vss vdd vdd sg13_lv_pmos w=0.15u l=4u ; weak pull-up, a few hundred nA
xsua nst nb1 ns1 vss sg13_lv_nmos w=1u l=0.5u ; stack releases the kick only when all three run
xsub ns1 n1 ns2 vss sg13_lv_nmos w=1u l=0.5u ; stack releases the kick only when all three run
xsuc ns2 n5 vss vss sg13_lv_nmos w=1u l=0.5u ; stack releases the kick only when all three run
xkb nb2 nst vss vss sg13_lv_nmos w=0.5u l=0.5u ; small kick into the core
xkp n2 nst vss vss sg13_hv_nmos w=1u l=0.5u ; small kick into the PTAT loop
xkc n3 nst vss vss sg13_hv_nmos w=1u l=0.5u ; small kick into the Vbe loop

.ends bias
