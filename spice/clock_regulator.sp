* Clock supply regulator
.subckt clock_regulator vclk en ibias vcc vss

* HBT thermal nodes are tied to vss: with self-heating on, the operating point failed at the fast corner.
* The regulator and its bleeder stay on in standby, so en is not used. With the follower's base
* pulled low its Vce would reach the whole vcc, above the 1.6 V rating, and the bleeder keeps the
* follower conducting, which the loop needs for its phase margin.

* generate the PTAT current
* The reference takes its current from its own loop on vcc, because the bias block's constant-gm
* core sits on vdd and its copies follow vdd.
xpa na n2 vcc vcc sg13_hv_pmos w=40u l=2u ; matched pair forcing equal currents, 5 uA in weak inversion
xpb n2 n2 vcc vcc sg13_hv_pmos w=40u l=2u ; matched pair forcing equal currents, 5 uA in weak inversion
xca n1 casc na vcc sg13_hv_pmos w=40u l=1u ; holds xpa's drain one Vsg under vcc, as xpb's is
* The kit draws each HBT instance's emitter area with a 10% sigma, whatever its Nx or m, so an
* 8:1 pair of one instance and one m=8 instance spread the PTAT current by about 7%, and an HBT
* copy of the unit emitter by 14% more. Each side is therefore built from separate instances,
* four units against eight of four units (about 3% sigma), and the resistor's current is copied
* by MOS mirrors.
xqa1 n1 n1 vss vss vss npn13G2v_5t Nx=1 le=1u ; unit side, one of four, 1.25 uA each
xqa2 n1 n1 vss vss vss npn13G2v_5t Nx=1 le=1u ; unit side, one of four, 1.25 uA each
xqa3 n1 n1 vss vss vss npn13G2v_5t Nx=1 le=1u ; unit side, one of four, 1.25 uA each
xqa4 n1 n1 vss vss vss npn13G2v_5t Nx=1 le=1u ; unit side, one of four, 1.25 uA each
xqb1 n2 n1 ne vss vss npn13G2v_5t Nx=4 le=1u ; ratio side, one of eight of four units each, 54 mV of delta Vbe, Vce up to 1.8 V when cold
xqb2 n2 n1 ne vss vss npn13G2v_5t Nx=4 le=1u ; ratio side, one of eight of four units each, 54 mV of delta Vbe, Vce up to 1.8 V when cold
xqb3 n2 n1 ne vss vss npn13G2v_5t Nx=4 le=1u ; ratio side, one of eight of four units each, 54 mV of delta Vbe, Vce up to 1.8 V when cold
xqb4 n2 n1 ne vss vss npn13G2v_5t Nx=4 le=1u ; ratio side, one of eight of four units each, 54 mV of delta Vbe, Vce up to 1.8 V when cold
xqb5 n2 n1 ne vss vss npn13G2v_5t Nx=4 le=1u ; ratio side, one of eight of four units each, 54 mV of delta Vbe, Vce up to 1.8 V when cold
xqb6 n2 n1 ne vss vss npn13G2v_5t Nx=4 le=1u ; ratio side, one of eight of four units each, 54 mV of delta Vbe, Vce up to 1.8 V when cold
xqb7 n2 n1 ne vss vss npn13G2v_5t Nx=4 le=1u ; ratio side, one of eight of four units each, 54 mV of delta Vbe, Vce up to 1.8 V when cold
xqb8 n2 n1 ne vss vss npn13G2v_5t Nx=4 le=1u ; ratio side, one of eight of four units each, 54 mV of delta Vbe, Vce up to 1.8 V when cold
xrp ne vss vss rppd w=1u l=40u ; about 10.6 kOhm, 5 uA from 54 mV

* start the loop
* The bias current pulls sense low only while the PTAT copy is below half of it, and sense then
* pushes current into the HBT pair.
xin ibias ibias vss vss sg13_hv_nmos w=2u l=2u ; diode for the 20 uA of the bias block
xss sense ibias vss vss sg13_hv_nmos w=0.5u l=4u ; sinks about 2.5 uA
xsc sense n2 vcc vcc sg13_hv_pmos w=40u l=2u ; 5 uA copy wins, sense sits near vcc
xkick n1 sense vcc vcc sg13_hv_pmos w=0.5u l=1u ; off once the loop runs

* bias the cascodes two Vsg under vcc
* Every PTAT copy on vcc is cascoded from here, so its current stays put when vcc moves.
xqc casc n1 vss vss vss npn13G2v_5t Nx=4 le=1u ; copy of the unit side, 5 uA
xdc1 cmid cmid vcc vcc sg13_hv_pmos w=40u l=2u ; as xpb, so xpa's drain sits where xpb's does
xdc2 casc casc cmid vcc sg13_hv_pmos w=40u l=1u ; as the cascodes

* reference, one Vbe and I times R
* A shunt HBT holds the reference low in impedance, so the pair's base current, which moves with the
* follower's load, moves it by well under a millivolt and settles in nanoseconds. The PTAT current
* times rppd rises with temperature about as fast as the Vbe falls.
xpr nr n2 vcc vcc sg13_hv_pmos w=40u l=2u m=2 ; 10 uA, half into the resistor and half into the shunt
xcr ref casc nr vcc sg13_hv_pmos w=40u l=1u m=2 ; cascode, its drain near 1.2 V
xrr ref shunt vss rppd w=0.5u l=180u ; about 94 kOhm carries the PTAT current
xps nsk n2 vcc vcc sg13_hv_pmos w=40u l=2u ; 5 uA PTAT copy for the resistor, as xpb
xcs nsd casc nsk vcc sg13_hv_pmos w=40u l=1u ; cascode, as the others
xnd nsd nsd vss vss sg13_hv_nmos w=10u l=5u ; diode, large so that the pair matches within about 2%
xns shunt nsd vss vss sg13_hv_nmos w=10u l=5u ; takes 5 uA out of the resistor, its drain a Vbe up, as the diode's
xsh ref shunt vss vss vss npn13G2_5t Nx=1 ; shunt, its Vbe is the reference's
xcb ref shunt cap_cmim w=30u l=30u ; about 1.4 pF, carries the shunt's base at high frequency
xcf ref vss cap_cmim w=36u l=36u ; about 2 pF, the shunt loop's dominant pole

* error amplifier
* A pair of 2.2 V HBTs, because the output collector sits a Vbe over vclk and the tail near 0.4 V.
xpt tref n2 vcc vcc sg13_hv_pmos w=40u l=2u ; 5 uA copy for the tail
xct tdiode casc tref vcc sg13_hv_pmos w=40u l=1u
xtd tdiode tdiode vss vss sg13_lv_nmos w=4u l=1u ; wide, so the tail needs little Vds
xtail tail tdiode vss vss sg13_lv_nmos w=4u l=1u m=16 ; 80 uA, so the follower's base current at run unbalances the pair less
xqr mir ref tail vss vss npn13G2v_5t Nx=1 ; reference side
xqf base vclk tail vss vss npn13G2v_5t Nx=1 ; sensed side, its collector drives the follower
* The mirror is short rather than wide, so its Vdsat stays under the headroom at 40 uA without
* adding gate capacitance, which would carry vcc into the base at 200 MHz.
xmd mir mir vcc vcc sg13_hv_pmos w=80u l=0.5u ; mirror load, 40 uA each
xmo base mir vcc vcc sg13_hv_pmos w=80u l=0.5u

* compensate at the follower's base
* After the counter starts, vclk's last millivolts settle with a time constant of about
* C(R + 1/gm), 4 ns at slow, so R is kept low and the pair's gm high.
xcc base zero cap_cmim w=30u l=30u ; about 1.4 pF, the loop's dominant pole
xrz zero vss vss rppd w=1u l=8u ; about 2 kOhm, its zero near 57 MHz

* follower
xq vcc base vclk vss vss npn13G2_5t Nx=8 ; the clock load is over 5 mA, Nx=8 keeps its Vbe and base current down

* decouple vclk
xcd vclk vss cap_cmim w=250u l=250u ; about 94 pF carries the 1.25 GHz load pulses

* bleeder
xbl vclk ibias vss vss sg13_hv_nmos w=4u l=2u ; 40 uA keeps the follower's pole near 2.6 MHz in standby

.ends clock_regulator
