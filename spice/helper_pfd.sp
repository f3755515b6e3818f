* Helper phase-frequency detector
.subckt helper_pfd ref4 osc32 en flag_clear up dn flag_up flag_dn vdd vss

* compare the edges
xup up_raw ref4 en reset_n vdd vss sg13g2_dfrbpq_1 ; smallest kit flip-flop with a reset
xdn dn_raw osc32 en reset_n vdd vss sg13g2_dfrbpq_1 ; smallest kit flip-flop with a reset

* delay the reset
* A delay cell stretches the reset pulse beyond the flip-flops' reset-to-Q time, so a
* flip-flop that was set last is still cleared fully at the slow corner.
xboth both up_raw dn_raw vdd vss sg13g2_and2_1 ; drives one gate
xdelay both_late both vdd vss sg13g2_dlygate4sd1_1 ; shortest kit delay cell, about 120 ps
xclear reset_n both_late en vdd vss sg13g2_nor2b_1 ; drives four reset pins

* gate out small phase errors
* Each output is a latch that is open until the other side's edge arrives and catches its own
* side's Q delayed by an RC. An edge that leads by less than the delay leaves the latch low, and
* one that leads by more gives a full pulse that lasts until the reset.
xbup up_sharp up_raw vdd vss sg13g2_buf_2 ; sharpens the slow Q edge and drives the RC
xbdn dn_sharp dn_raw vdd vss sg13g2_buf_2 ; sharpens the slow Q edge and drives the RC
xrup up_sharp up_late vss rppd w=0.5u l=3.7u ; 2 kOhm with 10 fF, adds a dead-zone share that follows R and C
xcup up_late vss cap_cmim w=2.55u l=2.55u ; 10 fF, see the resistor
xrdn dn_sharp dn_late vss rppd w=0.5u l=3.7u ; same as the up side
xcdn dn_late vss cap_cmim w=2.55u l=2.55u ; same as the up side
xgup up up_late dn_sharp reset_n vdd vss sg13g2_dllrq_1 ; drives the pump switch and a flag
xgdn dn dn_late up_sharp reset_n vdd vss sg13g2_dllrq_1 ; drives the pump switch and a flag

* hold the flags
xfup flag_up flag_clear flag_up_n vdd vss sg13g2_nor2_1 ; static latch, drives the logic's input
xfupn flag_up_n up flag_up vdd vss sg13g2_nor2_1 ; static latch
xfdn flag_dn flag_clear flag_dn_n vdd vss sg13g2_nor2_1 ; static latch, drives the logic's input
xfdnn flag_dn_n dn flag_dn vdd vss sg13g2_nor2_1 ; static latch

.ends helper_pfd
