* Restart synchroniser
.subckt restart_sync run_in ref4 run_out rst_out vdd vss

* invert run_in
xip run_in_n run_in vdd vdd sg13_lv_pmos w=1u l=0.13u ; clears run, not timed
xin run_in_n run_in vss vss sg13_lv_nmos w=0.5u l=0.13u ; clears run, not timed

* arm while ref/4 is high
* One compound gate pulls armed_b low from the ref/4 rise, so the arm is set well inside the ref/4
* pulse at the slow corner, and the inverter behind it then holds the arm until run_in falls.
* The divider's reset holds ref/4 high, and a request made then is taken by the first fall after
* release, which no falling ck edge times, so run_in must rise after the dividers leave reset.
xa1p armed_b run_in vdd vdd sg13_lv_pmos w=1u l=0.13u ; clears the arm while run_in is low
xa2p arm_t ref4 vdd vdd sg13_lv_pmos w=1u l=0.13u ; keeps armed_b high while ref/4 is low and unarmed
xa3p armed_b armed arm_t vdd sg13_lv_pmos w=1u l=0.13u ; keeps armed_b high while ref/4 is low and unarmed
xa1n armed_b ref4 arm_s vss sg13_lv_nmos w=2u l=0.13u ; timed arm, two-high stack
xa2n armed_b armed arm_s vss sg13_lv_nmos w=1u l=0.13u ; holds the arm
xa3n arm_s run_in vss vss sg13_lv_nmos w=2u l=0.13u ; two-high stack, static while armed
xhp armed armed_b vdd vdd sg13_lv_pmos w=1u l=0.13u ; holds the arm, two gate loads
xhn armed armed_b vss vss sg13_lv_nmos w=0.5u l=0.13u ; holds the arm, two gate loads

* set run on the falling ref/4 edge
* ref/4 falls two gates after a falling ck edge of its divider, which puts phi0's first fall near
* a rising crossing. The release takes one PMOS stack from that edge, where a kit flip-flop on the
* rising edge took about 230 ps that moved by 160 ps over the corners. armed_b falls early in the
* ref/4 pulse, so the node between the two devices is already at vdd when ref/4 falls.
xs1p run_out ref4 set_t vdd sg13_lv_pmos w=4u l=0.13u ; timed device nearest the output, drives the run wire, counter and detector
xs2p set_t armed_b vdd vdd sg13_lv_pmos w=4u l=0.13u ; static when the edge comes

* hold run until run_in falls
* A low run_in clears run at once, so standby stops the counter without waiting for ref/4.
xclr run_out run_in_n vss vss sg13_lv_nmos w=1u l=0.13u ; clears run, stronger than the keeper's PMOS
xkp run_out rst_out vdd vdd sg13_lv_pmos w=0.3u l=0.5u ; weak keeper, loses to the set stack and the clear
xkn run_out rst_out vss vss sg13_lv_nmos w=0.3u l=0.5u ; weak keeper, loses to the set stack
xq1p rst_out run_out vdd vdd sg13_lv_pmos w=2u l=0.13u ; drives the osc/32 divider's reset gates
xq1n rst_out run_out vss vss sg13_lv_nmos w=1u l=0.13u ; drives the osc/32 divider's reset gates

.ends restart_sync
