* TSPC divide-by-4
.subckt tspc_div4 ck rst q vdd vss

* Reset holds q high, and q rises on the third rising ck edge after release. phi0's first
* falling edge comes two reference cycles after the ref/4 edge that releases the counter, so
* the osc/32 divider then rises with the ref/4 edge four cycles after that release.

* toggle on ck
xa1p1 a1t q1b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; three-high stack, wide to keep the precharge of a1 fast
xa1p2 a1s ck a1t vdd sg13_lv_pmos w=1.5u l=0.13u ; three-high stack, wide to keep the precharge of a1 fast
xa1p3 a1 rst a1s vdd sg13_lv_pmos w=1.5u l=0.13u ; opens the stack in reset, and sits next to a1 so ck's fall cannot kick a1 below vss
xa1n a1 q1b vss vss sg13_lv_nmos w=0.5u l=0.13u ; ratioed against the clocked stack
xa1r a1 rst vss vss sg13_lv_nmos w=0.5u l=0.13u ; forces a1 low so a release during ck high cannot toggle
xb1p1 b1t rst vdd vdd sg13_lv_pmos w=1u l=0.13u ; stops the precharge while reset holds b1 low
xb1p2 b1 ck b1t vdd sg13_lv_pmos w=1u l=0.13u ; precharge
xb1r b1 rst vss vss sg13_lv_nmos w=0.5u l=0.13u ; holds b1 low, so q1b stays high and a release during ck high cannot toggle
xb1n1 b1 a1 b1s vss sg13_lv_nmos w=1u l=0.13u ; evaluate stack
xb1n2 b1s ck vss vss sg13_lv_nmos w=1u l=0.13u ; evaluate stack
xb1h b1s ck vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; holds b1s high while ck is low, or ck's fall kicks it below vss
xq1p q1b b1 vdd vdd sg13_lv_pmos w=1u l=0.13u ; sized for the second stage's clock load, and sets q1b high in reset
xq1n1 q1b ck q1s vss sg13_lv_nmos w=1u l=0.13u ; evaluate stack
xq1n2 q1s b1 vss vss sg13_lv_nmos w=1u l=0.13u ; evaluate stack

* buffer the dynamic node
xc2p ck2 q1b vdd vdd sg13_lv_pmos w=1u l=0.13u ; drives the second stage's three clock gates
xc2n ck2 q1b vss vss sg13_lv_nmos w=0.5u l=0.13u ; drives the second stage's three clock gates

* toggle on the fall of q1b
xa2p1 a2t q2b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; same as the first stage
xa2p2 a2s ck2 a2t vdd sg13_lv_pmos w=1.5u l=0.13u ; same as the first stage
xa2p3 a2 rst a2s vdd sg13_lv_pmos w=1.5u l=0.13u ; same as the first stage
xa2n a2 q2b vss vss sg13_lv_nmos w=0.5u l=0.13u ; same as the first stage
xa2r a2 rst vss vss sg13_lv_nmos w=0.5u l=0.13u ; same as the first stage
xb2p b2 ck2 vdd vdd sg13_lv_pmos w=1u l=0.13u ; precharge
xb2n1 b2 a2 b2s vss sg13_lv_nmos w=1u l=0.13u ; same as the first stage
xb2n2 b2s ck2 vss vss sg13_lv_nmos w=1u l=0.13u ; b2s has no precharge, which would load ck2 and delay the rise of q
xq2p1 q2t rst vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; opens the pull-up while reset holds q2b low
xq2p2 q2b b2 q2t vdd sg13_lv_pmos w=1.5u l=0.13u ; two-high stack, drives the output inverter
xq2n1 q2b ck2 q2s vss sg13_lv_nmos w=1u l=0.13u ; same as the first stage
xq2n2 q2s b2 vss vss sg13_lv_nmos w=1u l=0.13u ; same as the first stage
xq2r q2b rst vss vss sg13_lv_nmos w=0.5u l=0.13u ; reset state low

* drive the output
xop q q2b vdd vdd sg13_lv_pmos w=2u l=0.13u ; drives two dividers or a flip-flop clock and wire
xon q q2b vss vss sg13_lv_nmos w=1u l=0.13u ; drives two dividers or a flip-flop clock and wire

.ends tspc_div4
