* CML to CMOS phase converter
.subckt phase_converter in_p in_n out en bias vclk vcc vdd vss

* HBT thermal nodes are tied to vss: with self-heating on, the operating point failed at the fast corner.
* Level shift
* The counter's common mode follows vcc one for one. A resistor divider under one Vbe passes
* only half of that to the pair, and its bypass capacitors pass the whole swing.
XQf1 vcc in_p shift_p vss vss npn13G2_5t Nx=1        ; light load on the counter output
XQf2 vcc in_n shift_n vss vss npn13G2_5t Nx=1        ; matches XQf1
XRs1 shift_p low_p vss rppd w=1u l=22u                ; upper half of the divider, about 100 uA through both
XRs2 shift_n low_n vss rppd w=1u l=22u                ; matches XRs1
XRb1 low_p vss vss rppd w=1u l=28u                    ; pair inputs near 0.75 V, tail 0.2 V or more above vss
XRb2 low_n vss vss rppd w=1u l=28u                    ; matches XRb1
XCs1 shift_p low_p cap_cmim w=8u l=8u                 ; about 100 fF, several times the pair's gate
XCs2 shift_n low_n cap_cmim w=8u l=8u                 ; matches XCs1

* Tail reference from vclk
* The counter's bias pin moves by 0.14 V per volt of vdd, which moved the sampling instants by
* about 80 ps/V, so the tail takes vclk over rppd instead, and bias is left unused.
XRr vclk tcut vss rppd w=0.5u l=130u              ; about 15 uA with 0.8 V across it
XMrd tref tref vss vss sg13_lv_nmos w=4u l=0.5u   ; weak inversion, Vdsat near 0.1 V for the tail

* Standby cut of the reference
* The tail itself gets no switch, because the pair leaves it only 0.2 V. en is at vcc level, so
* every device it drives is thick oxide. The reference switch's drop moves with vcc through its
* gate drive, so it is made wide enough to keep that drop a few mV. amp is held high in standby:
* held low, it drew current from vclk through the mirror diode and both pair devices.
XMc tcut en tref vss sg13_hv_nmos w=8u l=0.45u ng=2      ; 4 mV at 15 uA, below 1 percent of the resistor's 0.8 V
XMz tref en_b vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1    ; empties the tail gate in standby
XMa amp en vclk vclk sg13_hv_pmos w=0.5u l=0.45u ng=1    ; holds amp high with no tail, so no inverter is left at mid-rail
XMen en_b en vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1     ; enable inverter on vcc
XMep en_b en vcc vcc sg13_hv_pmos w=1u l=0.5u ng=1       ; enable inverter on vcc

* Differential pair with mirror load
* The pair's gates are crossed, so the sampling edge of out comes from amp's falling edge, which
* the pair pulls down directly. The mirror's rising edge is over 100 ps slower.
XMn1 mirror low_p common vss sg13_lv_nmos w=8u l=0.13u    ; near weak inversion, leaves room for the tail
XMn2 amp low_n common vss sg13_lv_nmos w=8u l=0.13u       ; matches XMn1
XMp1 mirror mirror vclk vclk sg13_lv_pmos w=2u l=0.13u    ; mirror diode
XMp2 amp mirror vclk vclk sg13_lv_pmos w=2u l=0.13u       ; matches XMp1
XMt common tref vss vss sg13_lv_nmos w=40u l=0.5u ng=4    ; ten times the diode, 0.13 to 0.17 mA over corners

* Output inverters, two stages so out follows in_p
XMn3 drive amp vss vss sg13_lv_nmos w=1.4u l=0.13u    ; light load on the amplifier
XMp3 drive amp vclk vclk sg13_lv_pmos w=2.8u l=0.13u  ; twice the NMOS width for equal edges
XMn5 out drive vss vss sg13_lv_nmos w=6u l=0.13u      ; sampler clock input of about 50 fF and 8 fF of wire
XMp5 out drive vclk vclk sg13_lv_pmos w=12u l=0.13u   ; twice the NMOS width for equal edges
.ends phase_converter
