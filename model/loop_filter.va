// girdclk loop filter model

`include "disciplines.vams"

module girdclk_loop_filter(vctrl, below, c1, drive, loop_on, preset_on, vpreset, scale);
inout vctrl, below, c1, drive, loop_on, preset_on, vpreset, scale;
electrical vctrl, below, c1, drive, loop_on, preset_on, vpreset, scale;

parameter real r_ohm = 2.4e3 from (0:inf);
parameter real c1_f = 30e-12 from (0:inf);
parameter real c2_f = 0.4e-12 from (0:inf);
parameter real switch_ohm = 100 from (0:inf);
parameter real preset_ohm = 1e3 from (0:inf);
parameter real off_ohm = 1e12 from (0:inf);
parameter real c1_leak_v_per_s = 0;
parameter real clip_low_v = 0.3;
parameter real clip_high_v = 0.95;
parameter real clip_width_v = 0.03 from (0:inf);
parameter real on_threshold = 0.6;

real loop, preset, closed, pump, outward, share;

analog begin
    loop = 0.5 * (1 + tanh((V(loop_on) - on_threshold) / 0.02));
    preset = 0.5 * (1 + tanh((V(preset_on) - on_threshold) / 0.02));
    closed = 1 - (1 - loop) * (1 - preset);

    // R, C2 and the preset switch
    I(vctrl, below) <+ V(vctrl, below) / r_ohm;
    I(vctrl) <+ ddt(c2_f * V(vctrl));
    I(vctrl, vpreset) <+ V(vctrl, vpreset) * (preset / preset_ohm + (1 - preset) / off_ohm);

    // C1 behind its isolation switch, leaking only while isolated
    I(below, c1) <+ V(below, c1) * (closed / switch_ohm + (1 - closed) / off_ohm);
    I(c1) <+ ddt(c1_f * V(c1)) - (1 - closed) * c1_f * c1_leak_v_per_s * V(scale);

    // Pump current in uA on drive. It falls to 90% at a clip edge and on
    // towards zero past it, but only in the direction that drives vctrl outwards.
    pump = V(drive) * 1e-6;
    if (pump > 0) outward = V(vctrl) - clip_high_v;
    else outward = clip_low_v - V(vctrl);
    if (outward < 0) share = 1 - 0.1 * exp(outward / clip_width_v);
    else share = 0.9 * exp(-outward / clip_width_v);
    I(vctrl) <+ -pump * share;
end

endmodule
