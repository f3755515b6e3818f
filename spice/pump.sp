* Weighted transconductor pump
.subckt pump s0 s1 s3 s4 s5 s7 vcm out loop_on ibias vdd vss

* enable
xinv loop_off loop_on vdd vss sg13g2_inv_1 $ logic only

* bias pin
xib ibias ibias vss vss sg13_lv_nmos w=2u l=2u $ keeps the 20 uA pin below vdd, it only starts the cell below

* tail current cell
* A beta multiplier in weak inversion sets gm to ln(8)/R over corners, so the pairs' gm and
* their rppd degeneration both follow the filter resistor.
xc1 n1 n1 vss vss sg13_lv_nmos w=40u l=1u $ about 0.1 of the specific current, deep in weak inversion
xc2 n2 n1 nr vss sg13_lv_nmos w=320u l=1u $ eight times the unit, 100 mV across the resistor
xrb nr vss vss rppd w=0.5u l=90u $ 47 kOhm, 2.2 uA in the cell
xc3 n2 n2 vdd vdd sg13_lv_pmos w=4u l=2u $ long for matching
xc4 n1 n2 vdd vdd sg13_lv_pmos w=4u l=2u
xc5 tbias n2 vdd vdd sg13_lv_pmos w=4u l=2u m=18 $ 46 uA, so the tail gate line recharges in about 2 ns
xnb tbias tbias vss vss sg13_lv_nmos w=4.3u l=1u $ trimmed for the old gain, near 7.7 uA per unit tail

* cell start-up
* A copy of the cell current holds the sense node high, and the kick device pulls the PMOS
* gates down only while the cell carries no current.
xc6 sense n2 vdd vdd sg13_lv_pmos w=4u l=2u
xsd sense vdd vss vss sg13_lv_nmos w=0.15u l=20u $ a few hundred nA, well below the copy
xsi kick sense vdd vss sg13g2_inv_1 $ logic only
xsk n2 kick vss vss sg13_lv_nmos w=0.5u l=1u

* tail gate switch
xgn tbias loop_on tailgate vss sg13_lv_nmos w=2u l=0.13u $ wide enough that the line's RC is well under 1 ns
xgp tbias loop_off tailgate vdd sg13_lv_pmos w=2u l=0.13u
xgoff tailgate loop_off vss vss sg13_lv_nmos w=0.5u l=0.13u $ grounds the tails in standby

* phase 0, weight 1
xa0 pa s0 sa0 vss sg13_lv_nmos w=8u l=0.13u $ weak inversion at 7.7 uA, short and narrow to keep the hold node light
xb0 pb vcm sb0 vss sg13_lv_nmos w=8u l=0.13u $ pair of the device above
xr0 sa0 sb0 vss rppd w=0.5u l=14u $ 7 kOhm, rppd like the filter resistor, about half of the gain
xta0 sa0 tailgate vss vss sg13_lv_nmos w=1u l=1u $ 7.7 uA, 1 um keeps the line light
xtb0 sb0 tailgate vss vss sg13_lv_nmos w=1u l=1u $ 7.7 uA, 1 um keeps the line light

* phase 1, weight 0.707
xa1 pa s1 sa1 vss sg13_lv_nmos w=5.66u l=0.13u $ 0.707 of the unit
xb1 pb vcm sb1 vss sg13_lv_nmos w=5.66u l=0.13u $ 0.707 of the unit
xr1 sa1 sb1 vss rppd w=0.5u l=19.8u $ unit resistor over 0.707
xta1 sa1 tailgate vss vss sg13_lv_nmos w=0.707u l=1u $ 5.4 uA
xtb1 sb1 tailgate vss vss sg13_lv_nmos w=0.707u l=1u $ 5.4 uA

* phase 3, weight -0.707
xa3 pb s3 sa3 vss sg13_lv_nmos w=5.66u l=0.13u $ 0.707 of the unit, drain swapped for the sign
xb3 pa vcm sb3 vss sg13_lv_nmos w=5.66u l=0.13u $ 0.707 of the unit
xr3 sa3 sb3 vss rppd w=0.5u l=19.8u $ unit resistor over 0.707
xta3 sa3 tailgate vss vss sg13_lv_nmos w=0.707u l=1u $ 5.4 uA
xtb3 sb3 tailgate vss vss sg13_lv_nmos w=0.707u l=1u $ 5.4 uA

* phase 4, weight -1
xa4 pb s4 sa4 vss sg13_lv_nmos w=8u l=0.13u $ unit, drain swapped for the sign
xb4 pa vcm sb4 vss sg13_lv_nmos w=8u l=0.13u $ unit
xr4 sa4 sb4 vss rppd w=0.5u l=14u $ unit resistor
xta4 sa4 tailgate vss vss sg13_lv_nmos w=1u l=1u $ 7.7 uA, 1 um keeps the line light
xtb4 sb4 tailgate vss vss sg13_lv_nmos w=1u l=1u $ 7.7 uA, 1 um keeps the line light

* phase 5, weight -0.707
xa5 pb s5 sa5 vss sg13_lv_nmos w=5.66u l=0.13u $ 0.707 of the unit, drain swapped for the sign
xb5 pa vcm sb5 vss sg13_lv_nmos w=5.66u l=0.13u $ 0.707 of the unit
xr5 sa5 sb5 vss rppd w=0.5u l=19.8u $ unit resistor over 0.707
xta5 sa5 tailgate vss vss sg13_lv_nmos w=0.707u l=1u $ 5.4 uA
xtb5 sb5 tailgate vss vss sg13_lv_nmos w=0.707u l=1u $ 5.4 uA

* phase 7, weight 0.707
xa7 pa s7 sa7 vss sg13_lv_nmos w=5.66u l=0.13u $ 0.707 of the unit
xb7 pb vcm sb7 vss sg13_lv_nmos w=5.66u l=0.13u $ 0.707 of the unit
xr7 sa7 sb7 vss rppd w=0.5u l=19.8u $ unit resistor over 0.707
xta7 sa7 tailgate vss vss sg13_lv_nmos w=0.707u l=1u $ 5.4 uA
xtb7 sb7 tailgate vss vss sg13_lv_nmos w=0.707u l=1u $ 5.4 uA

* source side mirror, gain 2
xpa pa pa vdd vdd sg13_lv_pmos w=40u l=0.4u $ about 35 uA at balance, short and no wider than the headroom needs, for speed
xpout po pa vdd vdd sg13_lv_pmos w=40u l=0.4u m=2 $ twice the diode, 0.2 V of headroom at vctrl 0.95 V

* sink side mirror, gain 2
xpb pb pb vdd vdd sg13_lv_pmos w=40u l=0.4u $ matches the source side diode
xpc ncr pb vdd vdd sg13_lv_pmos w=40u l=0.4u $ 1 to 1 copy of the sink side sum
xrc ncr nc vss rppd w=1u l=17u $ lifts the copy's drain to mid-range like the output, which nulls the offset
* The sink mirror is a self-cascode (a short wide device over a longer narrow one), so its
* copy stays equal down to 0.3 V at the output.
xnc ncx nc vss vss sg13_lv_nmos w=1u l=0.5u m=2
xnct nc nc ncx vss sg13_lv_nmos w=8u l=0.2u m=2
xnout noutx nc vss vss sg13_lv_nmos w=1u l=0.5u m=4 $ twice the diode
xnoutt no nc noutx vss sg13_lv_nmos w=8u l=0.2u m=4

* mirror keep-alive
* Every mirror diode carries about 11 uA from the tail bias, also in standby. Clamping the
* diodes to the rails took 15 ns to undo at turn-on, and a starved diode recovers slowly.
xka pa tbias vss vss sg13_lv_nmos w=1u l=1u
xkb pb tbias vss vss sg13_lv_nmos w=1u l=1u

* output steering
* In standby both output currents go to the dump node instead of vctrl.
xson po loop_on out vss sg13_lv_nmos w=10u l=0.13u $ about 100 ohm, like the filter's isolation switch
xsop po loop_off out vdd sg13_lv_pmos w=20u l=0.13u $ carries the upper half of the vctrl range
xsdn po loop_off dump vss sg13_lv_nmos w=10u l=0.13u
xsdp po loop_on dump vdd sg13_lv_pmos w=20u l=0.13u
xsin no loop_on out vss sg13_lv_nmos w=10u l=0.13u
xsip no loop_off out vdd sg13_lv_pmos w=20u l=0.13u
xsjn no loop_off dump vss sg13_lv_nmos w=10u l=0.13u
xsjp no loop_on dump vdd sg13_lv_pmos w=20u l=0.13u

* dump node
xdu vdd dump vss rppd w=0.5u l=100u $ about 50 kOhm each, holds the dump near mid-range against the mirrors' mismatch
xdd dump vss vss rppd w=0.5u l=100u

.ends pump
