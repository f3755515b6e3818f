* CML output driver
.subckt cml_driver in_p in_n clk_p clk_n en ibias vcc vss

* invert the enable
xinvp en_n en vcc vcc sg13_hv_pmos w=1u l=0.45u ; small, it drives one gate
xinvn en_n en vss vss sg13_hv_nmos w=0.5u l=0.5u ; small, it drives one gate

* copy the pin current up to 300 uA
* The pin's 20 uA alone would need about 90 ns to charge the tail gates after an enable, so a 300 uA copy drives them.
xref ibias ibias ref_src vss sg13_hv_nmos w=1u l=0.5u ; unit cell of every tail, 20 uA at about 0.3 V overdrive
xrefsw ref_src vcc vss vss sg13_hv_nmos w=1.5u l=0.5u ; always on, copies the drop of the enable switch
xcopy mirror ibias copy_src vss sg13_hv_nmos w=1u l=0.5u m=5 ; 100 uA, a light load on the ibias pin
xcopysw copy_src en vss vss sg13_hv_nmos w=1.5u l=0.5u m=5 ; enable switch, one unit a cell
xmirp mirror mirror vcc vcc sg13_hv_pmos w=15u l=0.5u ; 100 uA, short to keep the mirror node quick
xmirn gate mirror vcc vcc sg13_hv_pmos w=15u l=0.5u m=3 ; 300 uA into the gate line

* drive the tail gate line
xgate gate gate vss vss sg13_hv_nmos w=1u l=0.5u m=15 ; 300 uA charges the 350 um gate line within a few ns
xoff gate en_n vss vss sg13_hv_nmos w=2u l=0.5u ; holds every tail off with en low

* HBT thermal nodes are tied to vss: with self-heating on, the operating point failed at the fast corner.
* follow the tank
* The tank rises up to 0.6 V above vcc, so these collectors see brief forward bias at the peaks.
xfp vcc in_p fol_p vss vss npn13G2v_5t Nx=1 le=1u ; shortest emitter for a light tank load, 2.2 V Vce rating
xfn vcc in_n fol_n vss vss npn13G2v_5t Nx=1 le=1u ; shortest emitter for a light tank load, 2.2 V Vce rating
xsfp fol_p gate vss vss sg13_hv_nmos w=1u l=0.5u m=12 ; 240 uA follower sink
xsfn fol_n gate vss vss sg13_hv_nmos w=1u l=0.5u m=12 ; 240 uA follower sink

* amplify in the pre-stage
xprep pre_n fol_p pre_tail vss vss npn13G2_5t Nx=1 ; one stripe runs 1 mA near peak fT
xpren pre_p fol_n pre_tail vss vss npn13G2_5t Nx=1 ; one stripe runs 1 mA near peak fT
xspre pre_tail gate vss vss sg13_hv_nmos w=1u l=0.5u m=50 ; 1 mA tail
xrcm vcc pre_top vss rppd w=2u l=2.82u ; 400 ohm common drop, trades output-pair Vbc for pre-stage Vce
xrpp pre_top pre_p vss rppd w=2u l=2.04u ; 300 ohm, 300 mV a side at 1 mA
xrpn pre_top pre_n vss rppd w=2u l=2.04u ; 300 ohm, 300 mV a side at 1 mA

* drive the lane
xoutp clk_n pre_p out_tail vss vss npn13G2_5t Nx=4 ; four stripes carry the 5.4 mA peak below high injection
xoutn clk_p pre_n out_tail vss vss npn13G2_5t Nx=4 ; four stripes carry the 5.4 mA peak below high injection
* At 6 mA the driver took 7.7 mA of the 7.5 mA budget and the whole loop 55.5 mW at the typical corner, with
* 388 mVppd at the slow corner against 300; 5.4 mA leaves about 350 mVppd there.
xsout out_tail gate vss vss sg13_hv_nmos w=1u l=0.5u m=243 ; 5.4 mA tail, fewer cells than 270 because its drain sits higher than the reference
xrlp vcc clk_p vss rppd w=4u l=1.27u ; 100 ohm pull-up, 4 um wide for 6 mA
xrln vcc clk_n vss rppd w=4u l=1.27u ; 100 ohm pull-up, 4 um wide for 6 mA

.ends cml_driver
