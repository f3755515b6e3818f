* CML to CMOS phase converter
.subckt phase_converter in_p in_n out bias vcc vdd vss

* HBT thermal nodes are tied to vss: with self-heating on, the operating point failed at the fast corner.
* Level shift by two Vbe
XQf1 vcc in_p shift_p vss vss npn13G2_5t Nx=1        ; light load on the counter output
XQf2 vcc in_n shift_n vss vss npn13G2_5t Nx=1        ; matches XQf1
XQs1 shift_p shift_p low_p vss vss npn13G2_5t Nx=1   ; diode, second Vbe drop
XQs2 shift_n shift_n low_n vss vss npn13G2_5t Nx=1   ; matches XQs1
XMs1 low_p bias vss vss sg13_lv_nmos w=4u l=0.5u ng=1   ; 100 uA sets the falling slew into the pair
XMs2 low_n bias vss vss sg13_lv_nmos w=4u l=0.5u ng=1   ; matches XMs1

* Differential pair with mirror load
* The inputs sit near 0.78 V, so the tail runs close to triode and the pair's own Vgs sets much of the current.
XMn1 mirror low_n common vss sg13_lv_nmos w=2u l=0.13u    ; minimum length for speed
XMn2 amp low_p common vss sg13_lv_nmos w=2u l=0.13u       ; matches XMn1
XMp1 mirror mirror vdd vdd sg13_lv_pmos w=2u l=0.13u      ; mirror diode
XMp2 amp mirror vdd vdd sg13_lv_pmos w=2u l=0.13u         ; matches XMp1
XMt common bias vss vss sg13_lv_nmos w=8u l=0.5u ng=2     ; about 120 uA tail

* Output inverters, three stages so out follows in_p
XMn3 taper amp vss vss sg13_lv_nmos w=0.7u l=0.13u    ; small first stage keeps the amplifier fast
XMp3 taper amp vdd vdd sg13_lv_pmos w=1.4u l=0.13u    ; twice the NMOS width for equal edges
XMn4 drive taper vss vss sg13_lv_nmos w=2u l=0.13u    ; fan-out of about 3 a stage
XMp4 drive taper vdd vdd sg13_lv_pmos w=4u l=0.13u    ; twice the NMOS width for equal edges
XMn5 out drive vss vss sg13_lv_nmos w=5u l=0.13u      ; 20-80 edge under 40 ps into 25 fF at the slow corner
XMp5 out drive vdd vdd sg13_lv_pmos w=10u l=0.13u     ; twice the NMOS width for equal edges
.ends phase_converter
