* girdclk behavioural blocks

* Each subcircuit stands in for the transistor block of the same name and
* ports, so the loop deck can swap blocks one at a time. Parameters follow
* the typical corner of the plan until the model is fitted to the benches.

.model bh_adc adc_bridge(in_low=0.59 in_high=0.61 rise_delay=1e-12 fall_delay=1e-12)
.model bh_dac dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=20e-12 t_fall=20e-12 input_load=1e-15)
.model bh_dff d_dff(clk_delay=5e-12 set_delay=5e-12 reset_delay=5e-12 rise_delay=5e-12 fall_delay=5e-12 ic=0)
.model bh_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model bh_and d_and(rise_delay=1e-12 fall_delay=1e-12)
.model bh_or d_or(rise_delay=1e-12 fall_delay=1e-12)
.model bh_delay d_buffer(rise_delay=100e-12 fall_delay=1e-12)
.model bh_switch sw(vt=0.6 vh=0.01 ron=200 roff=1e12)

* coil: the oscillator model holds the tank
.subckt coil tank_p tank_n ct vss
rleak ct vss 1e9
.ends coil

* oscillator as a time-error integrator
.subckt dco tank_p tank_n ct vctrl vtrack band0 band1 band2 band3 band4 osc_on ibias vcc vdd vss
.param fnominal=10e9 fbottom=9.2e9 fstep=52e6 kvco=145e6 vmid=0.625 amplitude=0.4
bcode code 0 v='u(v(band0)-0.6) + 2*u(v(band1)-0.6) + 4*u(v(band2)-0.6) + 8*u(v(band3)-0.6) + 16*u(v(band4)-0.6)'
bfrequency freq 0 v='(fbottom + fstep*v(code) + kvco*(v(vctrl)-vmid))*1e-9'
* error node in ps, so the solver's tolerances act on picoseconds; the
* integrator starts at time zero, so the operating point leaves it at zero
berror 0 error i='(time > 1e-15)*1e12*(v(freq)*1e9/fnominal - 1)'
cerror error 0 1
rerror error 0 1e15
bp tank_p 0 v='v(vcc) + amplitude*u(v(osc_on)-0.6)*sin(2*pi*fnominal*(time + v(error)*1e-12))'
bn tank_n 0 v='v(vcc) - amplitude*u(v(osc_on)-0.6)*sin(2*pi*fnominal*(time + v(error)*1e-12))'
rbias ibias vss 30k
rct ct vcc 1
rtrack vtrack vss 1e9
.ends dco

.subckt cml_buffer in_p in_n out_p out_n en ibias vcc vss
bp out_p 0 v='v(vcc) - 0.2 + 0.2*tanh(10*(v(in_p)-v(in_n)))'
bn out_n 0 v='v(vcc) - 0.2 - 0.2*tanh(10*(v(in_p)-v(in_n)))'
rbias ibias vss 30k
.ends cml_buffer

* Johnson counter, converters and two-stage samplers
.subckt phase_array ck_p ck_n ref vcm run freeze ac_zero clock_en s0 s1 s3 s4 s5 s7 phi0 ibias ibias_sampler
+ vclk vcc vdd vss
.param csample=100f cac=1p rac=1meg
* the counter's clock stops while clock_en is low, as its tails are off
bck ckl 0 v='u(v(clock_en)-0.6)*(0.6 + 5*(v(ck_p)-v(ck_n)))'
abck [ckl run] [ckd rund] bh_adc
abreset rund resetd bh_inv
aq1 nq4 ckd NULL resetd q1 nq1 bh_dff
aq2 q1 ckd NULL resetd q2 nq2 bh_dff
aq3 q2 ckd NULL resetd q3 nq3 bh_dff
aq4 q3 ckd NULL resetd q4 nq4 bh_dff
* phase 0 is the output that falls first after run rises
aphases [nq1 nq2 nq4 q1 q2 q4] [ph0 ph1 ph3 ph4 ph5 ph7] bh_dac
xs0 ref ph0 s0 vss bh_sampler
xs1 ref ph1 h1 vss bh_sampler
xs3 ref ph3 h3 vss bh_sampler
xs4 ref ph4 h4 vss bh_sampler
xs5 ref ph5 h5 vss bh_sampler
xs7 ref ph7 h7 vss bh_sampler
c1 h1 s1 {cac}
c3 h3 s3 {cac}
c4 h4 s4 {cac}
c5 h5 s5 {cac}
c7 h7 s7 {cac}
r1 s1 vcm {rac}
r3 s3 vcm {rac}
r4 s4 vcm {rac}
r5 s5 vcm {rac}
r7 s7 vcm {rac}
bphi phi0 0 v='v(ph0)'
rsampler ibias_sampler vss 30k
rbias ibias vss 30k
.ends phase_array

* track while ck is high, hold from its falling edge for a whole period
.subckt bh_sampler in ck out vss
strack in track ck vss bh_switch
ctrack track vss 100f
bcopy copy 0 v='v(track)'
bckb ckb 0 v='1.2 - v(ck)'
shold copy out ckb vss bh_switch
chold out vss 100f
.ends bh_sampler

* weighted transconductors, each limited by its tail
.subckt pump s0 s1 s3 s4 s5 s7 vcm out loop_on ibias vdd vss
.param gm=0.32m itail=120u
bout 0 out i='u(v(loop_on)-0.6)*itail*(tanh(gm/itail*(v(s0)-v(vcm))) + 0.707*tanh(gm/itail*(v(s1)-v(vcm))) - 0.707*tanh(gm/itail*(v(s3)-v(vcm))) - tanh(gm/itail*(v(s4)-v(vcm))) - 0.707*tanh(gm/itail*(v(s5)-v(vcm))) + 0.707*tanh(gm/itail*(v(s7)-v(vcm))))'
rbias ibias vss 30k
.ends pump

.subckt loop_filter vctrl loop_on preset_on vpreset vdd vss
r1 vctrl top 2.4k
c1 top vss 30p
c2 vctrl vss 0.4p
spreset vctrl vpreset preset_on vss bh_switch
.ends loop_filter

.subckt ref_input ref vcm ibias vdd vss
rterm ref vcm 50
vcm vcm_source vss 0.6
rcm vcm_source vcm 1
rbias ibias vss 30k
.ends ref_input

.subckt ref_squarer in out en vdd vss
bout out 0 v='0.6 + 0.6*tanh(200*(v(in)-0.6))'
.ends ref_squarer

* inverting, so the divider counts phi0's falling edge, the sampling instant
.subckt squarer_replica in out en vdd vss
bout out 0 v='1.2 - v(in)'
.ends squarer_replica

.subckt tspc_div4 ck rst q vdd vss
abin [ck rst] [ckd rstd] bh_adc
* reset into the state one edge ahead of the output's rise
aq1 nq2 ckd rstd NULL q1 nq1 bh_dff
aq2 q1 ckd NULL rstd q2 nq2 bh_dff
aout [q2] [q] bh_dac
.ends tspc_div4

.subckt restart_sync run_in ref4 run_out rst_out vdd vss
abin [run_in ref4] [rund ref4d] bh_adc
arun rund ref4d NULL NULL runq runb bh_dff
aout [runq runb] [run_out rst_out] bh_dac
.ends restart_sync

* tri-state PFD with a dead zone: a pulse passes only if it outlasts the delay
.subckt helper_pfd ref4 osc32 en flag_clear up dn flag_up flag_dn vdd vss
abin [ref4 osc32 flag_clear] [refd oscd cleard] bh_adc
aup high refd NULL resetpfd upd nupd bh_dff
adn high oscd NULL resetpfd dnd ndnd bh_dff
aboth [upd dnd] resetpfd bh_and
ahigh [refd nrefd] high bh_or
anref refd nrefd bh_inv
aupdelay upd updelayed bh_delay
adndelay dnd dndelayed bh_delay
aupgate [upd updelayed] upgated bh_and
adngate [dnd dndelayed] dngated bh_and
aflagup high upgated NULL cleard flagupd nflagupd bh_dff
aflagdn high dngated NULL cleard flagdnd nflagdnd bh_dff
aout [upgated dngated flagupd flagdnd] [up dn flag_up flag_dn] bh_dac
.ends helper_pfd

.subckt helper_pump up dn out en ibias vdd vss
bout 0 out i='u(v(en)-0.6)*30u*(u(v(up)-0.6) - u(v(dn)-0.6))'
rbias ibias vss 30k
.ends helper_pump

.subckt bias ibias_dco ibias_buf ibias_pa ibias_sampler ibias_pump ibias_ref ibias_hp ibias_drv
+ ibias_clk ibias_tune ibias_win vdd vcc vss
idco vcc ibias_dco 20u
isampler vcc ibias_sampler 20u
ibuf vcc ibias_buf 20u
ipa vcc ibias_pa 20u
ipump vcc ibias_pump 20u
iref vcc ibias_ref 20u
ihp vcc ibias_hp 20u
idrv vcc ibias_drv 20u
iclk vcc ibias_clk 20u
itune vcc ibias_tune 20u
iwin vcc ibias_win 20u
.ends bias

.subckt cml_driver in_p in_n clk_p clk_n en ibias vcc vss
bp drive_p 0 v='v(vcc) - 0.3 + 0.3*tanh(10*(v(in_p)-v(in_n)))'
bn drive_n 0 v='v(vcc) - 0.3 - 0.3*tanh(10*(v(in_p)-v(in_n)))'
rp drive_p clk_p 100
rn drive_n clk_n 100
rbias ibias vss 30k
.ends cml_driver

.subckt level_up in out vdd vcc vss
bout out 0 v='v(vcc)*u(v(in)-0.6)'
.ends level_up
