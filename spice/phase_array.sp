* Phase array
.subckt phase_array ck_p ck_n ref vcm run freeze ac_zero clock_en s0 s1 s3 s4 s5 s7 phi0 ibias ibias_sampler
+ vclk vcc vdd vss

* counter
xcounter ck_p ck_n run clock_en p0 p1 p2 p3 p4 p5 p6 p7 ibias vcc vdd vss johnson_counter

* converters
* Phase 0 is the counter output that rises sixth after run, so a restart puts
* its falling edge, the pivot's sampling instant, just after a zero crossing.
xconv0 p6 p2 phi0 clock_en ibias vclk vcc vdd vss phase_converter
xconv1 p7 p3 ph1 clock_en ibias vclk vcc vdd vss phase_converter
xconv3 p1 p5 ph3 clock_en ibias vclk vcc vdd vss phase_converter
xconv4 p2 p6 ph4 clock_en ibias vclk vcc vdd vss phase_converter
xconv5 p3 p7 ph5 clock_en ibias vclk vcc vdd vss phase_converter
xconv7 p5 p1 ph7 clock_en ibias vclk vcc vdd vss phase_converter

* samplers
xpivot ref phi0 s0 freeze vclk vdd vss sampler_pivot
xsample1 ref ph1 s1 vcm vbp freeze ac_zero vclk vdd vss sampler_ac
xsample3 ref ph3 s3 vcm vbp freeze ac_zero vclk vdd vss sampler_ac
xsample4 ref ph4 s4 vcm vbp freeze ac_zero vclk vdd vss sampler_ac
xsample5 ref ph5 s5 vcm vbp freeze ac_zero vclk vdd vss sampler_ac
xsample7 ref ph7 s7 vcm vbp freeze ac_zero vclk vdd vss sampler_ac
xbias vcm vbp ibias_sampler vdd vss sampler_bias

* wire loads
xw_p0 p0 vss cparasitic c=6f
xw_p1 p1 vss cparasitic c=6f
xw_p2 p2 vss cparasitic c=6f
xw_p3 p3 vss cparasitic c=6f
xw_p4 p4 vss cparasitic c=6f
xw_p5 p5 vss cparasitic c=6f
xw_p6 p6 vss cparasitic c=6f
xw_p7 p7 vss cparasitic c=6f
xw_ph0 phi0 vss cparasitic c=8f
xw_ph1 ph1 vss cparasitic c=8f
xw_ph3 ph3 vss cparasitic c=8f
xw_ph4 ph4 vss cparasitic c=8f
xw_ph5 ph5 vss cparasitic c=8f
xw_ph7 ph7 vss cparasitic c=8f
* samplers to the pump inputs run across the array
xw_ref ref vss cparasitic c=20f
xw_vbp vbp vss cparasitic c=5f
.ends phase_array
