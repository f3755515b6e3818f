Behavioural loop model
======================

The model is one ngspice deck of the whole loop that ``girdclk/model.py``
writes from a dict of fitted parameters and runs with trap, one thread and
40 ps at most a step. Its parts are:

=====================  =====================================================================
Part                   Model
=====================  =====================================================================
oscillator             ``model/dco.va``: time error against 10 GHz in ps, band table, varactor
                       curve, tracking gain, drift, dc pushing and a first-order start-up
loop filter            ``model/loop_filter.va``: R, C1 behind its switch, C2, the preset
                       switch, C1's leakage while isolated and the pump's compliance
counter and dividers   XSPICE ``d_dff``: Johnson counter on the oscillator's sine through an
                       ``adc_bridge``, ref/4, ref/16 and osc/32 as two-bit counters
restart and helper     ``restart_sync`` on ref/4, tri-state PFD with a 100 ps dead zone,
                       cleared by run, flags as latches, a 30 uA helper pump below R
samplers and pump      behavioural sources: six held paths with the hold delay, settling,
                       ac coupling and ``ac_zero``, the pivot's own dc gain, saturation, offset
vtrack                 behavioural source in codes: ``tune_dac``'s 16 us low-pass, and its
                       buffer while ``preset_on`` is high
logic                  ``girdclk_ctrl`` through ``d_cosim``, built by ``make cosim``
=====================  =====================================================================

Build the Verilog-A and the logic's library with::

    make model

which leaves ``build/model/dco.osdi``, ``build/model/loop_filter.osdi`` and
``build/model/girdclk_ctrl_cosim.so``. The decks load the first two with
``pre_osdi``.

Phase
-----

The clock bridge fires at the first time point after each oscillator
crossing, up to one step late, and a regular step grid would then quantise
the phase. The samplers therefore never read the reference at a digital edge.
A staircase source holds the reference's value at the oscillator's latest
crossing, worked out from the oscillator's own cycle count, and each path
copies it during a 40 ps pulse that the counter's phase starts. The staircase
lags by the whole oscillator periods of the hold delay, so the copy comes
that much after its crossing, and the rest of the hold delay is added to the
settling time constant. The phase error is read the same way. Each fall of phase 0 is an
event whose time is moved back onto the crossing that caused it, and the
error is its distance from the nearest rising crossing of the reference,
positive when the oscillator is late. A reference cycle with two falls fails.

Parameters
----------

The deck takes the keys of the fits' contract (``girdclk/oscillator_fit.py``
and ``girdclk/detector_fit.py``) and refuses a dict that lacks one, has a
garbled value, or whose paths sum to positive feedback. ``vdd_v`` and
``vcc_v`` may give the corner's supplies; otherwise they come from the
signoff corner. These figures are the plan's and are not fitted:

=====================================  ========
Figure                                 Value
=====================================  ========
helper dead zone                       100 ps
helper pump                            30 uA
reference-lost time                    235 ns
vctrl window                           0.625 V ± 45 mV
vpreset levels                         0.625 and 0.535 V
vtrack filter corner                   10 kHz
preset switch                          1 kOhm
=====================================  ========

vtrack is held in codes. At power-up it starts from 0 V, about -32 codes,
from tune_dac's level at code 0 (0.203 V) and its step (6.32 mV) at the slow
corner. While ``preset_on`` is high, tune_dac's buffer drives vtrack toward
the DAC's level, and at its release it leaves an offset that the low-pass
then removes. The buffer's figures below come from the tuning bench
(``signoff sim`` at typ, slow and fast, schematic). The model takes the slow
corner's time constant and slew, the slowest, and the fast corner's offset,
the largest, at every corner. vtrack ends below the DAC's level at every
code and corner.

=====================================  ==========  ==============================
Figure                                 Value       Constant
=====================================  ==========  ==============================
buffer time constant                   72.6 ns     ``VTRACK_BUFFER_TAU_S``
buffer slew limit                      2.27 V/us   ``VTRACK_BUFFER_SLEW_V_PER_S``
release offset                         -0.19 LSB   ``VTRACK_RELEASE_OFFSET_LSB``
=====================================  ==========  ==============================

``tests/cases/model_typical.json`` holds plausible typical values for the
tests. No bench reads it.

Cases
-----

Each case runs in a folder of its own and prints its figures and its CPU
time.

=====================================  ==========================================================
Function                               Run
=====================================  ==========================================================
``step_response(params, folder,        The loop starts in lock at its static phase, with no logic,
step_s, stop_s)``                      and the reference steps so that phase 0 falls step_s later.
``closed_loop(times, errors, step_s)`` Closed-loop phase transfer: the transform of the output's
                                       step response, which must have settled within 5%.
``bandwidth_peaking(f, h)``            -3 dB point of \|h\| and its largest value in dB.
``settling_run(params, folder,         The transistor loop's sequence: preset at mid-range, pump on,
step_s)``                              a step of step_s at 15 ns, close at 16 ns, 400 ns closed.
``cold_start(params, folder,           Reset, calibration and lock with the logic, every divider
divider_state)``                       starting from one of its states.
``wake_cases(params, folder)``         One cold start, then a standby and wake for each divider
                                       state and each standby of 1 us, 20 us and 10 ms.
``drift_case(params, folder,           Calibration at one temperature and vcc, then a 1 us ramp to
calibrate, run)``                      another, held 1 us.
``false_zero_cases(params, folder)``   Two closes with a short build of the logic, one with a
                                       40 MHz frequency error and one on a false zero, each run
                                       3.5 us past the close.
``recalibration_case(params,           Power-up with vtrack at 0 V and reset 100 ns later, the
folder)``                              calibration to lock, CTRL 0x09 once STATUS shows lock, and
                                       165 us in all, at least 100 us after the recalibration closes.
=====================================  ==========================================================

The model bench (``benches/model.py``) runs the whole set at one corner on the
parameters it fits in the same run.

Standby and wake
----------------

The logic enters standby in its own order (freeze, pumps off, run low,
oscillator off). While the oscillator is off its phase settles to the case's
start value, so that phase 0 restarts at one of the restart errors measured
on transistors. Divider state s picks that error (the s-th, counted modulo
their number) and is also forced into the counter and osc/32 in the middle
of the standby, where run's reset should overrule it.

A standby longer than 2 us is simulated as 2.05 us. Over its middle the
leakage of C1 and of the hold nodes and the ac paths' bias are sped up so
that their integral equals the whole standby, so C1 and the hold nodes move
exactly as over 20 us or 10 ms. The logic counts 156 loop-clock cycles
(2.0 us) as long, so it still re-zeroes the ac paths. The wake error is
measured from 300 ns to 1.5 us after the standby pin falls, against the lock
point of the 20 cycles before the standby. The ac paths hold whatever error
is left when ``ac_zero`` falls, so after a long standby the window must run
at least 300 ns past the release. A case whose release comes later than
1.2 us after the pin falls, or never, fails.

The pivot is dc-coupled, and the part of its gain above its dc gain is
modelled with the ac corner. That term's bias is held while ``freeze`` is
high, because a dc-coupled path cannot carry its hold node's drift through
standby. Once the hold node is sampled again, the pivot's output is what it
was before the standby.

The ac paths' bias settles over microseconds, so a lock point taken a few
microseconds after the loop closes is still moving. Before each standby, and
before a drift case's ramp, the same speed-up fast-forwards that settling 80
times over 0.25 us (1 us for the first). Runs with the logic write LOCK_CFG
for lock after 32 clear cycles, which brings lock 2.9 us sooner and changes
nothing else. The standbys and ramps are timed for a calibration that closes
the loop by 19.65 us. One that closes later, after an end-of-range check
window, is run once more with everything after the close moved.

Closing off frequency or on a false zero
----------------------------------------

The pivot's zeros repeat every reference period (800 ps) and the helper's
every 3.2 ns, so a loop that slips past the pivot's turnover while it pulls
in settles on the next zero. There the helper pumps in every ref/4 cycle and
the main detector cancels its average current at a small phase offset, so
the flags stay set and lock never comes. ``false_zero_cases`` closes the loop
twice on a build of the logic with 16-cycle windows and presets, 10-cycle
settle waits and a ``RELOCK_FLAGS`` of 128, which closes at 4.788 us instead of 19.65 us and
restarts a close that never locks after 1.6 us instead of 6.6 us:

=======  ====================================================================
Close    Setup
=======  ====================================================================
step     the reference steps up by 5 MHz 40 ns before the pumps turn on, so
         the oscillator closes 40 MHz below its target
late     the closing restart releases the counter and osc/32 one reference
         cycle late (``late_restarts``), so phase 0 lands on a crossing and
         osc/32 rises one reference period after ref/4
=======  ====================================================================

Each run stops 3.5 us after the close. It reports lock (set after the close
and held to the stop), the restarts after the close, where osc/32 rises
against ref/4 and how many of the last 32 loop-clock cycles saw a helper
flag. Each rise of osc/32 is put back on the fall of phase 0 that clocked it
and each rise of ref/4 on its reference crossing, so the distance carries no
time-step error. The model bench prints these figures, and
``false_zero_lock`` is 1 when both closes lock.

The table gives hand runs of ``false_zero_cases`` on the parameters that
the model bench fitted at each corner (model, one thread a run), made before
the tracking search's settle wait and vtrack's buffer were in the model. Before is
the RTL without ``RELOCK_FLAGS``, after is the RTL with it. osc/32 is its
mean distance after ref/4 over the last 32 loop-clock cycles, and flagged
counts those cycles with a flag set.

======  =====  ======================  ================================================
Corner  Close  Before                  After
======  =====  ======================  ================================================
slow    step   lock, -24 ps, 0         the same, no restart
slow    late   no lock, 737 ps, 32 up  restart at 1.70 us, lock at 2.36 us, -7 ps, 0
typ     step   lock, 19 ps, 0          the same, no restart
typ     late   no lock, 791 ps, 32 up  restart at 1.70 us, lock at 2.19 us, -2 ps, 0
fast    step   no lock, 709 ps, 32 up  restart at 1.71 us, lock at 2.52 us, 0 ps, 0
fast    late   no lock, 820 ps, 32 up  restart at 1.70 us, lock at 2.44 us, 1 ps, 0
======  =====  ======================  ================================================

Times are from the close. At fast the restart landed phase 0 353 ps early
(the fitted restart error), the pull-in carried it through its own crossing
and past the turnover about 150 ns after the close, and the loop settled on
the next zero, with osc/32 creeping from 692 to 709 ps over the last 3 us.
At slow and typ the step close does not slip in the model, although the
whole transistor deck slipped at slow from band 26 and tracking code 57,
35 to 50 MHz below 10 GHz. When the preset is released, the model's pump
current through R lifts vctrl about 120 mV above C1, which corrects about
37 MHz at once, and phase 0 turned back about 240 ps after the crossing,
short of the turnover at 400 ps. The model's pivot holds the reference sine
itself, while the transistors' held output flattens about 100 mV above vcm,
so at 240 ps the model's pivot gives about three times the transistors'
current. In a probe with the pivot's held output clipped at ±100 mV (not in
the model) phase 0 turned back at about 270 ps, still short of the turnover,
and the loop then held 65 ps late with the helper flagging up in every
cycle, because ``ac_zero`` fell mid-way through the pull-in. The pump's
2.7 ns response and the preset that gives way to the pump at slow are not
modelled either, and which of these lets the transistors slip at slow is not
found.

A restart alone leaves the ac paths charged to the phase they held, and the
loop returns to it. With a plain restart the slow late close settled 58 ps
early, 34 ps from its lock point, where the helper flagged down in nearly
every cycle and the sequencer restarted again 1.68 us later. The restart
therefore re-zeroes the ac paths as a long wake does (``doc/logic.rst``).

The two closes took 123, 99 and 105 s of CPU at slow, typ and fast with the
restart, on a machine shared with other runs, and the short build takes
about 9 s more.

Power-up and recalibration
--------------------------

``recalibration_case`` powers up with vtrack at 0 V and releases reset
100 ns later, while vtrack is still charging. The logic keeps its own
parameters and LOCK_CFG's reset value, and its host (case 4) writes CTRL
0x09 once STATUS shows lock. The run lasts 165 us, so a recalibration that
closes the loop by 65 us is judged 100 us after its close. The model bench
prints, for each calibration, the band against the band nearest 10 GHz at
mid-range vctrl, the tracking code against the code that puts 10 GHz at
mid-range on the band found (not clipped to 0 to 127), and vctrl when lock
first rises. Its rows read:

=========================  =======================  ==========================================
Figure                     Row                      Meaning
=========================  =======================  ==========================================
``powerup_lock``           powerup_lock             lock rose after the power-up calibration
                                                    closed and held until the recalibration
                                                    began
``recal_lock``             recalibration_lock       lock rose after the recalibration closed
                                                    and held to 100 us after the close
``track_error_max_codes``  calibration_track_error  the larger distance of the two tracking
                                                    codes from their mid-range codes
=========================  =======================  ==========================================

A run that fails prints none of them, and a recalibration that closes after
65 us prints no ``recal_lock`` or ``track_error_max_codes``, so those rows fail.

The figures below come from hand runs of ``recalibration_case`` on the
parameters that ``signoff sim`` of the model bench fitted at each corner
(model, schematic). Before is the tree of commit 6336792, with vtrack's
low-pass kept, no buffer and no settle wait. After is the tree with
``TRACK_SETTLE_CYCLES`` of 48 and the buffer's figures expected before the
tuning bench measured them (100 ns, 1 V/us and +0.5 LSB). The after runs at
slow and typ lasted 150 us, the others 165 us. Codes read as found against
wanted, and lock as the time from the close to its first rise.

======  ======  ==================================  ====================================  =========
Corner  Run     Power-up calibration                Recalibration                         CPU (min)
======  ======  ==================================  ====================================  =========
slow    before  band 28 against 26, code 0 against  band 27 against 26, code 96 against   21.8
                -1, lock after 3.5 us at 0.578 V,   32, lock after 26.0 us at 0.281 V,
                held                                held, vctrl 0.264 V at the end
slow    after   band 26 against 26, code 67         band 26 against 26, code 66 against   21.7
                against 64, lock after 3.5 us at    64, lock after 9.9 us at 0.614 V,
                0.607 V, held                       held
typ     after   band 20 against 20, code 67         band 20 against 20, code 67 against   23.2
                against 69, lock after 3.4 us at    69, lock after 3.4 us at 0.636 V,
                0.636 V, held                       held
fast    after   band 14 against 14, code 58         band 14 against 14, code 59 against   25.1
                against 62, lock after 14.5 us at   62, lock after 15.9 us at 0.654 V,
                0.664 V, held                       held
======  ======  ==================================  ====================================  =========

With the settle wait both calibrations find the band nearest 10 GHz and
lock, but the tracking code still ends 2 to 4 codes from its mid-range code,
on the side of the corner's first restart error (+226 ps at slow, -122 ps at
typ and -353 ps at fast). A window starts with that error outside the
helper's 100 ps dead zone, and one or two codes of frequency error move the
phase by only 0.2 to 0.5 ps a ns, so near the target the flagged cycles of the
restart's own sign outvote those of the drift. calibration_track_error
therefore misses at every corner (``signoff/pending``). The slow lock at fast
follows the restart errors of about 370 ps there, which slip cycles after the
close (helper_restart).

Figures on the typical parameter file
-------------------------------------

These come from one hand run of every case except the recalibration on
``tests/cases/model_typical.json`` (model, vdd 1.2 V, vcc 2.5 V, 27 C, two
runs at a time), on a machine shared with other runs, where the CPU times of
repeated runs varied by up to 7%. Its gains are plausible figures, not fits,
so the figures show what the model does, not what the design does.

=======================================  ===========================================  ========
Case                                     Figures                                      CPU (s)
=======================================  ===========================================  ========
20 ps step, 600 ns                       25.82 MHz bandwidth, 0.83 dB peaking         6.5
settling run, 95 ps step                 -95 ps start (94.27 ps from lock), 0.012 ps  6.2
                                         drift over the last 20 cycles
cold start and 12 wakes                  lock at 19.82 us on band 20, tracking code   394.4
                                         70
drift, -40 C and 2.375 V to 105 C and    stays locked, band 20, code 56, vctrl        141.5
2.625 V                                  0.886 V, worst error 5.29 ps
drift, 105 C and 2.625 V to -40 C and    stays locked, band 21, code 65, vctrl        134.1
2.375 V                                  0.396 V, worst error 4.88 ps
all cases                                                                             683
=======================================  ===========================================  ========

Worst error from 300 ns to 1.5 us after wake, ps, for each divider state
(restart errors -85.9, -60, -35 and -10 ps), from the same run, with ac_zero
released 605 to 685 ns after a long standby's wake:

=========  =====  =====  =====  =====
Standby    0      1      2      3
=========  =====  =====  =====  =====
1 us       0.65   0.43   0.23   0.06
20 us      11.57  7.47   3.88   0.85
10 ms      2.44   2.13   3.85   5.25
=========  =====  =====  =====  =====

The 20 us and 10 ms errors come from the pivot's own pull-in before the
release, because the pivot alone carries the loop while the ac paths are
held (see the design failures).

Knobs
-----

The fields of ``model.Case`` set up other runs, such as those of the logic's
bench:

==========================  ==============================================================
Field                       Effect
==========================  ==============================================================
``ref_stop_s``              the reference stops, and ref_detect reports it 235 ns later
``helper_edges``            False stops both clocks of the helper PFD
``ref_offset_hz``           static reference frequency offset, for a target above code 31
``ref_step``                (time, Hz): a reference frequency step
``ref_delay``               [(time, ps), ...]: reference phase
``temperature``             [(time, C), ...]: temperature ramp
``vcc_ramp``, ``vdd``       supply ramp or level
``restart_offset_s``        phase 0 lands this much later after every restart
``restart_states``          [(time, s), ...]: which measured restart error the release follows
``writes``                  [(time, address, data), ...]: register writes on reg_clk
``host``                    levels of rst_n, standby and host_case0..2
``states``                  starting state of each divider
``late_restarts``           [(time, level), ...]: while high, a restart releases the counter and
                            osc/32 one reference cycle later
``library``                 a build of the logic in place of ``build/model``'s
``watched``                 digital nodes listed in the result's watched table
``vtrack_start``            vtrack at the start in codes (``VTRACK_POWER_UP`` for 0 V)
==========================  ==============================================================

Limits of the model
-------------------

Supply ripple, noise and the samplers' own skews are left out, because the
budget takes ripple pushing and noise from the benches' sensitivities. The samplers'
holds are not updated while the pump is off, which the pump cannot see, so a
calibration costs about half as much. The tank's phase at wake is set, not
random, and the measured restart errors stand in for its spread. Each
sampler holds the reference sine itself, with no flattening of the held
output, so the pivot pulls harder at large errors than on transistors.
Stimulus events earlier than the first time step are lost, so every control
changes after 0.5 ns or at 0.
