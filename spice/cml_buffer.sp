* Tank to counter clock buffer
.subckt cml_buffer in_p in_n out_p out_n en ibias vcc vss

* HBT thermal nodes are tied to vss: with self-heating on, the operating point failed at the fast corner.
* Input followers
* The tank peaks up to 0.6 V above vcc, so these followers briefly see forward collector bias. The high-voltage HBT keeps Vce within 2.2 V at the tank's low point.
XQi1 vcc in_p level_p vss vss npn13G2v_5t Nx=1   ; few fF of input capacitance on the tank
XQi2 vcc in_n level_n vss vss npn13G2v_5t Nx=1   ; matches XQi1
XSi1 level_p en sink_i1 vss sg13_hv_nmos w=3u l=0.45u ng=1   ; standby switch, about 60 mV at 0.1 mA
XSi2 level_n en sink_i2 vss sg13_hv_nmos w=3u l=0.45u ng=1   ; matches XSi1
XMi1 sink_i1 ibias vss vss sg13_hv_nmos w=3u l=0.45u ng=1   ; 0.1 mA
XMi2 sink_i2 ibias vss vss sg13_hv_nmos w=3u l=0.45u ng=1   ; matches XMi1

* Limiting stage
XQa1 stage_n level_p common vss vss npn13G2v_5t Nx=1   ; Vce reaches two Vbe at the crossing, over 1.6 V when cold
XQa2 stage_p level_n common vss vss npn13G2v_5t Nx=1   ; matches XQa1
XRa1 vcc stage_p vss rppd w=1u l=2u             ; about 0.6 kOhm, 0.3 V swing at 0.5 mA
XRa2 vcc stage_n vss rppd w=1u l=2u             ; matches XRa1
XSa common en sink_a vss sg13_hv_nmos w=10u l=0.45u ng=2   ; standby switch, about 90 mV at 0.5 mA, common sits over 1 V
XMa sink_a ibias vss vss sg13_hv_nmos w=15u l=0.45u ng=2   ; 0.5 mA tail

* Output followers
XQo1 vcc stage_p out_p vss vss npn13G2_5t Nx=1   ; drives eight clock-pair bases
XQo2 vcc stage_n out_n vss vss npn13G2_5t Nx=1   ; matches XQo1
XSo1 out_p en sink_o1 vss sg13_hv_nmos w=6u l=0.45u ng=2   ; standby switch, narrow to keep its drain off the clock, 0.11 V at 0.4 mA
XSo2 out_n en sink_o2 vss sg13_hv_nmos w=6u l=0.45u ng=2   ; matches XSo1
XMo1 sink_o1 ibias vss vss sg13_hv_nmos w=12u l=0.45u ng=2   ; 0.4 mA keeps the falling edge fast into about 50 fF
XMo2 sink_o2 ibias vss vss sg13_hv_nmos w=12u l=0.45u ng=2   ; matches XMo1

* Bias
* en opens a switch in series with each tail and leaves the mirror gates on the diode, so a wake
* does not wait for the gates to charge.
XMd ibias ibias vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1  ; 20 uA with the pin near 1.07 V
.ends cml_buffer
