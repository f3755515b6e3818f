* Loop filter
.subckt loop_filter vctrl mid loop_on preset_on vpreset ibias vdd vss

* switch controls
xor connect loop_on preset_on vdd vss sg13g2_or2_1 $ logic only
xinvc connect_b connect vdd vss sg13g2_inv_1 $ logic only
xinvp preset_b preset_on vdd vss sg13g2_inv_1 $ logic only

* zero resistor
xr vctrl mid vss rppd w=2u l=17.6u $ 2.4 kOhm, rppd so that it tracks the pump resistors

* isolation switch and integrating capacitor
xsn mid connect top vss sg13_lv_nmos w=10u l=0.13u $ about 0.6 kOhm alone at mid-range and typ
* The PMOS's well is tied to mid, so in standby its drain junction on C1 sees only the hold buffer's
* offset. With the well at vdd it leaked about 0.2 nA into C1 at 105 C, 77 mV in 10 ms of standby.
* It is four 5 um devices, because the model gives one 20 um finger about three times their resistance.
* As one finger with its well at vdd it measured about 29 kOhm at mid-range at the slow corner and -40 C.
xsp mid sp_gate top mid sg13_lv_pmos w=5u l=0.13u m=4 $ about 0.45 kOhm at mid-range and typ, the upper half of the range
xc1 top vss cap_cmim w=141.4u l=141.4u $ 30 pF

* ripple capacitor
xc2 vctrl vss cap_cmim w=16.33u l=16.33u $ 0.4 pF

* preset switch
* Both are four times their first size, and the PMOS's well is on vpreset against body effect,
* so that R sets most of the preset's time constant.
xpn vctrl preset_on vpreset vss sg13_lv_nmos w=8u l=0.13u $ four times the first switch
xpp vctrl preset_b vpreset vpreset sg13_lv_pmos w=4u l=0.13u m=4 $ twice the NMOS for the upper half of the range

* hold buffer bias
xhtail hold_tail ibias vss vss sg13_lv_nmos w=0.3u l=15u $ from the helper pump's diode, about 0.4 uA

* hold buffer
* It runs at all times, so entering standby moves no charge on its input gate. Its output reaches mid
* only in standby, when C1's switch is open, and then holds the far side of that switch at C1's voltage.
xhin1 hold_mirror top hold_tail vss sg13_lv_nmos w=4u l=1u $ weak inversion, for headroom below the window's lower edge
xhin2 hold hold hold_tail vss sg13_lv_nmos w=4u l=1u $ matched to xhin1, output fed back
xhload1 hold_mirror hold_mirror vdd vdd sg13_lv_pmos w=1u l=2u $ long for gain and matching
xhload2 hold hold_mirror vdd vdd sg13_lv_pmos w=1u l=2u $ matched to xhload1

* hold switch
xhn hold connect_b mid vss sg13_lv_nmos w=0.5u l=0.13u $ small, it carries only leakage
xhp hold connect mid vdd sg13_lv_pmos w=1u l=0.13u $ twice the NMOS

* PMOS gate in standby
* The gate rests about 0.4 V above C1 instead of at vdd. At vdd, tunnelling through its overlap
* moved C1 by 4.8 mV in 10 ms at the fast corner, and at C1's own level the channel leaked at 105 C.
xlsink lift_mirror ibias vss vss sg13_lv_nmos w=0.3u l=30u $ about 0.2 uA
xldiode lift_mirror lift_mirror vdd vdd sg13_lv_pmos w=1u l=4u $ long for output resistance
xlsource lift lift_mirror vdd vdd sg13_lv_pmos w=1u l=4u $ 1:1 copy into the follower
xlfollow vss hold lift lift sg13_lv_pmos w=1u l=1u $ its own well, so lift sits one threshold above C1
xclift lift vss cap_cmim w=18.3u l=18.3u $ 0.5 pF supplies the gate's charge at standby entry
xinvg sp_gate connect lift vss sg13g2_inv_1 $ logic only, its high level is lift

.ends loop_filter
