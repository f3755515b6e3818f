#!/usr/bin/env python3
"""Sampler and pump gains of the phase array."""

import argparse
import math
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from girdclk import spice  # noqa: E402
from girdclk.detector import (PHASES, REFERENCE_PERIOD, flatness, ideal_slope_mv_per_ps,  # noqa: E402
                              largest_each_way, local_slope, nearest_phase, periodic_resample,
                              settling_cycles, sine_fit, smallest_gap, switch_edges, window_mean,
                              wrap_degrees, zero_crossing)
from girdclk.measure import MeasureError, crossings  # noqa: E402

TANK_HZ = 10e9
PERIOD = REFERENCE_PERIOD
REF_PEAK = 0.3
VCTRL = 0.625
VCTRL_RANGE = (0.3, 0.95)
AC_PHASES = (1, 3, 4, 5, 7)
MAX_STEP_PS = 5

# counter restart and the two alignment runs, ns
RUN_NS = 0.5
FIRST_LOOK_NS = 1.7
LOCK_CYCLES = 6
LOCK_RESIDUAL = 10e-12

# The clock, not the reference, is moved, because a step in the reference puts a charge on
# its dc block that moves vcm for tens of ns. The tank delay only grows, so the counter never
# sees a short period.
RAMP_AFTER = 200e-12
RAMP = 200e-12
SAMPLE_AFTER = 150e-12
HELD_AFTER = 0.75 * PERIOD

# Phase schedule: lock, a settling step, then a whole turn back to the step. Points near lock
# get more cycles, since the pump's mirrors take about 1.5 ns to follow a large move.
START_CYCLES = 4
STEP_PS = 50
STEP_CYCLES = 6
POINT_CYCLES = 2
NEAR_PS = 75
NEAR_CYCLES = 5
FIRST_POINT_CYCLES = 5
SETTLE_TOLERANCE = 0.05
SLOPE_SPAN_STEPS = 2.2

SUPPLIES = """
* supplies and bias
vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}
xbias ibias_dco ibias_buf ibias_pa ibias_sampler ibias_pump ibias_ref ibias_hp ibias_drv vdd vcc 0 bias
xload_dco ibias_dco ibias_dco 0 0 sg13_hv_nmos w=2u l=0.5u
xload_hp ibias_hp ibias_hp 0 0 sg13_hv_nmos w=2u l=0.5u
xload_drv ibias_drv ibias_drv 0 0 sg13_hv_nmos w=2u l=0.5u
"""

CIRCUIT = SUPPLIES + """
* tank stand-in behind the tank's impedance, starting at a peak and delayed by v(tank_delay) in ns
{tank_delay}
btank_p tank_source_p 0 v = {vcc} + 0.4*cos({tank_omega}*(time - v(tank_delay)*1e-9))
btank_n tank_source_n 0 v = {vcc} - 0.4*cos({tank_omega}*(time - v(tank_delay)*1e-9))
rtank_p tank_source_p tank_p 150
rtank_n tank_source_n tank_n 150
ven en_source 0 {vcc}
ren en_source en 1k
xbuffer tank_p tank_n ck_p ck_n en ibias_buf vcc 0 cml_buffer

* reference behind 50 ohm and a dc block
* It fades in over one period from zero, so the dc block starts and stays charged to vcm.
bref ref_source 0 v = {swing}*min(1, time/{fade_in})*sin({ref_omega}*(time - {ref_delay}))
cref_block ref_source ref_block 200p
rref_source ref_block ref 50
xref ref vcm ibias_ref vdd 0 ref_input

* phase array, restarted at {run_ns} ns
vrun run_source 0 pwl(0 0 {run_ns}n 0 {run_end}n {vdd})
rrun run_source run 200
xphases ck_p ck_n ref vcm run s0 s1 s3 s4 s5 s7 phi0 ibias_pa ibias_sampler vcc vdd 0 phase_array
xw_phi0 phi0 0 cparasitic c=12f

* pump into a held vctrl
vloop loop_source 0 {vdd}
rloop loop_source loop_on 200
vout out 0 {vctrl}
xpump s0 s1 s3 s4 s5 s7 vcm out loop_on ibias_pump vdd 0 pump
"""

PUMP_CIRCUIT = SUPPLIES + """xload_pa ibias_pa ibias_pa 0 0 sg13_lv_nmos w=2u l=2u
xload_sampler ibias_sampler ibias_sampler 0 0 sg13_lv_nmos w=2u l=2u
xload_ref ibias_ref ibias_ref 0 0 sg13_lv_nmos w=2u l=2u
xload_buf ibias_buf ibias_buf 0 0 sg13_hv_nmos w=0.6u l=0.45u

* pump inputs as held voltages
vvcm vcm 0 {vcm}
{inputs}
vloop loop_on 0 {vdd}
vout out 0 {vctrl}
xpump s0 s1 s3 s4 s5 s7 vcm out loop_on ibias_pump vdd 0 pump
"""

GATES = ("tn", "tp", "hn", "hp")
GATE_SAMPLERS = {"pivot": "xphases.xpivot", "phase4": "xphases.xsample4"}


def holds():
    """Held nodes of the six samplers, by phase."""
    nodes = {0: "s0"}
    nodes.update({k: f"xphases.xsample{k}.hold" for k in AC_PHASES})
    return nodes


def vectors(gates=False):
    names = ["ref", "vcm", "phi0"] + [f"s{k}" for k in PHASES]
    names += [holds()[k] for k in AC_PHASES]
    if gates:
        names += [f"{where}.{gate}" for where in GATE_SAMPLERS.values() for gate in GATES]
    return " ".join(f"v({n})" for n in names) + " i(vout)"


def deck(corner, ref_delay, tank_delay, ics, control, gates=False):
    body = CIRCUIT.format(
        vdd=corner["vdd"], vcc=corner["vcc"], tank_omega=2 * math.pi * TANK_HZ, tank_delay=tank_delay,
        swing=2 * REF_PEAK, fade_in=PERIOD, ref_omega=2 * math.pi / PERIOD, ref_delay=f"{ref_delay:.6e}",
        run_ns=RUN_NS, run_end=RUN_NS + 0.05, vctrl=VCTRL)
    lines = [body]
    lines += [f".ic v({node})={value:.6g}" for node, value in ics]
    lines += [".option method=trap", ".control", spice.WRDATA_SETUP, f"save {vectors(gates)}", control, ".endc"]
    return spice.deck("girdclk detector", "\n".join(lines), ("johnson_counter", "phase_array"))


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


def edges(corner, data):
    t = data["time"]
    falls = crossings(t, data["v(phi0)"], corner["vdd"] / 2, "fall")
    rises = crossings(t, data["v(ref)"] - data["v(vcm)"], 0.0, "rise")
    return t, falls, rises


def align(corner):
    """Reference delay that puts phi0 on the rising crossing, and the held voltages there."""
    control = f"tran 1p {FIRST_LOOK_NS}n 0 {MAX_STEP_PS}p\nwrdata look.txt {vectors()}"
    spice.run(deck(corner, 0.0, "vtank_delay tank_delay 0 0", [], control), "look", timeout_s=5 * 60)
    t, falls, rises = edges(corner, spice.read_wrdata(corner["dir"] / "look" / "look.txt"))
    if falls.size == 0 or rises.size == 0:
        raise MeasureError("no phi0 edge or reference crossing in the first look")
    first = falls[0] - rises[rises <= falls[0]][-1]
    delay = first - PERIOD * math.floor(first / PERIOD + 0.5)

    stop = falls[0] + LOCK_CYCLES * PERIOD
    control = f"tran 1p {stop * 1e9:.4f}n 0 {MAX_STEP_PS}p\nwrdata lock.txt {vectors()}"
    spice.run(deck(corner, delay, "vtank_delay tank_delay 0 0", [], control), "lock", timeout_s=10 * 60)
    data = spice.read_wrdata(corner["dir"] / "lock" / "lock.txt")
    t, falls, rises = edges(corner, data)
    residual = nearest_phase(rises, falls, t[-1] - 2.5 * PERIOD, t[-1] - PERIOD / 2, 0.0)
    print(f"alignment: reference delayed {delay * 1e12:.1f} ps, residual {residual * 1e12:.2f} ps", flush=True)
    if abs(residual) > LOCK_RESIDUAL:
        raise MeasureError(f"phi0 sits {residual * 1e12:.1f} ps from the crossing after alignment")
    slope = ideal_slope_mv_per_ps(REF_PEAK) * 1e-3 / 1e-12
    values, change = {}, 0.0
    for k, node in holds().items():
        sampled = falls + k * PERIOD / 8
        sampled = sampled[sampled + HELD_AFTER < t[-1]]
        if sampled.size < 2:
            raise MeasureError(f"phase {k} took fewer than two samples in the lock run")
        last, previous = (np.interp(s + HELD_AFTER, t, data[f"v({node})"]) for s in sampled[-1:-3:-1])
        change = max(change, abs(last - previous))
        values[k] = float(last - slope * math.cos(k * math.pi / 4) * residual)
    print("lock holds: " + " ".join(f"{k}:{v:.4f}" for k, v in values.items()), flush=True)
    return falls[0], delay + residual, values, change


def measure_run(corner, name, ref_delay, schedule, lock_holds, gates=True):
    ics = [(holds()[k], v) for k, v in lock_holds.items()]
    control = f"tran 1p {schedule.stop * 1e9:.4f}n 0 {MAX_STEP_PS}p\nwrdata {name}.txt {vectors(gates)}"
    text = deck(corner, ref_delay, schedule.source(), ics, control, gates)
    spice.run(text, name, timeout_s=20 * 60)
    return spice.read_wrdata(corner["dir"] / name / f"{name}.txt")


def segment_figures(corner, schedule, data):
    """Phase error, mean pump current, pump inputs and held samples of each segment."""
    t, falls, rises = edges(corner, data)
    rows = []
    for (unwrapped, _), (start, end) in zip(schedule.segments, schedule.windows()):
        nominal = wrap(unwrapped)
        # pair each crossing with an edge after the ramp, which stretches the edges inside it
        phase = nearest_phase(rises, falls[falls >= start], start + PERIOD / 2, end, nominal * 1e-12)
        current = window_mean(t, data["i(vout)"], end - PERIOD, end)
        vcm = window_mean(t, data["v(vcm)"], end - PERIOD, end)
        inputs = {k: window_mean(t, data[f"v(s{k})"], end - PERIOD, end) for k in PHASES}
        samples = {}
        for k, node in holds().items():
            sampled = falls + k * PERIOD / 8
            sampled = sampled[(sampled > start) & (sampled < end)]
            if sampled.size == 0:
                raise MeasureError(f"phase {k} took no sample from {start:.4e} s to {end:.4e} s")
            samples[k] = np.interp(sampled + HELD_AFTER, t, data[f"v({node})"])
        rows.append({"nominal": nominal, "measured": phase, "current": current, "vcm": vcm,
                     "inputs": inputs, "samples": samples})
    return rows


def overlap(corner, data):
    """Shortest gaps between one switch opening and the other closing, pivot and phase 4."""
    vdd = corner["vdd"]
    t = data["time"]
    start = t[-1] / 4
    gaps = {}
    for label, where in GATE_SAMPLERS.items():
        gate = {g: data[f"v({where}.{g})"] for g in GATES}
        track_open = switch_edges(t, gate["tn"], gate["tp"], vdd / 2, False, start)
        track_close = switch_edges(t, gate["tn"], gate["tp"], vdd / 2, True, start)
        hold_open = switch_edges(t, gate["hn"], gate["hp"], vdd / 2, False, start)
        hold_close = switch_edges(t, gate["hn"], gate["hp"], vdd / 2, True, start)
        gaps[label] = (smallest_gap(track_open, hold_close), smallest_gap(hold_open, track_close))
    return gaps


def pump_run(corner, vcm, rest_inputs, states):
    """Pump alone: offset, pivot sweep with the ac inputs at rest, and vctrl sweeps."""
    inputs = "\n".join(f"vs{k} s{k} 0 {rest_inputs[k]:.6f}" for k in PHASES)
    body = PUMP_CIRCUIT.format(vdd=corner["vdd"], vcc=corner["vcc"], vcm=f"{vcm:.6f}",
                               inputs=inputs, vctrl=VCTRL)
    low, high = VCTRL_RANGE
    lines = [body, ".control", spice.WRDATA_SETUP,
             f"dc vs0 {vcm - 0.4:.4f} {vcm + 0.4:.4f} 0.002",
             "wrdata pivot.txt i(vout)"]
    lines += [f"alter vs{k} dc = {vcm:.6f}" for k in PHASES]
    lines += ["op", "let offset_current = i(vout)", "print offset_current"]
    for label, state in states.items():
        lines += [f"alter vs{k} dc = {state[k]:.6f}" for k in PHASES]
        lines += [f"dc vout {low} {high} 0.01", f"wrdata {label}.txt i(vout)"]
    lines.append(".endc")
    log = spice.run(spice.deck("girdclk detector pump", "\n".join(lines)), "pump", timeout_s=5 * 60)
    found = spice.measures(log)
    if "offset_current" not in found:
        raise MeasureError("the pump run printed no offset current")
    folder = corner["dir"] / "pump"
    pivot = spice.read_wrdata(folder / "pivot.txt")
    sweeps = {label: spice.read_wrdata(folder / f"{label}.txt") for label in states}
    return found["offset_current"], pivot, sweeps


def columns(data):
    """Sweep and pump current of a dc sweep's waveform file."""
    names = list(data)
    current = next((n for n in names if n in ("i(vout)", "vout#branch")), None)
    if current is None or len(names) != 2:
        raise MeasureError(f"unexpected dc sweep columns {', '.join(names)}")
    sweep = next(n for n in names if n != current)
    return data[sweep], data[current]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--step-ps", type=int, default=25, help="phase step of the turn")
    parser.add_argument("--no-gates", action="store_true",
                        help="samplers without the tn, tp, hn and hp gate nodes; no overlap figures")
    args = parser.parse_args()
    workers = spice.workers()
    corner = spice.corner()
    print(f"detector bench at {corner['name']}, {workers} worker(s)", flush=True)

    # lock point and the held voltages there
    first_fall, ref_delay, lock_holds, lock_change = align(corner)
    print(f"lock_hold_change_mv = {lock_change * 1e3:.3f}")

    # turn the clock round a whole reference period
    schedules = [Schedule(first_fall, run) for run in split(turn(args.step_ps), workers)]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        waves = list(pool.map(lambda item: measure_run(corner, f"turn{item[0]}", ref_delay, item[1], lock_holds,
                                                       not args.no_gates), enumerate(schedules)))
    rows = [segment_figures(corner, schedule, data) for schedule, data in zip(schedules, waves)]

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
    back = [row for row in turn_rows if row["nominal"] == 0]
    if len(back) != 1:
        raise MeasureError("the turn does not pass through lock exactly once")
    rest = {k: float(waves[0][f"v(s{k})"][0]) for k in PHASES}
    vcm = float(np.mean(waves[0]["v(vcm)"]))
    print(f"vcm_v = {vcm:.4f}")
    print(f"vcm_spread_mv = {np.ptp([row['vcm'] for part in rows for row in part]) * 1e3:.2f}")
    print(f"lock_current_ua = {lock_row['current'] * 1e6:.3f}")
    print(f"return_current_ua = {back[0]['current'] * 1e6:.3f}")

    # track and hold overlap
    for label, (track_to_hold, hold_to_track) in ({} if args.no_gates else overlap(corner, waves[0])).items():
        print(f"{label}_track_to_hold_ps = {track_to_hold * 1e12:.1f}")
        print(f"{label}_hold_to_track_ps = {hold_to_track * 1e12:.1f}")

    # sampler gains, phases and settling
    span = SLOPE_SPAN_STEPS * args.step_ps
    slope_ideal = ideal_slope_mv_per_ps(REF_PEAK)
    settle = []
    for k in PHASES:
        held = np.array([row["samples"][k][-1] for row in turn_rows])
        gain = local_slope(phases * 1e12, held * 1e3, span)
        ideal = slope_ideal * math.cos(k * math.pi / 4)
        _, amplitude, angle = sine_fit(phases, held)
        effective = wrap_degrees(math.degrees(angle))
        late = wrap_degrees(k * 45 - effective) / 360 * PERIOD
        pump_in = np.array([row["inputs"][k] for row in turn_rows])
        coupled = local_slope(phases * 1e12, pump_in * 1e3, span)
        print(f"gain{k}_mv_per_ps = {gain:.4f}")
        print(f"gain{k}_share = {gain / ideal:.3f}")
        print(f"pump_input{k}_share = {coupled / ideal:.3f}")
        print(f"phase{k}_deg = {effective:.2f}")
        print(f"sample{k}_late_ps = {late * 1e12:.2f}")
        print(f"amplitude{k}_mv = {amplitude * 1e3:.1f}")
    for k in PHASES:
        cycles = settling_cycles(lock_row["samples"][k][-1], step_row["samples"][k], SETTLE_TOLERANCE)
        settle.append(cycles)
        print(f"settle{k}_cycles = {cycles}")
    print(f"settle_cycles = {max(settle)}")

    # pump current against phase error
    kpd = local_slope(phases * 1e12, currents * 1e6, span)
    up, down = largest_each_way(currents)
    print(f"kpd_ua_per_ps = {kpd:.4f}")
    print(f"pump_max_up_ua = {up * 1e6:.2f}")
    print(f"pump_max_down_ua = {down * 1e6:.2f}")
    grid = np.arange(-400, 401, args.step_ps)
    for phase, current in zip(grid, periodic_resample(phases, currents, grid * 1e-12)):
        print(f"pump_ua_{'m' if phase < 0 else 'p'}{abs(phase):03d} = {current * 1e6:.2f}")

    # pump alone: pivot path at dc, offset and compliance
    top = turn_rows[int(np.argmax(currents))]["inputs"]
    bottom = turn_rows[int(np.argmin(currents))]["inputs"]
    offset_current, pivot, sweeps = pump_run(corner, vcm, rest, {"up": top, "down": bottom})
    s0_sweep, pivot_current = columns(pivot)
    held0 = np.array([row["samples"][0][-1] for row in turn_rows])
    if held0.min() < s0_sweep.min() or held0.max() > s0_sweep.max():
        raise MeasureError("the pivot's held voltage leaves the pump sweep")
    pivot_curve = np.interp(held0, s0_sweep, pivot_current)
    print(f"pivot_dc_kpd_ua_per_ps = {local_slope(phases * 1e12, pivot_curve * 1e6, span):.4f}")
    print(f"static_offset_ps = {zero_crossing(phases, pivot_curve) * 1e12:.2f}")
    print(f"pump_offset_ua = {offset_current * 1e6:.3f}")
    for label, data in sweeps.items():
        vout, current = columns(data)
        middle = float(np.interp(VCTRL, vout, current))
        print(f"compliance_{label}_ua = {middle * 1e6:.2f}")
        print(f"compliance_{label}_share = {flatness(current, middle):.4f}")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError) as failure:
        print(f"detector bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
