* girdclk LC oscillator core
.subckt dco tank_p tank_n ct vctrl vtrack band0 band1 band2 band3 band4 osc_on ibias vcc vdd vss

* centre tap strap
xstrap ct vcc vss rsil w=20u l=0.5u ; 0.6 ohm silicided link in place of the metal strap, 2 mV at the core current

* HBT thermal nodes are tied to vss: with self-heating on, the operating point failed at the fast corner.
* cross-coupled pair
xq_p tank_p base_p tail vss vss npn13G2v_5t Nx=4 ; peak ft near 4 mA, above the 3.5 mA each device reaches at the top of the swing
xq_n tank_n base_n tail vss vss npn13G2v_5t Nx=4 ; matches xq_p
xcc_p tank_n base_p cap_cmim w=8u l=8u ; 97 fF, about twice the base input capacitance, so most of the swing reaches the base
xcc_n tank_p base_n cap_cmim w=8u l=8u ; matches xcc_p

* fixed tank capacitance
xcfixed tank_p tank_n cap_cmim w=10.8u l=10.8u ; 176 fF across the tank puts the top band near 10.7 GHz with the bank open

* base bias below vcc
xrfeed_p vbase base_p vss rppd w=0.5u l=7.5u ; 4 kOhm, 10 mV of base current drop and light loading of the tank
xrfeed_n vbase base_n vss rppd w=0.5u l=7.5u ; matches xrfeed_p
xrdrop vcc vbase vss rppd w=0.5u l=20u ; 40 uA holds the bases 0.6 V below vcc
xcbase vbase vcc cap_cmim w=25u l=25u ; 0.94 pF ties vbase to vcc for supply ripple
xmbase_cascode vbase ibias base_sink vss sg13_hv_nmos w=2u l=0.5u ; keeps the thin-oxide sink below 0.6 V of drain voltage
xmbase base_sink tail_gate vss vss sg13_lv_nmos w=2u l=0.5u ; twice the reference device for 40 uA

* mirror reference
* The pin carries a thick-oxide diode on top of the thin-oxide one, so it also serves as every cascode gate.
xmref_cascode ibias ibias ref vss sg13_hv_nmos w=2u l=0.5u ; half the density of xmcas, so the tail cascode stays saturated on the slow corner
xmref ref ref vss vss sg13_lv_nmos w=1u l=0.5u ; 20 uA puts ref near 0.55 V
xrtail ref tail_gate vss rppd w=0.5u l=38u ; 20 kOhm with xctail rolls off mirror noise at 4 MHz
xctail tail_gate vss cap_cmim w=36u l=36u ; 2 pF filters mirror noise ahead of the tail

* tail
xmcas tail ibias cas_low vss sg13_hv_nmos w=175u l=0.5u ng=35 ; holds the tail mirror drain off the swing and off vcc
xmsw cas_low osc_on_hv sink vss sg13_hv_nmos w=300u l=0.45u ng=60 ; enable, under 50 mV at 3.5 mA with its gate at vcc
xmtail sink tail_gate vss vss sg13_lv_nmos w=175u l=0.5u ng=35 ; 3.5 mA, 175 times xmref

* enable
* Standby opens xmsw and leaves the references, filters, taps and base bias charged.
xlevel osc_on osc_on_hv vdd vcc vss level_up

* varactor tap current
* The taps come from vcc through a thick-oxide mirror so that they can rise above vdd.
xmtap_sink tap_sink tail_gate vss vss sg13_lv_nmos w=1u l=0.5u ; 20 uA copy of the reference
xmtap_cascode tap_mirror ibias tap_sink vss sg13_hv_nmos w=1u l=0.5u ; holds the sink drain at the reference drain voltage
xmtap_diode tap_mirror tap_mirror vcc vcc sg13_hv_pmos w=16u l=2u ; wide and long, so xmtap_source stays saturated at tap5 on the slow corner
xmtap_source tap5 tap_mirror vcc vcc sg13_hv_pmos w=16u l=2u ; matches xmtap_diode

* varactor taps
xmtap_floor tap0 tap0 vss vss sg13_lv_nmos w=1u l=0.5u ; follows the varactor threshold over process and temperature
xrtap1 tap1 tap0 vss rppd w=0.5u l=26.8u ; 14 kOhm steps the taps by 0.28 V
xrtap2 tap2 tap1 vss rppd w=0.5u l=26.8u ; matches xrtap1
xrtap3 tap3 tap2 vss rppd w=0.5u l=26.8u ; matches xrtap1
xrtap3h tap3h tap3 vss rppd w=0.5u l=6.7u ; a quarter step places slice 2 between slices 1 and 3
xrtap4 tap4 tap3h vss rppd w=0.5u l=20.1u ; the rest of the step
xrtap5 tap5 tap4 vss rppd w=0.5u l=12u ; 6.3 kOhm, a smaller step for the top slices

* varactor slices
* Each thin-oxide varactor is a pair of devices (m=2). In the RF model one device of twice the width with ng=2 has a lower Q.
* The thick-oxide slices are split into fingers of 2 um or less with m, because a single 20 um finger has a Q near 2.
xcv0_p tank_p var0_p cap_cmim w=7.23u l=7.23u ; 80 fF, larger than any slice at full inversion
xcv0_n tank_n var0_n cap_cmim w=7.23u l=7.23u ; matches xcv0_p
xrv0_p tap0 var0_p vss rppd w=0.5u l=19u ; 10 kOhm puts the bias corner near 150 MHz
xrv0_n tap0 var0_n vss rppd w=0.5u l=19u ; matches xrv0_p
xmv0_p vctrl var0_p vctrl vss sg13_lv_nmos w=3.5u l=0.5u m=2 rfmode=1 ; sets Kvco at the bottom of the vctrl range
xmv0_n vctrl var0_n vctrl vss sg13_lv_nmos w=3.5u l=0.5u m=2 rfmode=1 ; matches xmv0_p

xcv1_p tank_p var1_p cap_cmim w=7.23u l=7.23u ; 80 fF, larger than any slice at full inversion
xcv1_n tank_n var1_n cap_cmim w=7.23u l=7.23u ; matches xcv1_p
xrv1_p tap1 var1_p vss rppd w=0.5u l=19u ; 10 kOhm puts the bias corner near 150 MHz
xrv1_n tap1 var1_n vss rppd w=0.5u l=19u ; matches xrv1_p
xmv1_p vctrl var1_p vctrl vss sg13_lv_nmos w=1.1u l=0.5u m=2 rfmode=1 ; trimmed for a flat Kvco between the slices on either side
xmv1_n vctrl var1_n vctrl vss sg13_lv_nmos w=1.1u l=0.5u m=2 rfmode=1 ; matches xmv1_p

xcv2_p tank_p var2_p cap_cmim w=8.5u l=8.5u ; 110 fF, larger for the higher minimum capacitance of thick oxide
xcv2_n tank_n var2_n cap_cmim w=8.5u l=8.5u ; matches xcv2_p
xrv2_p tap3h var2_p vss rppd w=0.5u l=19u ; 10 kOhm puts the bias corner near 150 MHz
xrv2_n tap3h var2_n vss rppd w=0.5u l=19u ; matches xrv2_p
xmv2_p vctrl var2_p vctrl vss sg13_hv_nmos w=1.75u l=0.45u m=20 rfmode=1 ; thick oxide, because its gate bias and the swing exceed 1.5 V
xmv2_n vctrl var2_n vctrl vss sg13_hv_nmos w=1.75u l=0.45u m=20 rfmode=1 ; matches xmv2_p

xcv3_p tank_p var3_p cap_cmim w=8.85u l=8.85u ; 120 fF, larger for the higher minimum capacitance of thick oxide
xcv3_n tank_n var3_n cap_cmim w=8.85u l=8.85u ; matches xcv3_p
xrv3_p tap5 var3_p vss rppd w=0.5u l=19u ; 10 kOhm puts the bias corner near 150 MHz
xrv3_n tap5 var3_n vss rppd w=0.5u l=19u ; matches xrv3_p
xmv3_p vctrl var3_p vctrl vss sg13_hv_nmos w=2u l=0.45u m=32 rfmode=1 ; widest, because it covers the top of the vctrl range alone
xmv3_n vctrl var3_n vctrl vss sg13_hv_nmos w=2u l=0.45u m=32 rfmode=1 ; matches xmv3_p

* tracking varactor
* The gates sit on tap2, tap3 and tap5 and swing with the tank, so the slices are thick oxide.
xct0_p tank_p trk0_p cap_cmim w=14.1u l=14.1u ; 300 fF, puts nearly the whole swing on the slice
xct0_n tank_n trk0_n cap_cmim w=14.1u l=14.1u ; matches xct0_p
xrt0_p tap2 trk0_p vss rppd w=0.5u l=19u ; 10 kOhm puts the bias corner near 50 MHz
xrt0_n tap2 trk0_n vss rppd w=0.5u l=19u ; matches xrt0_p
xmt0_p vtrack trk0_p vtrack vss sg13_hv_nmos w=2u l=0.45u m=14 rfmode=1 ; bottom of the vtrack range
xmt0_n vtrack trk0_n vtrack vss sg13_hv_nmos w=2u l=0.45u m=14 rfmode=1 ; matches xmt0_p

xct1_p tank_p trk1_p cap_cmim w=14.1u l=14.1u ; 300 fF, puts nearly the whole swing on the slice
xct1_n tank_n trk1_n cap_cmim w=14.1u l=14.1u ; matches xct1_p
xrt1_p tap3 trk1_p vss rppd w=0.5u l=19u ; 10 kOhm puts the bias corner near 50 MHz
xrt1_n tap3 trk1_n vss rppd w=0.5u l=19u ; matches xrt1_p
xmt1_p vtrack trk1_p vtrack vss sg13_hv_nmos w=2u l=0.45u m=9 rfmode=1 ; middle of the vtrack range
xmt1_n vtrack trk1_n vtrack vss sg13_hv_nmos w=2u l=0.45u m=9 rfmode=1 ; matches xmt1_p

xct2_p tank_p trk2_p cap_cmim w=14.1u l=14.1u ; 300 fF, puts nearly the whole swing on the slice
xct2_n tank_n trk2_n cap_cmim w=14.1u l=14.1u ; matches xct2_p
xrt2_p tap5 trk2_p vss rppd w=0.5u l=19u ; 10 kOhm puts the bias corner near 50 MHz
xrt2_n tap5 trk2_n vss rppd w=0.5u l=19u ; matches xrt2_p
xmt2_p vtrack trk2_p vtrack vss sg13_hv_nmos w=2u l=0.45u m=20 rfmode=1 ; top of the vtrack range
xmt2_n vtrack trk2_n vtrack vss sg13_hv_nmos w=2u l=0.45u m=20 rfmode=1 ; matches xmt2_p

* band bits
* A high bit opens its switch, so code 31 gives the highest frequency.
* An open switch has its nodes at tap0, so the swing neither forward-biases them nor puts 1.5 V across the gate.

xcb0_p tank_p sw0_p cap_cmim w=3.46u l=3.46u ; unit of 18 fF, enlarged because a small switch adds relatively more off capacitance
xcb0_n tank_n sw0_n cap_cmim w=3.46u l=3.46u ; matches xcb0_p
xmsw0 sw0_p band0_b sw0_n vss sg13_lv_nmos w=8.5u l=0.13u ng=2 ; a Q near 30 with the unit capacitor
xrsw0_p sw0_p band0_off vss rppd w=0.5u l=96u ; 50 kOhm biases the node without loading the tank
xrsw0_n sw0_n band0_off vss rppd w=0.5u l=96u ; matches xrsw0_p
xmgate0_p band0_b band0 tap2 tap2 sg13_lv_pmos w=1u l=0.13u ; minimum inverter on tap2, so the switch gates do not follow vdd
xmgate0_n band0_b band0 vss vss sg13_lv_nmos w=0.5u l=0.13u ; minimum inverter
xmnode0_p band0_off band0_b tap0 tap0 sg13_lv_pmos w=0.5u l=0.13u ; minimum, only leakage to supply
xmnode0_n band0_off band0_b vss vss sg13_lv_nmos w=0.5u l=0.13u ; minimum

xcb1_p tank_p sw1_p cap_cmim w=4.64u l=4.64u ; twice the unit, less the enlargement that bit 0 needs
xcb1_n tank_n sw1_n cap_cmim w=4.64u l=4.64u ; matches xcb1_p
xmsw1 sw1_p band1_b sw1_n vss sg13_lv_nmos w=17u l=0.13u ng=4 ; scaled with its capacitor
xrsw1_p sw1_p band1_off vss rppd w=0.5u l=96u ; 50 kOhm biases the node without loading the tank
xrsw1_n sw1_n band1_off vss rppd w=0.5u l=96u ; matches xrsw1_p
xmgate1_p band1_b band1 tap2 tap2 sg13_lv_pmos w=1u l=0.13u ; minimum inverter on tap2, so the switch gates do not follow vdd
xmgate1_n band1_b band1 vss vss sg13_lv_nmos w=0.5u l=0.13u ; minimum inverter
xmnode1_p band1_off band1_b tap0 tap0 sg13_lv_pmos w=0.5u l=0.13u ; minimum, only leakage to supply
xmnode1_n band1_off band1_b vss vss sg13_lv_nmos w=0.5u l=0.13u ; minimum

xcb2_p tank_p sw2_p cap_cmim w=6.36u l=6.36u ; four units
xcb2_n tank_n sw2_n cap_cmim w=6.36u l=6.36u ; matches xcb2_p
xmsw2 sw2_p band2_b sw2_n vss sg13_lv_nmos w=34u l=0.13u ng=8 ; scaled with its capacitor
xrsw2_p sw2_p band2_off vss rppd w=0.5u l=96u ; 50 kOhm biases the node without loading the tank
xrsw2_n sw2_n band2_off vss rppd w=0.5u l=96u ; matches xrsw2_p
xmgate2_p band2_b band2 tap2 tap2 sg13_lv_pmos w=1u l=0.13u ; minimum inverter on tap2, so the switch gates do not follow vdd
xmgate2_n band2_b band2 vss vss sg13_lv_nmos w=0.5u l=0.13u ; minimum inverter
xmnode2_p band2_off band2_b tap0 tap0 sg13_lv_pmos w=0.5u l=0.13u ; minimum, only leakage to supply
xmnode2_n band2_off band2_b vss vss sg13_lv_nmos w=0.5u l=0.13u ; minimum

xcb3_p tank_p sw3_p cap_cmim w=8.87u l=8.87u ; eight units
xcb3_n tank_n sw3_n cap_cmim w=8.87u l=8.87u ; matches xcb3_p
xmsw3 sw3_p band3_b sw3_n vss sg13_lv_nmos w=68u l=0.13u ng=16 ; scaled with its capacitor
xrsw3_p sw3_p band3_off vss rppd w=0.5u l=96u ; 50 kOhm biases the node without loading the tank
xrsw3_n sw3_n band3_off vss rppd w=0.5u l=96u ; matches xrsw3_p
xmgate3_p band3_b band3 tap2 tap2 sg13_lv_pmos w=1u l=0.13u ; minimum inverter on tap2, so the switch gates do not follow vdd
xmgate3_n band3_b band3 vss vss sg13_lv_nmos w=0.5u l=0.13u ; minimum inverter
xmnode3_p band3_off band3_b tap0 tap0 sg13_lv_pmos w=0.5u l=0.13u ; minimum, only leakage to supply
xmnode3_n band3_off band3_b vss vss sg13_lv_nmos w=0.5u l=0.13u ; minimum

xcb4_p tank_p sw4_p cap_cmim w=12.54u l=12.54u ; sixteen units
xcb4_n tank_n sw4_n cap_cmim w=12.54u l=12.54u ; matches xcb4_p
xmsw4 sw4_p band4_b sw4_n vss sg13_lv_nmos w=136u l=0.13u ng=32 ; scaled with its capacitor
xrsw4_p sw4_p band4_off vss rppd w=0.5u l=96u ; 50 kOhm biases the node without loading the tank
xrsw4_n sw4_n band4_off vss rppd w=0.5u l=96u ; matches xrsw4_p
xmgate4_p band4_b band4 tap2 tap2 sg13_lv_pmos w=1u l=0.13u ; minimum inverter on tap2, so the switch gates do not follow vdd
xmgate4_n band4_b band4 vss vss sg13_lv_nmos w=0.5u l=0.13u ; minimum inverter
xmnode4_p band4_off band4_b tap0 tap0 sg13_lv_pmos w=0.5u l=0.13u ; minimum, only leakage to supply
xmnode4_n band4_off band4_b vss vss sg13_lv_nmos w=0.5u l=0.13u ; minimum
.ends dco
