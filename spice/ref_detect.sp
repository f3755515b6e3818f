* Reference activity detector
.subckt ref_detect ref4 present vdd vss

* buffer ref/4
xinv1 clock_b ref4 vdd vss sg13g2_inv_1 ; one gate of load on the divider
xinv2 clock clock_b vdd vss sg13g2_inv_1 ; drives the two pump switches

* pump a small charge per cycle
* The bucket fills from vdd while ref/4 is high and empties into the hold node while it is low,
* so a ref/4 stopped in either state moves no charge.
xmfill bucket clock_b vdd vdd sg13_lv_pmos w=1u l=0.13u ; on while ref/4 is high, fills in under 0.3 ns
xmdump bucket clock hold vdd sg13_lv_pmos w=1u l=0.13u ; on while ref/4 is low, passes up to vdd
xcbucket bucket vss cap_cmim w=10.3u l=10.3u ; 160 fF, 20 kOhm at 312.5 MHz against the 200 kOhm leak

* hold and leak
xchold hold vss cap_cmim w=25.8u l=25.8u ; 1 pF, 200 ns with the leak
xrleak hold vss vss rppd w=0.5u l=394u ; 200 kOhm, holds 0.9 vdd while pumped and empties the hold once ref/4 stops

* decide with hysteresis
xsp1 st1 hold vdd vdd sg13_lv_pmos w=0.5u l=0.5u ; Schmitt stack, slow input so long devices
xsp2 trip hold st1 vdd sg13_lv_pmos w=0.5u l=0.5u ; Schmitt stack
xsn1 st2 hold vss vss sg13_lv_nmos w=0.5u l=0.5u ; Schmitt stack
xsn2 trip hold st2 vss sg13_lv_nmos w=0.5u l=0.5u ; Schmitt stack
xsfp st1 trip vss vdd sg13_lv_pmos w=0.3u l=0.5u ; feedback sets the lower threshold
xsfn st2 trip vdd vss sg13_lv_nmos w=0.3u l=0.5u ; feedback sets the upper threshold
xinvout present trip vdd vss sg13g2_inv_1 ; present high while trip is low

.ends ref_detect
