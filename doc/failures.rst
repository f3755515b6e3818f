Design failures
===============

Each failure met while the first loop was built, with its cause and fix.

Oscillator
----------

Range far too high
   The first tank came out at 12 to 18 GHz, because the core and its loads were
   far below the 434 fF budget. A fixed 302 fF capacitor across the tank and a
   bank scaled to 0.85 brought the range to 9.14 to 10.82 GHz at the typical
   corner.

Band code backwards
   A high bit closed its switch, so code 31 gave the lowest frequency. Each
   switch gate now goes through an inverter, and a second inverter on tap 0
   biases the open switch nodes so they neither forward-bias nor exceed 1.5 V
   to the gate.

Uneven band steps
   The LSB step was 18% short at code 15 to 16, because a small switch adds
   relatively more off capacitance. The bit 0 and bit 1 capacitors were
   enlarged.

Start-up kick stopped the simulation
   Forcing the tank nodes with ``.ic`` drove 0.1 A through the coil and ended
   in "timestep too small". The benches now start the tank with a 2 mA, 50 ps
   current pulse across it.

vdd pushing from the tap current sink
   The cascode of the varactor tap sink had its gate on vdd and left the sink
   0.28 V of headroom. The cascode gate now sits on the base bias.

Loop asked vctrl for more than the pump could give
   With Kvco near 140 MHz/V and a 20 MHz loop, the detector gain times the
   filter resistor was 7.2 mV/ps, so an 80 ps step asked vctrl for 0.58 V
   against about 0.3 V of pump headroom above the lock point. vctrl clipped
   at 1.01 V and C1 wound up. Kvco was doubled (varactor slices and their
   coupling capacitors scaled together) and the detector gain halved, which
   keeps the bandwidth and halves the excursion.

Wide varactor lost Q
   Doubling each varactor as one device with two fingers lowered its Q in
   the kit's RF model and cut the tank swing by 14%. Each varactor is now two
   of the old devices (m=2), whose Q is unchanged.

Kvco rose at the top of the range
   Straight doubling gave 9.9% Kvco spread at the typical corner, because the
   wider tuning range bends the 1/sqrt(C) curve. The slice widths were
   retrimmed by -10 to +10%, giving 5.1%.

Top band fell 138 MHz
   The larger slices added minimum capacitance. The fixed tank capacitor was
   cut from 302 to 291 fF.

Frequency still creeping at the end of a point
   The base bias and the upper varactor taps settle over 10 to 12 ns once
   the tank swings, so windows that end before 4.5 ns move the frequency by
   more than 0.5 MHz at the fast corner. The oscillator bench runs each point
   for 4.5 ns and measures over its last 2 ns.

Clock path
----------

Counter did not toggle
   Wide thick-oxide current sinks put about 45 fF on the clock lines and latch
   tails, so the clock reached only +/- 0.09 V. Small high-overdrive sinks and
   thin-oxide latch tails replaced them.

Limiting pair over its Vce rating when cold
   The buffer's limiting pair sees two Vbe at the crossing, about 1.65 V at
   the fast corner. It is an npn13G2v, rated 2.2 V.

Slow, lopsided phase converter
   A self-biased complementary amplifier with its input at 0.8 V took 350 ps
   at 40% duty. A two-Vbe level shift into an NMOS pair with a mirror load and
   three inverters replaced it, with 100 uA level-shift sinks for the falling
   edge.

Counter kept running in reset
   The thin-oxide reset sink carried less than the tail current. An npn13G2v
   with its base at vdd over a sink driven from run now forces the latch.

Detector chain
--------------

Sampler tracked late and kicked the track node
   A 4 um/8 um transmission gate on 150 fF lagged about 60 ps, and its charge
   kicked the track node by 60 mV, putting the pivot's zero at +157 ps. The
   track switch is now a 16 um NMOS with a half-size dummy, driven through a
   three-inverter chain whose delay offsets the tracking lag. The ac-coupled
   samplers keep a 32 um PMOS because phases 3 to 5 track near the sine's
   peak.

Pump offset at mid-range
   The NMOS mirror diode sat at 0.42 V against an output at 0.625 V, giving
   -10.9 uA of offset. Narrower, 2 um long mirrors put the diode near
   mid-range, and the offset is now 0.1 uA.

Low transconductance
   The unit pair gave 0.244 mS. A mirror gain of 2, 16 uA per tail side and a
   4.5 kOhm degeneration resistor give 0.32 mS at the typical corner.

Coupling corner too low
   The replica PMOS of the pseudo-resistor bias was 60 um wide and set a
   13 kHz corner. At 10 um the corner is 45 kHz at the typical corner.

Pump too slow for the loop
   The first pump's sink side went through three mirrors with 2 um gates of
   several pF, and a diode whose pair had steered all its tail carried no
   current. For a 10 ps input step its output moved the wrong way first and
   reached half its step only after 3.5 ns, a pole near the loop's own
   bandwidth. Plain 0.4 um PMOS mirrors and a self-cascode sink mirror bring
   half the step to about 1.5 ns. That is still slow (see
   ``signoff/pending``).

Pump dead for 10 ns after the loop closed
   loop_on switched the pump's tail gate line, which the 2.2 uA bias cell
   recharged in about 20 ns, and standby clamps held the mirror diodes at the
   rails, which took another 10 to 15 ns to undo. With loop_on at the restart
   the pump gave no current for the first 10 ns of the closed loop and the
   error overshot to -43 ps. Keeping the tails biased in standby, with the
   pump on from the operating point, left the whole deck without an
   operating point at the typical corner. The tail gate line is now driven
   from a 46 uA diode through a wider switch and its devices are 1 um long,
   every mirror diode keeps about 11 uA in standby, and loop_on steers the
   output currents between vctrl and a dump node instead of clamping the
   mirrors. In a hand deck of the pump alone with ideal inputs (schematic)
   its turn-on is within 2% after 6.7, 7.8 and 5.9 ns (typ, slow, fast), and
   the loop bench turns the pump on at 0.5 ns.

Reference phase steps moved vcm
   The detector bench first stepped the reference's phase through its
   200 pF dc block, which charged the block and moved vcm by up to 50 mV.
   The bench now moves the phase of the tank stand-in instead.

Track and hold overlapped, and the pivot passed half the slope
   The hold switch closed on the same edge that opened the track switch, and
   the lone track NMOS lost its overdrive near vcm, so the pivot passed 0.45
   of the sine's slope. Both samplers now have a complementary track switch
   with dummies and a hold switch driven by a NOR of the clock and the track
   gate, so the two never conduct together.

Sampling instant 130 to 180 ps late
   A four-stage clock chain put the static offset near -100 ps. Two stages,
   with an always-on transmission gate matching the extra inverter on the
   PMOS side, bring it to -3 to -39 ps over the corners.

Incomplete hold transfer at the slow corner
   A slow hold NOR left only 0.65 of the track charge on the hold node each
   cycle. The NOR now takes the clock directly and the hold switch is 2 um
   and 4 um wide.

Closing track switches kicked the shared reference
   The charge of each closing switch landed on the reference pin while
   another phase was sampling it, which put phases 4 and 5 17 to 25% off
   their weights at the typical corner. Both closing edges are slowed
   through rppd so they land after the opposite phase has sampled. This only
   partly works, because the timing moves with the corner.

Pump gain fell 25% at the slow corner
   The tails came from the constant-gm bias, and the pairs' gm fell with
   temperature. A weak-inversion beta multiplier in the pump now sets the
   tails.

Pump offset of -5 uA
   The drain voltages of the sink mirror did not match. The self-cascode
   sink mirror and an rppd in the copy's drain bring it within about 1 uA.

A restart's jump passed the pump's clip at 105 C
   The pump's clip is the output voltage at which its saturated current has
   fallen to 90% of its value at mid-range. With every input held at its
   level 200 ps from the crossing (a 0.3 V peak sine on every input, the pump
   alone through the sampler bench's own clip code, schematic), the pump
   sourced 116.4 uA at slow, which through the filter's 2.57 kOhm jumps vctrl
   by 0.300 V. From the window's top edge at 0.67 V that passes the clip at
   0.927 V by 43 mV. In the fourth attempt the pairs' tails were 0.75 of their
   current with the degeneration halved, which kept each input's gain at
   balance within 2%, and the output's steering PMOS (and its twin to the dump
   node) was twice as wide, which lifted the clip at slow to 0.951 V. The
   copy's drain resistor was longer to hold the offset at typ. The same inputs
   then left 43.8 mV of room
   at slow, and 100.9 and 103.6 mV at typ and fast. In the sampler bench at
   typ (signoff sim, schematic) the room went from 46.4 to 114.1 mV, the
   summed gain at balance from 1.508 to 1.499 uA/ps and the offset from 0.940
   to 0.941 uA, but the smaller tails compress sooner: kpd over the turn fell
   from 1.306 to 1.045 uA/ps, the pivot path's dc gain over its 20 ps step
   from 0.301 to 0.248 uA/ps, and the static phase moved from -14.81 to
   -17.06 ps. With the pivot trim below, the sampler bench gave 114.0, 76.5
   and 99.8 mV of room at typ, slow and fast (clean-clone CI run of d1fcd33,
   stopped before its end, schematic), but the typical loop ended 4.39 ps
   from settled with vctrl still rising 368 mV/us and its lock point at
   -23.17 ps (loop bench, signoff sim of d1fcd33, typ, schematic), against
   1.44 ps without either change. Which of the two slowed the loop was not
   separated in the time left, so the pump is back as it was and pump_room is
   listed with its figures. The three earlier attempts (tails 0.8 with the
   degeneration at 0.3, 3.3 mV; tails 0.75 with 0.12, 17.5 mV; that with the
   wider switch, 39.7 mV, all at slow with the same inputs) are the pump's
   first three.

The first cut of the pump's tails raised its gain at lock
   The degeneration was first trimmed so that the pump alone, driven by the
   reference's sine on every input, kept its slope at zero phase. That input
   puts the ac-coupled pairs 0.2 V off balance at zero phase, where they are
   compressed, but the coupling brings them back to vcm at lock. Tails at 0.75
   with the degeneration at 0.08 left each input's gain at balance 19% high
   (0.204 against 0.171 mS for phase 0), and in the sampler bench at typ
   (signoff sim, schematic) the summed gain rose from 1.508 to 1.766 uA/ps,
   kpd over the turn fell from 1.306 to 1.105 uA/ps and the static phase
   moved from -14.81 to -17.60 ps. The degeneration is now trimmed to each
   input's gain at balance.

The sampler bench ran its mismatch samples eight at a time
   ``signoff sim`` of the sampler bench at typ also starts the 20 mismatch
   samples of static_phase, eight at once on this machine. To read the
   nominal figures alone, add ``--samples 0 -j 1``.

The pivot's held output flattens past the lock point
   The detector fit first took the pivot's dc gain from a 20 ps step that
   started 25 ps after the lock point. There the pivot's held output rose by
   11 mV over 20 ps, against 2.4 mV/ps at the lock point, because it flattens
   near 0.67 V, about 100 mV above vcm, and the gain read 0.06 uA/ps (hand
   run of the fit's detector deck, typ, schematic). The fit now steps the
   pivot from the lock point and turns the tank a whole reference period on
   to its live points. Large phase errors therefore reach the pump from the
   pivot compressed well before the pump itself saturates.

The pivot's step was read before the pump had settled
   With the ac outputs held at vcm from the start, the pump's current still
   rose by about 1.5 uA a cycle four cycles after the counter started, and by
   about 1 uA a cycle five cycles after the pivot's 20 ps step. Read five
   cycles after the start and four after the step, the pivot's dc gain came
   out 0.34 uA/ps, and read four and six cycles after them 0.50 uA/ps. Read
   eight and eight cycles after them it came out 0.403 uA/ps, within 2% of
   the pivot path's gain above the coupling corner, 0.397 uA/ps (hand runs of
   the fit, typ, schematic). At the slow corner the pivot's output, left at
   its operating point, sat 0.14 V above its lock level over the first cycle,
   the pump's current then fell for over ten cycles, and the pivot's dc gain
   read 0.276 uA/ps after eight (signoff sim of the fit at slow, schematic)
   against 0.328 uA/ps for the pivot path above the corner. Started with the
   pivot's output at vcm and ten cycles before the step, it read 0.304 uA/ps
   (hand run of the fit at slow, schematic). The fit now starts that way and
   reads the step eight cycles after it. The sampler bench's static run reads
   its stepped current four cycles after its step, so its pivot dc gain is
   likely low by a similar share. That bench was not rerun.

The pump's current follows vdd at high frequencies
   With its inputs and vctrl held, the pump's output current moves by 10.1,
   18.1, 23.2, 39.9 and 123.2 uA per volt of vdd at 1, 5, 20, 50 and 200 MHz
   (detector fit, hand run, typ, schematic), against the 20 uA/V of the
   supply budget from about 20 MHz up. The rise is that of a capacitance of
   about 100 fF from vdd to the output. The pump does not follow vcc. It is
   not changed, and the model's supply row carries it by frequency.

Helper path
-----------

Divider lost its first edge
   Releasing reset 36 ps before a clock edge lost that edge at the slow
   corner. The reset now also forces the first node low, so a release while
   the clock is high cannot toggle, and restart_sync releases a few hundred ps
   after an edge.

Replica 119 ps slower than the squarer
   The first stage's input capacitance slowed the replica's ramp to
   0.97 mV/ps against 2.24 mV/ps. The ramp capacitor was cut, the ramp's swing
   matched to the sine after the input lag, and the squarer's series resistor
   raised to 2 kOhm so both paths carry the same lag.

Dead-zone gate swallowed every pulse
   An AND of the flip-flop outputs with an RC-delayed copy lost pulses under
   about 100 ps, so no pulse passed even at 219 ps. Each side is now a kit
   latch that stays open until the other side's edge arrives.

False up pulse at every restart
   With the PFD enabled from osc_on, the up flip-flop set on the first ref/4
   edge while osc/32 was held in reset. The PFD is enabled from restart_sync's
   run output instead.

osc/32 one reference cycle late in the closed loop
   Once the whole deck started from its operating point, phi0's first
   falling edge came about 1.5 ns after the crossing whose ref/4 edge
   released the counter, one crossing later than the helper bench's stand-in
   assumed. The pivot locked onto that crossing, osc/32 rose 0.77 ns after
   ref/4, and the helper pumped up for about 640 ps in every ref/4 cycle,
   holding the lock point at -14 ps. The TSPC divider now resets with its
   first stage high and rises on the third clock edge after release, and the
   stand-in's first falling edge sits two crossings after the releasing one.

Divider nodes kicked below vss by the clock's fall
   In standby at the fast corner the ref/4 divider's xa1p3 saw 1.5009 V from
   drain to bulk (standby bench, clean-clone CI run of 895cc34, schematic).
   Its drain a1 is left floating low while ck is high and q1b is low, and ck's
   fall coupled it through that PMOS's gate-drain overlap to -0.25 V before
   the stack pulled it up. The foot node b1s of the evaluate stack floats at 0
   V whenever a1 is low, and ck's fall took it to -0.25 V with b1 at vdd, so
   xb1n1 saw 1.50 V from drain to source. The reset PMOS now sits next to a1
   and the clocked PMOS in the middle of the stack, in both stages, so the
   clock's overlap lands on an inner node. A 0.15 um PMOS precharges b1s while
   ck is low. The worst pair of the two ref dividers while they run went from
   1.5088 to 1.4903 V at fast, 1.4345 to 1.4129 V at typ and 1.3540 to 1.3321
   V at slow, a1 now dips to -0.06 V and b1s to -0.08 V (hand deck of ref/4
   and ref/16 behind the squarer's output stages at 1.25 GHz, schematic). The
   second stage's foot node b2s still reaches -0.23 V, which leaves xb2n1 at
   1.490 V at fast, and the standby bench now gives 1.4847 V at fast in the
   same device of ref/4 (``signoff sim``, schematic). Its own precharge would
   load ck2 and delay the ref/4 rise by a further 7 ps at slow, which the
   restart path cannot spare, so it is not fitted. The ref/4 rise comes 2.6,
   3.3 and 4.3 ps later at fast, typ and slow, and the reset takes 0.6 and 1.2
   ps longer at typ and slow and 0.3 ps less at fast:

   ======  ==================  ==================  ==================
   corner  ck to ref/4 rise    ck to ref/4 fall    reset to ref/4 high
   ======  ==================  ==================  ==================
   typ     204.9 to 208.2 ps   296.8 to 297.1 ps   290.0 to 290.6 ps
   slow    284.1 to 288.4 ps   411.6 to 412.0 ps   400.0 to 401.2 ps
   fast    151.6 to 154.2 ps   216.7 to 216.9 ps   212.1 to 211.8 ps
   ======  ==================  ==================  ==================

   The delays are the slower of the two alternating clock edges. The reset
   time is that of one reset asserted while the clock runs, from the input
   of the kit buffer that drives div_rst.

   With the change, the helper bench leaves phi0 up to 193.5 and 396.1 ps
   from its crossing at typ and fast, the same as before to the stated
   figures, and the tuning bench reports a lost reference after 287.6 ns at
   slow against 500 ns (``signoff sim``, one run each, schematic). The helper
   bench was not run at slow, where the 4.3 ps later ref/4 rise can at most
   add the same to the restart error of 228 ps.

Divider reset kicks b2 below vss
   When div_rst rises while the second stage holds q2b high and b2 low, the
   reset pulls q2b down through xq2r and the channel of xq2p2 couples the
   fall into b2, which reaches -0.52 V at fast. xb2p then sees 1.793, 1.714
   and 1.625 V from drain to source at fast, typ and slow (same hand deck,
   reset asserted with the clock running, schematic). The standby bench does
   not see it, because its dividers leave reset before the averaging window.
   Swapping the output pull-up so that the reset PMOS sits next to q2b
   brought it to 1.58 V at fast but delayed the ref/4 rise by a further
   6.6 ps, so it is not in.

Bias and driver
---------------

Slow enable
   Switching the tail gate line through a pass switch took about 90 ns,
   because 20 uA charged 2 pF of gates. A x15 copy stage drives the gate line
   and a pull-down holds it off, so the driver comes up in about 6 ns.

Pre-stage near its Vce limit
   The pre-stage reached 1.56 V at the fast corner. A 400 ohm common load drop
   brought it to 1.37 to 1.40 V.

Whole deck
----------

Behavioural divider stuck
   The XSPICE flip-flops of the first behavioural loop divided by 88 instead
   of 8. Their output delays default to 1 ns, longer than the 100 ps clock
   period, and were set to 5 ps.

No operating point for the whole deck
   ngspice's gmin stepping, source stepping and transient operating point all
   failed on the whole transistor deck, although every part converged on its
   own. Two causes were found. With self-heating off through the model's
   selft parameter, the VBIC thermal node is left without a conductance, and
   with it on, VBIC's temperature limit received NaN during the iterations.
   Every HBT now uses the kit's five-terminal model with its thermal node on
   vss. The whole deck then converges at the typical and fast corners. At the
   slow corner it converges with a 10 GOhm shunt on every node, and the
   closed-loop bench uses that solution as ``.nodeset`` for the run's own
   operating point, which is solved without the shunt.

Initial conditions lost behind the MIM resistor
   Under uic an ``.ic`` on a capacitor's plate does not reach the kit
   cap_cmim's inner node behind its 55 mOhm series resistor, so the node was
   discharged at once and the large current stopped the first time point. The
   bench starts each such inner node at the plate's value.

Reference dc block drained vcm
   The bench's 200 pF dc block started empty under uic and took its charge
   from the 40 pF vcm decoupling, pulling vcm from 0.55 V to 0.1 V. The bench
   then started the dc block and the reference pin at vcm. Both faults went
   away when the run began to start from the operating point.

Pivot locked two reference cycles from the helper's zero
   The closed-loop run started from uic with the bias core's nodes partly
   started, so the bias and the buffer's tail came up over about 40 ns. When
   restart_sync released the counter, the clock at the counter was 95 mV,
   the first phase 0 periods were up to 1.06 ns, and phase 0 ended 1.6 ns
   (two reference cycles) away from the osc/32 edge that the helper expects.
   The helper then pumped up in every ref/4 cycle, vctrl rippled by 30 mV,
   the lock point crept to -10 ps, and lock_drift was 5.8 ps in a 110 ns run.
   The run now starts from the whole deck's operating point, so the bias is
   settled before the oscillator is kicked.

Counter operating point at the slow corner
   With the tank balanced at time zero, the counter's latches sit at their
   metastable point and the sampler prerun's operating point failed at the
   slow corner. The prerun's clock now starts at a peak, and the prerun moves
   the reference instead of the clock to find the lock point.

No operating point at the slow corner after the detector's redesign
   With the new samplers and pump, the whole deck's operating point at the
   slow corner ended in NaN with each of the three aids (a 10 GOhm shunt
   with gmin of 1e-11 or 1e-10, or alone), so the loop bench stopped there.
   A fourth aid, spice3 gmin stepping, fails in turn but hands over to
   source stepping, which converges, and its solution again serves as
   ``.nodeset`` for the run.

Recovered singular matrix read as a failure
   The oscillator bench stopped at the fast corner on a singular-matrix
   warning that gmin stepping had already got past. The benches now fail on
   error lines and stopped analyses only.

Restart left phase 0 up to 240 ps off
   After a restart, phase 0's first falling edge sat -235 ps from its
   crossing at the typical corner and +171 ps at the slow corner, because the
   path from the reference through the squarer, ref/4, restart_sync and the
   counter's start moves by about 400 ps over the corners. From -235 ps the
   loop was still settling 110 ns after it closed. The restart error is a
   property of the design and is printed by the loop bench, which then moves
   the reference so that every corner starts from the same 90 ps step.

Pump start-up integrated as a phase error
   With loop_on and the preset released together, vctrl first fell by 19 mV
   for about 10 ns while the pump's tails came up, then overshot to 1.05 V.
   The pump is now turned on long before the step, while the preset still
   holds vctrl.

Closed-loop run too short to settle
   A 40 ns closed-loop run at the typical corner ended while the loop was
   still pulling in, with vctrl dipping to 0.32 V, which first looked like a
   preset far off frequency. The full run settles at vctrl 0.75 V, close to
   the 0.79 V preset, so the run length, not the preset, was at fault.

Behavioural loop lost its operating point
   Two faults of the behavioural blocks broke the behavioural loop deck: the
   phase array's new sampler bias pin had no dc path, and the oscillator's
   time-error integrator, leaked by a 1e15 ohm resistor, took a huge value at
   the operating point whenever the preset missed 10 GHz. The pin now has its
   load, and the integrator only runs after time zero.

An 80 ps step wound up C1
   With the pump on in time, the typical corner still drifted 9.1 ps over the
   last 20 cycles (signoff sim, schematic). The step was set from the
   reference's zero crossing, and the loop's lock point lies about 25 ps
   early, so the loop saw about 110 ps. The pump stayed saturated for about
   15 cycles, took about 8 ns to swing from its full sink to its full source
   current, and vctrl clipped near 0.95 V. C1 wound up, the error overshot
   to -37 ps and crept back at about 0.5 ps a cycle. The PMOS mirrors are now
   half as wide and every diode keeps 11 uA, which brings the swing from
   full sink to 90% of full source from 4.1 to 2.4 ns (pump alone, hand deck,
   schematic, typ). The step is 90 ps
   and moves vctrl away from the nearer end of its range, so at the typical
   corner the loop sees about 65 ps and vctrl stays clear of its clip.

Slow tail after the step
   With the faster pump and the step away from the clip, the typical corner
   settled the main part of a 73 ps step (from its lock point) in about 35 ns
   without saturating vctrl, but overshot the lock point by about 15 ps and
   returned with a time constant near 50 ns, so the last 20 cycles still
   drifted 3.7 ps 60 ns after the step (signoff sim, schematic). The
   samplers' settling and the pump's pole add delay that the hand model of
   the loop leaves out, and the tail is about twice as large as it predicts.
   A 60 pF C1 left 2.5 ps in the same run and would slow the wake (design
   review D1), so C1 stays at 30 pF. The step is now 75 ps from the
   reference's crossing, about 56 ps from the lock point, and the typical
   run lasts 100 ns after the loop closes.

No operating point at 105 C
   With the new pump the whole deck found no operating point at the slow
   corner with any of the four aids. Each ended at the bias block's HBTs. The
   same deck solves at 27 C and at 66 C with the slow models and supplies,
   and either solution, given as .nodeset, leads ngspice to the 105 C
   operating point. The loop bench now tries this continuation after the
   first aid fails.

The bias core moved the sampling instants and the oscillator
   Every tap of the bias block was a copy of the constant-gm core on vdd,
   whose current moves about 9% for 0.1 V of vdd. Through the oscillator's
   tail and taps this pushed the oscillator by about -186 MHz/V, and through
   the counter's and buffer's tails it moved the sampling instants by about
   48 ps/V (clock bench, signoff sim, typ). The oscillator, counter, buffer
   and tuning references now take 0.4 of the PTAT current and 0.6 of the
   Vbe over R current, both on vcc, as the driver's reference did already.

The regulator's reference sagged and followed vcc
   The first clock_regulator fed its follower's base through a resistor, and
   at the slow corner the follower's 5 mA load drew half the reference
   current as base current, so vclk sagged by 0.26 V. A shunt HBT now holds
   the reference node. Its current copied the PTAT pair's diode, which moves
   three times as much as the degenerated side when vcc unbalances the PMOS
   pair, so vclk rejected vcc by only 18 dB at 1 MHz. The copy now comes from
   the degenerated side (24.6 dB at slow, hand deck, schematic).

The converters followed vdd and vcc through their bias
   The converters' currents came from the counter's bias pin, which moves
   0.14 V per volt of vdd, so the converter alone moved its edge by about
   -85 ps/V although nothing in it ran from vdd. Its tail is now set by rppd
   from vclk. The two-Vbe level shift left the tail at 0.08 to 0.15 V, so the
   tail current followed the counter's common mode and vcc. One Vbe and a
   bypassed rppd divider now pass half of the common-mode change and leave
   about 0.2 V on the tail.

Thin-oxide varactor slices could not reach the top of vctrl
   A slice that turns over at vctrl 0.95 V needs about 1.4 V of gate bias,
   and with the tank's swing its gate to bulk passed 1.5 V. The two upper
   main slices and the tracking varactor are thick oxide. Wide single-finger
   thick-oxide varactors have a Q near 2 in the kit's model, which cut the
   tank swing to 1.08 Vpp, so they are split into fingers of 2 um or less
   with m. Under the large swing they turn over lower than their
   small-signal threshold suggests, and their taps were moved up by a
   quarter and a half step.

A switch-tree DAC would have slowed the loop run by 60%
   The first vtrack DAC selected one of 128 ladder taps through a tree of
   about 250 MOS switches. tune_dac with the bias block alone cost 12.6 s of
   CPU per simulated ns at 2 ps steps, against about 20 s for the whole loop
   deck, and its floating tree nodes sent operating points into gmin
   stepping. vtrack now comes from seven cascoded binary current sinks,
   each one instance with m, whose unit current is a ladder tap over rppd.
   Its first reference loop rang at about 1 MHz after a code step, from the
   Miller capacitor's right-half-plane zero, until a 25 kOhm rppd was put in
   series with it.

The interlocked samplers tracked slowly and stopped the operating point
   Samplers with interlocked track and hold, freeze and ac_zero were built
   on vclk, with a 24u/48u track switch on 150 fF. At vcm, near 0.57 V, a
   transmission gate driven to 1.2 V has both halves barely above threshold,
   the NMOS weakened by body effect, so the track node lagged the reference
   by about 70 ps at mid-level and less near the peaks. The 45 degree
   samplers then saw another effective phase than the pivot (sampler bench,
   signoff sim, typ: weights -45% to +35%, settling in 5 cycles). With them
   the whole deck's operating point failed at the slow corner even at 27 C,
   while the same deck with the first-loop samplers solved at once (hand
   decks with vclk held). The first-loop samplers therefore stay, with every
   clock stage on vclk, and freeze and ac_zero are pins with nothing behind
   them. A bootstrapped track gate held below 1.5 V is the next step.

vcc still moves the sampling instants
   The regulator passes about 0.05 V/V of vcc to vclk at dc (24.8 to
   26.8 dB), and the clock path moves its instants by hundreds of ps per volt
   of vclk. With the interlocked samplers the bench read 117 ps/V of vcc at
   the slow corner, with the restart's settling still in its windows (clock
   bench, signoff sim, schematic). With the first-loop samplers on vclk the
   clean-clone CI run of 5e5e6da read 31.3, 22.2 and 20.2 ps/V (typ, slow,
   fast), just over the 30 ps/V row at typ. The attempts on the clock rows were a converter biased from
   the counter's pin (-85 ps/V of vdd at typ), a tail from vclk with a
   crossed pair (-48.6 ps/V), and a divider level shift with the counter's
   and buffer's tails on the PTAT plus Vbe/R sum (1.9 ps/V of vdd and
   15.2 ps/V of vcc at typ, with the interlocked samplers). About 40 dB of
   dc rejection, or a clock path less sensitive to vclk, would leave margin.

The whole deck's operating point failed with the regulator
   With clock_regulator in the loop deck, gmin and source stepping failed at
   the slow and fast corners and the transient operating point ran past its
   10 minutes. The same deck with vclk held by a source, the regulator taken
   out, solved at once, and its node voltages given as .nodeset let the whole
   deck solve by gmin stepping (hand decks, fast corner). The loop bench now
   solves the held deck first.

One code of the steering DAC solves low
   In the tuning bench at the typical corner, code 121 of the vtrack DAC
   solves 16.6 mV low, below code 120, while both of the DAC's amplifiers
   sit within 1 mV of their taps, and a fresh operating point gives the same
   value (signoff sim, schematic). The hand decks of the same block, which
   did not reset vdd before each code, were monotonic at every code. The
   cause is not found, and the bench stops on it instead of printing a DNL.

No operating point at 105 C with the new blocks
   With the new oscillator, converters, tuning blocks and bias taps, the
   whole deck with vclk held solves at 27 C with the slow models and
   supplies, but not at 105 C, even seeded from that 27 C solution, nor at
   50, 66 or 80 C seeded the same way (gmin and source stepping fail and the
   transient operating point runs past 10 to 15 minutes; hand decks and the
   clean-clone CI run of 5e5e6da). At 80 C, seeded from 27 C, replacing
   tune_dac, the oscillator, or the window and the detector by stand-ins,
   returning the converters or the samplers to their first-loop netlists, or
   returning the three new bias taps to the constant-gm copies, one at a
   time, did not help (hand decks). The same held deck with no seeds solves
   at 80 C by gmin stepping, so the 27 C seeds hurt, but at 105 C it fails
   with no seeds and with seeds from that 80 C solution alike, also with the
   four tuning and clock-path taps returned to the constant-gm copies. With
   the second aid, ngspice's transient operating point ends in a time step
   too small at the bias block's PTAT pair (xbias.xqa), as it did before the
   27 C continuation was added. The loop bench therefore had no operating point at
   the slow corner, and lock_step failed there.

   Cause: the counter's reset latch. A dc sweep of temperature from 80 to
   105 C on the held deck converges in 23 s, so the 105 C operating point
   exists, but neither seeds with that exact solution nor a uic start from
   it get ngspice there, and every attempt ends at xbias.xqa, the first HBT
   ngspice names, whatever diverged. Replacing blocks by 1 MOhm stand-ins
   at 105 C (hand decks, slow models) found it: only the phase array's
   stand-in solved, inside it only the counter's, and inside the counter
   only removing the reset HBT of the one latch whose run pin is low, or
   that latch. That HBT's current was set by its thin-oxide sink alone.
   Fix: about 0.4 kOhm of rppd in its emitter, with the sink widened from 2
   to 3 um so that the reset holds the latch as firmly as before (m0_p
   1.875 V against 1.938 V with the old reset, at 105 C). The held deck then
   solves at 105 C without seeds in about a minute, and the loop bench's own
   sequence (held deck at 27 C, held deck seeded at 105 C, whole deck
   seeded) solves at the slow corner (signoff sim, slow, schematic).

The counter runs by itself when the tank stops
   The sampler bench's freeze run stops the tank and then runs with long
   steps; it ended in a time step too small at every corner. With steps held
   at 6.25 ps until 3 ns after the tank stops, the typical run got to 9.3 ns
   and showed why: once the tank stops, ck_p and ck_n sit together, every
   latch of the twisted ring is half in track and half in hold, and the ring
   oscillates by itself with a period of about 1.2 ns (hand run of the
   bench's freeze deck, typ, schematic). In standby the counter would then
   keep clocking the samplers and drawing power. It is not fixed: the
   counter's clock, or its tails, must be forced to a state of their own when
   the oscillator stops, and the freeze run has no figure until then.

Power over 55 mW at the typical corner
   The clean-clone CI run of 9672a85 read 55.45 mW in lock at typ, over the
   55 mW row; the driver alone drew 7.7 mA of vcc in the whole deck's
   operating point, over its 7.5 mA budget. Its output tail went from 6 to
   5.4 mA (270 to 243 cells): the driver bench reads 7.24 mA at typ and a
   swing of 419 and 357 mVppd at typ and slow (signoff sim, schematic).

One mismatch sample stopped the static run
   The sampler bench's static run of mismatch sample 9 ended in a time step
   too small at the typical corner 0.7 ns in, at the buffer's input HBT, so
   static_phase had 19 values. The same deck ran with gear and with trap at
   trtol=1. Every sampler deck now uses trap with trtol=1, and all 20
   samples give a figure (signoff sim, 20 samples, typ, schematic).

The loop closed 17 MHz off and C1 took a long tail
   With the tracking code at mid-range, band 20 left the whole deck
   17.1 MHz below 10 GHz at the preset. C1 then had to move vctrl by about
   60 mV through the pump, a tail near R C1, and the last 20 cycles still
   drifted 2.14 ps after 100 ns closed, over the 2 ps of lock_typ
   (signoff sim, typ, schematic). The bench now sets the tracking code that
   cancels the deck's error, from the tracking gain the oscillator bench
   measures 16 codes either side of mid-range.

Start error under 50 ps with the loop centred
   With the tracking code at the deck's own 10 GHz, vctrl's 10 GHz estimate
   sat 1 mV above mid-range, so the 75 ps step went early, toward the typical
   corner's lock point 19 ps early, and left a start error of 48.66 ps
   against the 50 of lock_step, while lock_drift was 0.169 ps and power
   54.02 mW (clean-clone CI run of 4b226f2, schematic). The step is now
   95 ps, which leaves at least 50 ps on either side of a lock point up to
   about 30 ps from the crossing.

The sampler prerun missed phi0's first fall at the slow corner
   In the clean-clone CI run of 4b226f2 the sampler bench's prerun at slow
   looked for phi0's first fall in a run that ends at 1.3 ns, and phi0 first
   fell at 1.311 ns, so the bench stopped there. The counter leaves reset
   later since its reset HBT got an emitter resistor and a wider sink. The
   look now spans up to two reference periods and stops at phi0's first
   fall, so it costs no more than before (sampler bench, signoff sim, slow,
   schematic).

The ten-cycle run closed off frequency
   The first ten-cycle run at the slow corner kept the settling run's
   sequence and moved the reference once, 1 ns before the loop closed at
   12 ns. Phase 0 had sat 270 ps late since the restart, so the pump ran
   saturated against the preset, and when the loop closed vctrl stood about
   90 mV above its lock estimate with the oscillator 12 MHz fast. From a
   30 ps early step the error grew from -24.3 to -33.7 ps over seven cycles
   and ended at -32.9 ps (loop bench, signoff sim of 09d315f, slow,
   schematic). Moving phase 0 onto its crossing at 9 ns left C1 at 0.629 V
   against the 0.625 V estimate, but vctrl still stood at 0.711 V and the
   error went from -29.2 to -32.2 and back to -30.0 ps (df63658). Starting
   at the sampler bench's static phase of -35.25 ps, where the detector
   gives no current, left vctrl at 0.718 V, and the error moved only from
   31.5 to 30.6 ps from that point (bf6216e). The samplers settle in about
   four cycles and the pump in about 2.7 ns at slow, so 3 ns after the move
   they still carried the restart's error, and the helper pumped twice as
   the reference moved. The loop now closes 7 ns after the move. It then
   closes within 0.3 MHz of 10 GHz, and the error goes from 32.8 to 26.7 ps
   from the static phase in ten cycles (signoff sim of c01c895).

The preset gives way to the pump
   While the preset holds vctrl with the pump on, the pump's current moves
   vpreset itself, because the tune_dac buffer's output gives way. At the
   slow corner vctrl rose from 0.613 to 0.667 V before the counter ran, and
   reached 0.718 V with vpreset at 0.711 V after a restart 270 ps late,
   while C1 moved by about 7 mV (loop bench, signoff sim, slow, schematic).
   The loop keeps its state in C1, but the oscillator runs up to 12 MHz off
   while the preset holds, and the sequencer turns the pump on at the
   restart. This is not mended.

Standby, restart and pushing
----------------------------

A DAC code read low through a failed operating point
   Code 121 of the vtrack DAC read 16.6 mV low, below code 120, at the
   typical corner. With KLU the levels deck found no operating point for
   that code, and ngspice's transient fallback left vtrack's 20 pF at
   0.42 V, so 0.66 uA through the 800 kOhm low-pass pulled the output down.
   The circuit's own operating point is right (0.96305 V, one 6.29 mV step
   above code 120, hand deck with and without KLU). The levels deck now runs
   without KLU and checks that the low-pass carries no current at each code.

The preset settled slowly through single-finger PMOS switches
   C1 took 0.76 us at typ and 1.30 us at slow to reach vpreset, and at slow
   and -40 C the tuning bench stopped. The 2u/4u preset switch was in series
   with R, and the kit's model gives one 20 um PMOS finger with its well at
   vdd about three times the resistance of four 5 um devices, up to 29 kOhm
   at slow and -40 C. Both PMOS switches are now four 5 um devices with their
   wells on their own terminals, and the preset switch is four times wider.
   C1 settles in at most 0.874 us (tuning bench, schematic).

C1 leaked through its switch's well and gate
   With the far side of C1's switch held by the hold buffer, C1 still moved
   77 mV in 10 ms at 105 C, through the drain junction of the switch's PMOS
   in a well at vdd (about 0.2 nA). Its well is now on the held side. With
   the same PMOS's gate at vdd, gate tunnelling moved C1 by 4.8 mV in 10 ms
   at fast, so the gate now rests on a follower about 0.4 V above C1
   (filter bench, 1.26 mV at fast, schematic).

No operating point with every enable already in standby
   The standby deck found no operating point with every enable at its
   standby level at t = 0, even with vclk held, and an ``.ic`` on
   ref_detect's hold node also stopped it. The deck now starts in the loop's
   presetting state, which solves, and enters standby in the plan's order
   during the transient, so the isolated nodes keep real charge.

A stopped counter read as zero drift
   ``phase_errors`` dropped reference cycles with no phi0 fall, so a counter
   that stopped 15 cycles early read 0.000 ps of drift. It now raises on a
   missing, shared or extra fall.

A converter held low in standby drew current
   With its tail reference cut and the amplifier output pulled low, each
   converter drew about 85 uA from vclk through the mirror diode and both
   pair devices. The output is now held high by a thick-oxide PMOS, and the
   phase array draws 7.7 uA from vclk in standby (hand deck, typ).

A frozen hold node followed vclk
   Through the hold PMOS's overlap and the output dummy's channel, a frozen
   hold node moved by about 79 mV per volt of vclk, and vclk rises 0.1 to
   0.18 V when the clock path turns off. In freeze the hold PMOS gate is held
   from vdd and the dummy's gate from vss.

The zero switch was too weak at slow
   A 4 um ac_zero switch (1.7 kOhm at slow) left the held output 5 to 6 mV
   below vcm, because each cycle's charge kick did not decay within the
   cycle. An 8 um, two-finger switch leaves 2 to 3 mV and leaks 0.87 pA at
   105 C with its dummy, against the pseudo-resistor's 1.74 pA.

Wide buffer tail switches shrank the counter clock
   Thick-oxide standby switches of 16 um in the buffer's follower tails cut
   the counter's clock swing by about 15%. They are 6 um, two fingers.

The counter's tail switch delays every phase by 4 ps
   The thick-oxide switch under each latch's tail moved every sampling
   instant about 4 ps later (clock bench delay0 72.8 to 76.6 ps, typ), and
   the shift does not change with the switch's width. All phases move alike,
   so only the lock point moves.

The dead zone could not read below the sweep's start
   ``dead_zone`` returned the smallest skew tried even when that skew had
   already fired, so a dead zone below the sweep's 50 ps start read as
   50 ps and the margin could not go clearly negative. It now raises unless
   the sweep brackets the threshold.

The restart path spreads over the corners
   A restart put phi0 -145, +202 and -375 ps from its crossing (typ, slow,
   fast, hand deck with the real counter at one tank phase, schematic). The
   release runs through the squarer, the ref/4 divider's rising path and a
   kit flip-flop, about 730 ps of CMOS at typ that moves by about 430 ps over
   the corners, and the counter's own run inverter adds 120 to 228 ps.
   Releasing from a falling-edge ref/4 pulse through one PMOS stack, with two
   squarer stages dropped, left 40, 284 and 217 ps on the helper bench, but
   the pulsed ref/4 made the divider's reset too slow for the tuning bench's
   reference-lost check at slow, so the original path was restored. Five
   attempts are listed in ``signoff/pending`` under ``helper_restart``.

Dc steps hid the oscillator's pushing
   The centre tap is strapped to vcc, so the tank's common mode follows vcc
   ripple, and every ac-coupled bias node follows it above its RC corner. The
   tap ladder has no decoupling, so the taps follow from a few MHz up. Dc
   steps held those nodes and read 14 MHz/V, while 5 to 200 MHz ripple gives
   about -312 to -387 MHz/V at typ (band 20, hand run of the oscillator
   bench's ripple deck, schematic). The bench now measures pushing with
   ripple tones on each supply. A current-fed, decoupled centre tap reached
   -60 MHz/V at 5 MHz and under 16 MHz/V from 20 to 200 MHz, but it lowered
   the tank's common mode by about 0.5 V, which put the driver's first pair
   at 1.81 V of Vce against 1.6 V and the buffer's limiting pair at 2.07 V,
   so it is not in. The attempts, all at typ on band 20 (hand decks and one
   oscillator bench run, schematic):

   1. A PMOS source (1725/1 um) feeds most of the core current into the
      centre tap, 700 ohm from vcc carries the rest, and 30 pF decouples the
      tap: 32 MHz/V at 200 MHz but 121 at 50 MHz.
   2. As 1 with 1.2 kOhm, 1.5 to 3 pF on each tap of the ladder, and a local
      vtrack node matched to the slices' 3 ns corner: 6.3 MHz/V at 50 MHz,
      12.8 at 200 and 40.7 at 20.
   3. As 2 with 45 pF on the centre tap: -60.4, 12.4, 8.3 and 15.7 MHz/V at
      5, 20, 50 and 200 MHz (oscillator bench, signoff sim), every other
      oscillator row met, but the HBT ratings above broken.

A settling bias network read as ripple
   The first ripple fits of a decoupled tank read 52 MHz/V at 50 MHz when a
   run without ripple read 54, because the bias network was still settling
   from the start-up kick. The bench now subtracts the frequency of a run
   without ripple.

The freeze run timed out
   With run high and the tails on, the counter ran by itself once the tank
   stopped, and the 1 us freeze run timed out at typ and fast. The sampler
   bench now enters standby in the sequencer's order from each of the eight
   counter states, each a short deck with 10 ns steps over the frozen span,
   and counts no counter edge once the tank has stopped (signoff sim, typ
   and slow, schematic).

A running reference slowed the frozen span
   The 1.25 GHz reference held ngspice to about 80 ps steps over the frozen
   span, about 8 minutes a state. It now fades out over the frozen span and
   returns before the wake. A hand run at typ (one state, before freeze had
   a circuit) read the same drifts within 0.2 mV with the reference on.

Trap stopped the slow corner's wake
   After 1 us of standby at slow, trap ended in a time step too small at the
   bias block's PTAT HBT 0.17 ns after the restart, with 10 ns and with 2 ns
   steps. The freeze decks use gear. The clock bench's wake run, which stops
   the same way, runs again with gear when trap stops.

The pump's idle pairs read as freeze drift
   The sampler bench read each hold node at the start and the end of the
   frozen span and printed 51.0, 54.6 and 45.6 mV at typ, slow and fast, the
   pivot's output worst (clean-clone CI run of 80fa0b2, stopped before its
   end, schematic). The held charge did not move. The pivot's output is a
   pump gate, and once loop_on is low the pump's tails are off, so each
   pair's common source charges up through its input device in weak
   inversion for microseconds (xpump.sa0 from 0.30 to 0.49 V over the
   frozen span at typ), and the gate follows it through its own capacitance.
   A hand deck of one pivot sampler with the pump on its output and the
   clock stopped read 45.8 mV over 1 us with the pump's tails off, -0.14 mV
   with them on, and 0.61 mV between the frozen output before loop_on fell
   and after it returned (typ, schematic). The same deck without the pump
   read -0.16 mV. The bench's own freeze deck from state 0 read 49.8 mV
   with the old measurement and 0.32 mV with loop_on left high through
   standby, where the ac hold nodes still moved by 25 to 39 mV: a frozen hold
   node follows its ac output, which settles towards vcm through the
   pseudo-resistor, while the coupling capacitor keeps its charge (hand
   runs of the bench's deck, typ, schematic).

   The bench now reads each path's state over one reference period with
   freeze high and the pump on, once before loop_on falls and once on wake
   after the pump is back, and only then releases freeze. The state is the
   pivot's output, or the voltage across an ac sampler's coupling capacitor.
   The move over the frozen span is still printed (freezeN_frozen_move_mv).
   With freeze released four cycles after loop_on, the pump's tail line was
   still rising in the window, and state 0 read 8.7 mV at typ. With ten
   cycles it reads 0.26 mV, and vclk is then still about 20 mV under its
   level at entry. The freeze runs alone (prerun and standby_runs of the
   sampler bench, schematic) give:

   ====== ============= ============= ===========
   Corner Drift, worst  Counter edges Wake change
   ====== ============= ============= ===========
   typ    0.950 mV (1)  0             15.49 uA (3)
   slow   5.160 mV (7)  0             -15.08 uA (0)
   fast   0.540 mV (2)  0             8.04 uA (6)
   ====== ============= ============= ===========

   The state is given in parentheses, and the pivot's output is the worst
   path at slow in every state. The wake change is now read in the first
   cycle after freeze is released, ten cycles after the restart. The slow
   corner's drift is a real loss of held charge. The one-sampler hand deck
   at slow (105 C) changes the pivot's output by 5.6 mV with the pump on
   throughout, 7.4 mV with the pump's tails off for 1 us and back, and
   9.4 mV without the pump, while the frozen output sits about 60 mV under
   the track node (schematic). Which junction or channel carries the
   current has not been separated, and the row stays listed.

The regulator's reference moved with the load
   The first closed regulator compared vclk with a reference of 94 kOhm
   source impedance, and the amplifier pair's base current, which moves with
   the follower's load, moved that reference by about 3 mV with a 130 ns time
   constant at slow (hand deck). A shunt HBT now holds the reference at about
   5 kOhm.

An MOS input pair left a static error in the regulator
   A thick-oxide NMOS input pair removed the base current but left the
   follower's base current over its small transconductance as an error of
   33 mV at typ and 106 mV at slow, and its dc rejection of vcc fell to 31 to
   34 dB. The HBT pair was kept.

The shunt reference peaked near 20 MHz
   The shunt reference's own loop peaked near 20 MHz, so vcc rejection at
   20 MHz fell to 17.6 dB at fast. A 1.4 pF capacitor across the 94 kOhm
   resistor carries the shunt's base at high frequency and restores 33.6 dB
   (hand deck).

The regulator rings in standby
   With a 10 uA bleeder the follower's pole sat near 650 kHz in standby, far
   below the loop's crossover, and the loop rang at 10 MHz. A 40 uA bleeder
   and 3 kOhm in series with the compensation capacitor reduce the ringing
   but do not remove it (hand deck). Switching part of the amplifier's tail
   off in standby damped it but left 3.4 mV 20 ns after run at slow, so it
   was taken back.

vclk settled slowly after the counter started
   When the counter starts, vclk's load steps from about 0.95 to 4.4 mA at
   slow, and the follower's base current, which the pair must supply from its
   own imbalance, moves vclk's final value 18 mV below its held value. The
   compensation's zero makes the loop proportional above it, so the last part
   of that move settles with a closed-loop pole at C(R + 1/gm), about 7 ns
   with 1.4 pF, 3 kOhm and a 40 uA tail. vclk was 1.121 mV from its final
   value 20 ns after the counter started at slow (clock wake bench, signoff
   sim, schematic). The reference and its filter do not take part, because
   the reference moved by under 10 uV over the run. The attempts below were
   made with a hand deck of the bias block and the regulator (schematic),
   whose load replays the counter's current from that slow wake run (it
   reads 1.121 mV as built). The vcc rejection is at 200 MHz with the running load, and the
   margin is the output PMOS's source-drain voltage above its saturation
   voltage.

   ======================================  ==========  =========  =========
   Amplifier and compensation              Settling    Rejection  Margin
   ======================================  ==========  =========  =========
   40 uA, 3 kOhm, 1.4 pF (as built)        1.121 mV    24.7 dB    165.0 mV
   80 uA, as built otherwise               0.400 mV    24.9 dB    123.2 mV
   80 uA, mirror twice as wide             0.375 mV    20.0 dB    160.7 mV
   same, 1.0 pF and 3 kOhm                 0.058 mV    19.9 dB    160.7 mV
   same, 0.7 pF and 6 kOhm                 0.122 mV    17.8 dB    160.7 mV
   same, 1.4 pF and 2 kOhm                 0.112 mV    21.6 dB    160.7 mV
   80 uA, mirror at half length, 3 kOhm    0.437 mV    24.3 dB    162.2 mV
   80 uA, mirror at half length, 2 kOhm    0.159 mV    25.4 dB    162.2 mV
   60 uA, mirror at half length, 2 kOhm    0.277 mV    24.9 dB    174.8 mV
   ======================================  ==========  =========  =========

   A wider mirror carries vcc into the follower's base at 200 MHz, and a
   smaller capacitor with a larger resistor, which damped the standby ringing
   best, did so too. Fix: an 80 uA tail, the mirror at half its length, and 2
   kOhm in series with the 1.4 pF. The clock wake bench then read 0.044,
   0.164 and 0.007 mV at typ, slow and fast, with restart movements of
   0.019, 0.075 and 0.033 ps (0.352 ps at slow before; signoff sim,
   schematic). The regulator draws about 54 uA more from vcc in standby at
   slow (hand deck). On its bleeder alone, a 20 uA step still rings at about
   19 MHz, within 20 uV after 129 ns at slow against 181 ns before (hand
   deck, schematic), so the standby ringing is reduced but not removed.
   With the smaller offset vclk sits about 3 mV higher at typ (hand deck)
   and 9.4 mV higher at slow (clock wake bench). The clock bench then read
   vcc sensitivities of 34.64, 9.53 and 30.67 ps/V at typ, slow and fast,
   against 34.10, 8.24 and 31.96 before, and vdd sensitivities of 7.12,
   24.32 and 5.02 ps/V, against 6.52, 28.67 and 4.89 (signoff sim,
   schematic). At typ, where both designs were run, phase 3's gate and
   converter figures fell (32.00 to 31.51 and 21.24 to 20.96 ps/V) while its
   opening rose, and the other phases' openings moved by up to 0.7 ps/V
   either way, so the rise does not come through the gates' or converters'
   delays. Its cause has not been found. The headroom fell from 307, 165 and
   453 mV to 304.7, 161.6 and 449.1 mV.

The regulator did not cure the vcc sensitivity
   With the closed regulator vclk moves only 0.2 mV between the vcc steps
   (about -48 dB), yet the converters' outputs still move 21 ps/V and the
   track switches' opening 33.5 ps/V at typ (clock bench, signoff sim,
   schematic). The sensitivity comes from the counter's and converters' own
   levels on vcc, not from vclk. This is the fourth attempt on
   clock_vcc_sensitivity, after the three above, and the row stays listed.

A switch's opening was timed twice in a cycle
   The clock bench times each track switch's opening where the larger of its
   two overdrives falls through zero. At slow, phase 3's overdrive touched
   zero about 156 ps before the real opening, which read 88.8 ps/V of vdd.
   Only the last opening in each reference cycle is now kept.

The loop's lock point differs from the sampler bench's
   At the typical corner the loop bench runs the sampler bench's prerun and
   static run in a folder of its own and prints its final lock point beside
   that nominal static phase. Its run (signoff sim of 144b4c0, typ,
   schematic) ended at -7.24 ps (mean of the last 20 cycles) against a static
   phase of -14.81 ps, 7.57 ps apart, more than the 3 ps allowed. Three
   shares were measured. The first two widen the gap, and the third covers
   it.

   The sampler bench holds the pump's output at 0.625 V, while the loop's
   vctrl ends at 0.6151 V. With the output held at 0.615 V the static run
   gives -15.40 ps, against -14.81 ps at 0.625 V (hand runs of the sampler
   bench's prerun and static decks, typ, schematic). This share is 0.59 ps.

   The loop has not finished settling. Over its last 20 cycles vctrl still
   falls by 83.1 mV/us (vctrl_slope_mv_per_us, same loop run), which takes
   2.49 uA out of C1's 30 pF. With the detector's summed gain of 1.28 to 1.43
   uA/ps (the hand runs below), that current holds the phase 1.7 to 1.9 ps
   below the point where the pump's current vanishes, which therefore lies
   near -5.4 ps, about 10 ps from the static phase at 0.615 V. The phase
   itself still moves by about -0.08 ps a cycle, away from its least error of
   -2.2 ps about 50 ns after the loop closed.

   The ac-coupled outputs reach dc through a pseudo-resistor with a 20 to 200
   kHz corner, so over the loop's 116 ns they keep the charge that the
   bench's ``.ic`` lines gave them. Their paths then add their whole gain
   around the phase at which the holds were started, and the lock point lies
   between that phase and the static phase, which holds with the ac outputs
   at vcm and is where a loop ends after some microseconds. Hand runs of the
   sampler bench's deck at typ with the pump's output at 0.615 V, the ac
   paths live and their outputs started at vcm, as the loop starts them, put
   the zero of the pump current at -0.77 ps with the holds started at the
   sampler bench's own settled values, and at -12.76 ps with the holds
   started at the values that the loop bench's prerun gave the loop run above
   (taken against vcm, schematic). The loop's own point near -5.4 ps lies
   between the two. The loop bench's prerun reads each hold at
   its last sample with the pump off, and its values lie -47, -20, +68, -5 and
   -11 mV from the sampler bench's cycle means at phases 1, 3, 4, 5 and 7,
   of which the 2.4 ps between their phases accounts for at most 6 mV.
   The loop's lock point after 100 ns therefore moves by about 12 ps with its
   starting charge. The whole deck's own holds and ac outputs are not saved,
   so this share is not measured in the loop itself.

   The comparison holds only if the ac paths carry no current at the static
   phase. With the holds started at the sampler bench's cycle means moved
   along the reference's ideal slope to the static phase of -15.40 ps, the
   same hand run puts the zero of the pump current at -15.90 ps, 0.50 ps from
   it. The fix is therefore for the loop bench's prerun to take the holds as
   cycle means and to start them at the static phase instead of the
   crossing. That fix is not made, because the loop run that would show it
   was not run, and the row stays listed (lock_point_compare).

The static run read the holds before they had settled
   The static run read its neutral pump current four cycles after its start,
   while the holds still moved 8 mV a cycle, so the typical figure read
   between -1 and -6 ps depending on how vclk started. The pivot's trim to
   -1.03 ps rested on that reading. The run now locks for eight cycles, after
   which the holds move under 1 mV a cycle, and a 3.3 mA bench current stands
   in for the counter's load until it starts, so vclk starts at its running
   level. The settled nominal figure is -15.17 ps at typ (signoff sim,
   schematic), so the trim is undone by the settling and the nominal lock
   point is not within 2 ps of the crossing.

The pivot's lock point followed its gates' closing edges
   The second and third trims of the pivot's gate chain were each read with
   the static run alone (prerun and static_run of benches/sampler.py at typ,
   schematic), which gives the -14.81 ps of the CI run of 80fa0b2 exactly.
   Faster opening edges moved the lock point the wrong way: xi1p 16 um, xtnn
   16 um, delay gate 7/14 um and xtpp 28 um cut the sampling delay to 56.75
   ps but read -24.37 ps; xi1p 20, xtnn 20, delay gate 10/20 and xtpp 32 um
   -29.71 ps; xi1p 20 um alone -20.41 ps. Cause: the NMOS gate's slowed
   closing edge was still 0.12 V short of vclk at the next opening edge (0.22
   V at slow), so the charge the switch left on the track set the lock point
   more than the opening instant did, and wider drivers slowed that edge
   further. xtnr 2.6 to 1.0 um read -8.59 ps, and 0.6 um with xtnp 3 um
   -8.31 ps.

   Second trim: adding xtpn 1.2 um and xi1p 14 um read -0.89 ps (-19.48 at
   slow, 6.73 at fast), but the PMOS gate then closed 190 ps after ck rose
   instead of 134, and phase 0 took 4 cycles to settle instead of 3. With the
   cut pump of the note above it read -0.24, -16.12 and 3.66 ps at typ, slow
   and fast on the sampler bench (clean-clone CI run of d1fcd33, stopped
   before its end, schematic), and the typical loop was left unsettled.

   Third trim: xi1p 12 um, xtnn 8 um, xtnp 3 um, xtnr 0.6 um, xtpn 1.5 um,
   xtpr 0.5 um and xtpp 12 um read 0.33 ps at typ (pivot dc gain 0.2903
   uA/ps, sampling delay 58.10 ps), -15.54 ps at slow and 6.45 ps at fast,
   so the spread over corners falls from 33.3 to 22.0 ps. The gates open
   within 0.6 ps of each other at all three corners, the NMOS gate is within
   10 mV of vclk at the next opening edge (70 mV at slow), phase 0 still
   settles in 3 cycles, and the largest weight error falls from 43.65 to
   27.60% (sampler bench, signoff sim, typ). On the clock bench at typ phase
   0's vcc sensitivity rises from 28.46 to 30.93 ps/V, and the maxima, at
   phase 3, move from 34.10 to 34.34 ps/V. This trim came after the whole CI
   run had started, and the loop bench was not run with it, so the gate chain
   is as it was and static_phase stays listed.

Mismatch samples stopped on a fixed vclk aid
   The sampler bench held vclk at a fixed 1.15 V for its operating point, but
   mismatch moves the regulator's reference from about 1.05 to 1.40 V. Where
   the reference sat below 1.15 V the error amplifier pulled the follower's
   base to its tail, and after release vclk sagged until the counter stopped
   (samples 3, 6 and 18 of the clean-clone CI run of 895cc34), or the first
   time step failed in the buffer's HBT (samples 2, 4 and 16). The aid now
   holds vclk 20 mV under the regulator's own reference. In sample 2 the
   counter's first period then came 48 ps short at about 1.08 V of vclk, so
   the reference is now aligned to phi0's third fall instead of its first.

The regulator's reference spreads with mismatch
   Over the 20 typical mismatch samples the clock regulator's reference, and
   with it vclk, spreads from about 1.05 to 1.40 V (sampler bench, signoff
   sim, schematic). At the top vclk nears the thin-oxide limit, and at the
   bottom the clock path stops: in sample 4 phi0 stays low after its first
   fall at about 1.05 V, and in sample 16 the pivot's switch drive peaks at
   0.3 V at about 1.09 V, so those two samples give no static phase.
   Cause: the kit draws each HBT instance's emitter area with a 10% sigma,
   whatever its Nx or multiplier (sg13g2_hbt_mod_mismatch.lib). The PTAT
   pair was one unit instance against one m=8 instance, about 7% sigma in
   the PTAT current, and the current through the reference's resistor was
   copied from the unit emitter by one more HBT, 14% more. Operating points
   of the bias block and the regulator alone over 30 typical mismatch seeds
   gave a reference of 1.00 to 1.41 V (sigma 89 mV). Fix: the pair is four
   unit instances against eight instances of four units, and the resistor's
   current is copied from the PTAT mirror by PMOS and NMOS mirrors. The same
   30 seeds then give 1.160 to 1.226 V (sigma 15.1 mV, mean 1.195 V), and
   the nominal reference moves by 0.3 mV at typ, -0.3 mV at fast and +5 mV
   at slow (hand decks, schematic). Four against 32 single units gave 12.4
   mV but added 36 HBTs to every deck that holds the regulator, against 9
   now. With four against 32, all 20 typical samples of the sampler bench
   gave a static phase (signoff sim --samples 20, schematic).

The clock bench's faulted run found no operating point
   With the planted fault (converter 4's supply pin on vdd) the clock bench's
   vcc_down run stopped at its operating point at typ, at the bias block's
   PTAT HBT, even seeded from the held-vclk solution, so the fault check read
   an error and not a failed row (clean-clone CI run of 541a47d). The seed
   itself had solved with a 10 GOhm shunt and 1e-11 gmin. A run whose seeded
   operating point still fails is now solved once more with that gmin, and
   the same deck then runs through (hand run of the failing deck, schematic).

Two mismatch samples stopped at the static run's operating point
   In the clean-clone CI run of 541a47d, typical mismatch samples 3 and 14
   stopped at the static run's operating point, where gmin stepping failed,
   so static_phase has 18 of its 20 samples. The cause is not found.

Tuning
------

The fast path fed back to the wrong input
   The first netlist of the vtrack fast path fed its output back to the
   pair device that drives the second stage, which with an NMOS mirror load
   is the non-inverting input. The output went to vcc and took vtrack to
   1.49 V at the slow corner (hand deck, schematic). The feedback now goes to
   the mirror's diode side. In the same run the output, with preset_on low,
   floated up to 2.31 V on the leakage of its PMOS source, so an NMOS now
   rests it at vss.

The fast path's bias pulled the DAC's reference
   The fast path first took its bias from a thin-oxide copy of sink_gate
   switched by preset_on. Each time preset_on fell, the copy left saturation
   and its channel charge pulled sink_gate, so steer_out dipped by 23 mV at
   code 127 and took about 0.4 us to return (hand deck, slow, schematic). The
   bias now comes from 330 kOhm of rppd on vcc and touches nothing of the
   DAC.

The fast path rang after a code step
   With a 40 uA output stage of long NMOS, a 1.5 pF Miller capacitor and a
   2 kOhm switch, vtrack overshot a 32-code step by about 50 mV and rang at
   about 1.5 MHz, and it overshot by 160 mV on its way up from 0 V (hand
   deck, slow, schematic). The amplifier's output resistance of several
   kOhm, with the switch and the 20 pF, made a pole near 1 MHz, below the
   loop's crossover. The output stage now carries 80 uA in a wide, short
   NMOS, the Miller capacitor is 0.35 pF and the switch about 1.5 kOhm, so
   the crossover lies above the switch's RC corner, where the load looks
   resistive. The worst step then settles in 0.356 us at slow (tuning
   bench, signoff sim, schematic).

The fast path's bias resistor raised the standby power
   The fast path's bias resistor first hung from the mirror diode to an
   NMOS switch at its foot. When preset_on fell, the mirror was pulled to
   vcc and the resistor's own capacitance was recharged from vcc through
   330 kOhm, so the DAC drew 1.2 uA more from vcc 16 to 29 ns after the
   fall. The standby bench averages over that span and read 6.8873 mW at
   typ against 6.8839 mW with the DAC before the fast path (signoff sim and
   a hand run of the same deck, schematic). A PMOS switch now sits above the
   resistor, which then drains to vss, and the excess falls to 0.04 uA
   (hand deck, typ, schematic).

Code 0 lay outside the fast path's input range
   With the input pair's wells on their sources, vtrack stood 6.7 mV above
   the DAC's level at code 0 at the slow corner, because the pair's drains
   at 0.78 V left it in triode with 0.2 V on its gates (hand deck,
   schematic). The wells are now on vcc, whose body effect lifts the pair's
   sources, and code 0 is followed within 0.53 mV (hand deck, slow,
   schematic).

CI time
-------

The clean-clone CI run timed out
   CI's run of 0a5248f reached its 120 minutes before the sign-off ended. The
   whole run needed about 743 CPU minutes (clean-clone run of 895cc34), and
   signoff starts the runs in the order of the limits' rows, so the loop bench
   at slow and fast, about 73 minutes each, started only after the oscillator
   bench, the 20 static-phase samples, the standby, driver and helper benches
   had taken their slots. The cuts below bring the runs that come before them
   down, and the figures stay as they were within the amounts stated below.

A held operating point ran its whole time-out
   At the fast corner the loop bench's held-vclk operating point at 27 C ran
   its full 10 minutes without an answer before the held deck at the corner's
   own temperature solved in 22 s. A held deck that solves does so in under
   half a minute, so each held attempt now stops after 3 minutes.

The fault's seed was the deck that had failed
   The clock bench re-solved a deck with no operating point at 27 C. At the
   typical corner that is the same deck, so the planted converter_on_vdd
   fault's vdd_down deck stopped the bench with an error instead of failing
   the vdd row (gmin stepping, source stepping and the transient operating
   point all stopped on the bias block's start-up HBT). The bench now seeds any
   such deck from the held-vclk operating point in girdclk/spice.py, and the
   patched deck reads 261 ps/V at typ (signoff sim, schematic).

The wake ran long past its settling
   The clock wake ran 313 ns at 10 ps steps, 20 to 26 CPU minutes a corner,
   yet vclk settles with a 5 to 7 ns time constant after the counter starts,
   and the instants moved by under 0.015 ps from 80 to 300 ns after run at
   every corner in the 895cc34 CI waveforms. The run now ends 80 ns after run
   and takes 4.6 to 6.8 CPU minutes; the bench refuses a late window over which
   vclk still moves by more than 20 uV.

Three ripple runs for one oscillator figure
   The oscillator bench measured ripple with three 200 ns runs at 2 ps, one
   without ripple and one for each supply, about 38 of its 59 CPU minutes at
   typ. Both supplies now carry their own tone sets in one run and in a second
   with every tone inverted, and the fit takes half their difference, which
   cancels the settling and the even-order products without a reference run.
   The vcc tones read within 1% of the separate runs at typ (42 CPU minutes
   for the bench, signoff sim, schematic).

The vcc tones' switch-on leaks into the lowest vdd tone
   In the combined runs the vcc tones' switch-on transient, through the slow
   bias filters, leaks into the 10 MHz vdd tone, which reads -0.83 MHz/V
   against -0.45 with vdd rippled alone (typ, hand deck, schematic). It scales
   with the vcc amplitude, and extra fit terms for an exponential made it
   worse. It stays far below the 40 MHz/V of the row and is left in.

A longer step read the vcc tones low
   A 4 ps step in the ripple runs read every vcc tone 2.5 to 3% low and saved
   only a third of their time, because each step needed more Newton
   iterations. The runs keep 2 ps, and zero crossings are now placed on a
   cubic through four samples, since straight lines misplace them by about
   4 fs at 4 ps steps and the error beats with the sample grid.

The sampler prerun stopped at the slow corner
   In the clean-clone CI run of 3551ee0 the sampler bench's prerun at slow
   ended 31 ps in with a time step too small at the bias block's xqa, so the
   bench gave no figure there and sampler_counter_edges, met before, had no
   value at slow. The new start (vclk held 20 mV under the regulator's
   reference, and a 3.3 mA stand-in for the counter's load) is the change
   since the last run that passed there. A hand run of the saved deck found
   the same stop with trap at trtol 1 and 7, and none with gear (signoff sim,
   schematic). The static and turn runs at slow stop the same way. The bench
   now runs a prerun, static or turn deck again with gear when trap ends in a
   time step too small (girdclk/spice.py run_trap_then_gear, with tests), and
   says which method gave each figure. With it the slow corner gives every
   figure, and 0 counter edges once the tank stops (signoff sim of the
   sampler bench at slow, schematic).

The loop's run at fast found no operating point
   In a clean-clone run of e27f224 (the regulator's new PTAT pair) the loop
   bench at fast ended before its closed run: the run's own operating point
   failed in gmin and source stepping and then in the transient's first step
   at the bias block's xqa. Its nodes were seeded from the operating point of
   the deck at the mid tracking code, and the run holds code 66. A hand run
   of the same deck with the seeding aid (10 GOhm shunts, gmin 1e-11) solved
   in 17 s, and seeded with that solution the plain run solved in 7 s.
   Solving the final deck that way before every loop run served at typ and
   fast, but at slow the aided solve itself failed at the same device after
   9 minutes (clean-clone run of c510782), where the run seeded from the
   first operating point had solved (run of e27f224). The bench now solves
   the final deck again, seeded with the first operating point, only when
   the loop run stops at its operating point, and then runs it once more
   (operating_point_failed and reseeded_operating_point in
   girdclk/spice.py, with tests).

Logic
-----

Tracking off after reset
   CTRL's reset value set bit 2 instead of bit 3, so after reset the helper
   pump turned off after lock and tracking stayed off. The sequencer test in
   Icarus found it: over a 100 C ramp the tracking code moved only from its
   search and vctrl ended at 0.799 V (tests/test_sequencer.py, RTL). The reset
   value now sets bit 3 alone.

A forced band came after the band search had started
   Force band was taken only while the first preset settled, 16 loop-clock
   cycles in the logic bench's short build, and the register write arrived
   later, so the band search ran and the band went 16, 8, 12, 14, 15 (logic
   bench, model, typical parameter file). A force band now ends a band search
   whenever it arrives.

The wrapper's first register write was lost
   The host in ``model/girdclk_ctrl_cosim.sv`` wrote on the first ``reg_clk``
   edge after ``rst_n`` rose, while the logic's own reset synchroniser still
   held the register clock domain, so CTRL with the helper pump off never
   arrived and the helper pump stayed on after lock (logic bench, model). The
   host now starts writing four cycles after reset.

Helper PFD stuck in reset after the closing restart
   In the model of commit b9f734c, run's reset cleared both flops of the
   helper PFD 3 ps after both had risen, and the reset delay (50 ps rising,
   1 ps falling) then left its output high. The PFD gave no pulse for the rest
   of the run, so lock came from a dead helper and a 150 MHz step with the
   helper pump off set no loss of lock (logic bench, model, typical parameter
   file). With equal rising and falling delays in a hand-edited copy of the
   deck the same step set loss of lock. The model's reset delay now rises and
   falls after 50 ps alike.

The tracking search read the previous code's vtrack
   tune_dac makes vtrack through an 800 kOhm, 20 pF low-pass (16 us), and
   the tracking search tried one code a 1 us window with vctrl preset at
   mid-range, so each window read the oscillator at the previous code's
   vtrack and the search ran to the end that the old code pointed to. The
   model bypassed the low-pass while ``preset_on`` was high and hid it. A hand
   run of the logic in Icarus around a behavioural loop fitted at slow ended
   a recalibration from lock on code 120 against 57, with vctrl at its 0.30 V
   end and no lock 100 us after the close. With the low-pass kept, the
   model's recalibration case at slow (hand run on commit 6336792, model
   fitted at slow) ended the power-up calibration, which starts with vtrack
   at 0 V, on band 28 against 26 and tracking code 0, and the recalibration
   on code 96 against 32 with vctrl at 0.264 V after 100 us. tune_dac now
   drives vtrack from the DAC's level through a buffer while ``preset_on`` is
   high, which settles a 32-code step within 0.36 us at every corner (tuning
   bench, ``signoff sim``, schematic), and the sequencer holds ``run`` low with
   the preset on for ``TRACK_SETTLE_CYCLES`` (48, about 0.6 us) after each
   tracking decision. With the buffer's figures as expected before they were
   measured (100 ns, 1 V/us) in the model, both calibrations found the band
   nearest 10 GHz and locked at every corner (doc/model.rst).

The tracking search ends on the restart error's side
   With the settle wait the tracking code still ended 2 to 4 codes from the
   code that puts 10 GHz at mid-range: 3 and 2 above at slow, 2 below at typ,
   4 and 3 below at fast (recalibration case, hand runs, models fitted at
   each corner). Each window starts from the corner's first restart error
   (+226, -122 and -353 ps), outside the helper's 100 ps dead zone, and one or
   two codes of frequency error move the phase by only 0.2 to 0.5 ps a ns, so
   the restart's own flagged cycles outvote the drift's near the target. The
   loop still locks with vctrl within 40 mV of mid-range. It is not mended
   yet: the search needs a restart nearer the lock point or a decision that
   discounts the restart's flags.

Model
-----

Phase 0 started 200 ps off its lock
   The first model run, started in lock, put phase 0 196 ps late. The
   ``adc_bridge`` models kept their default 1 ns delays, so the counter
   counted crossings ten oscillator periods late. Every XSPICE model in the
   deck now sets its delays, the bridges included.

Clock bridge quantised the phase
   The bridge fires at the first time point after a crossing, so samplers
   that read the reference at the counter's edges saw the phase through a
   grid of the time step, a dead band of up to one step. The samplers now
   copy a staircase that holds the reference at the oscillator's exact
   crossing, and the phase error puts each event back on its crossing.

Tracking a window of the counter moved the lock point
   Gating each sampler with its whole counter phase, to save the track
   pulses' time points, let the held node follow the staircase across its
   move, and the step response settled at 0.69 and then 0.92 of the step
   (hand decks, model, typical parameter file). The short track pulse after
   the crossing is back, with 83 time points a ns.

Helper PFD read a restart as a whole cycle off
   After each window's restart the helper's up flop still held a ref/4 edge
   from the 13 ns that osc/32 was held, and when osc/32 then led ref/4 by
   60 ps the PFD read it as ref/4 leading by 3.1 ns. The tracking search
   voted up at +22 MHz and ended at code 90 instead of 71 (cold start, hand
   deck, model, typical parameter file). The transistor PFD is held clear by
   run through its enable, and the model's now is too. Its flags also became
   set-reset latches, as on transistors.

osc/32 rose half a ref/4 period off
   osc/32 left reset in the state whose output rose on the second fall of
   phase 0, which with the release delay fell a reference cycle or more away
   from ref/4's edge. Its reset state now follows from the release delay, so
   that it rises with ref/4 after every restart.

A stimulus event at 0.1 ns was lost
   ``d_source`` dropped a control change at 0.1 ns, before the first time
   step, and run never rose. Controls now change at 0 or after 0.5 ns.

Every wake restarted at its old phase
   The oscillator's phase kept running through standby, so the counter
   restarted where the locked phase had left it, with 0.15 ps of error after
   a 1 us standby. The tank's phase now settles to a start value while the
   core is off, set so that phase 0 lands on one of the four restart errors
   measured on transistors.

Wake after a long standby missed 5 ps
   After a standby of 20 us or 10 ms the logic re-zeroes the ac paths and
   released ac_zero 12 loop-clock cycles after the loop closed. With the
   pivot alone pulling in from a restart 10 to 86 ps off, the error was still
   up to 18 ps from the lock point at the release, and the ac paths then held
   the loop near it for microseconds. The worst error from 300 to 450 ns
   after wake was 15.28 ps on tests/cases/model_typical.json (hand run of
   every model case, model) and 31.03 ps on the slow corner's fitted
   parameters (hand run of ``wake_cases``, model, 105 C). The release now
   waits for the helper's flags to stay clear for 40 loop-clock cycles, 600
   to 690 ns after wake on the typical file, and the wake cases measure up
   to 1.5 us after wake, at least 300 ns past the release. On the typical
   file the worst error fell to 11.56 ps (20 us, restart error -85.9 ps;
   hand run of ``wake_cases``, model).

   On the slow corner's fitted parameters (restart errors of +151 to +226 ps,
   which the helper pulls in first) the release came 736 to 883 ns after
   wake, so the window was lengthened from 1.1 to 1.5 us after a first run
   failed on a release 821 ns after wake. The worst error fell from 31.03 to
   23.05 ps (20 us, divider state 3; hand runs of ``wake_cases``, model,
   105 C, vdd 1.14 V, vcc 2.375 V). After the release the error stayed within
   0.3 ps of the lock point in seven of the eight long wakes. The first long
   wake (20 us, state 0) settled 7.0 ps from the lock point taken before its
   standby, which is not explained yet.

   What is left is the pivot's own pull-in. Its dc gain of about 0.3 uA/ps in
   both files, against the design's 0.76 uA/ps, makes the loop with the ac
   paths held slow and underdamped. On the typical file a -86 ps restart
   overshoots by about 15 ps about 225 ns after wake and is still 7 to 10 ps
   off at 300 ns. On the slow corner's parameters the error is 10 to 23 ps
   off at 300 ns and within 5 ps only from about 400 ns. No release count
   removes that. The row needs a stronger pivot dc gain, or a wake that
   closes the pivot's loop without C1 (C1 isolated and its far side driven by
   its buffer) until it has pulled in. Neither is done yet.

The pivot carried its hold node's drift through standby
   The model gives the pivot's gain above its dc gain the ac corner, and that
   term's bias kept following the pivot's hold node through standby. After
   10 ms the hold node had leaked to its clamp, and on wake the re-sampled
   node left 2 to 2.5 uA in that term, 7 ps of the pivot's dc gain, decaying
   over microseconds (hand run of ``wake_cases`` on states 0 and 3, model,
   typical parameter file). The pivot is dc-coupled on transistors, so the
   term's bias is now held while ``freeze`` is high.

The loop's bandwidth came out over 30 MHz
   Fitted on transistors, the model's closed-loop bandwidth is 30.96 MHz at
   typ and 34.87 MHz at slow, with 0.84 and 0.69 dB of peaking (20 ps phase
   step of the model, fits from ``signoff sim`` of the loop and model
   benches, schematic). The six paths sum to 1.47 and 1.25 uA/ps, under half
   the plan's 3.0 uA/ps, but Kvco is near 270 MHz/V, not 145, and R with its
   switch reads 2570 and 2989 ohm. In the model alone, R scaled to 0.72 gave
   23.24 MHz and 1.06 dB at slow, and 0.65 gave 20.63 MHz and 1.22 dB. The
   filter resistor was then cut from 2.4 to 1.8 kOhm (R and switch 2001 ohm
   at typ), which gave 22.79 MHz and 1.19 dB at typ in the fitted model, but
   the tail that C1 leaves after the typical transistor run doubled: the
   whole deck drifted 2.445 ps over its last 20 cycles after 120 ns closed,
   against 1.422 ps after 100 ns with 2.4 kOhm (loop bench, ``signoff sim``
   at typ, schematic), and the model's settling run at slow went from 0.64
   to 1.52 ps after 100 ns. The cut is not in. A lower bandwidth needs the
   zero moved down with it. On the typical fit (model, hand runs of the step
   and the settling run) R at 0.72 gave 20.91 MHz, 1.33 dB and 2.14 ps of
   drift after 100 ns, against 0.86 ps at 1.0; with C1 also at 1.4 it gave
   20.19 MHz, 0.98 dB and 1.38 ps, and with C1 at 1.8 (54 pF) 19.78 MHz,
   0.77 dB and 0.93 ps. A larger C1 slows the preset, whose settling already
   reads 0.874 us at slow process and -40 C against 1 us (doc/crossings.rst),
   so the preset switch must widen with it. Neither is done yet.

The model settles faster than the transistors
   After the 95 ps step of the typical run the transistors' error moves by
   0.2, 0.9 and 2.2 ps over the first three cycles, the model's by 2.3, 5.5
   and 9.2 ps, and the largest difference is 27.3% of the step (loop bench,
   ``signoff sim`` at typ, schematic, against the model fitted in that run
   and run again by hand with the transistor step's sign, which the bench's
   first version did not repeat). The ten cycles at slow differ by 26.9% of
   their 32.8 ps start (loop bench, ``signoff sim`` at slow). The
   fit carries the hold delay and the held outputs' settling (577 and 1096 ps
   at typ) but not the pump's own output, whose 90% point comes about 2.3 ns
   after a step (pump_speed), so a lag of about 2 ns is missing from the
   model or added by the deck. It is a fault to be found, not a constant to
   fit.

The drift cases outran tracking
   The model's drift cases calibrate at one extreme and ramp temperature and
   vcc to the other over 2 us. Tracking steps at most once every 13 us, so
   vctrl alone carries the ramp. On the slow corner's fit (0.71 MHz/C) the
   cold-to-hot case needed about 100 MHz, ran vctrl to 0.972 V, past the
   pump's clip, and lost lock; the hot-to-cold case stayed locked at 0.271 V
   (hand run of the model bench's cases, model). A ramp slow enough for
   tracking needs about 0.6 ms of simulated time, so the cases are printed
   but no row gates them, and the oscillator bench's drift_margin row keeps
   the static check.

The loop settled a reference period from the helper's zero
   The whole deck at slow, closed from band 26 and tracking code 57 with the
   oscillator 35 to 50 MHz below 10 GHz, pulled phase 0 past the turnover of
   the zero that the restart aligned, and the pivot captured the next one.
   osc/32 then settled toward 825 ps after ref/4 with the oscillator at
   10.0013 GHz, and the helper flagged up in every ref/4 cycle to the end of
   the run (whole girdclk_analog deck, slow, schematic). A second run, closed
   on that zero with osc/32 released one phi0 period late, still moved osc/32
   by 1.2 ps/ns 190 ns on, flags set throughout. The helper pump's 30 uA for
   0.8 to 0.9 ns of each 3.2 ns averages about 8 uA, which the main detector
   cancels at a small offset, and the sequencer restarted only after a loss
   of lock, which needs lock first. The fitted model showed the same state
   with the logic around it: closed on a zero one reference period late, it
   held osc/32 737, 791 and 820 ps after ref/4 at slow, typ and fast with a
   flag in each of the last 32 loop-clock cycles and no lock, and at fast a
   40 MHz error at the close slipped it to 709 ps (hand runs of
   ``false_zero_cases`` on the model bench's fits, model). The sequencer now
   restarts the dividers after 512 flagged cycles without lock and re-zeroes
   the ac paths, because with a plain restart they held the loop 34 ps from
   its lock point and the helper kept flagging. With the case's count of 128
   every close locked within 2.52 us, and the false_zero_lock row gates it.
   A count of 128 in the RTL itself cut short a long wake's pull-in at fast,
   which needs about 3.2 us of flagged cycles, so the RTL counts 512. The model does not
   slip at slow, where its pivot pulls about three times harder than the
   transistors' at large errors (``doc/model.rst``).

Crossings
---------

C1 drifts in standby at fast process and 105 C
   At the crossing of fast process, 105 C and low supplies, C1 moved
   29.3 mV in 10 ms of standby at the lower window edge against 5 mV
   (filter bench, signoff sim at the fast corner with temp 105, vdd 1.14
   and vcc 2.375, schematic). The hold buffer leaves the far side of C1's
   switch 12.6 mV from C1 there, and fast devices at 105 C leak enough
   across the open switch to turn that gap into drift. With the fast
   corner's own supplies at 105 C the drift is 32.6 mV with a 17.3 mV gap,
   so the supplies are not the cause. The gap is 8.0 mV at fast process and
   27 C, where C1 moves 1.95 mV, and 8.2 mV at the slow corner (105 C),
   where it moves 1.69 mV. The hold buffer's offset must come down, or the
   switch must leak less at 105 C. Neither is done yet.

The clock wake run stops at its first steps at fast process and 105 C
   At the same crossing the clock bench's wake run ended in a time step too
   small at the bias block's PTAT HBT, 33 ps in with trap and 83 ps in with
   gear, so clock_restart_movement was not measured. The bias nodes hold
   their operating point over those steps (hand deck with 0.5 ps steps), so
   the stop is numerical. The bench's own code with the run's first step cut
   from 10 ps to 0.1 ps ran the whole wake and read 0.005 ps against 1 ps
   (hand run of the clock bench's wake with the crossing's header, 2.9 CPU
   minutes, schematic). The bench's first step is not changed yet.
