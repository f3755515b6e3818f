#!/usr/bin/env python3
"""Sampler gains, settling, freeze drift and static phase of the phase array."""

import argparse
import math
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from girdclk import spice  # noqa: E402
from girdclk.detector import (REFERENCE_PERIOD, clip_room, clip_voltage, ideal_slope_mv_per_ps,  # noqa: E402
                              local_slope, nearest_phase, periodic_resample, resistance, saturated_rows,
                              settling_cycles, sine_fit, smaller_room, window_mean, wrap_degrees)
from girdclk.measure import MeasureError, crossings, largest_magnitude  # noqa: E402
from girdclk.sampler import (PHASES, cosine_weight, edge_count, held_change, most_edges,  # noqa: E402
                             printed_value, static_phase, step_grid, transconductance, weight_errors,
                             worst_settling, worst_weight_error)

TANK_HZ = 10e9
TANK_PERIOD = 1 / TANK_HZ
PERIOD = REFERENCE_PERIOD
REF_PEAK = 0.3
VCTRL = 0.625
AC_PHASES = (1, 3, 4, 5, 7)
STEPS_PER_PERIOD = 64
MAX_STEP = PERIOD / STEPS_PER_PERIOD

# counter restart, ns, and the short run's look for phi0's third fall
# phi0 first falls six tank periods plus the counter's and converter's delays after the restart,
# 1.31 ns at the slow corner. The reference is aligned to the third fall, because in a mismatch
# sample with vclk near 1.08 V the first period came out 48 ps short, and the second 4 ps long.
RUN_NS = 0.5
LOOK_FALL = 3
LOOK_NS = RUN_NS + 1.2 + (LOOK_FALL - 1) * PERIOD * 1e9
PHI0_LEVEL = 0.6
EDGE = 50e-12

# the counter's load on vclk, A, and its stand-in's hold and fade after the restart, ns
PRIME = 3.3e-3
PRIME_HOLD_NS = 0.3
PRIME_FADE_NS = 0.4

# The clock, not the reference, is moved, because a step in the reference puts a charge on
# its dc block that moves vcm for tens of ns. The tank delay only grows, so the counter never
# sees a short period.
RAMP_AFTER = 200e-12
RAMP = 200e-12
SAMPLE_AFTER = 150e-12
HELD_AFTER = 0.75 * PERIOD

# static run: lock with the coupling capacitors at their settled charge, then the ac outputs
# held at vcm, then a phase step that only the pivot path sees
# The short run reads the held voltages over the same cycle as the static run's lock. The lock
# lasts eight cycles because the holds close about half their distance a cycle from the start.
# After four cycles they still moved 8 mV a cycle, the initial conditions then steer the static
# run's holds away from the short run's, and the typical figure read -3 ps against -17.5 ps
# after ten cycles, with the holds moving 0.6 mV a cycle.
STATIC_LOCK_CYCLES = 8
STATIC_ZERO_CYCLES = 3
STATIC_STEP_PS = 20
STATIC_STEP_CYCLES = 4

# turn schedule: lock, a settling step, then a whole turn back to the step
START_CYCLES = 3
STEP_PS = 50
STEP_CYCLES = 8
POINT_CYCLES = 2
NEAR_PS = 50
NEAR_CYCLES = 3
FIRST_POINT_CYCLES = 4
SETTLE_TOLERANCE = 0.05
SLOPE_SPAN_STEPS = 3.2

# freeze runs: two clocked cycles, then standby in the sequencer's order from each counter
# state, a frozen span, and a wake
# The held state is read over one reference period with freeze high and the pump on, once
# before loop_on falls and once on wake, after the pump is back and before freeze is
# released. With the pump's tails off its pairs' common sources charge up for microseconds,
# and the pivot's output, a pump gate, followed them by about 45 mV over 1 us at typ while
# keeping its charge, so a reading inside standby does not give the drift. freeze is released
# ten cycles after loop_on returns, because with four the pump's tail line was still rising and
# the pivot's output still falling in the window.
FREEZE_LEAD_CYCLES = 2
FREEZE_STATES = 8
HELD_SETTLE = 1e-9
LOOP_OFF_AFTER = HELD_SETTLE + PERIOD
RUN_OFF_AFTER = 0.2e-9
CLOCK_OFF_AFTER = 0.6e-9
TANK_FADE = 0.5e-9
FREEZE_SETTLE = 2e-9
FREEZE_SPAN = 1e-6
FREEZE_STEPS = 100
WAKE_START = 1e-9
GRID_STEP = 25e-12
RELEASE_AFTER = 0.1e-9
THAW_CYCLES = 10

# pump transconductance sweeps, V
PUMP_SWEEP = 0.01
PUMP_POINTS = 5

# pump's clip: output sweep step, V, and the share of the mid-range current that marks it
CLIP_STEP = 0.005
CLIP_SHARE = 0.9

# tracking window's half-width and the voltage across the filter's resistor, V
WINDOW_HALF = 0.045
FILTER_ACROSS = 0.25

SUPPLIES = """
* supplies and bias
vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}
xbias ibias_dco ibias_buf ibias_pa ibias_sampler ibias_pump ibias_ref ibias_hp ibias_drv ibias_clk ibias_tune ibias_win vdd vcc 0 bias
xload_dco ibias_dco ibias_dco 0 0 sg13_hv_nmos w=2u l=0.5u
xload_hp ibias_hp ibias_hp 0 0 sg13_hv_nmos w=2u l=0.5u
xload_drv ibias_drv ibias_drv 0 0 sg13_hv_nmos w=2u l=0.5u
xload_tune ibias_tune ibias_tune 0 0 sg13_hv_nmos w=2u l=0.5u
xload_win ibias_win ibias_win 0 0 sg13_hv_nmos w=2u l=0.5u
"""

CIRCUIT = SUPPLIES + """
* tank stand-in behind the tank's impedance, delayed by v(tank_delay) in ns, its amplitude
* scaled by v(tank_on)
{tank_delay}
{tank_on}
btank_p tank_source_p 0 v = {vcc} + 0.4*v(tank_on)*cos({tank_omega}*(time - v(tank_delay)*1e-9))
btank_n tank_source_n 0 v = {vcc} - 0.4*v(tank_on)*cos({tank_omega}*(time - v(tank_delay)*1e-9))
rtank_p tank_source_p tank_p 150
rtank_n tank_source_n tank_n 150
vosc_on osc_on_source 0 {osc_on}
rosc_on osc_on_source osc_on 200
xlevel_osc osc_on osc_on_hv vdd vcc 0 level_up
xbuffer tank_p tank_n ck_p ck_n osc_on_hv ibias_buf vcc 0 cml_buffer

* clock supply
vclock_on clock_on_source 0 {clock_on}
rclock_on clock_on_source clock_on 200
xlevel clock_on clock_en vdd vcc 0 level_up
xregulator vclk clock_en ibias_clk vcc 0 clock_regulator
xw_vclk vclk 0 cparasitic c=40f
* The whole deck's operating point does not converge with the regulator alone, so vclk is
* held through 5 ohm for the operating point and let go over the first 0.3 ns. It is held 20 mV
* under the regulator's own reference, which mismatch moves from 1.09 to 1.40 V. Held above that
* reference, the error amplifier pulls the follower's base to its tail, and vclk then sags for
* tens of ns after the aid lets go, far enough that the counter stops.
vaid aid 0 pwl(0 1 0.1n 1 0.3n 0)
baid vclk 0 i = (v(vclk) - v(xregulator.ref) + 0.02)*v(aid)/5
* The counter adds about 3.3 mA to vclk's idle load about 0.4 ns after the restart. A bench
* current stands in for it until then, so the follower starts biased for the running load.
iprime vclk 0 pwl(0 {prime} {prime_hold}n {prime} {prime_end}n 0)

* reference behind 50 ohm and a dc block, delayed by v(ref_delay) in ns, its amplitude scaled by v(ref_on)
* It fades in over one period from zero, so the dc block starts and stays charged to vcm.
vref_delay ref_delay 0 {ref_delay}
{ref_on}
bref ref_source 0 v = {swing}*v(ref_on)*min(1, time/{fade_in})*sin({ref_omega}*(time - v(ref_delay)*1e-9))
cref_block ref_source ref_block 200p
rref_source ref_block ref 50
xref ref vcm ibias_ref vdd 0 ref_input

* controls at vdd
vfreeze freeze_source 0 {freeze}
rfreeze freeze_source freeze 200
vac_zero ac_zero_source 0 {ac_zero}
rac_zero ac_zero_source ac_zero 200

* phase array
vrun run_source 0 {run}
rrun run_source run 200
xphases ck_p ck_n ref vcm run freeze ac_zero clock_en s0 s1 s3 s4 s5 s7 phi0 ibias_pa ibias_sampler vclk vcc vdd 0 phase_array
xw_phi0 phi0 0 cparasitic c=12f

* pump into a held vctrl
vloop loop_source 0 {loop_on}
rloop loop_source loop_on 200
vout out 0 {vctrl}
xpump s0 s1 s3 s4 s5 s7 vcm out loop_on ibias_pump vdd 0 pump
"""

PUMP_CIRCUIT = SUPPLIES + """xload_pa ibias_pa ibias_pa 0 0 sg13_lv_nmos w=2u l=2u
xload_sampler ibias_sampler ibias_sampler 0 0 sg13_lv_nmos w=2u l=2u
xload_ref ibias_ref ibias_ref 0 0 sg13_lv_nmos w=2u l=2u
xload_buf ibias_buf ibias_buf 0 0 sg13_hv_nmos w=0.6u l=0.45u
xload_clk ibias_clk ibias_clk 0 0 sg13_hv_nmos w=2u l=2u

* pump inputs as held voltages
vvcm vcm 0 {vcm}
{inputs}
vloop loop_on 0 {vdd}
vout out 0 {vctrl}
xpump s0 s1 s3 s4 s5 s7 vcm out loop_on ibias_pump vdd 0 pump
"""


FILTER_CIRCUIT = """
* loop filter with C1's switch closed and the preset open, its resistor held across a fixed voltage
vfilter_top filter_top 0 {top}
vfilter_mid filter_mid 0 {mid}
vpreset vpreset 0 {vctrl}
xfilter filter_top filter_mid loop_on 0 vpreset ibias_hp vdd 0 loop_filter
"""


def hold_node(phase):
    """Held node ahead of the pump input: the pivot's output, or an ac sampler's hold node."""
    return "s0" if phase == 0 else f"xphases.xsample{phase}.hold"


def vectors(detail=True):
    names = ["ref", "vcm", "phi0", "vclk", "xphases.xpivot.tn"] + [f"s{k}" for k in PHASES]
    names += [hold_node(k) for k in AC_PHASES]
    if not detail:
        names = ["phi0", "vclk", "s0"] + [hold_node(k) for k in AC_PHASES] + [f"s{k}" for k in AC_PHASES]
    return " ".join(f"v({n})" for n in names) + (" i(vout)" if detail else "")


def switched(vdd, initial, changes=()):
    """A vdd-level control: a constant, or a pwl that moves to each (time, 0 or 1) over EDGE."""
    if not changes:
        return f"{initial * vdd:.4f}"
    points, value = [(0.0, initial)], initial
    for time, target in sorted(changes):
        if time <= points[-1][0]:
            raise MeasureError(f"control changes {time * 1e12:.0f} ps apart, closer than {EDGE * 1e12:.0f} ps")
        points += [(time, value), (time + EDGE, target)]
        value = target
    return "pwl(" + " ".join(f"{t * 1e9:.6f}n {v * vdd:.4f}" for t, v in points) + ")"


def deck(corner, name, control, ref_delay=0.0, tank_delay="vtank_delay tank_delay 0 0",
         tank_on="vtank_on tank_on 0 1", ref_on="vref_on ref_on 0 1", controls=None, ics=(), extra=(), method="trap"):
    """A sampler deck; controls maps a control to its (time, 0 or 1) changes from its usual level."""
    vdd = corner["vdd"]
    changes = {"freeze": (0, ()), "ac_zero": (0, ()), "loop_on": (1, ()), "run": (0, [(RUN_NS * 1e-9, 1)]),
               "osc_on": (1, ()), "clock_on": (1, ())}
    for key, moves in (controls or {}).items():
        if key not in changes:
            raise MeasureError(f"no control {key}")
        changes[key] = (changes[key][0], moves)
    levels = {key: switched(vdd, initial, moves) for key, (initial, moves) in changes.items()}
    body = CIRCUIT.format(
        vdd=vdd, vcc=corner["vcc"], tank_omega=2 * math.pi * TANK_HZ, tank_delay=tank_delay, tank_on=tank_on,
        swing=2 * REF_PEAK, fade_in=PERIOD, ref_omega=2 * math.pi / PERIOD, ref_delay=f"{ref_delay * 1e9:.6f}",
        ref_on=ref_on, vctrl=VCTRL, prime=f"{PRIME:.4g}", prime_hold=f"{RUN_NS + PRIME_HOLD_NS:.3f}",
        prime_end=f"{RUN_NS + PRIME_HOLD_NS + PRIME_FADE_NS:.3f}", **levels)
    lines = [body, *extra]
    lines += [f".ic v({node})={value:.6g}" for node, value in ics]
    # trtol=1, a seventh of ngspice's default truncation tolerance: with the default, the typical
    # static run ends in a time step too small at the buffer's HBT 5.9 ns in, and with gear the
    # typical freeze run from state 5 does so 6.6 ns in.
    lines += [f".option method={method} trtol=1", ".control", spice.WRDATA_SETUP, control, ".endc"]
    return spice.deck(f"girdclk sampler {name}", "\n".join(lines), ("johnson_counter", "phase_array"))


def transient(stop, max_step=MAX_STEP):
    return f"tran {max_step / 5 * 1e12:.4f}p {stop * 1e9:.4f}n 0 {max_step * 1e12:.4f}p"


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def wrap(phase_ps):
    """Phase error folded into -400 to 400 ps, keeping 400."""
    folded = (phase_ps + 400) % 800 - 400
    return 400 if folded == -400 else folded


class Schedule:
    """Tank delays that step phase 0 through a list of phase errors.

    Each segment holds one phase error, unwrapped so that it only grows, for
    whole cycles. The tank moves RAMP_AFTER past a phi0 falling edge, after
    the sample of phase 1, over RAMP or longer for a large move.
    """

    def __init__(self, first_fall, segments):
        self.first_fall = first_fall
        self.segments = segments
        self.starts, self.ramps = [], []
        cycle, delay = 0, 0.0
        for phase, cycles in segments:
            target = phase * 1e-12
            if target < delay:
                raise MeasureError(f"the tank delay would fall from {delay * 1e12:.0f} ps")
            self.starts.append(first_fall + cycle * PERIOD + delay + RAMP_AFTER)
            self.ramps.append(max(RAMP, 2 * (target - delay)))
            cycle += cycles
            delay = target
        self.end = first_fall + cycle * PERIOD + delay + RAMP_AFTER
        self.stop = self.end + PERIOD

    def source(self):
        points = [(0.0, self.segments[0][0] * 1e-12)]
        for (phase, _), start, ramp in zip(self.segments[1:], self.starts[1:], self.ramps[1:]):
            points.append((start, points[-1][1]))
            points.append((start + ramp, phase * 1e-12))
        text = " ".join(f"{t * 1e9:.6f}n {d * 1e9:.6f}" for t, d in points)
        return f"vtank_delay tank_delay 0 pwl({text})"

    def windows(self):
        """Start and end of each segment, from the first sample taken wholly after its ramp."""
        ends = self.starts[1:] + [self.end]
        return [(start + (ramp + SAMPLE_AFTER if i else 0.0), end)
                for i, (start, ramp, end) in enumerate(zip(self.starts, self.ramps, ends))]


def turn(step_ps):
    """Unwrapped phase errors, ps, of a whole turn from one step past the settling step back to it."""
    if step_ps <= 0 or 800 % step_ps or STEP_PS % step_ps:
        raise MeasureError(f"a {step_ps} ps step does not divide the period and the settling step")
    return [STEP_PS + i * step_ps for i in range(1, 800 // step_ps + 1)]


def split(points, parts):
    """Segments of each run: lock, then the settling step in the first, then its share of the turn."""
    size = math.ceil(len(points) / parts)
    chunks = [points[i:i + size] for i in range(0, len(points), size)]
    runs = []
    for i, chunk in enumerate(chunks):
        lead = [(0, START_CYCLES), (STEP_PS, STEP_CYCLES)] if i == 0 else \
            [(0, START_CYCLES), (chunk[0], FIRST_POINT_CYCLES)]
        rest = chunk if i == 0 else chunk[1:]
        runs.append(lead + [(phase, NEAR_CYCLES if abs(wrap(phase)) <= NEAR_PS else POINT_CYCLES)
                            for phase in rest])
    return runs


def edges(data):
    t = data["time"]
    half = float(np.mean(data["v(vclk)"])) / 2
    falls = crossings(t, data["v(phi0)"], half, "fall")
    rises = crossings(t, data["v(ref)"] - data["v(vcm)"], 0.0, "rise")
    return t, falls, rises


def alignment():
    """Control lines of a short run that prints ref_delay_ns, the reference delay that puts
    phi0's third fall on a rising crossing."""
    return [
        transient(LOOK_NS * 1e-9),
        f"meas tran late_fall when v(phi0)={PHI0_LEVEL} fall={LOOK_FALL} from={RUN_NS + 0.1}n",
        f"let ref_delay_ns = (late_fall - {PERIOD:.6e}*floor(late_fall/{PERIOD:.6e} + 0.5))*1e9",
        "print ref_delay_ns"]


def prerun(corner):
    """Reference delay that puts phi0 on the rising crossing, the held voltages there,
    and the ac-coupled outputs' operating point."""
    stop = (RUN_NS + 1.0) * 1e-9 + STATIC_LOCK_CYCLES * PERIOD + RAMP_AFTER + PERIOD / 4
    control = "\n".join(alignment() + [
        "alter vref_delay dc = ref_delay_ns",
        "delete all",
        transient(stop),
        f"wrdata pre.txt {vectors()}"])
    before = cpu_seconds()
    # At the slow corner trap stops about 31 ps in, at the bias block's PTAT pair.
    log, method = spice.run_trap_then_gear(lambda m: deck(corner, "prerun", control, method=m),
                                           "prerun", timeout_s=10 * 60)
    print(f"prerun integrated with {method}", flush=True)
    print(f"prerun_cpu_s = {cpu_seconds() - before:.1f}", flush=True)
    ref_delay = printed_value(log, "ref_delay_ns") * 1e-9
    data = spice.read_wrdata(corner["dir"] / "prerun" / "pre.txt")
    t, falls, rises = edges(data)
    if falls.size < 3:
        raise MeasureError("phi0 fell fewer than three times in the short run")
    end = falls[0] + STATIC_LOCK_CYCLES * PERIOD + RAMP_AFTER
    if end > t[-1]:
        raise MeasureError("the short run ends before the static run's lock cycle")
    residual = nearest_phase(rises, falls, end - 2 * PERIOD, end, 0.0)
    print(f"alignment: reference delayed {ref_delay * 1e12:.1f} ps, residual {residual * 1e12:.2f} ps", flush=True)
    if abs(residual) > 20e-12:
        raise MeasureError(f"phi0 sits {residual * 1e12:.1f} ps from the crossing after alignment")

    # mean held voltages over the static run's lock cycle, and the outputs' operating point
    holds = {k: window_mean(t, data[f"v({hold_node(k)})"], end - PERIOD, end) for k in PHASES}
    inputs = {k: window_mean(t, data[f"v(s{k})"], end - PERIOD, end) for k in PHASES}
    rest = {k: float(data[f"v(s{k})"][0]) for k in AC_PHASES}
    change = 0.0
    for k in PHASES:
        node = data[f"v({hold_node(k)})"]
        change = max(change, abs(window_mean(t, node, end - PERIOD, end)
                                 - window_mean(t, node, end - 2 * PERIOD, end - PERIOD)))
    print("prerun holds: " + " ".join(f"{k}:{v:.4f}" for k, v in holds.items()), flush=True)
    print("ac outputs at the operating point: " + " ".join(f"{k}:{v:.5f}" for k, v in rest.items()), flush=True)
    print(f"prerun_hold_change_mv = {change * 1e3:.3f}")
    vcm = window_mean(t, data["v(vcm)"], end - PERIOD, end)
    return {"first_fall": float(falls[0]), "ref_delay": ref_delay, "residual": residual, "holds": holds,
            "inputs": inputs, "rest": rest, "vcm": vcm}


def initial_conditions(lock):
    """Coupling capacitors at their settled charge: hold nodes at their mean, outputs at the operating point."""
    ics = [(hold_node(k), lock["holds"][k]) for k in AC_PHASES]
    ics += [(f"s{k}", lock["rest"][k]) for k in AC_PHASES]
    return ics


def static_run(corner, lock):
    """Static phase error, from the neutral current at lock and the pivot path's own dc gain."""
    schedule = Schedule(lock["first_fall"], [(0, STATIC_LOCK_CYCLES), (0, STATIC_ZERO_CYCLES),
                                             (STATIC_STEP_PS, STATIC_STEP_CYCLES)])
    zero_at = schedule.starts[1]
    control = f"{transient(schedule.end + PERIOD / 8)}\nwrdata static.txt {vectors()}"
    before = cpu_seconds()
    _, method = spice.run_trap_then_gear(
        lambda m: deck(corner, "static", control, lock["ref_delay"], schedule.source(),
                       controls={"ac_zero": [(zero_at, 1)]}, ics=initial_conditions(lock), method=m),
        "static", timeout_s=10 * 60)
    print(f"static run integrated with {method}", flush=True)
    print(f"static_cpu_s = {cpu_seconds() - before:.1f}", flush=True)
    data = spice.read_wrdata(corner["dir"] / "static" / "static.txt")
    t, falls, rises = edges(data)
    half = float(np.mean(data["v(vclk)"])) / 2
    instants = crossings(t, data["v(xphases.xpivot.tn)"], half, "fall")
    phases, currents, delays = [], [], []
    for (nominal, _), (start, end) in zip(schedule.segments, schedule.windows()):
        phases.append(nearest_phase(rises, falls[falls >= start], end - 2 * PERIOD, end, nominal * 1e-12))
        currents.append(window_mean(t, data["i(vout)"], end - PERIOD, end))
        chosen = falls[(falls > end - 2 * PERIOD) & (falls < end)]
        delays += [instants[instants > fall][0] - fall for fall in chosen if np.any(instants > fall)]
    if not delays:
        raise MeasureError("no pivot sampling instant follows a phi0 edge in the static run")
    phase, gain = static_phase(phases[0], currents[0], currents[1], currents[2], phases[2] - phases[1])
    delay = float(np.mean(delays))
    print(f"static_run_phases_ps = {' '.join(f'{p * 1e12:.2f}' for p in phases)}", flush=True)
    print(f"static_run_currents_ua = {' '.join(f'{c * 1e6:.3f}' for c in currents)}", flush=True)
    print(f"static_phase_ps = {phase * 1e12:.2f}")
    print(f"pivot_dc_kpd_ua_per_ps = {gain * 1e6 * 1e-12:.4f}")
    print(f"sampling_delay_ps = {delay * 1e12:.2f}")
    print(f"static_instant_ps = {(phase + delay) * 1e12:.2f}")
    print(f"ac_offset_ps = {(currents[1] - currents[0]) / gain * 1e12:.2f}")
    return phase


def turn_run(corner, name, lock, schedule):
    control = f"{transient(schedule.stop)}\nwrdata {name}.txt {vectors()}"
    _, method = spice.run_trap_then_gear(
        lambda m: deck(corner, name, control, lock["ref_delay"], schedule.source(),
                       ics=initial_conditions(lock), method=m), name, timeout_s=30 * 60)
    print(f"{name} integrated with {method}", flush=True)
    return spice.read_wrdata(corner["dir"] / name / f"{name}.txt")


def segment_figures(schedule, data):
    """Phase error, mean pump current and each pump input's held samples, by segment."""
    t, falls, rises = edges(data)
    rows = []
    for (unwrapped, _), (start, end) in zip(schedule.segments, schedule.windows()):
        nominal = wrap(unwrapped)
        # pair each crossing with an edge after the ramp, which stretches the edges inside it
        phase = nearest_phase(rises, falls[falls >= start], start + PERIOD / 2, end, nominal * 1e-12)
        current = window_mean(t, data["i(vout)"], end - PERIOD, end)
        samples, holds = {}, {}
        for k in PHASES:
            sampled = falls + k * PERIOD / 8
            sampled = sampled[(sampled > start) & (sampled < end)]
            if sampled.size == 0:
                raise MeasureError(f"phase {k} took no sample from {start:.4e} s to {end:.4e} s")
            samples[k] = np.interp(sampled + HELD_AFTER, t, data[f"v(s{k})"])
            holds[k] = np.interp(sampled + HELD_AFTER, t, data[f"v({hold_node(k)})"])
        rows.append({"nominal": nominal, "measured": phase, "current": current, "samples": samples,
                     "holds": holds})
    return rows


def columns(data):
    """Sweep and pump current of a dc sweep's waveform file."""
    names = list(data)
    current = next((n for n in names if n in ("i(vout)", "vout#branch")), None)
    if current is None or len(names) != 2:
        raise MeasureError(f"unexpected dc sweep columns {', '.join(names)}")
    sweep = next(n for n in names if n != current)
    return data[sweep], data[current]


def pump_run(corner, vcm, inputs):
    """Pump alone: each input's transconductance at the lock point."""
    sources = "\n".join(f"vs{k} s{k} 0 {inputs[k]:.6f}" for k in PHASES)
    body = PUMP_CIRCUIT.format(vdd=corner["vdd"], vcc=corner["vcc"], vcm=f"{vcm:.6f}", inputs=sources,
                               vctrl=VCTRL)
    step = 2 * PUMP_SWEEP / (PUMP_POINTS - 1)
    lines = [body, ".control", spice.WRDATA_SETUP]
    for k in PHASES:
        lines += [f"dc vs{k} {inputs[k] - PUMP_SWEEP:.6f} {inputs[k] + PUMP_SWEEP:.6f} {step:.6f}",
                  f"wrdata gm{k}.txt i(vout)"]
    lines.append(".endc")
    spice.run(spice.deck("girdclk sampler pump", "\n".join(lines)), "pump", timeout_s=5 * 60)
    folder = corner["dir"] / "pump"
    found = {}
    for k in PHASES:
        sweep, current = columns(spice.read_wrdata(folder / f"gm{k}.txt"))
        if sweep.size != PUMP_POINTS:
            raise MeasureError(f"the sweep of input {k} has {sweep.size} points, not {PUMP_POINTS}")
        found[k] = transconductance(sweep, current)
    return found


def clip_run(corner, vcm, states):
    """Pump alone: offset with every input at vcm, output sweeps at each saturated state,
    and the loop filter's resistor at the corner."""
    rest = "\n".join(f"vs{k} s{k} 0 {vcm:.6f}" for k in PHASES)
    body = PUMP_CIRCUIT.format(vdd=corner["vdd"], vcc=corner["vcc"], vcm=f"{vcm:.6f}", inputs=rest,
                               vctrl=VCTRL)
    top, mid = VCTRL + FILTER_ACROSS / 2, VCTRL - FILTER_ACROSS / 2
    lines = [body, FILTER_CIRCUIT.format(top=top, mid=mid, vctrl=VCTRL), ".control", spice.WRDATA_SETUP,
             "op", "let offset_current = i(vout)", "let filter_current = i(vfilter_mid)",
             "print offset_current", "print filter_current"]
    for label, state in states.items():
        lines += [f"alter vs{k} dc = {state[k]:.6f}" for k in PHASES]
        lines += [f"dc vout 0 {corner['vdd']:.4f} {CLIP_STEP}", f"wrdata clip_{label}.txt i(vout)"]
    lines.append(".endc")
    log = spice.run(spice.deck("girdclk sampler clip", "\n".join(lines)), "clip", timeout_s=5 * 60)
    offset = printed_value(log, "offset_current")
    ohms = resistance(top, mid, printed_value(log, "filter_current"))
    folder = corner["dir"] / "clip"
    sweeps = {label: columns(spice.read_wrdata(folder / f"clip_{label}.txt")) for label in states}
    return offset, ohms, sweeps


def clip_figures(corner, vcm, states):
    """The pump's offset, and at each end its saturated current, jump through R, clip and room."""
    offset, ohms, sweeps = clip_run(corner, vcm, states)
    print(f"pump_offset_ua = {offset * 1e6:.3f}")
    print(f"filter_r_measured_ohm = {ohms:.1f}")
    vout, current = sweeps["up"]
    sourced = float(np.interp(VCTRL, vout, current))
    clip_high = clip_voltage(vout, current, VCTRL, upward=True, share=CLIP_SHARE)
    vout, current = sweeps["down"]
    sunk = -float(np.interp(VCTRL, vout, current))
    clip_low = clip_voltage(vout, current, VCTRL, upward=False, share=CLIP_SHARE)
    above, below = clip_room(clip_high, clip_low, VCTRL + WINDOW_HALF, VCTRL - WINDOW_HALF,
                             sourced * ohms, sunk * ohms)
    print(f"pump_sat_up_ua = {sourced * 1e6:.2f}")
    print(f"pump_sat_down_ua = {sunk * 1e6:.2f}")
    print(f"jump_up_mv = {sourced * ohms * 1e3:.1f}")
    print(f"jump_down_mv = {sunk * ohms * 1e3:.1f}")
    print(f"clip_high_v = {clip_high:.4f}")
    print(f"clip_low_v = {clip_low:.4f}")
    print(f"pump_room_up_mv = {above * 1e3:.1f}")
    print(f"pump_room_down_mv = {below * 1e3:.1f}")
    end, room = smaller_room(above, below)
    print(f"pump_room_worst_end = {end}")
    print(f"pump_room_min_mv = {room * 1e3:.1f}")


class Standby:
    """Times of one standby and wake, with freeze state tank periods later than the first."""

    def __init__(self, first_fall, state):
        self.locked = first_fall + FREEZE_LEAD_CYCLES * PERIOD
        self.freeze = self.locked + state * TANK_PERIOD
        self.loop_off = self.freeze + LOOP_OFF_AFTER
        self.run_off = self.loop_off + RUN_OFF_AFTER
        self.clock_off = self.run_off + CLOCK_OFF_AFTER
        self.stopped = self.clock_off + EDGE + TANK_FADE
        self.quiet = self.stopped + FREEZE_SETTLE
        self.wake = self.quiet + FREEZE_SPAN

        # restart on the same reference phase as the first restart
        cycles = math.ceil((self.wake + WAKE_START - RUN_NS * 1e-9) / PERIOD)
        self.restart = RUN_NS * 1e-9 + cycles * PERIOD
        self.release = self.restart + RELEASE_AFTER

        # pumps first, then freeze, whole cycles later on the restart's phase
        self.thaw = self.release + THAW_CYCLES * PERIOD
        self.wake_fall = first_fall + (cycles + THAW_CYCLES) * PERIOD
        self.stop = self.wake_fall + PERIOD + EDGE

        # held state windows, frozen with the pump on
        self.entry = (self.loop_off - PERIOD, self.loop_off)
        self.exit = (self.thaw - PERIOD, self.thaw)

    def controls(self):
        return {"freeze": [(self.freeze, 1), (self.thaw, 0)],
                "loop_on": [(self.loop_off, 0), (self.release, 1)],
                "run": [(RUN_NS * 1e-9, 1), (self.run_off, 0), (self.restart, 1)],
                "osc_on": [(self.clock_off, 0), (self.wake, 1)],
                "clock_on": [(self.clock_off, 0), (self.wake, 1)]}

    def ref_on(self):
        # The reference fades out over whole periods once the tank has stopped and is back before
        # the restart. A running reference limits ngspice's steps to about 80 ps, and the frozen
        # span would then cost eight minutes a state.
        points = [(0.0, 1), (self.stopped, 1), (self.stopped + PERIOD, 0), (self.wake, 0),
                  (self.wake + PERIOD, 1)]
        text = " ".join(f"{t * 1e9:.6f}n {v}" for t, v in points)
        return f"vref_on ref_on 0 pwl({text})"

    def tank_on(self):
        points = [(0.0, 1), (self.clock_off + EDGE, 1), (self.stopped, 0), (self.wake + EDGE, 0),
                  (self.wake + EDGE + TANK_FADE, 1)]
        text = " ".join(f"{t * 1e9:.6f}n {v}" for t, v in points)
        return f"vtank_on tank_on 0 pwl({text})"


def counter_vectors():
    return " ".join(f"v(xphases.p{k})" for k in range(8))


def counter_edges(data, start, end):
    """Edges of the counter's four differential outputs and of phi0 from start to end."""
    t = data["time"]
    count = 0
    for k in range(4):
        count += edge_count(t, data[f"v(xphases.p{k})"] - data[f"v(xphases.p{k + 4})"], -0.1, 0.1, start, end)
    vclk = float(np.median(data["v(vclk)"]))
    return count + edge_count(t, data["v(phi0)"], 0.3 * vclk, 0.7 * vclk, start, end)


def held_state(data, phase):
    """Voltage that keeps a path's state: the pivot's output, or an ac sampler's coupling capacitor.

    An ac sampler's output settles towards vcm through the pseudo-resistor, and its
    frozen hold node follows it across the coupling capacitor, whose charge is the state.
    """
    names = ["v(s0)"] if phase == 0 else [f"v({hold_node(phase)})", f"v(s{phase})"]
    for name in names:
        if name not in data:
            raise MeasureError(f"no {name} in the freeze run")
    held = np.asarray(data[names[0]], dtype=float)
    return held if phase == 0 else held - np.asarray(data[names[1]], dtype=float)


def freeze_drifts(plan, data):
    """Each path's held state on wake less at entry, and its move over the frozen span alone."""
    if "time" not in data:
        raise MeasureError("no time in the freeze run")
    t = data["time"]
    drifts, moves = {}, {}
    for k in PHASES:
        state = held_state(data, k)
        drifts[k] = held_change(t, state, plan.entry, plan.exit)
        moves[k] = float(np.interp(plan.wake, t, state) - np.interp(plan.quiet, t, state))
    return drifts, moves


def freeze_run(corner, lock, state):
    """One standby from one counter state: hold drift, counter edges and the wake's first current."""
    plan = Standby(lock["first_fall"], state)
    name = f"freeze{state}"
    control = (f"{transient(plan.stop, FREEZE_SPAN / FREEZE_STEPS)}\n"
               f"wrdata {name}.txt {vectors(detail=False)} {counter_vectors()} i(vout)")
    # Long steps serve once the tank has stopped, and a grid keeps them short while it runs.
    grid = step_grid([(0.0, plan.stopped), (plan.wake, plan.stop)], GRID_STEP)
    # gear, because with trap the slow corner's wake ended in a time step too small at the bias
    # block's PTAT pair
    text = deck(corner, name, control, lock["ref_delay"], tank_on=plan.tank_on(), ref_on=plan.ref_on(),
                controls=plan.controls(), method="gear",
                ics=initial_conditions(lock), extra=[grid])
    spice.run(text, name, timeout_s=10 * 60)
    data = spice.read_wrdata(corner["dir"] / name / f"{name}.txt")
    t = data["time"]
    half = float(np.median(data["v(vclk)"])) / 2
    if crossings(t, data["v(phi0)"], half, "fall", plan.freeze - FREEZE_LEAD_CYCLES * PERIOD).size < 1:
        raise MeasureError(f"{name}: the clock did not run ahead of freeze")
    drifts, moves = freeze_drifts(plan, data)
    edges_after = counter_edges(data, plan.stopped, plan.wake)
    before = window_mean(t, data["i(vout)"], plan.locked - PERIOD, plan.locked)
    after = window_mean(t, data["i(vout)"], plan.wake_fall, plan.wake_fall + PERIOD)
    return drifts, moves, edges_after, before, after


def standby_runs(corner, lock):
    """Freeze drift, counter edges and wake current from each of the eight counter states."""
    worst_drift, edges, wake_change = {}, {}, {}
    for state in range(FREEZE_STATES):
        before_cpu = cpu_seconds()
        drifts, moves, edges[state], before, after = freeze_run(corner, lock, state)
        phase, worst_drift[state] = largest_magnitude(drifts)
        wake_change[state] = after - before
        print(f"freeze{state}_cpu_s = {cpu_seconds() - before_cpu:.1f}", flush=True)
        print(f"freeze{state}_drift_mv = " + " ".join(f"{k}:{v * 1e3:.3f}" for k, v in drifts.items()))
        print(f"freeze{state}_drift_max_mv = {worst_drift[state] * 1e3:.3f} (phase {phase})")
        print(f"freeze{state}_frozen_move_mv = " + " ".join(f"{k}:{v * 1e3:.3f}" for k, v in moves.items()))
        print(f"freeze{state}_counter_edges = {edges[state]}")
        print(f"freeze{state}_pump_before_ua = {before * 1e6:.3f}")
        print(f"freeze{state}_wake_pump_ua = {after * 1e6:.3f}")
        print(f"freeze{state}_wake_change_ua = {(after - before) * 1e6:.3f}", flush=True)
    state, value = largest_magnitude(worst_drift)
    print(f"freeze_drift_worst_state = {state}")
    print(f"freeze_drift_max_mv = {value * 1e3:.3f}")
    state, count = most_edges(edges)
    print(f"counter_edges_worst_state = {state}")
    print(f"counter_edges_max = {count}")
    state, change = largest_magnitude(wake_change)
    print(f"wake_change_worst_state = {state}")
    print(f"wake_change_max_ua = {change * 1e6:.3f}")


def nominal(corner, lock, workers, step_ps, locked):
    """Gains, phases, settling, the pump's characteristic and the freeze drift."""
    schedules = [Schedule(lock["first_fall"], run) for run in split(turn(step_ps), workers)]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        waves = list(pool.map(lambda item: turn_run(corner, f"turn{item[0]}", lock, item[1]),
                              enumerate(schedules)))
    rows = [segment_figures(schedule, data) for schedule, data in zip(schedules, waves)]

    # One offset, the median of the measured against the scheduled phase, serves every segment,
    # because a crossing at the pin moves wherever a sampler's kick lands on it.
    offsets = np.array([row["measured"] - row["nominal"] * 1e-12 for part in rows for row in part])
    offset = float(np.median(offsets))
    for part in rows:
        for row in part:
            row["phase"] = row["nominal"] * 1e-12 + offset
    print(f"phase_offset_ps = {offset * 1e12:.2f}")
    print(f"phase_scatter_ps = {np.max(np.abs(offsets - offset)) * 1e12:.2f}")

    lock_row, step_row = rows[0][0], rows[0][1]
    turn_rows = rows[0][2:] + [row for part in rows[1:] for row in part[1:]]
    phases = np.array([row["phase"] for row in turn_rows])
    currents = np.array([row["current"] for row in turn_rows])

    # pump transconductances at the lock point
    inputs = {k: float(lock_row["samples"][k][-1]) for k in PHASES}
    gm = pump_run(corner, lock["vcm"], inputs)

    # each path's gain at the pump output at the static lock point, effective phase and settling
    span = SLOPE_SPAN_STEPS * step_ps
    slope_ideal = ideal_slope_mv_per_ps(REF_PEAK)
    gains, settle = {}, {}
    for k in PHASES:
        held = np.array([row["samples"][k][-1] for row in turn_rows])
        slope = local_slope(phases * 1e12, held * 1e3, span, locked * 1e12)
        gains[k] = slope * gm[k] * 1e-3 * 1e6
        hold = np.array([row["holds"][k][-1] for row in turn_rows])
        _, amplitude, angle = sine_fit(phases, hold)
        effective = wrap_degrees(math.degrees(angle))
        late = wrap_degrees(k * 45 - effective) / 360 * PERIOD
        settle[k] = settling_cycles(lock_row["samples"][k][-1], step_row["samples"][k], SETTLE_TOLERANCE)
        print(f"slope{k}_mv_per_ps = {slope:.4f}")
        print(f"slope{k}_share = {slope / (slope_ideal * cosine_weight(k)):.3f}")
        print(f"pump_gm{k}_ua_per_mv = {gm[k] * 1e3:.4f}")
        print(f"gain{k}_ua_per_ps = {gains[k]:.4f}")
        print(f"phase{k}_deg = {effective:.2f}")
        print(f"sample{k}_late_ps = {late * 1e12:.2f}")
        print(f"amplitude{k}_mv = {amplitude * 1e3:.1f}")
        print(f"settle{k}_cycles = {settle[k]}")
    weights, errors = weight_errors(gains)
    worst, error = worst_weight_error(errors)
    slowest, cycles = worst_settling(settle)
    for k in PHASES:
        print(f"weight{k} = {weights[k]:.4f}")
        print(f"weight_error{k}_pct = {errors[k]:.2f}")
    print(f"gain_sum_ua_per_ps = {sum(gains.values()):.4f}")
    print(f"weight_error_worst_phase = {worst}")
    print(f"weight_error_max_pct = {error:.2f}")
    print(f"settle_worst_phase = {slowest}")
    print(f"settle_cycles = {cycles}")

    # pump current against phase error
    kpd = local_slope(phases * 1e12, currents * 1e6, span, locked * 1e12)
    print(f"kpd_ua_per_ps = {kpd:.4f}")
    grid = np.arange(-400, 401, step_ps)
    for phase, current in zip(grid, periodic_resample(phases, currents, grid * 1e-12)):
        print(f"pump_ua_{'m' if phase < 0 else 'p'}{abs(phase):03d} = {current * 1e6:.2f}")

    # pump alone at the turn's largest currents each way
    up, down = saturated_rows(currents)
    states = {label: {k: float(turn_rows[row]["samples"][k][-1]) for k in PHASES}
              for label, row in (("up", up), ("down", down))}
    clip_figures(corner, lock["vcm"], states)

    standby_runs(corner, lock)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--step-ps", type=int, default=25, help="phase step of the turn")
    args = parser.parse_args()
    workers = spice.workers()
    corner = spice.corner()
    seed = os.environ.get("SIGNOFF_SEED", "")
    print(f"sampler bench at {corner['name']}{f', mismatch sample {seed}' if seed else ''}, "
          f"{workers} worker(s)", flush=True)

    lock = prerun(corner)
    locked = static_run(corner, lock)

    # a mismatch sample needs the static phase alone
    if not seed:
        nominal(corner, lock, workers, args.step_ps, locked)
    print(f"cpu_minutes = {cpu_seconds() / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError) as failure:
        print(f"sampler bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
