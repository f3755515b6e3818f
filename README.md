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
   phase_array: johnson_counter -> 6 samplers -> pump --> loop_filter --> vctrl
        ^                                                                 |
        +------ cml_buffer <------ dco (HBT core, coil, bank, varactor) <-+
                                     |
                                     +--> cml_driver --> clk_p, clk_n (100 ohm)
```

Every block is a hand-written SPICE subcircuit in `spice/`, one block a file,
with the reason for each size beside the device. `spice/girdclk_analog.sp`
connects them with the kit's `cparasitic` wire loads, and
`spice/phase_array.sp` holds the counter, converters and samplers that will
be drawn as one block.

## Results

Figures come from the schematic (no layout is drawn yet). Each names the bench
and the run that made it: `signoff sim signoff/girdclk.toml BENCH --corner C`
while designing, and `signoff run` in CI. The block figures below are from the
clean-clone run of `.ci/run` on commit 36d2e2a.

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
| detector gain, six paths (uA/ps) | 1.54 | 1.39 | 1.65 |
| pivot path's dc gain (uA/ps) | 0.415 | 0.388 | 0.436 |
| largest pump current up and down (uA) | 97.5, 100.0 | 88.1, 92.8 | 99.2, 98.4 |
| samplers' gains against their cosine weights | 0.83 to 1.15 | 0.80 to 1.35 | 0.64 to 1.10 |
| static offset of the pivot path (ps) | -16.6 | -38.6 | -3.1 |
| CPU a corner (min) | 7.7 | 6.7 | 9.5 |

The pump is linear within about 50 ps of phase error and then holds near
90 to 100 uA, so the filter resistor times its largest current is about
0.24 V.

The closed loop runs on the whole transistor deck (every block above, about
900 devices with 106 HBTs) with trap at 2 ps steps (`benches/loop.py`). It
starts from the deck's own operating point, kicks the tank at 0.2 ns, restarts
the counter and the osc/32 divider through restart_sync at 10 ns, and turns the
pump on while the preset still holds vctrl. At 15 ns it measures where phase 0
fell against the reference after the restart and moves the reference so that
phase 0 starts 80 ps late on it. The loop closes at 16 ns and runs for 60 ns.

| Figure | Limit | typ | slow | fast |
|---|---|---|---|---|
| lock_drift_ps, last 20 cycles | at most 2 | 2.80 | 10.6 | 19.4 |
| start_error_ps | at least 50 | 102.0 | 102.6 | 105.0 |
| power_mw | at most 55 (typ) | 45.4 | 37.3 | 49.2 |
| restart error (ps) | | -234.5 | +170.6 | +311.1 |
| lock point at the end (ps) | | -25.7 | -22.7 | -25.6 |
| largest HBT Vce (V) | 2.2 (npn13G2v) | 1.89 | 1.71 | 2.05 |
| helper pulses, last 20 cycles | | 0 | 0 | 5 |
| CPU of the closed-loop run (min) | | 23.2 | 22.5 | 31.7 |

These figures are from the clean-clone run of `.ci/run` on commit 6451e19
(schematic). The lock transient below is that run's typical corner.

![Lock transient at the typical corner](doc/lock_transient_typ.png)

The error falls from the step at every corner, and the helper gives no pulses at
the end of the typical and slow runs, but the loop does not yet meet lock_typ. After the
80 ps step the error undershoots by about a third and then returns with a time
constant near 40 ns, far slower than the planned 21.6 MHz loop. In 85 ns runs
made while designing (`signoff sim`, schematic) the drift over the last 20
cycles was 7.26 ps at typ, 12.1 ps at slow and 3.07 ps at fast. The run is
kept at 60 ns so that the fast corner, at about 20 s of CPU per ns, finishes
inside the bench's 45 minutes in CI. A restart leaves phase 0 between -235 ps
(typ) and +311 ps (fast) from its crossing, so the bench's reference move is
large, and at the fast corner the helper still pumps in lock.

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
`signoff/`, and prints `signoff/pending`. Its wall time is printed at the end
of each run. The last full run on a clean clone (commit 6451e19) took about
48 minutes, most of it the closed-loop bench at three corners in parallel. It
ended SIGNOFF FAIL only because two stretch rows, which gate nothing, still had
rows in `signoff/pending`; they were removed afterwards, and that change was
not run through `.ci/run` again.
