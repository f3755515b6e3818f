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
`clock_regulator` makes from vcc with an npn13G2 follower on a filtered
two-Vbe reference and about 94 pF of decoupling. The oscillator, counter,
buffer and tuning references take the bias block's PTAT plus Vbe/R sum on
vcc, so no vdd path reaches the tank, its taps or the clock path's tails. The
oscillator's tail is switched off by a thick-oxide device in standby, so its
gate and filter stay charged and the tank reaches full swing within 10 ns of
osc_on.

A tracking varactor of three thick-oxide slices takes vtrack from a 7-bit
current-steering DAC in `tune_dac`, whose unit current is a ladder tap over
rppd, through a 10 kHz low-pass. The same ladder, fed by the PTAT plus Vbe/R
current, gives vpreset (0.625 V, or 0.535 V for the band search) through a
buffer, and the window edges (0.525 and 0.725 V) for `vctrl_window`, whose
two comparators watch an RC-isolated copy of vctrl. `ref_detect` pumps on
ref/4 into an RC and reports a stopped reference with no clock.

## Results

Figures come from the schematic (no layout is drawn yet). Each names the bench
and the run that made it: `signoff sim signoff/girdclk.toml BENCH --corner C`
while designing, and `signoff run` in CI. The block figures below are from the
clean-clone run of `.ci/run` on commit 36d2e2a. The oscillator, bias, clock
path and tuning blocks have changed since, and these tables are not yet
renewed from a whole run of the new blocks. The new blocks' own figures are in
`signoff/pending` and `doc/failures.rst`, each naming its run.

| Row | Limit | typ | slow | fast | Bench |
|---|---|---|---|---|---|
| range_low (GHz) | at most 9.8 | 9.067 | 8.648 | 9.512 | dco |
| range_high (GHz) | at least 10.2 | 10.809 | 10.444 | 11.238 | dco |
| band_overlap (MHz) | at least 20 | 103.5 | 102.9 | 132.1 | dco |
| output_swing (mVppd) | at least 300 | 454.2 | 388.0 | 555.7 | driver |
| output_duty (%) | 45 to 55 | 50.0 | 50.0 | 50.0 | driver |
| helper_deadzone (ps) | at least 0 | 78.7 | 108.3 | 58.8 | helper |
| helper_capture (ps) | at least 0 | 57.4 | 16.4 | 93.6 | helper |

The oscillator bench also prints Kvco across vctrl at band 16 (282, 286 and
317 MHz/V at typ, slow and fast, within 5.1, 4.4 and 6.0%), the largest HBT
Vce (1.79 V on an npn13G2v, rated 2.2 V) and pushing, which is over its
budget on vdd (-186, -207 and -241 MHz/V) and on vcc at the fast corner
(-68 MHz/V); see `signoff/pending`. The helper bench drives phi0 from a CMOS
stand-in with real edges, not from the phase array.

The detector bench (`benches/detector.py`) drives the phase array from a
clean 10 GHz tank stand-in through `cml_buffer`, loads the samplers with the
pump, holds the pump's output at 0.625 V and turns the clock's phase through
a whole reference cycle. No row uses its figures yet, so `signoff run` does
not run it; the figures below are from `signoff sim` runs made while
designing (schematic).

| Figure | typ | slow | fast |
|---|---|---|---|
| detector gain, six paths (uA/ps) | 1.47 | 1.29 | 1.60 |
| pivot path's dc gain (uA/ps) | 0.395 | 0.363 | 0.420 |
| largest pump current up and down (uA) | 97.3, 98.6 | 87.0, 86.2 | 100.0, 99.4 |
| samplers' gains against their cosine weights | 0.82 to 1.15 | 0.80 to 1.33 | 0.63 to 1.09 |
| static offset of the pivot path (ps) | -19.5 | -43.6 | -5.1 |
| pump offset at zero input (uA) | 0.94 | 2.31 | -0.39 |
| saturated current's largest departure from mid-range, vctrl 0.3 to 0.95 V (up, down) | 10.6%, 6.3% | 14.9%, 9.0% | 10.4%, 6.0% |
| CPU a corner (min) | 9.0 | 8.1 | 11.2 |

The pump is linear within about 50 ps of phase error and then holds near
90 to 100 uA, so the filter resistor times its largest current is about
0.24 V.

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
the reference by a 95 ps step. The step makes phase 0 late when the preset
lies below mid-range and early when it lies above, so that vctrl moves away
from the nearer end of its range, because the pump's saturated current moves
vctrl by about 0.24 V through the filter resistor and its output clips about
0.3 V above mid-range. At the typical corner the lock point lies about 19 ps
early, so the loop sees about 56 ps there. The loop closes at 16 ns and runs
for 100 ns at the typical corner, about an hour of CPU, because the step
leaves a slow tail with a time constant near 50 ns. The slow and fast corners
run 40 ns closed, which shows the step's first part but not its settling.

With `clock_regulator` in the deck, gmin and source stepping fail at the
slow and fast corners. The bench therefore solves the deck with vclk held by
a source first, at 27 C with the corner's models and supplies and then at the
corner's own temperature, and seeds the whole deck's operating point with
that solution. At 105 C this held deck found no operating point until the
counter's reset HBT got an emitter resistor (`doc/failures.rst`).

| Figure | Limit | typ | slow | fast |
|---|---|---|---|---|
| lock_drift_ps, last 20 cycles | at most 2 | 0.17 | 5.31 | 12.87 |
| start_error_ps | at least 50 | 63.8 | 115.5 | 99.8 |
| power_mw | at most 55 (typ) | 47.7 | 39.3 | 51.9 |
| band, preset (V) | | 18, 0.719 | 26, 0.519 | 10, 0.526 |
| Kvco at the band pick (MHz/V) | | 283 | 334 | 295 |
| preset error before correction (MHz) | | +0.8 | +17.0 | +9.0 |
| restart error (ps) | | -209.3 | +195.3 | +334.5 |
| lock point at the end (ps) | | -13.1 | -35.9 | -16.9 |
| largest HBT Vce (V) | 2.2 (npn13G2v) | 1.89 | 1.71 | 2.05 |
| helper pulses, last 20 cycles | | 0 | 0 | 5 |
| CPU of the closed-loop run (min) | | 57.7 | 27.4 | 39.0 |

These figures are from the clean-clone run of `.ci/run` on commit ad09f67
(schematic). The typical corner meets lock_typ, lock_step and power. The
slow and fast corners run 40 ns closed, which is too short for the step's
tail, so the row lock is not met there and is listed in `signoff/pending`.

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
(commit ad09f67) took 71 minutes and ended SIGNOFF OPEN. Its benches took
these wall times, and each bench's `minutes` is at least twice them:

| Bench | typ | slow | fast | minutes |
|---|---|---|---|---|
| loop | 71 | 43 | 54 | 150 |
| dco | 23 | 21 | 32 | 70 |
| helper | 15 | 15 | 16 | 45 |
| driver | 2 | 2 | 2 | 20 |
