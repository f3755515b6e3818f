* girdclk standby

* corner header and cells
* By hand, run it from a folder that holds the kit's .spiceinit and the corner's header as
* header.spice (a signoff run leaves one in each corner's folder). The cells are read from
* spice/ beside benches/. The plain operating point solves at the typical and slow corners,
* but not at the fast one, where the bench seeds it from a deck with vclk held.
.include "header.spice"
.include "../spice/bias.sp"
.include "../spice/level_up.sp"
.include "../spice/clock_regulator.sp"
.include "../spice/tune_dac.sp"
.include "../spice/vctrl_window.sp"
.include "../spice/ref_detect.sp"
.include "../spice/coil.sp"
.include "../spice/dco.sp"
.include "../spice/cml_buffer.sp"
.include "../spice/cml_driver.sp"
.include "../spice/ref_input.sp"
.include "../spice/cml_latch.sp"
.include "../spice/phase_converter.sp"
.include "../spice/sampler_pivot.sp"
.include "../spice/sampler_ac.sp"
.include "../spice/sampler_bias.sp"
.include "../spice/pump.sp"
.include "../spice/loop_filter.sp"
.include "../spice/ref_squarer.sp"
.include "../spice/squarer_replica.sp"
.include "../spice/tspc_div4.sp"
.include "../spice/restart_sync.sp"
.include "../spice/helper_pfd.sp"
.include "../spice/helper_pump.sp"
.include "../spice/johnson_counter.sp"
.include "../spice/phase_array.sp"
.include "../spice/girdclk_analog.sp"

* supplies
vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}
vvss vss 0 0

* reference, 600 mV peak behind 50 ohm and a dc block
vref ref_source 0 sin(0 0.6 1.25g)
cref_block ref_source ref_block 200p
rref_source ref_block ref 50

* lane load
rload clk_p clk_n 100

* band 16 and tracking code 64, held through standby
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
vband3 band3 0 0
vband4 band4 0 {vdd}
vtrack0 track0 0 0
vtrack1 track1 0 0
vtrack2 track2 0 0
vtrack3 track3 0 0
vtrack4 track4 0 0
vtrack5 track5 0 0
vtrack6 track6 0 {vdd}
vpreset_sel preset_sel 0 0

* enables, each through 200 ohm with 50 ps edges
* The deck starts as the loop does before its restart, with the counter held, the pumps off and
* vctrl preset, because the whole deck solves its operating point there. Standby is then
* entered in order: freeze, the helper, preset and window off, then the oscillator, clock path
* and driver off. The isolated nodes (C1, the sampler holds) so keep the charge they had.
vfreeze freeze_source 0 pwl(0 0 1n 0 1.05n {vdd})
rfreeze freeze_source freeze 200
vloop_on loop_on_source 0 0
rloop_on loop_on_source loop_on 200
vrun_req run_req_source 0 0
rrun_req run_req_source run_req 200
vhelper_on helper_on_source 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
rhelper_on helper_on_source helper_on 200
vpreset_on preset_on_source 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
rpreset_on preset_on_source preset_on 200
vwindow_on window_on_source 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
rwindow_on window_on_source window_on 200
vosc_on osc_on_source 0 pwl(0 {vdd} 3n {vdd} 3.05n 0)
rosc_on osc_on_source osc_on 200
vclock_on clock_on_source 0 pwl(0 {vdd} 3n {vdd} 3.05n 0)
rclock_on clock_on_source clock_on 200
vdriver_on driver_on_source 0 pwl(0 {vdd} 3n {vdd} 3.05n 0)
rdriver_on driver_on_source driver_on 200
vac_zero ac_zero_source 0 0
rac_zero ac_zero_source ac_zero 200
vflag_clear flag_clear_source 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
rflag_clear flag_clear_source flag_clear 200

* Reset the reference dividers for the first nanosecond, so they start from a known state.
vdiv_rst div_rst_source 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
rdiv_rst div_rst_source div_rst 200

xchip ref clk_p clk_n band0 band1 band2 band3 band4
+ track0 track1 track2 track3 track4 track5 track6 osc_on clock_on run_req
+ loop_on preset_on preset_sel freeze ac_zero window_on helper_on driver_on flag_clear div_rst
+ flag_up flag_dn below above present ref16 vdd vcc vss girdclk_analog

* Average over one ref/16 period, from 13 ns after the last enable falls.
.option method=trap
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 5p 28.8n 0 10p
meas tran vdd_current avg i(vvdd) from=16n to=28.8n
meas tran vcc_current avg i(vvcc) from=16n to=28.8n
let vdd_ma = -1e3*vdd_current
let vcc_ma = -1e3*vcc_current
let power_mw = vdd_ma*v(vdd)[0] + vcc_ma*v(vcc)[0]
print vdd_ma vcc_ma power_mw
wrdata standby_currents.txt i(vvdd) i(vvcc)
.endc
.end
