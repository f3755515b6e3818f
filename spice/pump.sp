* Weighted transconductor pump
.subckt pump s0 s1 s3 s4 s5 s7 vcm out loop_on ibias vdd vss

* enable
xinv loop_off loop_on vdd vss sg13g2_inv_1 $ logic only

* bias diode and tail gate switch
xnb ibias ibias vss vss sg13_lv_nmos w=2u l=2u $ keeps the 20 uA pin above 0.5 V at the fast corner
xgn ibias loop_on tailgate vss sg13_lv_nmos w=0.5u l=0.13u $ gate line only, size is not critical
xgp ibias loop_off tailgate vdd sg13_lv_pmos w=0.5u l=0.13u $ gate line only
xgoff tailgate loop_off vss vss sg13_lv_nmos w=0.5u l=0.13u $ grounds the tails in standby

* phase 0, weight 1
xa0 pa s0 sa0 vss sg13_lv_nmos w=10u l=0.5u $ weak inversion, so about 40 % of the gain comes from the resistor
xb0 pb vcm sb0 vss sg13_lv_nmos w=10u l=0.5u $ pair of the device above
xr0 sa0 sb0 vss rppd w=0.5u l=8.4u $ 4.5 kOhm, same material as the filter resistor, so gm R tracks
xta0 sa0 tailgate vss vss sg13_lv_nmos w=2u l=2u $ same as the bias diode, 16 uA at its lower drain voltage
xtb0 sb0 tailgate vss vss sg13_lv_nmos w=2u l=2u $ 16 uA

* phase 1, weight 0.707
xa1 pa s1 sa1 vss sg13_lv_nmos w=7.07u l=0.5u $ 0.707 of the unit
xb1 pb vcm sb1 vss sg13_lv_nmos w=7.07u l=0.5u $ 0.707 of the unit
xr1 sa1 sb1 vss rppd w=0.5u l=11.9u $ unit resistor over 0.707
xta1 sa1 tailgate vss vss sg13_lv_nmos w=1.41u l=2u $ 11 uA
xtb1 sb1 tailgate vss vss sg13_lv_nmos w=1.41u l=2u $ 11 uA

* phase 3, weight -0.707
xa3 pb s3 sa3 vss sg13_lv_nmos w=7.07u l=0.5u $ 0.707 of the unit, drain swapped for the sign
xb3 pa vcm sb3 vss sg13_lv_nmos w=7.07u l=0.5u $ 0.707 of the unit
xr3 sa3 sb3 vss rppd w=0.5u l=11.9u $ unit resistor over 0.707
xta3 sa3 tailgate vss vss sg13_lv_nmos w=1.41u l=2u $ 11 uA
xtb3 sb3 tailgate vss vss sg13_lv_nmos w=1.41u l=2u $ 11 uA

* phase 4, weight -1
xa4 pb s4 sa4 vss sg13_lv_nmos w=10u l=0.5u $ unit, drain swapped for the sign
xb4 pa vcm sb4 vss sg13_lv_nmos w=10u l=0.5u $ unit
xr4 sa4 sb4 vss rppd w=0.5u l=8.4u $ unit resistor
xta4 sa4 tailgate vss vss sg13_lv_nmos w=2u l=2u $ 16 uA
xtb4 sb4 tailgate vss vss sg13_lv_nmos w=2u l=2u $ 16 uA

* phase 5, weight -0.707
xa5 pb s5 sa5 vss sg13_lv_nmos w=7.07u l=0.5u $ 0.707 of the unit, drain swapped for the sign
xb5 pa vcm sb5 vss sg13_lv_nmos w=7.07u l=0.5u $ 0.707 of the unit
xr5 sa5 sb5 vss rppd w=0.5u l=11.9u $ unit resistor over 0.707
xta5 sa5 tailgate vss vss sg13_lv_nmos w=1.41u l=2u $ 11 uA
xtb5 sb5 tailgate vss vss sg13_lv_nmos w=1.41u l=2u $ 11 uA

* phase 7, weight 0.707
xa7 pa s7 sa7 vss sg13_lv_nmos w=7.07u l=0.5u $ 0.707 of the unit
xb7 pb vcm sb7 vss sg13_lv_nmos w=7.07u l=0.5u $ 0.707 of the unit
xr7 sa7 sb7 vss rppd w=0.5u l=11.9u $ unit resistor over 0.707
xta7 sa7 tailgate vss vss sg13_lv_nmos w=1.41u l=2u $ 11 uA
xtb7 sb7 tailgate vss vss sg13_lv_nmos w=1.41u l=2u $ 11 uA

* source side mirror, gain 2
xpa pa pa vdd vdd sg13_lv_pmos w=24u l=2u m=2 $ 77 uA at balance, long for output resistance
xpout out pa vdd vdd sg13_lv_pmos w=24u l=2u m=4 $ twice the diode, wide for 0.19 V of headroom at vctrl 0.95 V

* sink side mirror, gain 2
xpb pb pb vdd vdd sg13_lv_pmos w=24u l=2u m=2 $ matches the source side diode
xpc nc pb vdd vdd sg13_lv_pmos w=24u l=2u m=2 $ 1 to 1 copy of the sink side sum
xnc nc nc vss vss sg13_lv_nmos w=3u l=2u m=2 $ narrow, so its drain sits near 0.6 V like the output at mid-range
xnout out nc vss vss sg13_lv_nmos w=3u l=2u m=4 $ twice the diode, still saturated at vctrl 0.3 V

* standby clamps
xoffa pa loop_on vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ holds the source mirror off, leaving the output open
xoffb pb loop_on vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ holds the copy mirror off
xoffc nc loop_off vss vss sg13_lv_nmos w=0.5u l=0.13u $ holds the sink mirror off

.ends pump
