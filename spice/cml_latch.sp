* HBT CML latch
.subckt cml_latch d_p d_n ck_p ck_n q_p q_n run en ibias vcc vdd vss

* Loads
XRp vcc q_p vss rppd w=0.5u l=1.9u    ; about 1.1 kOhm, 0.3 V swing at 0.27 mA
XRn vcc q_n vss rppd w=0.5u l=1.9u    ; matches XRp

* HBT thermal nodes are tied to vss: with self-heating on, the operating point failed at the fast corner.
* Track pair, on while ck_p is high
XQd1 q_n d_p track vss vss npn13G2_5t Nx=1   ; 0.27 mA sits well below peak fT current
XQd2 q_p d_n track vss vss npn13G2_5t Nx=1   ; matches XQd1

* Hold pair
XQh1 q_n q_p hold vss vss npn13G2_5t Nx=1    ; same size as the track pair for equal loading
XQh2 q_p q_n hold vss vss npn13G2_5t Nx=1    ; matches XQh1

* Clock pair
XQc1 track ck_p tail vss vss npn13G2_5t Nx=1 ; carries the whole tail current
XQc2 hold ck_n tail vss vss npn13G2_5t Nx=1  ; matches XQc1

* Tail mirror
* The eight latches of a counter share the ibias pin, so each diode takes one eighth of the 20 uA.
XMd ibias ibias vss vss sg13_lv_nmos w=0.3u l=2u ng=1   ; long and narrow to hold the pin above 0.4 V
XMt sink ibias vss vss sg13_lv_nmos w=10u l=0.5u ng=2    ; 0.27 mA, short to keep drain capacitance off the tail

* Standby switch
* The switch opens the tail and leaves the mirror gate biased, so a wake only recharges the tail.
* In standby the clock pair's emitters float up to about 1.5 V with the buffer off, so the switch
* is thick oxide and the thin-oxide mirror below it sees none of that.
XMs tail en sink vss sg13_hv_nmos w=10u l=0.45u ng=2     ; 46 mV at typ and 69 mV at slow, the tail sits over 0.8 V

* Reset when run is low
* Only a latch with run tied low is ever reset. The HBT keeps the thin-oxide sink below 0.8 V, and with its base at vdd its Vce stays near 1.9 V while off.
XMri run_b run vss vss sg13_lv_nmos w=0.3u l=0.13u       ; small inverter, drives one gate
XMrp run_b run vdd vdd sg13_lv_pmos w=0.6u l=0.13u       ; pulls up to vdd
XQr q_p vdd force vss vss npn13G2v_5t Nx=1                     ; few fF on q_p, Vce rating 2.2 V
* Without the emitter resistor the whole loop deck found no operating point at 105 C: the reset HBT's
* current was set by the sink alone, and Newton diverged at the reset latch.
XRe force force_r vss rppd w=1u l=1.2u                     ; about 0.4 kOhm, degenerates the reset HBT
XMrc force_r run_b vss vss sg13_lv_nmos w=3u l=0.5u ng=1 ; wider than 2 um to keep the reset current over the resistor's drop
XQrd q_n vdd vdd vss vss npn13G2v_5t Nx=1                      ; dummy, loads q_n like q_p
.ends cml_latch
