* Tuning DAC
.subckt tune_dac preset_sel preset_on track0 track1 track2 track3 track4 track5 track6 vpreset vtrack win_lo win_hi
+ ibias vdd vcc vss

* filter the reference
xctop ibias vss cap_cmim w=57.7u l=57.7u ; 5 pF, a 0.3 us corner with the ladder against ripple on the bias tap

* cancel the drift of the tuning current
* ibias through rppd still rises about 0.05 %/K, so a diode and resistor across the ladder take a share
* that grows as Vbe falls. The levels then move by less than 0.1 % over the corners.
xqshunt ibias ibias shunt vss vss npn13G2_5t Nx=1 ; diode on the ladder top, about 2 uA
xrshunt shunt vss vss rppd w=0.5u l=275.42u ; 140 kOhm, sets the share that cancels the drift

* ladder
xrbottom n0 vss vss rppd w=2u l=87.32u ; 31.75 units puts code 0 at 0.2 V
xru0 n0 n1 vss rppd w=2u l=2.49u ; 0.8/127 V at the ladder current
xru1 n1 n2 vss rppd w=2u l=2.49u ; unit
xru2 n2 n3 vss rppd w=2u l=2.49u ; unit
xru3 n3 n4 vss rppd w=2u l=2.49u ; unit
xru4 n4 n5 vss rppd w=2u l=2.49u ; unit
xru5 n5 n6 vss rppd w=2u l=2.49u ; unit
xru6 n6 n7 vss rppd w=2u l=2.49u ; unit
xru7 n7 n8 vss rppd w=2u l=2.49u ; unit
xru8 n8 n9 vss rppd w=2u l=2.49u ; unit
xru9 n9 n10 vss rppd w=2u l=2.49u ; unit
xru10 n10 n11 vss rppd w=2u l=2.49u ; unit
xru11 n11 n12 vss rppd w=2u l=2.49u ; unit
xru12 n12 n13 vss rppd w=2u l=2.49u ; unit
xru13 n13 n14 vss rppd w=2u l=2.49u ; unit
xru14 n14 n15 vss rppd w=2u l=2.49u ; unit
xru15 n15 n16 vss rppd w=2u l=2.49u ; unit
xru16 n16 n17 vss rppd w=2u l=2.49u ; unit
xru17 n17 n18 vss rppd w=2u l=2.49u ; unit
xru18 n18 n19 vss rppd w=2u l=2.49u ; unit
xru19 n19 n20 vss rppd w=2u l=2.49u ; unit
xru20 n20 n21 vss rppd w=2u l=2.49u ; unit
xru21 n21 n22 vss rppd w=2u l=2.49u ; unit
xru22 n22 n23 vss rppd w=2u l=2.49u ; unit
xru23 n23 n24 vss rppd w=2u l=2.49u ; unit
xru24 n24 n25 vss rppd w=2u l=2.49u ; unit
xru25 n25 n26 vss rppd w=2u l=2.49u ; unit
xru26 n26 n27 vss rppd w=2u l=2.49u ; unit
xru27 n27 n28 vss rppd w=2u l=2.49u ; unit
xru28 n28 n29 vss rppd w=2u l=2.49u ; unit
xru29 n29 n30 vss rppd w=2u l=2.49u ; unit
xru30 n30 n31 vss rppd w=2u l=2.49u ; unit
xru31 n31 n32 vss rppd w=2u l=2.49u ; unit
xru32 n32 n33 vss rppd w=2u l=2.49u ; unit
xru33 n33 n34 vss rppd w=2u l=2.49u ; unit
xru34 n34 n35 vss rppd w=2u l=2.49u ; unit
xru35 n35 n36 vss rppd w=2u l=2.49u ; unit
xru36 n36 n37 vss rppd w=2u l=2.49u ; unit
xru37 n37 n38 vss rppd w=2u l=2.49u ; unit
xru38 n38 n39 vss rppd w=2u l=2.49u ; unit
xru39 n39 n40 vss rppd w=2u l=2.49u ; unit
xru40 n40 n41 vss rppd w=2u l=2.49u ; unit
xru41 n41 n42 vss rppd w=2u l=2.49u ; unit
xru42 n42 n43 vss rppd w=2u l=2.49u ; unit
xru43 n43 n44 vss rppd w=2u l=2.49u ; unit
xru44 n44 n45 vss rppd w=2u l=2.49u ; unit
xru45 n45 n46 vss rppd w=2u l=2.49u ; unit
xru46 n46 n47 vss rppd w=2u l=2.49u ; unit
xru47 n47 n48 vss rppd w=2u l=2.49u ; unit
xru48 n48 n49 vss rppd w=2u l=2.49u ; unit
xru49 n49 n50 vss rppd w=2u l=2.49u ; unit
xru50 n50 n51 vss rppd w=2u l=2.49u ; unit
xru51 n51 n52 vss rppd w=2u l=2.49u ; unit
xru52 n52 n53 vss rppd w=2u l=2.49u ; unit
xru53 n53 n54 vss rppd w=2u l=2.49u ; unit
xru54 n54 n55 vss rppd w=2u l=2.49u ; unit
xru55 n55 n56 vss rppd w=2u l=2.49u ; unit
xru56 n56 n57 vss rppd w=2u l=2.49u ; unit
xru57 n57 n58 vss rppd w=2u l=2.49u ; unit
xru58 n58 n59 vss rppd w=2u l=2.49u ; unit
xru59 n59 n60 vss rppd w=2u l=2.49u ; unit
xru60 n60 n61 vss rppd w=2u l=2.49u ; unit
xru61 n61 n62 vss rppd w=2u l=2.49u ; unit
xru62 n62 n63 vss rppd w=2u l=2.49u ; unit
xru63 n63 n64 vss rppd w=2u l=2.49u ; unit
xru64 n64 n65 vss rppd w=2u l=2.49u ; unit
xru65 n65 n66 vss rppd w=2u l=2.49u ; unit
xru66 n66 n67 vss rppd w=2u l=2.49u ; unit
xru67 n67 n68 vss rppd w=2u l=2.49u ; unit
xru68 n68 n69 vss rppd w=2u l=2.49u ; unit
xru69 n69 n70 vss rppd w=2u l=2.49u ; unit
xru70 n70 n71 vss rppd w=2u l=2.49u ; unit
xru71 n71 n72 vss rppd w=2u l=2.49u ; unit
xru72 n72 n73 vss rppd w=2u l=2.49u ; unit
xru73 n73 n74 vss rppd w=2u l=2.49u ; unit
xru74 n74 n75 vss rppd w=2u l=2.49u ; unit
xru75 n75 n76 vss rppd w=2u l=2.49u ; unit
xru76 n76 n77 vss rppd w=2u l=2.49u ; unit
xru77 n77 n78 vss rppd w=2u l=2.49u ; unit
xru78 n78 n79 vss rppd w=2u l=2.49u ; unit
xru79 n79 n80 vss rppd w=2u l=2.49u ; unit
xru80 n80 n81 vss rppd w=2u l=2.49u ; unit
xru81 n81 n82 vss rppd w=2u l=2.49u ; unit
xru82 n82 n83 vss rppd w=2u l=2.49u ; unit
xru83 n83 n84 vss rppd w=2u l=2.49u ; unit
xru84 n84 n85 vss rppd w=2u l=2.49u ; unit
xru85 n85 n86 vss rppd w=2u l=2.49u ; unit
xru86 n86 n87 vss rppd w=2u l=2.49u ; unit
xru87 n87 n88 vss rppd w=2u l=2.49u ; unit
xru88 n88 n89 vss rppd w=2u l=2.49u ; unit
xru89 n89 n90 vss rppd w=2u l=2.49u ; unit
xru90 n90 n91 vss rppd w=2u l=2.49u ; unit
xru91 n91 n92 vss rppd w=2u l=2.49u ; unit
xru92 n92 n93 vss rppd w=2u l=2.49u ; unit
xru93 n93 n94 vss rppd w=2u l=2.49u ; unit
xru94 n94 n95 vss rppd w=2u l=2.49u ; unit
xru95 n95 n96 vss rppd w=2u l=2.49u ; unit
xru96 n96 n97 vss rppd w=2u l=2.49u ; unit
xru97 n97 n98 vss rppd w=2u l=2.49u ; unit
xru98 n98 n99 vss rppd w=2u l=2.49u ; unit
xru99 n99 n100 vss rppd w=2u l=2.49u ; unit
xru100 n100 n101 vss rppd w=2u l=2.49u ; unit
xru101 n101 n102 vss rppd w=2u l=2.49u ; unit
xru102 n102 n103 vss rppd w=2u l=2.49u ; unit
xru103 n103 n104 vss rppd w=2u l=2.49u ; unit
xru104 n104 n105 vss rppd w=2u l=2.49u ; unit
xru105 n105 n106 vss rppd w=2u l=2.49u ; unit
xru106 n106 n107 vss rppd w=2u l=2.49u ; unit
xru107 n107 n108 vss rppd w=2u l=2.49u ; unit
xru108 n108 n109 vss rppd w=2u l=2.49u ; unit
xru109 n109 n110 vss rppd w=2u l=2.49u ; unit
xru110 n110 n111 vss rppd w=2u l=2.49u ; unit
xru111 n111 n112 vss rppd w=2u l=2.49u ; unit
xru112 n112 n113 vss rppd w=2u l=2.49u ; unit
xru113 n113 n114 vss rppd w=2u l=2.49u ; unit
xru114 n114 n115 vss rppd w=2u l=2.49u ; unit
xru115 n115 n116 vss rppd w=2u l=2.49u ; unit
xru116 n116 n117 vss rppd w=2u l=2.49u ; unit
xru117 n117 n118 vss rppd w=2u l=2.49u ; unit
xru118 n118 n119 vss rppd w=2u l=2.49u ; unit
xru119 n119 n120 vss rppd w=2u l=2.49u ; unit
xru120 n120 n121 vss rppd w=2u l=2.49u ; unit
xru121 n121 n122 vss rppd w=2u l=2.49u ; unit
xru122 n122 n123 vss rppd w=2u l=2.49u ; unit
xru123 n123 n124 vss rppd w=2u l=2.49u ; unit
xru124 n124 n125 vss rppd w=2u l=2.49u ; unit
xru125 n125 n126 vss rppd w=2u l=2.49u ; unit
xru126 n126 ibias vss rppd w=2u l=2.49u ; unit

* preset and window taps
* Each level divides one unit with 100 units, so the step it shunts moves by only 1 %.
xrwin_lo_a n60 win_lo vss rppd w=0.5u l=22.77u ; 0.325 of unit 60 for 0.580 V
xrwin_lo_b win_lo n61 vss rppd w=0.5u l=47.58u ; rest of the 36 kOhm divider
xrsearch_a n53 tap_search vss rppd w=0.5u l=12.57u ; 0.181 of unit 53 for 0.535 V
xrsearch_b tap_search n54 vss rppd w=0.5u l=57.77u ; rest of the 36 kOhm divider
xrmid_a n67 tap_mid vss rppd w=0.5u l=32.96u ; 0.469 of unit 67 for 0.625 V
xrmid_b tap_mid n68 vss rppd w=0.5u l=37.39u ; rest of the 36 kOhm divider
xrwin_hi_a n74 win_hi vss rppd w=0.5u l=43.13u ; 0.613 of unit 74 for 0.670 V
xrwin_hi_b win_hi n75 vss rppd w=0.5u l=27.22u ; rest of the 36 kOhm divider
xcwin_lo win_lo vss cap_cmim w=25.8u l=25.8u ; 1 pF holds the edge against the comparator's kick
xcwin_hi win_hi vss cap_cmim w=25.8u l=25.8u ; 1 pF holds the edge against the comparator's kick

* select the preset level
xinvsel sel_b preset_sel vdd vss sg13g2_inv_1 ; logic only
xsmn tap_mid sel_b preset_in vss sg13_lv_nmos w=1u l=0.13u ; only the OTA gate behind it
xsmp tap_mid preset_sel preset_in vdd sg13_lv_pmos w=2u l=0.13u ; twice the NMOS
xssn tap_search preset_sel preset_in vss sg13_lv_nmos w=1u l=0.13u ; only the OTA gate behind it
xssp tap_search sel_b preset_in vdd sg13_lv_pmos w=2u l=0.13u ; twice the NMOS
xcin preset_in vss cap_cmim w=25.8u l=25.8u ; 1 pF against the OTA's kick

* bias the preset buffer
xrbias vdd nbias vss rppd w=0.5u l=295u ; 150 kOhm, about 5 uA
xmbias nbias nbias vss vss sg13_lv_nmos w=2u l=1u ; long for matching to the tail and the sink

* preset buffer input stage
xmtail tail nbias vss vss sg13_lv_nmos w=2u l=1u ; 1:1 with the diode
xmin1 stage preset_in tail vss sg13_lv_nmos w=10u l=0.5u ; wide, so near weak inversion and well above the tail's saturation
xmin2 mirror vpreset tail vss sg13_lv_nmos w=10u l=0.5u ; matched to xmin1
xmload1 mirror mirror vdd vdd sg13_lv_pmos w=2u l=1u ; long for gain and matching
xmload2 stage mirror vdd vdd sg13_lv_pmos w=2u l=1u ; long for gain and matching

* class AB output
* The sink's gate follows the stage through a capacitor and rests at nbias through a large resistor,
* so the sink swings with the source. A step into C1 is then no longer slew limited in either direction.
xmsource vpreset stage vdd vdd sg13_lv_pmos w=8u l=1u ; four loads at the same density, 10 uA at rest
xmsink vpreset sink vss vss sg13_lv_nmos w=4u l=1u ; twice the diode, near the source current at rest
xcsink stage sink cap_cmim w=36.5u l=36.5u ; 2 pF, larger than the sink's gate
xrsink sink nbias vss rppd w=0.5u l=1969u ; 1 MOhm, 2 us with the coupling capacitor, longer than a preset
xccomp vpreset stage cap_cmim w=25.8u l=25.8u ; 1 pF Miller capacitor

* generate the unit current from the ladder
* The tail copies the sink current, because a tail from nbias follows vdd and its offset moved vtrack by 13 mV/V.
xvreftail ref_tail sink_gate vss vss sg13_lv_nmos w=1u l=4u m=16 ; sixteen sink units, 4 uA that follows no supply
xvrefstart ref_tail nbias vss vss sg13_lv_nmos w=0.5u l=4u ; 0.25 uA from the preset bias starts the loop
xvrefin1 ref_mirror ref_sense ref_tail vss sg13_lv_nmos w=4u l=2u ; near weak inversion at 0.7 V common mode
xvrefin2 ref_gate n80 ref_tail vss sg13_lv_nmos w=4u l=2u ; matched to xvrefin1
xvrefload1 ref_mirror ref_mirror vdd vdd sg13_lv_pmos w=4u l=4u ; same density as the source, so both gates sit alike
xvrefload2 ref_gate ref_mirror vdd vdd sg13_lv_pmos w=4u l=4u ; matched to xvrefload1
xvrefsource ref_sense ref_gate vdd vdd sg13_lv_pmos w=8u l=4u ; 4 uA, long for output resistance
xvrefres ref_sense vss vss rppd w=0.5u l=351.5u ; 180 kOhm, n80 over it sets 16 units
xvrefcomp ref_gate ref_zero cap_cmim w=25.8u l=25.8u ; 1 pF Miller capacitor
xvrefnull ref_zero ref_sense vss rppd w=0.5u l=49.5u ; 25 kOhm, twice 1/gm of the source, moves the zero into the left half
xvrefcopy sink_casc ref_gate vdd vdd sg13_lv_pmos w=8u l=4u ; copy of xvrefsource at the same drain voltage
xvrefbias sink_casc sink_gate vss rppd w=0.5u l=98u ; 50 kOhm, 0.2 V of cascode bias at 4 uA
xvrefcasc sink_gate sink_casc ref_cascode vss sg13_lv_nmos w=1u l=1u m=16 ; sixteen cascode units
xvrefsink ref_cascode sink_gate vss vss sg13_lv_nmos w=1u l=4u m=16 ; sixteen sink units, 0.25 uA each

* invert the code
xvinv0 track0_n track0 vdd vss sg13g2_inv_1 ; one dump gate
xvinv1 track1_n track1 vdd vss sg13g2_inv_1 ; one dump gate
xvinv2 track2_n track2 vdd vss sg13g2_inv_1 ; one dump gate
xvinv3 track3_n track3 vdd vss sg13g2_inv_1 ; one dump gate
xvinv4 track4_n track4 vdd vss sg13g2_inv_1 ; one dump gate
xvinv5 track5_n track5 vdd vss sg13g2_inv_1 ; one dump gate
xvinv6 track6_n track6 vdd vss sg13g2_inv_1 ; one dump gate

* binary sinks
xvsink0 cascode0 sink_gate vss vss sg13_lv_nmos w=1u l=4u m=1 ; unit, long for matching
xvsink1 cascode1 sink_gate vss vss sg13_lv_nmos w=1u l=4u m=2 ; units
xvsink2 cascode2 sink_gate vss vss sg13_lv_nmos w=1u l=4u m=4 ; units
xvsink3 cascode3 sink_gate vss vss sg13_lv_nmos w=1u l=4u m=8 ; units
xvsink4 cascode4 sink_gate vss vss sg13_lv_nmos w=1u l=4u m=16 ; units
xvsink5 cascode5 sink_gate vss vss sg13_lv_nmos w=1u l=4u m=32 ; units
xvsink6 cascode6 sink_gate vss vss sg13_lv_nmos w=1u l=4u m=64 ; units
xvcasc0 steer0 sink_casc cascode0 vss sg13_lv_nmos w=1u l=1u m=1 ; cascode unit
xvcasc1 steer1 sink_casc cascode1 vss sg13_lv_nmos w=1u l=1u m=2 ; cascode units
xvcasc2 steer2 sink_casc cascode2 vss sg13_lv_nmos w=1u l=1u m=4 ; cascode units
xvcasc3 steer3 sink_casc cascode3 vss sg13_lv_nmos w=1u l=1u m=8 ; cascode units
xvcasc4 steer4 sink_casc cascode4 vss sg13_lv_nmos w=1u l=1u m=16 ; cascode units
xvcasc5 steer5 sink_casc cascode5 vss sg13_lv_nmos w=1u l=1u m=32 ; cascode units
xvcasc6 steer6 sink_casc cascode6 vss sg13_lv_nmos w=1u l=1u m=64 ; cascode units

* steer each sink to the output or to vdd
xvon0 steer_line track0 steer0 vss sg13_lv_nmos w=1u l=0.13u ; switch, carries at most 16 uA
xvon1 steer_line track1 steer1 vss sg13_lv_nmos w=1u l=0.13u ; switch
xvon2 steer_line track2 steer2 vss sg13_lv_nmos w=1u l=0.13u ; switch
xvon3 steer_line track3 steer3 vss sg13_lv_nmos w=1u l=0.13u ; switch
xvon4 steer_line track4 steer4 vss sg13_lv_nmos w=1u l=0.13u ; switch
xvon5 steer_line track5 steer5 vss sg13_lv_nmos w=1u l=0.13u ; switch
xvon6 steer_line track6 steer6 vss sg13_lv_nmos w=1u l=0.13u ; switch
xvdump0 vdd track0_n steer0 vss sg13_lv_nmos w=1u l=0.13u ; switch
xvdump1 vdd track1_n steer1 vss sg13_lv_nmos w=1u l=0.13u ; switch
xvdump2 vdd track2_n steer2 vss sg13_lv_nmos w=1u l=0.13u ; switch
xvdump3 vdd track3_n steer3 vss sg13_lv_nmos w=1u l=0.13u ; switch
xvdump4 vdd track4_n steer4 vss sg13_lv_nmos w=1u l=0.13u ; switch
xvdump5 vdd track5_n steer5 vss sg13_lv_nmos w=1u l=0.13u ; switch
xvdump6 vdd track6_n steer6 vss sg13_lv_nmos w=1u l=0.13u ; switch

* mirror the code current up to vcc
xvline steer_sum vdd steer_line vss sg13_hv_nmos w=40u l=0.5u ; keeps the thin-oxide switches below vdd
xvsum steer_sum steer_sum vcc vcc sg13_hv_pmos w=16u l=8u m=8 ; long for output resistance, about 1.3 V at 40 uA
xvout steer_out steer_sum vcc vcc sg13_hv_pmos w=16u l=8u m=8 ; 1:1 copy

* sink the 0.2 V offset current
* It is n0 over a copy of the output resistor and flows at every code, so the line never floats.
* The loads stand on 0.2 V of rppd, so their gates sit where the follower's does. Without it the offset reached 4 mV at the slow corner.
xvofftail offset_tail ref_gate vdd vdd sg13_lv_pmos w=8u l=4u ; copy of xvrefsource, 4 uA
xvoffin1 offset_mirror n0 offset_tail vdd sg13_lv_pmos w=4u l=2u ; PMOS pair for 0.2 V inputs
xvoffin2 offset_gate offset_sense offset_tail vdd sg13_lv_pmos w=4u l=2u ; matched to xvoffin1
xvoffload1 offset_mirror offset_mirror offset_foot1 vss sg13_lv_nmos w=5u l=0.5u ; 2 uA
xvoffload2 offset_gate offset_mirror offset_foot2 vss sg13_lv_nmos w=5u l=0.5u ; matched to xvoffload1
xvofffoot1 offset_foot1 vss vss rppd w=0.5u l=196u ; 100 kOhm, 0.2 V at 2 uA like the follower source
xvofffoot2 offset_foot2 vss vss rppd w=0.5u l=196u ; matched to xvofffoot1
xvoffsink steer_line offset_gate offset_sense vss sg13_lv_nmos w=14u l=0.5u ; follower, 8 uA, sized to level its gate with the loads
xvoffres offset_sense vss vss rppd w=0.5u l=49.5u ; copy of xvoutres
xvoutres steer_out vss vss rppd w=0.5u l=49.5u ; 25 kOhm, one step per unit current

* low-pass to the tracking varactor
xrtrack steer_out vtrack vss rppd w=0.5u l=1575u ; 800 kOhm
xctrack vtrack vss cap_cmim w=115.5u l=115.5u ; 20 pF, 10 kHz with the resistor

* switch levels at vcc
xbinv preset_on_n preset_on vdd vss sg13g2_inv_1 ; logic only
xbdown_off gate_off preset_on vss vss sg13_hv_nmos w=4u l=0.5u ; as level_up, beats the latch at the slow corner
xbdown_on gate_on preset_on_n vss vss sg13_hv_nmos w=4u l=0.5u ; as level_up
xbup_off gate_off gate_on vcc vcc sg13_hv_pmos w=0.5u l=0.8u ; weak and long so the pull-downs win
xbup_on gate_on gate_off vcc vcc sg13_hv_pmos w=0.5u l=0.8u ; weak and long so the pull-downs win

* bias the fast path
* The bias comes from its own rppd on vcc, because a switched copy of sink_gate kicked the
* DAC's reference. The switch sits above the resistor, so the resistor drains to vss when off.
xben bias_p gate_off bias_r vcc sg13_hv_pmos w=2u l=0.5u ; opens with preset_on low
xbres bias_r vss vss rppd w=0.5u l=650u ; 330 kOhm, about 4 uA
xbdiode bias_p bias_p vcc vcc sg13_hv_pmos w=2u l=1u ; unit
xblift bias_p gate_on vcc vcc sg13_hv_pmos w=1u l=0.45u ; turns every copy hard off with preset_on low

* fast path input stage
* The feedback is taken ahead of the switch, so the amplifier never rails while the switch is open,
* and the switch with the 20 pF adds one 30 ns pole outside the loop.
xbtail fast_tail bias_p vcc vcc sg13_hv_pmos w=2u l=1u m=2 ; 8 uA
xbin1 fast_mirror fast_out fast_tail vcc sg13_hv_pmos w=20u l=1u ; well at vcc, whose body effect keeps the pair saturated at 0.2 V
xbin2 fast_stage steer_out fast_tail vcc sg13_hv_pmos w=20u l=1u ; matched to xbin1, only a gate on steer_out
xbload1 fast_mirror fast_mirror vss vss sg13_hv_nmos w=8u l=2u ; wide for a low drain, long for gain
xbload2 fast_stage fast_mirror vss vss sg13_hv_nmos w=8u l=2u ; matched to xbload1
xbhold fast_stage gate_off vss vss sg13_hv_nmos w=1u l=0.5u ; holds the output stage off

* fast path output stage
xbsource fast_out bias_p vcc vcc sg13_hv_pmos w=2u l=1u m=20 ; 80 uA, slews the 20 pF at 2 to 4 V/us
xbsink fast_out fast_stage vss vss sg13_hv_nmos w=10u l=0.5u m=4 ; wide and short, about 1 mS with a small gate
xbcomp fast_zero fast_stage cap_cmim w=15.3u l=15.3u ; 0.35 pF, crossover above the switch's corner, where the load is resistive
xbnull fast_out fast_zero vss rppd w=0.5u l=2u ; 1.2 kOhm, near 1/gm of the sink
xbrest fast_out gate_off vss vss sg13_hv_nmos w=1u l=0.5u ; rests the output at vss, not at vcc

* switch onto the tracking capacitor
xbswitch vtrack gate_on fast_out vss sg13_hv_nmos w=6u l=0.45u ; about 1.5 kOhm, small so its charge moves vtrack by under 0.2 LSB

.ends tune_dac
