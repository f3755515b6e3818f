* Johnson counter, divide by 8
.subckt johnson_counter ck_p ck_n run en p0 p1 p2 p3 p4 p5 p6 p7 ibias vcc vdd vss

* Stage 0, fed inverted from stage 3
Xm0 p7 p3 ck_n ck_p m0_p m0_n run en ibias vcc vdd vss cml_latch
Xs0 m0_p m0_n ck_p ck_n p0 p4 vdd en ibias vcc vdd vss cml_latch

* Stage 1
Xm1 p0 p4 ck_n ck_p m1_p m1_n vdd en ibias vcc vdd vss cml_latch
Xs1 m1_p m1_n ck_p ck_n p1 p5 vdd en ibias vcc vdd vss cml_latch

* Stage 2
Xm2 p1 p5 ck_n ck_p m2_p m2_n vdd en ibias vcc vdd vss cml_latch
Xs2 m2_p m2_n ck_p ck_n p2 p6 vdd en ibias vcc vdd vss cml_latch

* Stage 3
Xm3 p2 p6 ck_n ck_p m3_p m3_n vdd en ibias vcc vdd vss cml_latch
Xs3 m3_p m3_n ck_p ck_n p3 p7 vdd en ibias vcc vdd vss cml_latch
.ends johnson_counter
