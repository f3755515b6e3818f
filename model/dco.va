// girdclk oscillator model

`include "disciplines.vams"
`include "constants.vams"

module girdclk_dco(out_p, out_n, err, amplitude, offset, vctrl, band, track, temp, vdd, vcc, osc_on, phase_start);
inout out_p, out_n, err, amplitude, offset, vctrl, band, track, temp, vdd, vcc, osc_on, phase_start;
electrical out_p, out_n, err, amplitude, offset, vctrl, band, track, temp, vdd, vcc, osc_on, phase_start;

parameter real fnominal = 10e9;
parameter real amplitude_v = 0.4;

// band frequencies at vctrl_mid, track code 64 and the fit temperature
parameter real band0 = 9.2e+09;
parameter real band1 = 9.252e+09;
parameter real band2 = 9.304e+09;
parameter real band3 = 9.356e+09;
parameter real band4 = 9.408e+09;
parameter real band5 = 9.46e+09;
parameter real band6 = 9.512e+09;
parameter real band7 = 9.564e+09;
parameter real band8 = 9.616e+09;
parameter real band9 = 9.668e+09;
parameter real band10 = 9.72e+09;
parameter real band11 = 9.772e+09;
parameter real band12 = 9.824e+09;
parameter real band13 = 9.876e+09;
parameter real band14 = 9.928e+09;
parameter real band15 = 9.98e+09;
parameter real band16 = 1.0032e+10;
parameter real band17 = 1.0084e+10;
parameter real band18 = 1.0136e+10;
parameter real band19 = 1.0188e+10;
parameter real band20 = 1.024e+10;
parameter real band21 = 1.0292e+10;
parameter real band22 = 1.0344e+10;
parameter real band23 = 1.0396e+10;
parameter real band24 = 1.0448e+10;
parameter real band25 = 1.05e+10;
parameter real band26 = 1.0552e+10;
parameter real band27 = 1.0604e+10;
parameter real band28 = 1.0656e+10;
parameter real band29 = 1.0708e+10;
parameter real band30 = 1.076e+10;
parameter real band31 = 1.0812e+10;
parameter real band_ref = 10e9;

// band_ref's frequency less its value at vctrl_mid, on a vctrl grid from 0 V
parameter real curve0 = 0;
parameter real curve1 = 0;
parameter real curve2 = 0;
parameter real curve3 = 0;
parameter real curve4 = 0;
parameter real curve5 = 0;
parameter real curve6 = 0;
parameter real curve7 = 0;
parameter real curve8 = 0;
parameter real curve9 = 0;
parameter real curve10 = 0;
parameter real curve11 = 0;
parameter real curve12 = 0;
parameter real curve13 = 0;
parameter real curve14 = 0;
parameter real curve15 = 0;
parameter real curve16 = 0;
parameter real curve_step = 0.075;

parameter real track_hz_per_code = 0;
parameter real track_mid = 64;
parameter real drift_hz_per_c = 0;
parameter real temp_fit = 27;
parameter real push_vcc_hz_per_v = 0;
parameter real push_vdd_hz_per_v = 0;
parameter real vcc_fit = 2.5;
parameter real vdd_fit = 1.2;
parameter real startup_s = 10e-9 from (0:inf);
parameter real on_threshold = 0.6;
parameter real phase_settle_s = 10e-9 from (0:inf);

real code, fband, segment, fraction, low, high, fcurve, scale, frequency, running, on, phase;

analog begin
    // band frequency
    code = V(band);
    if (code < 0.5) fband = band0;
    else if (code < 1.5) fband = band1;
    else if (code < 2.5) fband = band2;
    else if (code < 3.5) fband = band3;
    else if (code < 4.5) fband = band4;
    else if (code < 5.5) fband = band5;
    else if (code < 6.5) fband = band6;
    else if (code < 7.5) fband = band7;
    else if (code < 8.5) fband = band8;
    else if (code < 9.5) fband = band9;
    else if (code < 10.5) fband = band10;
    else if (code < 11.5) fband = band11;
    else if (code < 12.5) fband = band12;
    else if (code < 13.5) fband = band13;
    else if (code < 14.5) fband = band14;
    else if (code < 15.5) fband = band15;
    else if (code < 16.5) fband = band16;
    else if (code < 17.5) fband = band17;
    else if (code < 18.5) fband = band18;
    else if (code < 19.5) fband = band19;
    else if (code < 20.5) fband = band20;
    else if (code < 21.5) fband = band21;
    else if (code < 22.5) fband = band22;
    else if (code < 23.5) fband = band23;
    else if (code < 24.5) fband = band24;
    else if (code < 25.5) fband = band25;
    else if (code < 26.5) fband = band26;
    else if (code < 27.5) fband = band27;
    else if (code < 28.5) fband = band28;
    else if (code < 29.5) fband = band29;
    else if (code < 30.5) fband = band30;
    else fband = band31;

    // varactor curve on the grid, extended linearly past its ends
    segment = floor(V(vctrl) / curve_step);
    if (segment < 0) segment = 0;
    if (segment > 15) segment = 15;
    fraction = V(vctrl) / curve_step - segment;
    if (segment < 0.5) begin low = curve0; high = curve1; end
    else if (segment < 1.5) begin low = curve1; high = curve2; end
    else if (segment < 2.5) begin low = curve2; high = curve3; end
    else if (segment < 3.5) begin low = curve3; high = curve4; end
    else if (segment < 4.5) begin low = curve4; high = curve5; end
    else if (segment < 5.5) begin low = curve5; high = curve6; end
    else if (segment < 6.5) begin low = curve6; high = curve7; end
    else if (segment < 7.5) begin low = curve7; high = curve8; end
    else if (segment < 8.5) begin low = curve8; high = curve9; end
    else if (segment < 9.5) begin low = curve9; high = curve10; end
    else if (segment < 10.5) begin low = curve10; high = curve11; end
    else if (segment < 11.5) begin low = curve11; high = curve12; end
    else if (segment < 12.5) begin low = curve12; high = curve13; end
    else if (segment < 13.5) begin low = curve13; high = curve14; end
    else if (segment < 14.5) begin low = curve14; high = curve15; end
    else if (segment < 15.5) begin low = curve15; high = curve16; end
    else begin low = curve15; high = curve16; end
    fcurve = low + (high - low) * fraction;

    // varactor and step both scale as f cubed
    scale = pow(fband / band_ref, 3);
    frequency = fband + scale * fcurve
        + track_hz_per_code * (V(track) - track_mid)
        + drift_hz_per_c * (V(temp) - temp_fit)
        + push_vcc_hz_per_v * (V(vcc) - vcc_fit)
        + push_vdd_hz_per_v * (V(vdd) - vdd_fit);
    V(offset) <+ (frequency - fnominal) * 1e-6;

    // amplitude follows osc_on as a first-order ramp, 95% at startup_s
    on = 0.5 * (1 + tanh((V(osc_on) - on_threshold) / 0.02));

    // Time error in ps against fnominal; the operating point leaves it alone.
    // While the core is off, the error settles to phase_start, which sets the
    // tank's phase when it starts again.
    running = ($abstime > 1e-15) ? 1.0 : 0.0;
    I(err) <+ ddt(V(err)) + 1e-15 * V(err) - running * on * 1e12 * (frequency / fnominal - 1)
        + (1 - on) * V(err, phase_start) / phase_settle_s;
    I(amplitude) <+ ddt(V(amplitude)) * startup_s / 3 + V(amplitude) - on;

    phase = 2 * `M_PI * fnominal * ($abstime + V(err) * 1e-12);
    V(out_p) <+ V(vcc) + 0.5 * amplitude_v * V(amplitude) * sin(phase);
    V(out_n) <+ V(vcc) - 0.5 * amplitude_v * V(amplitude) * sin(phase);
end

endmodule
