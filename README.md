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
while designing, and `signoff run` in CI.

| Row | Limit | typ | slow | fast | Bench |
|---|---|---|---|---|---|
| range_low (GHz) | at most 9.8 | 9.145 | 8.705 | 9.602 | dco |
| range_high (GHz) | at least 10.2 | 10.821 | 10.425 | 11.248 | dco |
| band_overlap (MHz) | at least 20 | 26.7 | 27.5 | 43.0 | dco |
| output_swing (mVppd) | at least 300 | 452.9 | 387.2 | 554.1 | driver |
| output_duty (%) | 45 to 55 | 50.0 | 50.0 | 50.0 | driver |
| helper_deadzone (ps) | at least 0 | 75.0 | 104.5 | 61.6 | helper |
| helper_capture (ps) | at least 0 | 61.1 | 20.1 | 87.4 | helper |

The helper bench drives phi0 from a CMOS stand-in with real edges, not from
the phase array. The oscillator bench also prints Kvco across vctrl (136, 139
and 159 MHz/V at typ, slow and fast, within 9, 4 and 11%) and the largest HBT
Vce (1.82 V on an npn13G2v, rated 2.2 V).

The closed loop runs on the whole transistor deck (every block above, about
900 devices with 106 HBTs) from a preset band and vctrl, starting through
restart_sync, with trap at 2 ps steps (`benches/loop.py`, clean-clone run of
`signoff run` with the loop closed for 130 ns, schematic; the bench now closes
it for 110 ns to stay inside its 45 minutes):

| Figure | Limit | typ | slow | fast |
|---|---|---|---|---|
| lock_drift_ps, last 20 cycles | at most 2 | 0.73 | 2.37 | no run |
| start_error_ps | at least 50 | 173.9 | 97.1 | no run |
| power_mw | at most 55 (typ) | 45.3 | 36.7 | no run |
| lock point (ps) | | -10.3 | -8.6 | |
| largest HBT Vce (V) | 2.2 (npn13G2v) | 1.86 | 1.65 | |
| helper pulses, last 20 cycles | | 5 | 0 | |
| wall time of the closed-loop run (min) | | 33.5 | 31.0 | |

![Lock transient at the typical corner](doc/lock_transient_typ.png)

The loop locks on transistors at the typical corner (plot made by
`scripts/plot_loop.py` from that run's waveforms). vctrl still carries a
ripple of about 30 mV in lock, which the helper's pulses may cause. At the slow corner it is
still settling when the run ends. At the fast corner the auxiliary operating
point that starts the run fails, so the run does not start. The helper still
pumps five times in the last 20 cycles at the typical corner, which needs the
skew between its path and the pivot's to be checked with the real phase array.
The behavioural loop deck (`model/behavioural.sp`, run with
`benches/loop.py --behavioural all`) locks too (model, 2.4 ps of drift that
includes about 1 ps of XSPICE bridge jitter).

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
of each run; the last full run on a clean clone took about 45 minutes, most of
it the closed-loop bench at three corners in parallel.
