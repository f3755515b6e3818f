* girdclk analog top

.subckt girdclk_analog ref clk_p clk_n band0 band1 band2 band3 band4
+ track0 track1 track2 track3 track4 track5 track6 osc_on clock_on run_req
+ loop_on preset_on preset_sel freeze ac_zero window_on helper_on driver_on flag_clear div_rst
+ flag_up flag_dn below above present ref16 vdd vcc vss

* bias
xbias ibias_dco ibias_buf ibias_pa ibias_sampler ibias_pump ibias_ref ibias_hp ibias_drv ibias_clk ibias_tune ibias_win vdd vcc vss bias

* enables of the vcc blocks
xlevel_osc osc_on osc_on_hv vdd vcc vss level_up
xlevel_driver driver_on driver_on_hv vdd vcc vss level_up
xlevel_clock clock_on clock_on_hv vdd vcc vss level_up

* clock supply and tuning levels
xregulator vclk clock_on_hv ibias_clk vcc vss clock_regulator
xtune preset_sel preset_on track0 track1 track2 track3 track4 track5 track6 vpreset vtrack win_lo win_hi
+ ibias_tune vdd vcc vss tune_dac
xwindow vctrl win_lo win_hi window_on below above ibias_win vdd vss vctrl_window
xdetect ref4 present vdd vss ref_detect

* oscillator and its loads
xcoil tank_p tank_n ct vss coil
xdco tank_p tank_n ct vctrl vtrack band0 band1 band2 band3 band4 osc_on ibias_dco vcc vdd vss dco
xbuffer tank_p tank_n ck_p ck_n osc_on_hv ibias_buf vcc vss cml_buffer
xdriver tank_p tank_n clk_p clk_n driver_on_hv ibias_drv vcc vss cml_driver

* reference and detector
xref ref vcm ibias_ref vdd vss ref_input
xphases ck_p ck_n ref vcm run freeze ac_zero clock_on_hv s0 s1 s3 s4 s5 s7 phi0 ibias_pa ibias_sampler vclk vcc vdd vss
+ phase_array
xpump s0 s1 s3 s4 s5 s7 vcm vctrl loop_on ibias_pump vdd vss pump
xfilter vctrl vctrl_mid loop_on preset_on vpreset ibias_hp vdd vss loop_filter

* helper path
xsquarer ref ref_square vdd vdd vss ref_squarer
xref4 ref_square div_rst ref4 vdd vss tspc_div4
xref16 ref4 div_rst ref16 vdd vss tspc_div4
xreplica phi0 phi0_square osc_on vdd vss squarer_replica
xosc32 phi0_square osc32_rst osc32 vdd vss tspc_div4
xrestart run_req ref4 run osc32_rst vdd vss restart_sync
xpfd ref4 osc32 run flag_clear up dn flag_up flag_dn vdd vss helper_pfd
xhelper up dn vctrl_mid helper_on ibias_hp vdd vss helper_pump

* wire loads
xw_tank_p tank_p vss cparasitic c=12f
xw_tank_n tank_n vss cparasitic c=12f
xw_ck_p ck_p vss cparasitic c=20f
xw_ck_n ck_n vss cparasitic c=20f
xw_ref ref vss cparasitic c=40f
xw_vcm vcm vss cparasitic c=20f
xw_s0 s0 vss cparasitic c=4f
xw_s1 s1 vss cparasitic c=4f
xw_s3 s3 vss cparasitic c=4f
xw_s4 s4 vss cparasitic c=4f
xw_s5 s5 vss cparasitic c=4f
xw_s7 s7 vss cparasitic c=4f
xw_vctrl vctrl vss cparasitic c=25f
xw_vctrl_mid vctrl_mid vss cparasitic c=10f
xw_vpreset vpreset vss cparasitic c=10f
xw_vtrack vtrack vss cparasitic c=10f
xw_vclk vclk vss cparasitic c=40f
xw_phi0 phi0 vss cparasitic c=8f
xw_ref_square ref_square vss cparasitic c=4f
xw_ref4 ref4 vss cparasitic c=6f
xw_osc32 osc32 vss cparasitic c=4f
xw_run run vss cparasitic c=10f
xw_clk_p clk_p vss cparasitic c=30f
xw_clk_n clk_n vss cparasitic c=30f
.ends girdclk_analog
