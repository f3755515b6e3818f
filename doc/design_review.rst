Design review findings
======================

The plan was reviewed before design work by reviewers who saw only the
requirements and the plan. Each finding below is a failing case worked by hand
through the plan, with its fix and the bench or run that now covers it. The
model bench (``benches/model.py``) fits the behavioural model on transistors at
each corner and runs its cases. The loop bench
(``benches/model.py --loop``) runs the transistor loop beside a fresh fit and
compares the two. A cover marked *planned* says which case is not built yet. A
row that is not met is listed with its figure in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - After calibration, or on wake, the pivot captures a zero crossing 800 to
       2400 ps away from the helper's zero, so the helper pumps on every cycle,
       holds the loop 10 to 21 ps off and lock never asserts.
     - high
     - The Johnson counter and the osc/32 divider share one asynchronous reset,
       released by ``restart_sync`` on a ref/4 edge, at every search window,
       before the preset is released, on wake and after loss of lock. The
       counter's first falling edge comes two reference cycles after that
       ref/4 edge, so the divider rises on the third phi0 edge after release.
       With the fourth, the transistor loop locked one cycle off and the
       helper pumped in every ref/4 cycle.
     - Loop bench: the loop starts through ``restart_sync`` and counts the
       helper's pulses in the last 20 reference cycles. Helper bench:
       ``restart_skew_ps``. Model bench row ``wake``: ``wake_cases`` forces
       the counter and osc/32 into each of four states in the middle of a
       standby, which run's reset must overrule, and restarts phase 0 on the
       restart errors measured at the corner. It is not met and is listed in
       ``signoff/pending``. The model's cold start runs from divider state 0
       alone, because no bench calls ``cold_start`` for the other states, so
       the cold start from each state is *planned*. The logic restarts the
       counter before every search window (``S_SEARCH_RESTART``), but a check
       that counts those restarts is *planned*.
   * - R2
     - A search window that starts with osc/32 2.5 ns early and the oscillator
       20 MHz slow sees only DN pulses and steps the wrong way.
     - high
     - Every search window starts from a restart, so the phase starts near zero
       and walks with the frequency error.
     - Logic bench: band searches from restarts 300 ps early and late, on
       targets 0.35 band steps above and below a band's centre (model, typical
       parameter file). Model bench: the wake run calibrates from reset on
       each corner's fit (``wake_cases``), with the restart errors measured
       there, and fails unless the loop locks before the first standby.
   * - R3
     - The varactor's slope gives Kvco from 52 to 181 MHz/V across vctrl, and
       a bandwidth of 13 to 44 MHz.
     - high
     - Ac-coupled varactor slices biased at staggered offsets through rppd.
     - Oscillator bench prints Kvco across vctrl and its spread at each corner.
       Model bench rows ``bandwidth`` and ``peaking`` from the fitted model's
       20 ps phase step (``step_response``, ``closed_loop``). ``peaking`` is
       met, and ``bandwidth`` is not met and is listed in ``signoff/pending``.
   * - R4
     - A top-fed core leaves the buffer's emitter followers no headroom, so the
       counter gets no clock.
     - high
     - Bottom-tail core with the coil's centre tap at vcc and the bases coupled
       through cap_cmim and biased from vcc.
     - Oscillator bench: pushing on vcc and vdd and the largest HBT Vce. Loop
       bench: the largest HBT Vce in the whole deck. Model bench rows
       ``supply_pj_vdd`` and ``supply_pj_vcc`` (``budget.supply_pj_ps``).
       ``supply_pj_vcc`` is not met and is listed in ``signoff/pending``.
   * - R5
     - With C2 of 0.6 pF the spreads give 30.1 to 35 MHz of bandwidth and
       1.41 dB of peaking.
     - high
     - Unit gm 0.32 mS, Kvco 145 MHz/V, C1 30 pF and C2 0.4 pF.
     - Model bench rows ``bandwidth`` and ``peaking`` at each corner, from the
       fitted model's 20 ps phase step. ``bandwidth`` is not met and is
       listed in ``signoff/pending``.
   * - R6
     - The squarer's delay sits only in the helper's reference path, 85 ps at
       typical and 180 ps at the slow corner, against a 40 ps skew budget.
     - high
     - A replica of the squarer sits ahead of the osc/32 divider.
     - Helper bench rows ``helper_deadzone`` and ``helper_capture`` at each
       corner.
   * - R7
     - At the slow corner the smallest band overlap falls to 13.5 MHz, and at
       the fast corner the lowest band sits at 9.80 GHz.
     - high
     - Typical range of 9.2 to 10.8 GHz and a varactor reach of about 95 MHz.
     - Oscillator bench rows ``range_low``, ``range_high`` and
       ``band_overlap`` over all 31 pairs at each corner.
   * - R8
     - If the reference stops, the logic stops with lock asserted, and a later
       loss of lock goes unseen with the helper off.
     - high
     - A monitor clocked from the oscillator side clears lock and flags the
       lost reference. The helper's PFD and flags keep running.
     - Logic bench: STATUS read through the port with the reference stopped
       while locked and in standby, and a 150 MHz step with the helper pump
       off sets loss of lock.
   * - R9
     - BAND_SET crosses to the loop clock bit by bit and can show 31 or 0 for
       one cycle.
     - medium
     - Whole-word crossing with a toggle and acknowledge, STATUS from a
       snapshot.
     - Logic bench ``band_set`` case (BAND_SET from 15 to 16 with force band)
       and the sequencer test in Icarus.
   * - R10
     - A 5 mA driver with 50 ohm pull-ups gives 250 mVppd, and its tail falls
       at the fast corner.
     - high
     - 6 mA into 100 ohm rppd pull-ups, with the tail from a reference over
       rppd.
     - Driver bench rows ``output_swing`` and ``output_duty``, and the loop
       bench's ``power`` row.
   * - R11
     - The ac-coupled sampler nodes settle in 2.7 to 27 us, far beyond a
       one-minute sampler bench.
     - medium
     - Two runs a sample, the second started from the first's held voltages.
     - Sampler bench: a short ``prerun`` gives the held voltages and the ac
       outputs' operating point, and the static, turn and freeze runs start
       from them with ``.ic`` (``initial_conditions``). The loop bench starts
       the held nodes at their lock values with ``.ic`` for the same reason.
   * - R12
     - A fault on a lock row reruns the 30-minute loop bench at three corners.
     - medium
     - Circuit faults aim at short benches, the loop bench gets 45 minutes and
       a lock-row fault stays a make target.
     - The loop bench's ``minutes`` in ``signoff/girdclk.toml`` and the CI wall
       time in the README.

Second review of the plan
-------------------------

A second reading of the plan and the specification raised six more cases. They
were found by reading, with no simulation. Each is kept here with the state of
its cover.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The band search tests each code at mid-range vctrl and stops at the
       sign change, so the error it leaves is one-sided and can approach a
       whole band step, beyond the varactor's reach at the slow corner.
     - high
     - Preset vctrl half a band step off mid-range during the search, on the
       side that centres the final error, and test targets across a whole
       step.
     - The logic presets vctrl half a band step below mid-range for the band
       search. Logic bench targets 0.35 and 0.5 band steps off a band's
       centre, and the sequencer test in Icarus across a whole step.
   * - S2
     - After calibration at one temperature and vcc extreme, drift to the
       other can need more than the varactor's 0.3 to 0.95 V.
     - high
     - A compensating temperature slope on the varactor's gate bias, and a
       row that fixes the band at one extreme and needs 10 GHz within range
       at the other.
     - Oscillator bench row ``drift_margin`` (``drift_run``): the band is
       calibrated at one temperature and vcc extreme, and the reach from
       tracking code 0 to code 127 must hold 10 GHz at the other, both ways.
       Note that the bench takes that reach from vctrl 0.525 to 0.725 V,
       wider than the ±45 mV tracking window of U4. The model bench's drift
       cases (``drift_case``) are printed but not gated, and are listed under
       ``model`` in ``signoff/pending``.
   * - S3
     - An ac-coupled, self-biased replica can miss its first edges after a
       long static phi0, leaving osc/32 one reference cycle off while the
       pivot locks.
     - high
     - The replica is dc-coupled to the CMOS phi0 through an RC at the
       sine's slope.
     - Fixed in ``squarer_replica``. Helper bench ``restart_skew_ps`` after
       200 ns of static phi0 (within 1 ps of the steady skew at every corner,
       with phi0 from a stand-in).
   * - S4
     - C1 leaks through its open switch in a long standby, so wake misses
       5 ps in 300 ns.
     - medium
     - Hold vctrl as a code in a small DAC during standby, and include leakage
       and an unlimited standby in the model's wake case.
     - C1 is held in standby by its buffer (U10), not by a DAC. Filter bench
       ``filter_hold_drift``: 10 ms of standby at each window edge. Model
       bench row ``wake``: standbys of 1 us, 20 us and 10 ms, with C1 and the
       hold nodes leaking at the rates that the fit measures on transistors.
       It is not met and is listed in ``signoff/pending``.
   * - S5
     - Both sticky flags can be set in one search window, so the sign is
       ambiguous.
     - high
     - Read and clear the flags every loop-clock cycle and take the majority
       direction over the window; run the logic bench from -300 and +300 ps
       with both signs of frequency error.
     - The logic takes the majority of the flagged cycles. Logic bench
       restarts from -300 and +300 ps on targets on both sides of a band's
       centre. The planted fault ``search_reads_flag_up_only`` fails the late
       ones.
   * - S6
     - STATUS is a snapshot taken in the loop-clock domain, so with the
       reference stopped it keeps showing lock.
     - medium
     - Synchronise the monitor's reference-lost bit straight into reg_clk
       and let it force the lock bit low.
     - Done as suggested. Logic bench: STATUS read through the port with the
       reference stopped while locked, in standby and at power-up.

Review of the loop's gain split
-------------------------------

The first transistor loop clipped vctrl after a phase step, so Kvco was doubled
(about 280, 286 and 317 MHz/V at the typical, slow and fast corners) and the
detector gain halved (about 1.5 uA/ps, at most 125 uA each way), with the
filter unchanged. One reviewer who saw only the specification and the plan,
with this change stated in numbers, worked it by hand. The cases that held
were the vctrl excursion for 50 and 80 ps steps from mid-range, the filter
resistor's noise, the jitter total, band overlap and calibration reach, drift
after calibration with tracking, and the helper's margins.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - At the fast corner Kvco is 13% above typical, and the varactors add
       120 to 220 fF to the 0.4 pF C2. With gm R and the reference 10% and 5%
       high and R and C1 at their corners, the bandwidth reaches 29.8 MHz,
       and 30.1 MHz with Kvco 1% higher.
     - high
     - Centre the detector gain over the corners (about 1.45 uA/ps) and cut C2
       to about 0.25 pF, so C2 and the varactor load stay near 0.4 pF. The
       varactors sit directly on vctrl, so no bias-resistor pole enters.
     - Model bench row ``bandwidth`` at every corner, not met and listed in
       ``signoff/pending``. The C2 change is not made yet.
   * - G2
     - A lock point at the edge of the tracking window (mid-range plus 0.1 V)
       and an 80 ps step ask vctrl for 1.01 V. After a 300 ps restart the
       helper's 20 to 50 uA adds to the saturated pump on vctrl for 15 to
       20 ns.
     - medium
     - Feed the helper pump below R, into C1, and narrow the tracking window
       to about 0.05 V. Measure the pump's compliance and recovery at 0.95
       and 1.05 V and carry both in the model.
     - Sampler bench prints the pump current against phase error
       (``pump_ua_*``). The model feeds its helper pump below R, as the deck
       does, and carries the pump's clip as the fit measures it on
       transistors, but not its recovery. A model case from the window's edge
       with a 300 ps restart and an 80 ps step is *planned*.
   * - G3
     - With half the gain, the pivot alone gives 0.375 uA/ps and at most about
       26 uA, so a wake after a long standby that re-zeroes the ac paths
       leaves 4 to 10 ps at 300 ns.
     - high
     - Keep the full detector gain during the pull-in, for example a larger
       pivot tail until the ac paths are released, and narrow the window.
     - Model bench row ``wake`` after standbys of 1 us, 20 us and 10 ms, not
       met and listed in ``signoff/pending``. The pivot's gain during the
       pull-in is not raised yet.
   * - G4
     - The transistor loop now starts within a few MHz of lock, so the pump
       never reaches its largest current or its compliance on transistors.
     - medium
     - Fit the model's pump to the detector bench's large-signal current and
       add a model case from a mid-range preset with a 300 ps restart.
     - The model's saturated pump current and clip come from the pump alone
       on transistors, driven at the held states of its largest currents
       each way (``detector_fit``). The model's settling run starts from the
       mid-range preset with a 95 ps step and the helper off. A case from the
       mid-range preset with a 300 ps restart is *planned*.
   * - G5
     - The pump's 20 uA/V row costs 0.30 ps with the halved gain, and the
       varactor load couples vcc into vctrl, which leaves the vcc budget at
       2.93 to 3.06 ps against 3.
     - low
     - Budget the pump's supply sensitivity at 10 uA/V, and measure pushing
       with vctrl driven through the filter's impedance.
     - Model bench row ``supply_pj_vcc``, which takes the pump's current per
       volt as measured at each ripple frequency (``pump_a_per_v_by_hz``), not
       10 uA/V. It is not met and is listed in ``signoff/pending``. Pushing is
       still measured with vctrl on an ideal source, so pushing through the
       filter's impedance is *planned*.
   * - G6
     - A 10 ms standby leaks C1 by 0.33 V, and the preset from the tune_dac
       ladder takes about 1 us to settle, far longer than the wake allows.
     - low
     - Apply the preset inside standby once the 20 us count has passed.
     - C1 is held by its buffer in standby (U10), so the logic never presets
       it there. The logic bench's ``cold`` case and the sequencer test in
       Icarus check that no preset comes through standby and wake. Model
       bench row ``wake``: not met and listed in ``signoff/pending``.

Review of the doubled C1
------------------------

With the faster pump, a 73 ps step at the typical corner (loop bench, signoff
sim, schematic) left a slow tail that drifted 3.7 ps over the last 20 cycles 60 ns after the step, so
doubling C1 to 60 pF was proposed. One reviewer who saw only the
specification and the plan, with this change and the measured gains stated in
numbers, worked it by hand. The same 60 ns run with 60 pF still drifted
2.5 ps, so after D1 C1 stays at 30 pF, and the typical run is longer and its
step smaller instead.
The cases that held were the bandwidth, margin and peaking with the plan's
lags and the measured pump response (24.0, 25.1 and 28.5 MHz at the typical,
slow and fast corners, at most 0.5 dB, 68 to 70 degrees, the fast corner
within 1.5 MHz of the 30 MHz row), a restart 300 ps off with the helper's
pump, leakage in a short standby, the jitter total, supply coupling through
vctrl (2.8 ps against 3, narrow), the reference spur and the area (0.02 mm2
more).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - With 60 pF the loop's slow pole moves from 60 to 133 ns (164 ns with
       R and C1 10% high) against a 230 ns settling budget on wake. A 300 ps
       restart leaves about 5.5 to 6 ps at 300 ns, and C1 0.1 V off (the
       tracking window's edge) leaves 5.4 to 9 ps. The preset cannot restore
       C1 through R and 60 pF in the time a wake allows.
     - high
     - Keep 30 pF and remove the extra lag of D2. Hold C1 at the preset once
       a standby passes 20 us, narrow the window to about ±40 mV, and release
       the ac paths within a few tens of ns of closing.
     - C1 is 30 pF (``spice/loop_filter.sp``). Model bench row ``wake`` at
       every corner, with R, C1 and the restart errors as the fit measures
       them there, not met and listed in ``signoff/pending``. A wake with R
       and C1 10% high, a 300 ps restart or vctrl at the window's edge is
       *planned*.
   * - D2
     - The transistor tail is about twice what the measured gains, the
       samplers' hold and the pump's response predict (15 against 8 ps of
       overshoot, 3.7 against 1.5 ps of drift at 30 pF). About 3 ns of extra
       lag reproduces it, and with that lag 30 pF gives about 50 degrees,
       1.55 to 1.9 dB of peaking and 29.5 to 33.2 MHz, over the 1.5 dB and
       30 MHz rows. The varactor gates' bias resistors with the slice and
       coupling capacitance, and the pump's settling beyond 90%, are the
       candidates.
     - high
     - Step vctrl on the oscillator bench and record the frequency against
       time, record the pump's step to 99%, remove the lag at its source and
       carry it in the model.
     - Loop bench row ``model_agreement``, not met and listed in
       ``signoff/pending`` with a lag of about 2 ns that the fit does not
       carry. The pump's step is recorded only by a hand deck (``pump_speed``,
       listed). A vctrl step on the oscillator bench is *planned*.
   * - D3
     - The preset settles through the switch, R and tune_dac's ladder into
       60 pF with a time constant of about 0.2 to 0.57 us. Starting from C1
       at 0 V, the first 1 us search window sees the oscillator up to 44 to
       111 MHz low, enough to turn the first bit's decision and end the
       search one band off.
     - medium
     - Hold the preset for at least five time constants before the first
       window and before the loop closes, in the sequencer.
     - The logic holds the preset for ``PRESET_CYCLES`` (about 1 us) before
       the band search and again at mid-range before the tracking search, and
       keeps it until the loop closes. Tuning bench ``tuning_preset_settling``
       from vctrl at 0.3 and 0.95 V. The logic bench's ``cold`` case (typical
       parameter file) and the model bench's wake run (each corner's fit)
       calibrate from vctrl and C1 at 0 V. A start with C1 at vdd is
       *planned*.
   * - D4
     - Half a band step is now 86 to 92 mV at the lock point's Kvco. A
       vpreset tap sized for the old Kvco (about 180 mV below mid-range)
       leaves the search's residual one-sided, 0 to +52 MHz, and tracking
       would need 129 MHz against its 110.
     - low
     - Size the tap at about 90 mV and check it at every corner on the
       oscillator bench.
     - The search tap of ``tune_dac`` is 90 mV below mid-range, and the
       tuning bench row ``tuning_preset_levels`` checks both levels at every
       corner. Oscillator bench rows ``track_range_down``, ``track_range_up``
       and ``drift_margin``. Logic bench ``edge`` case: a target half a band
       step off a band's centre locks with vctrl inside the window (model,
       typical parameter file). A check of the tap against half a band step
       at each corner is *planned*.

Review of the first transistor loop
-----------------------------------

The first transistor loop was read block by block, its typical-corner run was
read cycle by cycle, and the tank's drift over temperature was simulated on the
oscillator bench's circuit. The revised plan then went to one reviewer who saw
only the requirements, the plan and the netlists. T15 comes from a clean-clone
CI run. The figures in the last column are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - An 80 ps step drove all six transconductors into saturation. vctrl
       clipped at the pump's compliance for 15 cycles, C1 wound up and the
       error overshot to -27 ps, still drifting 2.8 ps after 60 ns. The pivot
       passed only a third of the sine's slope, because its NMOS track switch
       lost overdrive as the reference rose.
     - high
     - The pump turns on within 8 ns and leaves saturation in 2.4 ns. The
       step is 95 ps and sends vctrl away from its nearer end. The loop bench
       takes the band from the whole deck's own frequency at tune_dac's
       mid-range preset, and then the tracking code that cancels the error
       that band leaves, so C1 has no long tail to charge. The samplers'
       slow tracking is not fixed.
     - Loop bench ``lock_typ``. Sampler bench gains and settling
       (``sampler_weights``, ``sampler_settling``), not met and listed in
       ``signoff/pending``. Loop bench row ``model_agreement``: the typical
       transistor run against the model's settling run with the same step,
       not met and listed.
   * - T2
     - The phase converters moved the sampling instants by about -200 ps/V
       of vdd and -120 ps/V of vcc, 4 ps of periodic jitter for 20 mVpp.
     - high
     - ``clock_regulator`` makes vclk from vcc through an npn13G2 follower
       on a filtered two-Vbe reference. The converters and the samplers'
       clock stages run from vclk, the converters' tail is referenced to
       vclk over rppd, and the counter's and buffer's tails take the bias
       block's PTAT plus Vbe/R sum.
     - Clock bench rows ``clock_vdd_sensitivity``, ``clock_vcc_sensitivity``,
       ``clock_vclk_rejection``. Model bench rows ``supply_pj_vdd`` and
       ``supply_pj_vcc``, with the instants' supply sensitivities that the fit
       measures (``clock_s_per_v``). ``supply_pj_vcc`` is not met and is
       listed in ``signoff/pending``.
   * - T3
     - vdd pushed the oscillator by -139 to -173 MHz/V, 3.5 times its
       budget.
     - high
     - The oscillator's reference is the PTAT plus Vbe/R sum on vcc, the
       tail, base sink and tap sink are cascoded, and the band inverters run
       from a tap.
     - Oscillator bench rows ``pushing_vdd`` and ``pushing_vcc``.
   * - T4
     - The tank drifts 70 MHz from -40 to 105 C at a fixed band and vctrl,
       more than the main varactor's half range.
     - high
     - A three-slice thick-oxide tracking varactor on vtrack, from a 7-bit
       current-steering DAC in ``tune_dac`` through a 10 kHz low-pass.
     - Oscillator bench rows ``track_range_down``, ``track_range_up``,
       ``track_step`` and ``drift_margin``. The model bench's drift cases
       are printed but not gated, because the model's ramp is far faster than
       tracking can follow, and are listed under ``model`` in
       ``signoff/pending``.
   * - T5
     - vpreset was a bench source.
     - medium
     - ``tune_dac`` buffers two ladder taps, mid-range and half a band step
       below it.
     - Tuning bench row ``tuning_preset_levels``. The loop deck takes vpreset from
       ``tune_dac``.
   * - T6
     - In the ac samplers the hold switch closed while the track switch was
       still half on, so the hold node saw the live reference for about
       20 ps, and the gains were far from the cosine weights.
     - medium
     - Interlocked track and hold, each switch closing only after both
       halves of the other are sensed off, was built and taken back, because
       it stopped the whole deck's operating point at the slow corner. The
       first-loop samplers stay, with their clock stages on vclk.
     - Sampler bench effective phases and ``sampler_weights``, not met and
       listed in ``signoff/pending``.
   * - T7
     - The whole deck ran at about 22 s of CPU a simulated ns, so a settling
       run at every corner would pass 30 minutes.
     - medium
     - The slow and fast corners run a 40 ns check of the step's first
       part until the fitted model's settling run stands in.
     - Loop bench CPU in the README. At slow and fast the rows ``lock`` and
       ``lock_step`` read the fitted model's settling run, and ten transistor
       cycles started in lock give ``ten_cycle_count`` and
       ``ten_cycle_sign``.
   * - T8
     - A restart left phase 0 up to +311 ps from its crossing at the fast
       corner, 89 ps from the detector's unstable point.
     - medium
     - The logic takes the majority of the flags over a window. The
       restart offset must stay within 300 ps.
     - Helper bench ``helper_restart``, not met and listed in
       ``signoff/pending``. Logic bench restarts from -300 and +300 ps.
   * - T9
     - In standby the samplers' switches stopped wherever their gates fell,
       so the hold nodes drifted toward the reference's mean and a wake
       began about 10 ps off.
     - high
     - freeze must open both switches of every sampler from vdd-level
       gates, whatever the clock and vclk do, and ac_zero must hold the
       ac-coupled outputs at vcm. The samplers have both pins, but no
       circuit behind them yet. Once the tank stops, the counter also
       oscillates by itself with a period of about 1.2 ns (sampler bench's
       freeze deck, typ), so its clock or tails need a standby state too.
     - Sampler bench ``sampler_freeze_drift`` and model bench row ``wake``,
       both not met and listed in ``signoff/pending``.
   * - T10
     - osc_on grounded the tail gate and its 2 pF filter, which took about
       70 ns to recharge, so the counter was released before the oscillator
       ran.
     - high
     - Standby opens a thick-oxide switch in series with the tail, and the
       tail gate, its filter, the taps and the base bias stay biased.
     - Oscillator bench row ``startup``.
   * - T11
     - A lost reference went unseen in standby and at power-up, when no clock
       runs.
     - medium
     - ``ref_detect`` pumps on ref/4 into an RC and a comparator, with no
       clock.
     - Tuning bench row ``tuning_reference_lost``. Logic bench cases with
       the reference stopped in standby and at power-up.
   * - T12
     - Twenty sampler samples at 3 minutes each would take 60 CPU minutes.
     - medium
     - Two runs a sample, a short one for the held voltages and a measuring
       one started there with .ic.
     - Sampler bench CPU a sample, in the README.
   * - T13
     - An hv NMOS follower for vclk would need 2.2 to 2.35 V of gate at the
       slow corner against 2.375 V of vcc.
     - medium
     - The pass device is an npn13G2 follower.
     - Clock bench row ``clock_headroom``.
   * - T14
     - The ac-coupled pump inputs sit on 1.5 to 15 GOhm, so 1 pA of leakage
       at 105 C offsets them by up to 15 mV, which a run that starts them at
       vcm cannot show.
     - medium
     - The sampler bench takes these nodes from the operating point at the
       corner's temperature.
     - Sampler bench at the slow corner and ``static_phase``.
   * - T15
     - A clean-clone CI run failed when benches that started their own
       worker pools overran their minutes on the shared cores.
     - high
     - Every bench runs one ngspice run at a time unless GIRDCLK_WORKERS is
       set, and each bench's minutes are at least twice its time in a whole
       CI run.
     - Each bench's time in the README's CI table.

Review of standby, the lock point and pushing
---------------------------------------------

The blocks added for supply rejection and tuning were read with the whole
deck, the benches and the pending list, and the typical loop's waveforms from a
clean-clone CI run were read cycle by cycle. The revised plan was then read by
a second reviewer, whose faults are U10 to U12. U13 comes from the oscillator
bench's circuit run by hand with a sine on vcc. The figures are from the
schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - ac_zero had no circuit, so the static run divided by the whole
       detector's gain after four cycles (0.61 to 1.02 uA/ps), not the
       pivot's own, and understated the static error 1.6 to 2.7 times. The
       whole deck settled 17.6 ps early at typ with no mismatch.
     - high
     - ac_zero holds each ac-coupled output at vcm through a switch, and the
       static run divides by the pivot path's own dc gain after an
       eight-cycle lock. The nominal static phase is -14.81 ps at typ. Three
       trims of the pivot's gate chain are recorded, and the last two read
       -0.89 and +0.33 ps, but the first of them, with the cut pump of U11,
       left the typical loop unsettled, so neither is in. The loop bench
       prints its lock point beside the static phase at typ.
     - Sampler bench static run with ac_zero held, divided by the pivot path's
       own gain (``static_phase``, 20 samples, listed in
       ``signoff/pending``). Loop bench ``lock_point_difference_ps``
       (``lock_point_compare``, listed).
   * - U2
     - Standby gated neither the counter nor the converters, and once the
       tank stopped the counter oscillated by itself at about 1.2 ns. The
       counter's reset also shifts zeros in, so from three of its eight states
       phases 3 to 5 sample one to three periods early before it halts.
     - high
     - A thick-oxide switch in series with each latch's tail and the
       buffer's, the converters' tail reference cut by clock_on, and freeze
       opening both switches of every sampler. Standby is entered as freeze,
       then the pumps off, then run low, then the oscillator and clock path
       off.
     - Sampler bench freeze decks from each of the eight counter states
       (``sampler_counter_edges``, ``sampler_freeze_drift``, the pump's
       current at wake). Standby bench (``standby_power``,
       ``standby_oxide``). ``sampler_freeze_drift`` is not met and
       listed.
   * - U3
     - The error left at the chosen tracking code was arithmetic from the
       oscillator bench's gain, printed as if simulated.
     - medium
     - The loop bench prints it as a prediction. Pull-in from a half band
       step and from a window edge belongs to the fitted model.
     - Loop bench prints ``preset_error_predicted_mhz`` and says it is a
       prediction. Logic bench ``edge`` case: calibration and lock on a target
       half a band step off a band's centre (model, typical parameter file).
       Pull-in from a window edge in the fitted model is *planned*.
   * - U4
     - With the window at mid-range ± 0.1 V, a restart at the window's edge
       drives vctrl past the pump's compliance.
     - medium
     - The window is mid-range ± 45 mV.
     - Tuning bench ``tuning_window_edges`` at the new edges. Sampler bench
       ``pump_room``: the room from each window edge plus the saturated
       current's jump through R to the pump's clip.
   * - U5
     - A restart put phase 0 -345 ps from its crossing at fast, 55 ps from
       the detector's turnover.
     - medium
     - The restart path's corner spread is cut so that phi0 lands within
       ±250 ps, the tank's phase included.
     - Helper bench ``helper_restart`` at four tank phases 25 ps apart. Not met
       and listed, with five attempts in ``doc/failures.rst``.
   * - U6
     - Several figures in the README and the pending list were from older
       runs or measured something else (the HBT count, Vce against one
       rating, the restart figures, the bandwidth of the doubled Kvco).
     - medium
     - Each figure names the run that made it and what it measures.
     - Loop bench prints the largest Vce of each HBT family against its own
       rating, and the clock bench times the track switch's opening.
       README and ``signoff/pending`` name their runs.
   * - U7
     - vpreset did not settle within 2 us at slow and -40 C, limited by the
       loop filter's preset switch.
     - medium
     - A wider preset switch, with a settling row of at most 1 us.
     - Tuning bench ``tuning_preset_settling`` at every corner, and at slow
       process and -40 C at the ``slow_cold`` crossing
       (``doc/crossings.rst``).
   * - U8
     - vcc moved the sampling instants by 33.5 ps/V at typ, because the
       open-loop follower passed about 0.05 V/V of vcc to vclk.
     - medium
     - An error amplifier in ``clock_regulator`` gives about 40 dB of dc
       rejection.
     - Clock bench ``clock_vcc_sensitivity``, not met and listed: with the
       regulator closed, vcc reaches vclk at about -48 dB at dc, and the
       rest comes from the counter's and converters' own levels on vcc.
   * - U9
     - vclk fell 54 mV within 6 ns when the counter started and crept 8 mV
       more, so the lock point crept after it had settled and every wake
       repeats the step.
     - high
     - The regulator's error amplifier brings vclk within 1 mV of its final
       value 20 ns after the counter starts.
     - Clock wake bench ``clock_restart_movement`` and the printed settling of
       vclk. At the ``fast_hot`` crossing the wake run stops in its first
       steps, so the row has no figure there (``doc/crossings.rst``, listed in
       ``signoff/pending``).
   * - U10
     - A wake that presets C1 cannot settle in 300 ns, and C1 leaks about
       0.3 V over 10 ms at 105 C.
     - high
     - In standby a unity-gain copy of C1's voltage drives the far side of its
       open switch, and the helper pump feeds the vctrl side of that switch.
     - Filter bench ``filter_hold_drift`` (10 ms of standby at each window
       edge, every corner), missed at the ``fast_hot`` crossing
       (``doc/crossings.rst``, listed in ``signoff/pending``). Model bench row
       ``wake``, whose long standbys leak C1 at the rate that the fit
       measures on the filter bench's hold, not met and listed.
   * - U11
     - The band search leaves up to half a band step, so the loop locks
       outside the ±45 mV window, and the pump's PTAT tails make a restart's
       jump about 0.30 V at 105 C.
     - medium
     - Calibration ends with a search of the tracking code at mid-range. The
       pump's saturated current is to be cut or limited. Cutting the tails
       to 0.75 with the degeneration halved and a wider output switch met
       the room at every corner, but cut kpd by 20%, and with a pivot trim
       it left the typical loop unsettled, so it is not in.
     - Sampler bench ``pump_room`` at every corner, not met and listed with
       four attempts. Logic bench: vctrl inside the window after each
       calibration (model, typical parameter file). The model bench prints
       vctrl after each corner's cold start, but no row judges it, so that
       check on the fitted model is *planned*.
   * - U12
     - A dummy load switched by clock_on cannot remove U9's step, because the
       clock path's current is switching current that flows only once the
       counter toggles.
     - medium
     - No dummy load. The error amplifier of U9 answers it.
     - Clock wake bench, as U9.
   * - U13
     - A 20 MHz sine on vcc pushed the oscillator about 360 MHz/V where dc
       steps read 14, because the ac-coupled bias nodes on the tank follow
       the tank's common mode above their RC corners.
     - high
     - Pushing is measured with ripple tones from 5 to 200 MHz on vcc and 10
       to 185 MHz on vdd, with the real bias block, and the row takes the
       worst over the tones and the dc steps. No circuit fix is in yet.
     - Oscillator bench ``pushing_vdd`` and ``pushing_vcc``; ``pushing_vcc`` is
       not met and listed.

Review of the calibration's settle wait and the restart without lock
--------------------------------------------------------------------

The calibrated model showed two faults. The tracking search read the previous
code's vtrack through its 16 us low-pass, and a loop that closed with a
frequency error could hold on a zero one reference period from the helper's.
tune_dac now drives vtrack through a buffer while ``preset_on`` is high, the
tracking search waits ``TRACK_SETTLE_CYCLES`` after each decision, and the
sequencer restarts the dividers when the helper has flagged in
``RELOCK_FLAGS`` cycles without lock. One reviewer who saw only the
specification and the plan, with the change stated in numbers (a count of
128 then), worked it by hand. The cases that held were a genuine pull-in of
40 to 60 MHz, a close on a false zero at typ and slow, the wake's pull-in
after a long standby, sporadic flags in lock, tracking and loss of lock, the
search near a code boundary, the release error, supply rejection and
standby.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Each 1 us tracking window read the oscillator at the previous code's
       vtrack, so a recalibration at slow ended on code 96 against 32.
     - high
     - Buffer on vtrack while presetting, and a 48-cycle wait after each
       tracking decision.
     - Tuning bench fast-path rows, model bench ``powerup_lock`` and
       ``recalibration_lock`` at every corner.
   * - V2
     - After a close with a frequency error the loop held a zero one
       reference period from the helper's, with the flags set in every cycle,
       so lock never asserted.
     - high
     - Restart the dividers and re-zero the ac paths after ``RELOCK_FLAGS``
       flagged cycles without lock.
     - Model bench ``false_zero_lock`` at every corner, sequence testbench
       ``false_zero``.
   * - V3
     - At a false zero the helper's mean current stands across R, so C1 is 20
       to 45 mV off the true lock voltage. After the restart the loop starts
       5 to 13 MHz off, and with the fast corner's 395 ps restart error it can
       slip once more and need a second restart.
     - medium
     - None beyond the restart. The fast corner's restart error is the
       helper_restart row, listed.
     - Model bench ``false_zero_lock`` at fast, which locked after one
       restart in hand runs.
   * - V4
     - A loop whose lock vctrl lies outside the varactor's range, after a
       long standby across the temperature range, restarts every
       ``RELOCK_FLAGS`` cycles without end.
     - low
     - None. STATUS shows no lock, and the host recalibrates.
     - No bench.
   * - V5
     - With ``run`` low during the settle wait, osc/32 stops, so the helper
       sets flag_up in every cycle. Votes counted from the decision would
       take 48 false up votes.
     - low
     - The votes are cleared at the window's restart, and its first
       ``SETTLE_CYCLES`` are not counted.
     - Logic bench restarts from -300 and +300 ps, sequence testbench
       target sweep.
   * - V6
     - The buffer and its switch turn off on the same edge. Each ns that
       the switch stays closed while the buffer's output falls moves vtrack
       by up to 0.6 code.
     - low
     - None needed: the measured release error is 0.04 to 0.19 code.
     - Tuning bench ``tuning_track_release`` at every corner.
