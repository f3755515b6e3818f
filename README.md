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
counter starts. The kit draws each HBT instance's emitter area with a 10%
sigma whatever its size, so the reference's 8:1 pair is four unit instances
against eight of four units, and MOS mirrors copy its current into the
resistor: over 30 typical mismatch seeds the reference spreads with a sigma of
15 mV (hand decks of the bias block and the regulator, schematic). The oscillator, counter, buffer and tuning references take the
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
rppd, through a 10 kHz low-pass. While preset_on is high, as in the tracking
search, a two-stage amplifier on vcc follows the DAC's output and drives
vtrack through a thick-oxide switch, so vtrack settles to each code within
0.5 us. With preset_on low the amplifier draws no current, its switch is open
and the low-pass alone drives vtrack. The same ladder, fed by the PTAT plus Vbe/R
current, gives vpreset (0.625 V, or 0.535 V for the band search) through a
buffer, and the window edges (0.580 and 0.670 V) for `vctrl_window`, whose
two comparators watch an RC-isolated copy of vctrl. `ref_detect` pumps on
ref/4 into an RC and reports a stopped reference with no clock.


## Analog top pins

`girdclk_analog` takes its controls from `girdclk_ctrl`, except `div_rst`
and `window_on`, which you drive yourself.

| Pin | Direction | Function |
|---|---|---|
| ref | in | 1.25 GHz sine reference, 300 mV peak, from 50 ohm |
| clk_p, clk_n | out | 10 GHz CML clock into the lane's 100 ohm differential load |
| band[4:0], track[6:0] | in | bank and tracking codes, from girdclk_ctrl |
| osc_on, clock_on, driver_on, run_req, loop_on, preset_on, preset_sel, freeze, ac_zero, helper_on, flag_clear | in | enables and sequence controls, from girdclk_ctrl (run_req is its run) |
| div_rst | in | reset of the ref/4 and ref/16 dividers, active high |
| window_on | in | enable of vctrl_window, active high |
| flag_up, flag_dn, below, above, present | out | helper flags, window comparators and ref_detect, to girdclk_ctrl |
| ref16 | out | 78.125 MHz loop clock of girdclk_ctrl |
| vdd, vcc, vss | supply | 1.2 V, 2.5 V, ground |

`div_rst` holds both reference dividers in reset with their outputs high,
so ref16 stops while it is high and `girdclk_ctrl` gets no loop clock and
never leaves reset. Hold it high while vdd comes up and release it before
`rst_n`, as the benches do in their first nanosecond. It is not needed
again, because every restart goes through restart_sync. Do not raise it
while the reference runs: that edge overstresses one PMOS of each divider
(divider_reset_kick in `signoff/pending`). It must never be tied to
`rst_n`, whose polarity is the opposite.

`window_on` must be high whenever the loop is closed. While it is low,
below and above are held low, so tracking never steps and the loop runs
out of vctrl range as the temperature moves the oscillator. You can take
it low in standby, as the standby bench does, to save the comparators'
current.
## Results

Figures come from the schematic (no layout is drawn yet). Each names the bench
and the run that made it: `signoff sim signoff/girdclk.toml BENCH --corner C`
while designing, and `signoff run` in CI. The model, spur, logic and loop
figures are from the clean-clone run of `.ci/run` on commit d2ba463, and the
block figures above them from the clean-clone run on commit 541a47d, whose
circuits d2ba463 keeps. Model figures come from the behavioural model fitted
on transistors at the corner in the same run, and the jitter is an estimate
from `.noise`, the oscillator's ISF and simulated sensitivities.

| Row | Limit | typ | slow | fast | Bench |
|---|---|---|---|---|---|
| range_low (GHz) | at most 9.8 | 8.985 | 8.63 | 9.336 | dco |
| range_high (GHz) | at least 10.2 | 10.73 | 10.42 | 10.99 | dco |
| band_overlap (MHz) | at least 20 | 103.2 | 89.58 | 112.1 | dco |
| pushing_vdd (MHz/V) | at most 40 | 0.83 | 0.77 | 16.25 | dco |
| pushing_vcc (MHz/V) | at most 40 | **382.2** | **360.2** | **519.6** | dco |
| dco_oxide (V) | at most 1.5 | 1.284 | 1.285 | 1.338 | dco |
| startup (ns) | at most 20 | 7.21 | 9.31 | 6.16 | dco |
| track_range_down (MHz) | at least 110 | 138.4 | 124.4 | 152 | dco |
| track_range_up (MHz) | at least 110 | 138.8 | 125 | 150.5 | dco |
| track_step (MHz) | at most 3.5 | 2.468 | 2.206 | 2.708 | dco |
| drift_margin (MHz) | at least 0 | 116.2 | 106.5 | 129.4 | dco |
| output_swing (mV) | at least 300 | 418.8 | 356.9 | 512.3 | driver |
| output_duty (%) | 45 to 55 | 50 | 50 | 50 | driver |
| helper_deadzone (ps) | at least 0 | 79.21 | 108.7 | 58.6 | helper |
| helper_capture (ps) | at least 0 | 57.06 | 16.07 | 90.06 | helper |
| helper_restart (ps) | at most 250 | 195.8 | 226.4 | **394.9** | helper |
| clock_vdd_sensitivity (ps/V) | at most 30 | 7.12 | 24.32 | 5.02 | clock |
| clock_vcc_sensitivity (ps/V) | at most 30 | **34.64** | 9.53 | **30.67** | clock |
| clock_vclk_rejection (dB) | at least 20 | 22.64 | 21.33 | 23.81 | clock |
| clock_headroom (mV) | at least 150 | 304.7 | 161.6 | 449.1 | clock |
| clock_oxide (V) | at most 1.5 | 1.361 | 1.391 | 1.387 | clock |
| clock_restart_movement (ps) | at most 1 | 0.019 | 0.075 | 0.033 | clock_wake |
| tuning_window_edges (mV) | at most 10 | 0.806 | 2.635 | 1.241 | tuning |
| tuning_preset_levels (mV) | at most 10 | 1.435 | 0.696 | 2.287 | tuning |
| tuning_preset_settling (us) | at most 1 | 0.429 | 0.572 | 0.347 | tuning |
| tuning_track_linearity (LSB) | at most 0.5 | 0.0312 | 0.0479 | 0.0265 | tuning |
| tuning_kickback (mVpp) | at most 0.1 | 0.0529 | 0.0337 | 0.0731 | tuning |
| tuning_reference_lost (ns) | at most 500 | 235.5 | 287.6 | 187.7 | tuning |
| tuning_track_fast_settling (us) | at most 0.5 | 0.278 | 0.356 | 0.223 | tuning |
| tuning_track_powerup (us) | at most 1 | 0.321 | 0.450 | 0.247 | tuning |
| tuning_track_release (LSB) | at most 0.5 | 0.112 | 0.038 | 0.193 | tuning |
| filter_hold_drift (mV) | at most 5 | 0.506 | 1.691 | 1.256 | filter |
| sampler_weights (%) | at most 15 | **44.69** | **118.5** | **22.81** | sampler |
| sampler_settling (cycles) | at most 2 | **3** | **4** | **4** | sampler |
| sampler_freeze_drift (mV) | at most 2 | 0.913 | **5.219** | 0.551 | sampler |
| sampler_counter_edges (edges) | at most 0 | 0 | 0 | 0 | sampler |
| pump_room (mV) | at least 20 | 46.3 | **6.7** | 65 | sampler |
| standby_oxide (V) | at most 1.5 | 1.41 | 1.331 | 1.485 | standby |
| standby_power (mW) | at most 1.0 | **6.884** | **5.676** | **8.274** | standby |
| bandwidth (MHz) | 15 to 30 | **30.96** | **34.87** | 25.27 | model |
| peaking (dB) | at most 1.5 | 0.84 | 0.69 | 1.07 | model |
| jitter (ps rms, estimate) | at most 1.5 | 0.090 | 0.097 | 0.140 | model |
| supply_pj_vdd (ps pp) | at most 3 | 0.463 | 0.933 | 0.397 | model |
| supply_pj_vcc (ps pp) | at most 3 | **6.743** | **5.382** | **9.526** | model |
| wake (ps) | at most 5 | **15.34** | **23.06** | **75.07** | model |
| powerup_lock (locked) | at least 1 | 1 | 1 | 1 | model |
| recalibration_lock (locked) | at least 1 | 1 | 1 | 1 | model |
| calibration_track_error (codes) | at most 1 | **2** | **3** | **3** | model |
| false_zero_lock (locked) | at least 1 | 1 | 1 | 1 | model |
| reference_spur (dBc) | at most -45 | -94.20 | -95.88 | -93.73 | spur |
| logic_bench (failures) | at most 0 | 0 | | | logic |
| logic_cal_fail (flagged) | at least 1 | 1 | | | logic |
| logic_reset (unknown outputs) | at most 0 | 0 | | | reset |

Bold figures miss their row, and every miss is listed with its reason in
`signoff/pending`. The three tuning_track rows come from `signoff sim` of
the tuning bench at each corner (schematic), and that run repeated the other
tuning rows exactly. powerup_lock, recalibration_lock,
calibration_track_error and false_zero_lock come from the model bench in the
clean-clone run of b5abd84 (model fitted on the schematic in the same run). Pushing is the worst over dc steps of 50 mV and ripple
tones, with the real bias block: 4 mVpp at 5, 20, 50 and 200 MHz on vcc and
20 mVpp at 10, 35, 110 and 185 MHz on vdd, both supplies in one run and again
with every tone inverted, so that half the difference cancels the settling and
the even-order products. The vdd tones avoid the vcc tones' sums and
differences, and the small vcc tones keep their third-order products off the
vdd tones. At typ the combined runs read the vcc tones within 1% of the former
separate 20 mVpp runs (signoff sim, schematic), so the pushing is linear there. The
tank's common mode follows vcc through the centre tap, and every ac-coupled
bias node on the tank follows it above its RC corner, so vcc ripple pushes the
oscillator by several hundred MHz/V where dc steps read about 14. The clock
rows time each track switch's opening, where the larger of its two overdrives
falls through zero. The regulator now passes vcc to vclk at about -48 dB at
dc, so the remaining vcc sensitivity comes from the counter's and converters'
own levels on vcc. The clock wake bench starts the counter with the clock path
already on and compares the instants 20 and 80 ns after run. The wake budget
runs to 300 ns, but vclk settles with a time constant of 7 ns or less, and in the
300 ns wake runs of the clean-clone CI run of 895cc34 (schematic) the instants
moved by under 0.015 ps from 80 to 300 ns at every corner. The bench refuses a
late window over which vclk still moves by more than 20 uV. The sampler
bench's static run holds the ac-coupled outputs at vcm with ac_zero and
divides by the pivot path's own dc gain, about 0.3 uA/ps, so mismatch moves
the static phase much more than the plan's 0.76 uA/ps would. Its freeze decks
enter standby in the plan's order from each of the eight counter states, and
the reference fades out over the frozen 1 us to keep the steps long (a hand
run at one state read the same drifts within 0.2 mV with it on). The helper
bench restarts the real counter at four tank phases 25 ps apart. The standby
bench enters standby in order from the loop's presetting state and averages
the supply currents over one ref/16 period.

### Model

The loop model (`girdclk/model.py`, `doc/model.rst`) is an ngspice deck: a
Verilog-A oscillator (`model/dco.va`, a phase integrator in picoseconds with
the fitted band table, Kvco curve, tracking gain, temperature drift, dc
pushing and start-up time) and filter (`model/loop_filter.va`, with C1's
switch, preset and standby leakage), XSPICE counter and dividers that can
start from each of their four states, behavioural samplers and pump carrying
each path's gain, the pivot's dc gain, the ac corner, the hold delay and
settling, the pump's saturation and vctrl's clip, and `girdclk_ctrl` through
d_cosim with Verilator. `make model` compiles the Verilog-A with OpenVAF and
the logic with vlnggen.

`benches/model.py` fits the model at the corner on transistors and nothing
else: `girdclk/oscillator_fit.py` runs the oscillator bench's decks for the
band table, Kvco, tracking gain, drift, pushing and start-up, and estimates
the phase noise from 32 charge kicks (the ISF) and `.noise` at 16 instants of
the cycle; `girdclk/detector_fit.py` runs the sampler, pump, filter, clock
and restart decks. The bench then runs the model's 20 ps phase step for the
bandwidth and peaking, `girdclk/budget.py` turns the closed-loop response
and the measured sensitivities into the jitter and periodic-jitter rows, one
run calibrates from reset and wakes twelve times (four divider states after
standbys of 1 us, 20 us and 10 ms, the long ones shortened with their
leakage scaled), two runs calibrate at one temperature and vcc extreme
and ramp to the other, and one powers up with vtrack at 0 V, calibrates and
recalibrates from lock (about 23 CPU minutes a corner), and two close the
loop with a 40 MHz error and on a false zero. Random jitter is an estimate
from `.noise` and simulated sensitivities, because ngspice's devices are silent in transient.

The loop bench runs the same script with `--loop`: the same fit beside the
transistor run, then the model's repeat of that run. At the typical corner
the transistor deck settles from a 95 ps step for 100 ns, and the lock rows
read it. At the slow and fast corners the lock rows read the model's 400 ns
settling run, and ten reference cycles on transistors, started in lock 30 ps
off the sampler bench's static phase, show one fall of phi0 each cycle and a
correction of the right sign (rows ten_cycle_count and ten_cycle_sign).
model_agreement compares the two runs cycle by cycle, each from its own lock
point.

### Logic

`rtl/girdclk_ctrl.sv` holds the sequencer, the band and tracking searches,
lock and loss of lock, standby and wake, and the register port
(`doc/logic.rst`). `benches/reset.py` runs its reset test in Icarus and
synthesises it with Yosys through `read_slang`. `benches/logic.py` runs its
self-checking cases around the model with the parameters of
`tests/cases/model_typical.json`, which are plausible values, not a fit.

### Closed loop on transistors

The closed loop runs on the whole transistor deck (every block above, about
1000 devices with 112 HBTs) with trap at 2 ps steps (`benches/loop.py`). It
picks the band whose mid-range frequency is nearest 10 GHz on the oscillator
bench, checks it with one short run of the whole deck held at the preset, and
sets the tracking code that cancels the deck's error from the oscillator
bench's gain, so the loop closes within about half a tracking code of
10 GHz. Pull-in from half a band step is the model's cold-start case. The
typical run turns the pump on at 0.5 ns, restarts the counter and the osc/32
divider through restart_sync at 10 ns while the preset holds vctrl, moves the
reference by a 95 ps step at 15 ns and closes at 16 ns. The step makes phase 0
late when vctrl's 10 GHz estimate lies at or below mid-range and early above
it, so that vctrl moves away from the nearer end of its range.

With `clock_regulator` in the deck, gmin and source stepping fail at the
slow and fast corners. The bench therefore solves the deck with vclk held by
a source first, at 27 C with the corner's models and supplies and then at the
corner's own temperature, and seeds the whole deck's operating point with
that solution (`doc/failures.rst`).

| Figure | Limit | typ | slow | fast |
|---|---|---|---|---|
| run that the lock rows read |  | transistors, 100 ns | model settling run | model settling run |
| lock_drift_ps, last 20 cycles | at most 2 | 1.452 | 0.027 | 0.003 |
| start_error_ps | at least 50 | 88.64 | 92.66 | 94.40 |
| model_error_pct | at most 20 | **27.2** | **45.6** | 18.6 |
| ten_cycle_miscounted_cycles (ten transistor cycles) | at most 0 |  | 0 | 0 |
| ten_cycle_sign_right | at least 1 |  | 1 | 1 |
| error from the lock point, first to tenth cycle (ps) |  |  | 25.6 to 25.2 | 28.9 to 21.5 |
| power_mw | at most 55 (typ) | 54.33 | 48.16 | 61.66 |
| band |  | 20 | 26 | 14 |
| tracking code |  | 71 | 61 | 66 |
| lock point at the end (ps) |  | -7.47 |  |  |
| nominal static phase, sampler bench's static run (ps) |  | -15.01 | -35.25 | -4.61 |
| largest npn13G2 Vce (V) | 1.6 | 1.325 | 1.238 | 1.482 |
| largest npn13G2v Vce (V) | 2.2 | 1.986 | 1.830 | 2.124 |

Every figure in the table comes from the clean-clone run of b5abd84
(schematic, and the model fitted to it in the same run). The power at slow
and fast is the mean over the ten cycles. The model settles faster than the
transistors at every corner. At slow the ten transistor cycles barely correct
the 25.6 ps start, and a hand run of the same deck with `tune_dac` as it was
before its vtrack buffer gave the same errors within 0.11 ps, so the slow
figure's rise from 26.9% in the run of d2ba463 is not explained yet
(`doc/failures.rst`).

![Lock transient at the typical corner](doc/lock_transient_typ.png)

The plot is drawn from the typical corner of the run of 895cc34 by
`scripts/plot_loop.py`.

Every row that is not met, and every part of the specification not yet built,
is listed with its reason in `signoff/pending`.

## Sign-off

The project needs the `signoff` tool. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed
is on the pending list. CI runs `signoff run` whole on `signoff/girdclk.toml`
at the typical, slow and fast corners of `signoff/girdclk.limits.toml`.

## Use

You need ngspice 45, OpenVAF, Verilator, Icarus Verilog, Yosys, the IHP
SG13G2 PDK under `$PDK_ROOT` and `signoff`. Set up, build the model and run
the closed loop at the typical corner, which also writes
`doc/lock_transient_typ.png`:

    make setup model && make

Run the tests:

    make test

`make signoff` runs the whole sign-off. `make dco CORNER=slow` (or `driver`,
`helper`, `clock`, `clock_wake`, `sampler`, `spur`, `tuning`, `filter`,
`standby`, `loop`) runs one bench at one corner, `signoff sim
signoff/girdclk.toml model --corner C` runs the model bench, and `make reset`
and `make logic` run the logic's benches. `make crossings` runs each block's
shortest bench at the two crossings and rewrites `doc/crossings.rst`.

## CI

`.ci/run` installs the packages it uses, checks for the tools, builds the
Python environment and the model (`make setup model`), runs `make test` and
then `signoff run` whole on every configuration in `signoff/`, prints
`signoff/pending`, and ends with the run's wall time and the CPU time of
everything it ran. Each bench runs one ngspice run at a time unless
`GIRDCLK_WORKERS` says more, because `signoff run` already runs every bench
at every corner side by side. The loop bench runs two: its fit beside the
transistor run. The model bench also runs two: its power-up and recalibration
run beside its other cases. signoff starts the runs in the order of the rows, so the loop
bench starts only after the oscillator, model and spur benches have taken
their slots.

The clean-clone run of b5abd84 took 97 minutes of wall time on 8 cores and
676 CPU minutes. That is over the 30-minute aim and far over the 200 CPU
minutes that a 2-core machine gives CI in 120 minutes (`signoff/pending`,
ci_cpu). The fit of the model takes 14 to 28 minutes a corner on the loaded
machine and runs in both the model and the loop bench, and the model bench's
power-up and recalibration run takes 29 to 32 CPU minutes a corner.
