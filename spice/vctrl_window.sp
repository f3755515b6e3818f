* vctrl window comparators
.subckt vctrl_window vctrl win_lo win_hi en below above ibias vdd vss

* enable
xinven en_b en vdd vss sg13g2_inv_1 ; logic only
xmoff ibias en_b vss vss sg13_lv_nmos w=1u l=0.13u ; sinks the bias tap while off, so every mirror is cut

* bias mirror
xmdiode ibias ibias vss vss sg13_lv_nmos w=10u l=2u ; takes the 20 uA tap, long for matching
xcbias ibias vss cap_cmim w=25.8u l=25.8u ; 1 pF keeps switching current off the mirror gate

* isolated copy of vctrl
* The comparators' kick lands on this capacitor and reaches vctrl only through the resistor,
* which leaves it below 0.1 mV against the filter's 2.4 kOhm.
xriso vctrl sense vss rppd w=0.5u l=394u ; 200 kOhm
xcsense sense vss cap_cmim w=36.5u l=36.5u ; 2 pF, 0.4 us with the resistor

* comparator for the upper edge, high when sense is above win_hi
xhtail hi_tail ibias vss vss sg13_lv_nmos w=1u l=2u ; 2 uA, a tenth of the diode
xhin1 hi_mirror sense hi_tail vss sg13_lv_nmos w=4u l=0.5u ; weak inversion, and a small gate whose changing charge moves vctrl
xhin2 hi_stage win_hi hi_tail vss sg13_lv_nmos w=4u l=0.5u ; matched to xhin1
xhload1 hi_mirror hi_mirror vdd vdd sg13_lv_pmos w=1u l=1u ; long for gain and matching
xhload2 hi_stage hi_mirror vdd vdd sg13_lv_pmos w=1u l=1u ; long for gain and matching
xhgain hi_out hi_stage vdd vdd sg13_lv_pmos w=2u l=1u ; load density at the sink current, so no systematic offset
xhsink hi_out ibias vss vss sg13_lv_nmos w=1u l=2u ; 2 uA, a tenth of the diode
xhgate above hi_out en_b vdd vss sg13g2_nor2_1 ; low while disabled

* comparator for the lower edge, high when sense is below win_lo
xltail lo_tail ibias vss vss sg13_lv_nmos w=1u l=2u ; 2 uA, a tenth of the diode
xlin1 lo_mirror win_lo lo_tail vss sg13_lv_nmos w=4u l=0.5u ; matched to xlin2
xlin2 lo_stage sense lo_tail vss sg13_lv_nmos w=4u l=0.5u ; weak inversion, and a small gate whose changing charge moves vctrl
xlload1 lo_mirror lo_mirror vdd vdd sg13_lv_pmos w=1u l=1u ; long for gain and matching
xlload2 lo_stage lo_mirror vdd vdd sg13_lv_pmos w=1u l=1u ; long for gain and matching
xlgain lo_out lo_stage vdd vdd sg13_lv_pmos w=2u l=1u ; load density at the sink current, so no systematic offset
xlsink lo_out ibias vss vss sg13_lv_nmos w=1u l=2u ; 2 uA, a tenth of the diode
xlgate below lo_out en_b vdd vss sg13g2_nor2_1 ; low while disabled

.ends vctrl_window
