* Restart synchroniser
.subckt restart_sync run_in ref4 run_out rst_out vdd vss

* release on a ref/4 edge
* A low run_in clears the flip-flop at once, so standby stops the counter without waiting for ref/4.
xsync run_out rst_out ref4 run_in run_in vdd vss sg13g2_dfrbp_1 ; kit flip-flop with both outputs, each drives a few gates

.ends restart_sync
