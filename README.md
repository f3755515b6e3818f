# girdclk

girdclk is a 10 GHz reference-oversampling PLL for the transmit side of a
die-to-die link, designed at transistor level on IHP SG13G2. It multiplies a
1.25 GHz, 300 mV sine reference by 8 and drives a differential CML clock into
the lane's 100 ohm load. An HBT CML Johnson counter divides the LC oscillator
by 8 into eight phases 100 ps apart. Six of them clock samplers that sample
the reference sine directly, so the loop corrects eight times per reference
cycle. The pivot sampler at the rising zero crossing sets the dc lock point,
and the other five are ac-coupled through a subthreshold PMOS bias, so counter
skew gives them no dc error. Their transconductors, weighted by the cosine of
their phase, share one pump into a passive filter. A tri-state PFD with a dead
zone (the helper) compares ref/4 with osc/32 and brings the loop into the
pivot's capture range.

```
 ref (50 ohm) --+-- ref_input (50 ohm to vcm) ------------------------------+
                |                                                           |
                +-- ref_squarer -- tspc_div4 (ref/4) -- tspc_div4 (ref/16) -|--> loop clock
                |                     |          \                          |
                |                     |           restart_sync --> run      |
                |                 helper_pfd <-- tspc_div4 (osc/32) <-- squarer_replica <-- phi0
                |                     |                                     |
                |                 helper_pump --+                           |
                v                               v                           |
   phase_array: johnson_counter -> 6 samplers -> pump --> loop_filter --> vctrl --> vctrl_window
        ^         (clock stages on vclk)                          ^ vpreset       |
        |                                                         |               |
        +------ cml_buffer <------ dco (HBT core, coil, bank, varactor, <---------+
                                     |  tracking varactor <-- vtrack)
                                     +--> cml_driver --> clk_p, clk_n (100 ohm)

 clock_regulator (vcc) --> vclk          tune_dac --> vpreset, vtrack, window edges
 ref/4 --> ref_detect --> present        bias feeds every block
```

Every block is a hand-written SPICE subcircuit in `spice/`, one block a file,
with the reason for each size beside the device. `spice/girdclk_analog.sp`
connects them with the kit's `cparasitic` wire loads, and
`spice/phase_array.sp` holds the counter, converters and samplers that will
be drawn as one block.

The sampling instants must not follow either supply. Every CMOS stage between
the counter and a sampling switch runs from vclk, about 1.2 V, which
`clock_regulator` makes from vcc with an npn13G2 follower and about 94 pF
of decoupling. An HBT error amplifier drives the follower's base, comparing
vclk with a shunt reference of one Vbe plus a PTAT current over rppd, so vclk
follows vcc at about -48 dB at dc and recovers within about 20 ns when the
counter starts. The oscillator, counter, buffer and tuning references take the
bias block's PTAT plus Vbe/R sum on vcc, so no vdd path reaches the tank, its
taps or the clock path's tails.

In standby every block that carries the loop's state keeps it. A thick-oxide
switch in series with each tail turns off the oscillator, the buffer and each
counter latch, and clock_on cuts each converter's tail reference, while the
mirror gates stay biased, so the tank reaches full swing within 10 ns of
osc_on. freeze opens both switches of every sampler, whatever the clocks and
vclk do, and ac_zero holds each ac-coupled output at vcm. With loop_on and
preset_on low a follower of C1's own voltage drives the far side of C1's open
switch, so C1 leaks only through junctions, and the helper pump feeds the
vctrl side of that switch. The regulator stays on with its bleeder. Standby
is entered as freeze, then the pumps off, then run low, then osc_on and
clock_on low.

A tracking varactor of three thick-oxide slices takes vtrack from a 7-bit
current-steering DAC in `tune_dac`, whose unit current is a ladder tap over
rppd, through a 10 kHz low-pass. The same ladder, fed by the PTAT plus Vbe/R
current, gives vpreset (0.625 V, or 0.535 V for the band search) through a
buffer, and the window edges (0.580 and 0.670 V) for `vctrl_window`, whose
two comparators watch an RC-isolated copy of vctrl. `ref_detect` pumps on
ref/4 into an RC and reports a stopped reference with no clock.

## Results

Figures come from the schematic (no layout is drawn yet). Each names the bench
and the run that made it: `signoff sim signoff/girdclk.toml BENCH --corner C`
while designing, and `signoff run` in CI. The block figures below are from the
clean-clone run of `.ci/run` on commit 4b226f2, whose circuits are those of
the commit after it; that commit changed only the loop bench's phase step.

| Row | Limit | typ | slow | fast | Bench |
|---|---|---|---|---|---|
| range_low (GHz) | at most 9.8 | 8.986 | 8.631 | 9.339 | dco |
| range_high (GHz) | at least 10.2 | 10.732 | 10.425 | 10.996 | dco |
| band_overlap (MHz) | at least 20 | 103.3 | 89.6 | 112.3 | dco |
| pushing_vdd (MHz/V) | at most 40 | 0.12 | 0.10 | 2.76 | dco |
| pushing_vcc (MHz/V) | at most 40 | 14.1 | 15.8 | 21.4 | dco |
| dco_oxide (V) | at most 1.5 | 1.29 | 1.29 | 1.34 | dco |
| startup (ns) | at most 20 | 7.2 | 9.3 | 6.3 | dco |
| track_range_down (MHz) | at least 110 | 138.4 | 124.3 | 151.2 | dco |
| track_range_up (MHz) | at least 110 | 138.9 | 125.0 | 151.2 | dco |
| track_step (MHz) | at most 3.5 | 2.47 | 2.20 | 2.74 | dco |
| drift_margin (MHz) | at least 0 | 117.4 | 107.5 | 126.3 | dco |
| output_swing (mVppd) | at least 300 | 419.1 | 356.9 | 512.7 | driver |
| output_duty (%) | 45 to 55 | 50.0 | 50.0 | 50.0 | driver |
| helper_deadzone (ps) | at least 0 | 78.7 | 108.3 | 58.8 | helper |
| helper_capture (ps) | at least 0 | 57.4 | 16.4 | 93.6 | helper |
| clock_vdd_sensitivity (ps/V) | at most 30 | 0.46 | 1.38 | 0.28 | clock |
| clock_vcc_sensitivity (ps/V) | at most 30 | **33.47** | 9.29 | 11.44 | clock |
| clock_vclk_rejection (dB) | at least 20 | 26.1 | 24.8 | 26.8 | clock |
| clock_headroom (mV) | at least 150 | 318.6 | 167.6 | 468.4 | clock |
| clock_oxide (V) | at most 1.5 | 1.36 | 1.35 | 1.38 | clock |
| tuning_window_edges (mV) | at most 10 | no figure | 2.75 | 0.75 | tuning |
| tuning_preset_levels (mV) | at most 10 | no figure | 0.70 | 2.35 | tuning |
| tuning_track_linearity (LSB) | at most 0.5 | no figure | 0.048 | 0.027 | tuning |
| tuning_kickback (mVpp) | at most 0.1 | no figure | 0.032 | 0.060 | tuning |
| tuning_reference_lost (ns) | at most 500 | no figure | 287.6 | 187.7 | tuning |

Bold figures miss their row, and every miss is listed with its reason in
`signoff/pending`. At typ the tuning bench stops, because code 121 of the
vtrack DAC solves below code 120, so no tuning row has a typical figure. The
sampler bench gave no row figure at any corner in that run: its freeze run
timed out at typ and fast, and at slow its prerun's look window ended 11 ps
before phi0's first fall. static_phase, from 20 mismatch samples at typ, is
-0.76 ps with a sigma of 4.04 ps (mean and three sigma -12.9 to +11.4 ps,
against 10; `signoff sim` of the sampler bench, 20 samples). The oscillator
bench also prints Kvco across vctrl at band 16 (276, 259 and 286 MHz/V at typ,
slow and fast, within 3.5, 5.6 and 7.9%) and the largest HBT Vce (1.61, 1.65
and 1.64 V). The helper bench drives phi0 from a CMOS stand-in with real edges,
not from the phase array.

The closed loop runs on the whole transistor deck (every block above, about
1000 devices with 106 HBTs) with trap at 2 ps steps (`benches/loop.py`). It
picks the band whose mid-range frequency is nearest 10 GHz on the oscillator
bench, then checks it with one short run of the whole deck held at the
preset. vpreset comes from `tune_dac` at mid-range. That band leaves up to
half a band step, and from -17 MHz C1 took a tail of about R C1 to charge:
the last 20 cycles still drifted 2.1 ps after 100 ns closed (signoff sim,
typ, schematic, tracking code at mid-range). The bench therefore measures
the tracking varactor's gain on the oscillator bench 16 codes either side of
mid-range and sets the tracking code that cancels the deck's error, so the
loop closes within about half a tracking code of 10 GHz. Pull-in from half
a band step is left to the fitted model, which is not built yet. The run
starts from the deck's own operating point, turns the pump on at 0.5 ns and
kicks the tank at 0.2 ns, and restarts the counter and the osc/32 divider
through restart_sync at 10 ns, while the preset holds vctrl. At 15 ns it
measures where phase 0 fell against the reference after the restart and moves
the reference by a 95 ps step. The step makes phase 0 late when vctrl's
10 GHz estimate lies at or below mid-range and early when it lies above, so
that vctrl moves away from the nearer end of its range, because the pump's
saturated current moves vctrl by about 0.24 V through the filter resistor
and its output clips about 0.3 V above mid-range. The lock point lies up to
about 30 ps to either side of the crossing, and with vctrl centred the step's
sign no longer follows it: a 75 ps step left only 48.7 ps at the typical
corner, whose lock point lies 19 ps early (clean-clone CI run of 4b226f2),
so the step is 95 ps. The loop closes at 16 ns and runs for 100 ns at the
typical corner, about an hour of CPU. The slow and fast corners run 40 ns
closed, which shows the step's first part but not its settling.

With `clock_regulator` in the deck, gmin and source stepping fail at the
slow and fast corners. The bench therefore solves the deck with vclk held by
a source first, at 27 C with the corner's models and supplies and then at the
corner's own temperature, and seeds the whole deck's operating point with
that solution. At 105 C this held deck found no operating point until the
counter's reset HBT got an emitter resistor (`doc/failures.rst`).

| Figure | Limit | typ | slow | fast |
|---|---|---|---|---|
| lock_drift_ps, last 20 cycles | at most 2 | 0.636 | 8.275 | 19.668 |
| start_error_ps | at least 50 | 70.33 | 96.70 | 88.98 |
| power_mw | at most 55 (typ) | 54.02 | 47.89 | 61.09 |
| band |  | 20 | 26 | 14 |
| Kvco at the band pick (MHz/V) |  | 292.15 | 301.91 | 279.26 |
| error at the preset, mid tracking code (MHz) |  | -17.12 | 8.19 | -3.00 |
| tracking code |  | 71 | 60 | 65 |
| error left at that code (MHz) |  | -0.22 | -1.11 | -0.50 |
| restart error (ps) |  | -109.8 | 240.6 | -345.3 |
| lock point at the end (ps) |  | -17.57 | 12.25 | -2.84 |
| vctrl at the end (V) |  | 0.5991 | 0.7149 | 0.5877 |
| largest HBT Vce (V) | 2.2 (npn13G2v) | 1.893 | 1.715 | 2.056 |
| helper pulses, last 20 cycles |  | 0 | 0 | 0 |
| CPU of the closed-loop run (min) |  | 62.09 | 28.55 | 40.78 |

These figures are from the clean-clone run of `.ci/run` on commit a0990b6
(schematic). The typical corner meets lock_typ, lock_step and power (54.02
mW, 1.8% under the row). The slow and fast corners run 40 ns closed, which is
too short for the step's tail, so the row lock is not met there and is listed
in `signoff/pending`. The plot below is drawn from that run's typical corner
by `scripts/plot_loop.py`.

![Lock transient at the typical corner](doc/lock_transient_typ.png)

The behavioural loop deck (`model/behavioural.sp`, run with
`benches/loop.py --behavioural all`) is the starting point of the fitted model
and is not run in CI.

Every row that is not met, and every part of the specification not yet built,
is listed with its reason in `signoff/pending`.

## Sign-off

The project needs the `signoff` tool. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed
is on the pending list. CI runs `signoff run` whole on `signoff/girdclk.toml`
at the typical, slow and fast corners of `signoff/girdclk.limits.toml`.

## Use

You need ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT` and `signoff`.
Set up and run the closed loop at the typical corner, which also writes
`doc/lock_transient_typ.png`:

    make setup && make

Run the tests:

    make test

`make signoff` runs the whole sign-off, `make dco CORNER=slow` (or `driver`,
`helper`, `loop`) runs one bench at one corner.

## CI

`.ci/run` installs the packages it uses, builds the Python environment, runs
`make test` and then `signoff run` whole on every configuration in
`signoff/`, and prints `signoff/pending`. Each bench runs one ngspice run at
a time unless `GIRDCLK_WORKERS` says more, because `signoff run` already runs
every bench at every corner side by side. The last full run on a clean clone
(commit a0990b6) took 92 minutes and ended SIGNOFF OPEN. Its benches took these wall times, and
each bench's `minutes` is at least twice them. The loop bench at the typical
corner is the longest path; the sampler bench's time includes its freeze run,
which timed out after 20 minutes at typ and fast, and at slow it stopped at
once. Each of the 20 mismatch samples took about 2 minutes.

| Bench | typ | slow | fast | minutes |
|---|---|---|---|---|
| loop | 76 | 45 | 57 | 180 |
| dco | 19 | 19 | 25 | 100 |
| helper | 10 | 10 | 11 | 45 |
| sampler | 27 | 0 | 29 | 60 |
| clock | 4 | 5 | 7 | 40 |
| tuning | 3 | 4 | 5 | 30 |
| driver | 2 | 1 | 2 | 20 |
