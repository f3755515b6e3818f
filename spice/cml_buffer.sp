* Tank to counter clock buffer
.subckt cml_buffer in_p in_n out_p out_n en ibias vcc vss

* HBT thermal nodes are tied to vss: with self-heating on, the operating point failed at the fast corner.
* Input followers
* The tank peaks up to 0.6 V above vcc, so these followers briefly see forward collector bias. The high-voltage HBT keeps Vce within 2.2 V at the tank's low point.
XQi1 vcc in_p level_p vss vss npn13G2v_5t Nx=1   ; few fF of input capacitance on the tank
XQi2 vcc in_n level_n vss vss npn13G2v_5t Nx=1   ; matches XQi1
XMi1 level_p gate vss vss sg13_hv_nmos w=3u l=0.45u ng=1   ; 0.1 mA, drain rises above 1.5 V
XMi2 level_n gate vss vss sg13_hv_nmos w=3u l=0.45u ng=1   ; matches XMi1

* Limiting stage
XQa1 stage_n level_p common vss vss npn13G2v_5t Nx=1   ; Vce reaches two Vbe at the crossing, over 1.6 V when cold
XQa2 stage_p level_n common vss vss npn13G2v_5t Nx=1   ; matches XQa1
XRa1 vcc stage_p vss rppd w=1u l=2u             ; about 0.6 kOhm, 0.3 V swing at 0.5 mA
XRa2 vcc stage_n vss rppd w=1u l=2u             ; matches XRa1
XMa common gate vss vss sg13_hv_nmos w=15u l=0.45u ng=2   ; 0.5 mA tail

* Output followers
XQo1 vcc stage_p out_p vss vss npn13G2_5t Nx=1   ; drives eight clock-pair bases
XQo2 vcc stage_n out_n vss vss npn13G2_5t Nx=1   ; matches XQo1
XMo1 out_p gate vss vss sg13_hv_nmos w=12u l=0.45u ng=2   ; 0.4 mA keeps the falling edge fast into about 50 fF
XMo2 out_n gate vss vss sg13_hv_nmos w=12u l=0.45u ng=2   ; matches XMo1

* Bias and enable
XMd ibias ibias vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1  ; 20 uA with the pin near 1.07 V
XMp ibias en gate vss sg13_hv_nmos w=1u l=0.5u ng=1      ; passes the mirror gate while en is high
XMg gate en_b vss vss sg13_hv_nmos w=1u l=0.5u ng=1      ; grounds the mirror gate while en is low
XMn en_b en vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1      ; enable inverter on vcc
XMe en_b en vcc vcc sg13_hv_pmos w=1u l=0.5u ng=1        ; enable inverter on vcc
.ends cml_buffer
