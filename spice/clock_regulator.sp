* Clock supply regulator
.subckt clock_regulator vclk en ibias vcc vss

* HBT thermal nodes are tied to vss: with self-heating on, the operating point failed at the fast corner.
* The regulator stays on in standby: with the follower's base pulled low its Vce would reach the
* whole vcc, above the 1.6 V rating, and a wake would wait for the reference filter to charge.
* Only the bleeder follows en.

* generate the PTAT current
* The reference takes its current from its own loop on vcc, because the bias block's constant-gm
* core sits on vdd and its copies follow vdd.
xpa n1 n2 vcc vcc sg13_hv_pmos w=40u l=2u ; matched pair forcing equal currents, 5 uA in weak inversion
xpb n2 n2 vcc vcc sg13_hv_pmos w=40u l=2u ; matched pair forcing equal currents, 5 uA in weak inversion
xqa n1 n1 vss vss vss npn13G2v_5t Nx=1 le=1u ; unit emitter of the 8:1 pair
xqb n2 n1 ne vss vss npn13G2v_5t Nx=1 le=1u m=8 ; eight units, 54 mV of delta Vbe, Vce up to 1.8 V when cold
xrp ne vss vss rppd w=1u l=40u ; about 10.6 kOhm, 5 uA from 54 mV

* start the loop
* The bias current pulls sense low only while the PTAT copy is below half of it, and sense then
* pushes current into the HBT pair.
xin ibias ibias vss vss sg13_hv_nmos w=2u l=2u ; diode for the 20 uA of the bias block
xss sense ibias vss vss sg13_hv_nmos w=0.5u l=4u ; sinks about 2.5 uA
xsc sense n2 vcc vcc sg13_hv_pmos w=40u l=2u ; 5 uA copy wins, sense sits near vcc
xkick n1 sense vcc vcc sg13_hv_pmos w=0.5u l=1u ; off once the loop runs

* reference, two Vbe and I times R
* A shunt HBT takes whatever the follower's base leaves of the source current, so the base
* current moves the reference by a few VT instead of across the resistor. The PTAT current
* times rppd rises with temperature about as fast as the one Vbe left over falls.
xps top n2 vcc vcc sg13_hv_pmos w=40u l=2u m=12 ; 60 uA, over twice the follower's base current at the slow corner
xrr top shunt vss rppd w=0.5u l=180u ; about 94 kOhm carries the PTAT current
* The copy is of the degenerated eight, whose current moves a third as much as the diode's when
* vcc unbalances the PMOS pair.
xqs shunt n1 se vss vss npn13G2v_5t Nx=1 le=1u m=8 ; copies the PTAT current out of the resistor, Vce near two Vbe
xrs se vss vss rppd w=1u l=40u ; matches xrp
xsh top shunt emitter vss vss npn13G2_5t Nx=1 ; shunt, first Vbe
xd emitter emitter vss vss vss npn13G2_5t Nx=1 ; second Vbe, one cancels the follower's

* filter the reference
xrf top base vss rppd w=1u l=4u ; about 1 kOhm, small against the base current
xcf base vss cap_cmim w=120u l=120u ; about 21 pF

* follower
xq vcc base vclk vss vss npn13G2_5t Nx=8 ; the clock load is over 5 mA, Nx=8 keeps its Vbe and base current down

* decouple vclk
xcd vclk vss cap_cmim w=250u l=250u ; about 94 pF carries the 1.25 GHz load pulses

* bleeder
xbl vclk ibias bleed vss sg13_hv_nmos w=1u l=2u ; 10 uA keeps the follower on without a load
xbe bleed en vss vss sg13_hv_nmos w=1u l=0.5u ; off in standby

.ends clock_regulator
