#!/usr/bin/env python3
"""girdclk closed loop on transistors."""

import argparse
import functools
import math
import re
import resource
import sys
import threading
import time
from concurrent.futures import Future, ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import dco  # noqa: E402
import sampler as sampler_bench  # noqa: E402
from dco import TRACK_CODES, TRACK_MID  # noqa: E402
from girdclk import spice  # noqa: E402
from girdclk.measure import MeasureError, crossings, frequency  # noqa: E402
from girdclk.netlist import drop, hbt_models, hbt_terminals, subcircuits  # noqa: E402
from girdclk.phase import (correction_signs, drift, falls_per_cycle, fitted_slope,  # noqa: E402
                           largest_vce_by_family, lock_point, lock_point_difference, mean_level,
                           mean_power, phase_errors, start_error)

ROOT = spice.ROOT
REFERENCE_HZ = 1.25e9
TARGET_HZ = 10e9
SETTLE_CYCLES = 20
VCM_NOMINAL = 0.6
VCTRL_LOW = 0.3
VCTRL_MID = 0.625
VCTRL_HIGH = 0.95
KVCO_SPAN = 0.3
REF_PEAK = 0.3
WEIGHTS = {0: 1.0, 1: 0.707, 3: -0.707, 4: -1.0, 5: -0.707, 7: 0.707}

# sequence, ns
T_KICK = 0.2
T_PUMP_ON = 0.5
T_DIVIDER_RESET = 1.0


class Sequence(NamedTuple):
    run: float
    step: float
    close: float
    align: float = None


SETTLING = Sequence(run=10.0, step=15.0, close=16.0)
# The ten-cycle run must close in lock, so the reference is first moved to put phase 0 on its
# lock point and only moves by the step as the loop closes. The samplers and the pump need
# about 6 ns at slow to forget the restart's error, and until then the pump and the helper
# push vctrl through the preset, whose buffer gives way: with the loop closed 3 ns after the
# move, vctrl stood 89 mV above C1 and the oscillator ran 11 MHz fast (signoff sim, slow,
# schematic). The tank swings within 2 ns of its kick, and restart_sync may hold the counter
# for one ref/4 period.
TEN_CYCLE = Sequence(run=4.0, step=16.0, close=16.0, align=9.0)

# closed-loop runs by corner: the settling run from a phase step, or ten
# reference cycles started in lock where settling would pass 30 minutes of
# CPU (the whole deck takes about 20 s a simulated ns)
RUNS = {"typ": "settling", "slow": "ten_cycle", "fast": "ten_cycle"}
T_LOOP = {"typ": 100.0, "slow": 40.0, "fast": 40.0}
TEN_CYCLES = 10

# phase step: the reference moves so that phase 0 starts this far from its
# crossing. The lock point lies up to about 30 ps to either side of the
# crossing, and with the tracking code at the deck's own 10 GHz vctrl sits at
# mid-range, where the step's sign no longer follows the lock point: a 75 ps
# step left 48.7 ps at typ against the 50 of lock_step (clean-clone CI run of
# 4b226f2). 95 ps leaves at least 50 whichever side the lock point lies.
STEP_PS = 95.0
# The ten-cycle step stays inside the detector's linear range, so the pump does
# not clip and the correction's sign is read from the step alone.
TEN_CYCLE_STEP_PS = 30.0

# the sampler bench's static run beside the loop, for the lock point's comparison
STATIC_CORNERS = ("typ",)
STATIC_FOLDER = "static_phase"

# tracking code: mid-range for the band pick, then the one that brings the
# deck to 10 GHz at the preset, held through the run; the gain per code comes
# from the oscillator bench TRACK_SPAN codes either side of mid-range
TRACK_SPAN = 16


def behavioural_blocks(names):
    """Subcircuits of the behavioural library named, with its models."""
    text = (ROOT / "model" / "behavioural.sp").read_text()
    everything = set(subcircuits(text))
    keep = set(names) | {"bh_sampler"}
    return drop(text, everything - keep)


def control(name, net, edges, vdd, series=200):
    """A vdd-level control through a source resistance, with 50 ps edges."""
    points = ["0", "0" if edges[0][1] == 0 else str(vdd)]
    level = edges[0][1]
    for when, new in edges[1:]:
        points += [f"{when}n", str(vdd * level), f"{when + 0.05}n", str(vdd * new)]
        level = new
    return (f"v{name} {net}_source 0 pwl({' '.join(points)})\n"
            f"r{name} {net}_source {net} {series}")


@functools.lru_cache(maxsize=None)
def frequency_of(band, vctrl, swapped):
    """Oscillator frequency at this corner from the oscillator bench's decks."""
    if "dco" in swapped:
        code = band
        return (9.2e9 + 52e6 * code + 145e6 * (vctrl - 0.625))
    return dco.frequency(band, vctrl) * 1e9


def tracking_gain(band):
    """Frequency change per tracking code at this band and mid-range vctrl, Hz."""
    low = dco.frequency(band, VCTRL_MID, TRACK_MID - TRACK_SPAN) * 1e9
    high = dco.frequency(band, VCTRL_MID, TRACK_MID + TRACK_SPAN) * 1e9
    return (high - low) / (2 * TRACK_SPAN)


def predicted_error(error_hz, gain_hz, code):
    """Frequency error that a tracking code should leave, linear in the code, Hz.

    error_hz is the frequency above 10 GHz at the mid code and gain_hz the
    change per code. The figure is a prediction from the oscillator bench's
    gain, not a measurement of the deck.
    """
    if not (math.isfinite(error_hz) and math.isfinite(gain_hz)) or abs(gain_hz) < 1e3:
        raise MeasureError(f"no prediction for {error_hz} Hz at {gain_hz} Hz a code")
    if not 0 <= code < TRACK_CODES:
        raise MeasureError(f"tracking code {code} outside 0 to {TRACK_CODES - 1}")
    return error_hz + (code - TRACK_MID) * gain_hz


def tracking_code(error_hz, gain_hz):
    """Tracking code nearest to cancelling a frequency error, and the error it should leave.

    The code stays within the DAC's range.
    """
    if not (math.isfinite(error_hz) and math.isfinite(gain_hz)) or abs(gain_hz) < 1e3:
        raise MeasureError(f"no tracking code for {error_hz} Hz at {gain_hz} Hz a code")
    code = min(max(TRACK_MID - round(error_hz / gain_hz), 0), TRACK_CODES - 1)
    return code, predicted_error(error_hz, gain_hz, code)


def pick_band(swapped):
    """Band code whose mid-range frequency lies nearest 10 GHz, its gain and vctrl there."""
    low, high = 0, 31
    while low < high:
        middle = (low + high + 1) // 2
        f = frequency_of(middle, VCTRL_MID, swapped)
        print(f"band {middle}: {f / 1e9:.4f} GHz at {VCTRL_MID} V", flush=True)
        if f <= TARGET_HZ:
            low = middle
        else:
            high = middle - 1
    band = low
    if band < 31:
        below = frequency_of(band, VCTRL_MID, swapped)
        above = frequency_of(band + 1, VCTRL_MID, swapped)
        if above - TARGET_HZ < TARGET_HZ - below:
            band += 1
    f_low, kvco = band_gain(band, swapped)
    vctrl = VCTRL_MID - KVCO_SPAN / 2 + (TARGET_HZ - f_low) / kvco
    gain = "" if "dco" in swapped else f"Kvco {kvco / 1e6:.1f} MHz/V, "
    print(f"band {band}: {gain}10 GHz at {vctrl:.3f} V", flush=True)
    return band, clamped(vctrl), kvco


def band_gain(band, swapped):
    """Frequency at the low end of the Kvco span and Kvco across it, Hz and Hz/V."""
    f_low = frequency_of(band, VCTRL_MID - KVCO_SPAN / 2, swapped)
    f_high = frequency_of(band, VCTRL_MID + KVCO_SPAN / 2, swapped)
    return f_low, (f_high - f_low) / KVCO_SPAN


def clamped(vctrl):
    if not VCTRL_LOW <= vctrl <= VCTRL_HIGH:
        print(f"warning: 10 GHz needs vctrl {vctrl:.3f} V", flush=True)
    return min(max(vctrl, VCTRL_LOW), VCTRL_HIGH)


def step_ps(vctrl, size=STEP_PS):
    """Signed phase step, positive when phase 0 starts late.

    The step sends vctrl away from the nearer end of its range, because the
    pump's output clips about 0.3 V above mid-range and its saturated current
    moves vctrl by about that much through the filter resistor.
    """
    return size if vctrl <= VCTRL_MID else -size


def deck_text(corner, band, vctrl, swapped, hbts, t_stop_ns, sampler_ics, nodesets=(),
              open_loop=False, track=TRACK_MID, sequence=SETTLING, step=STEP_PS, lock_ps=0.0):
    """The closed-loop deck, or with open_loop its start alone, which writes the tank."""
    vdd, vcc = corner["vdd"], corner["vcc"]
    bits = [(band >> i) & 1 for i in range(5)]
    lines = [
        f"vvdd vdd 0 {vdd}",
        f"vvcc vcc 0 {vcc}",
        "vvss vss 0 0",
        # reference: 600 mV peak behind 50 ohm, ac coupled, delayed by
        # v(ref_phase) in ns, which eases to its new value in about 50 ps
        "vref_phase_source ref_phase_source 0 0",
        "rref_phase ref_phase_source ref_phase 1k",
        "cref_phase ref_phase 0 50f",
        f"bref ref_source 0 v = {2 * REF_PEAK}*sin({2 * math.pi * REFERENCE_HZ}*(time - v(ref_phase)*1e-9))",
        "cref_block ref_source ref_block 200p",
        "rref_source ref_block ref 50",
        # lane load
        "rload clk_p clk_n 100",
    ]
    for i, bit in enumerate(bits):
        lines.append(control(f"band{i}", f"band{i}", [(0, bit)], vdd))
    for i, bit in enumerate((track >> i) & 1 for i in range(7)):
        lines.append(control(f"track{i}", f"track{i}", [(0, bit)], vdd))
    lines += [
        control("osc_on", "osc_on", [(0, 1)], vdd),
        control("clock_on", "clock_on", [(0, 1)], vdd),
        control("window_on", "window_on", [(0, 1)], vdd),
        # mid-range preset, frozen samplers released
        control("preset_sel", "preset_sel", [(0, 0)], vdd),
        control("freeze", "freeze", [(0, 0)], vdd),
        control("ac_zero", "ac_zero", [(0, 0)], vdd),
        control("driver_on", "driver_on", [(0, 1)], vdd),
        control("helper_on", "helper_on", [(0, 1)], vdd),
        control("div_rst", "div_rst", [(0, 1), (T_DIVIDER_RESET, 0)], vdd),
        control("run_req", "run_req", [(0, 0), (sequence.run, 1)], vdd),
        control("preset_on", "preset_on", [(0, 1), (sequence.close, 0)], vdd),
        # the pump starts while the preset still holds vctrl and needs about
        # 8 ns to settle, so it is on well before the step
        control("loop_on", "loop_on", [(0, 0), (T_PUMP_ON, 1)], vdd),
        control("flag_clear", "flag_clear", [(0, 1), (sequence.close + 5, 0)], vdd),
        "xchip ref clk_p clk_n band0 band1 band2 band3 band4",
        "+ track0 track1 track2 track3 track4 track5 track6 osc_on clock_on run_req",
        "+ loop_on preset_on preset_sel freeze ac_zero window_on helper_on driver_on flag_clear div_rst",
        "+ flag_up flag_dn below above present ref16 vdd vcc vss girdclk_analog",
        # kick the tank out of its balanced operating point
        f"ikick xchip.tank_n xchip.tank_p pulse(0 2m {T_KICK}n 10p 10p 50p 1)",
    ]
    lines += [f".nodeset v({node})={value:.6g}" for node, value in nodesets]
    lines += [f".ic v({node})={value:.5g}" for node, value in sampler_ics]
    saved = {"ref", "vdd", "xchip.vcm", "xchip.phi0", "xchip.vctrl", "flag_up", "flag_dn",
             "xchip.up", "xchip.dn", "xchip.run", "xchip.tank_p", "xchip.tank_n",
             "xchip.ref4", "xchip.osc32", "xchip.s0"}
    if sequence.align is not None:
        saved |= {"xchip.xfilter.top", "xchip.vpreset"}
    for _, collector, emitter in hbts:
        saved |= {collector, emitter}
    saved = sorted(saved - {"0"})
    vectors = " ".join(f"v({n})" for n in saved) + " i(vvdd) i(vvcc)"
    lines += [".option method=trap", ".control", spice.WRDATA_SETUP]
    if open_loop:
        lines += [
            "save v(xchip.tank_p) v(xchip.tank_n)",
            f"tran 1p {t_stop_ns}n 0 2p",
            "wrdata tank.txt v(xchip.tank_p) v(xchip.tank_n)",
            ".endc",
        ]
        return "\n".join(lines), saved
    lines += [
        f"save {vectors}",
        # stop before the loop closes, find where phase 0 fell against the
        # reference after the restart, and move the reference by the step
        f"stop when time > {sequence.align or sequence.step}n",
        f"tran 1p {t_stop_ns}n 0 2p",
        f"meas tran phi_fall when v(xchip.phi0)={vdd / 2} fall=LAST",
        "meas tran ref_rise when v(ref)=v(xchip.vcm) rise=LAST",
        "let restart_error = phi_fall - ref_rise",
        f"let restart_error = restart_error - {1 / REFERENCE_HZ}*floor(restart_error*{REFERENCE_HZ} + 0.5)",
        "print restart_error",
    ]
    signed = f"({step_ps(vctrl, step) * 1e-3:.6g})"
    if sequence.align is None:
        lines += [f"let reference_shift = restart_error*1e9 - {signed}"]
    else:
        # put phase 0 on its lock point until the step
        lines += [
            f"let reference_shift = restart_error*1e9 - ({lock_ps * 1e-3:.6g})",
            "alter vref_phase_source dc = $&reference_shift",
            "delete all",
            f"stop when time > {sequence.step}n",
            "resume",
            f"let reference_shift = reference_shift - {signed}",
        ]
    lines += [
        "alter vref_phase_source dc = $&reference_shift",
        "delete all",
        "resume",
        f"wrdata loop.txt {vectors}",
        "rusage time",
        ".endc",
    ]
    return "\n".join(lines), saved


def netlist_for(corner, swapped):
    """Cells as transistors, less the blocks swapped for behavioural ones."""
    cells = Path(corner["netlist"]).read_text()
    text = drop(cells, swapped) + behavioural_blocks(swapped)
    parents = ["girdclk_analog"]
    if "phase_array" not in swapped:
        parents = ["johnson_counter", "phase_array"] + parents
    for name in parents:
        text += (ROOT / "spice" / f"{name}.sp").read_text() + "\n"
    return text


PRERUN_NS = 12.0
PRERUN_RUN_NS = 2.0
AC_PHASES = (1, 3, 4, 5, 7)


def prerun_text(corner, shift_ps):
    """Phase array alone, with the reference moved shift_ps earlier against its clock."""
    vdd, vcc = corner["vdd"], corner["vcc"]
    # delay rather than phase, so the dc block starts without a charge to lose
    period_ps = 1e12 / REFERENCE_HZ
    reference_delay_ps = (-shift_ps) % period_ps
    lines = [
        f"vvdd vdd 0 {vdd}",
        f"vvcc vcc 0 {vcc}",
        "xbias ibias_dco ibias_buf ibias_pa ibias_sampler ibias_pump ibias_ref ibias_hp ibias_drv ibias_clk ibias_tune ibias_win vdd vcc 0 bias",
        "xload_dco ibias_dco ibias_dco 0 0 sg13_hv_nmos w=2u l=0.5u",
        "xload_hp ibias_hp ibias_hp 0 0 sg13_hv_nmos w=2u l=0.5u",
        "xload_drv ibias_drv ibias_drv 0 0 sg13_hv_nmos w=2u l=0.5u",
        "xload_tune ibias_tune ibias_tune 0 0 sg13_hv_nmos w=2u l=0.5u",
        "xload_win ibias_win ibias_win 0 0 sg13_hv_nmos w=2u l=0.5u",
        # tank stand-in behind the tank's impedance, starting at a peak: with
        # the tank balanced, the counter's operating point fails at the slow
        # corner, so the prerun moves the reference instead of the clock
        f"vtank_p tank_source_p 0 sin({vcc} 0.4 {TARGET_HZ} 0 0 90)",
        f"vtank_n tank_source_n 0 sin({vcc} 0.4 {TARGET_HZ} 0 0 270)",
        "rtank_p tank_source_p tank_p 150",
        "rtank_n tank_source_n tank_n 150",
        f"ven en_source 0 {vcc}",
        "ren en_source en 1k",
        "xbuffer tank_p tank_n ck_p ck_n en ibias_buf vcc 0 cml_buffer",
        f"vref ref_source 0 sin(0 {2 * REF_PEAK} {REFERENCE_HZ} {reference_delay_ps}p 0)",
        "cref_block ref_source ref_block 200p",
        "rref_source ref_block ref 50",
        "xref ref vcm ibias_ref vdd 0 ref_input",
        f"vrun run_source 0 pwl(0 0 {PRERUN_RUN_NS}n 0 {PRERUN_RUN_NS + 0.05}n {vdd})",
        "rrun run_source run 200",
        f"vclock_on clock_on 0 {vdd}",
        "xlevel_clock clock_on clock_on_hv vdd vcc 0 level_up",
        "xregulator vclk clock_on_hv ibias_clk vcc 0 clock_regulator",
        "vfreeze freeze 0 0",
        "vac_zero ac_zero 0 0",
        "xphases ck_p ck_n ref vcm run freeze ac_zero clock_on_hv s0 s1 s3 s4 s5 s7 phi0 ibias_pa ibias_sampler",
        "+ vclk vcc vdd 0 phase_array",
        "xw_phi0 phi0 0 cparasitic c=12f",
        # the pump's inputs load the samplers
        "vout out 0 0.625",
        "vloop loop_on 0 0",
        "xpump s0 s1 s3 s4 s5 s7 vcm out loop_on ibias_pump vdd 0 pump",
    ]
    holds = [f"xphases.xsample{k}.hold" for k in AC_PHASES]
    vectors = " ".join(f"v({n})" for n in ["ref", "vcm", "phi0", "s0"] + holds)
    lines += [
        ".option method=trap",
        ".control",
        spice.WRDATA_SETUP,
        f"save {vectors}",
        f"tran 1p {PRERUN_NS}n 0 2p",
        f"wrdata prerun.txt {vectors}",
        ".endc",
    ]
    return "\n".join(lines), holds


def sampler_lock_values(corner, netlist, reuse=False, lock_ps=0.0):
    """Held voltages of the ac-coupled samplers with phase 0 lock_ps after the zero crossing.

    The coupling capacitors take microseconds to charge, so the closed-loop
    run starts them with .ic at these values. A first run finds where phase
    0 falls against the reference; a second, with the reference moved by that
    much, samples at the lock point.
    """
    shift = 0.0
    for attempt in range(2):
        body, holds = prerun_text(corner, shift)
        name = f"prerun{attempt}"
        text = f"* girdclk sampler prerun\n.include \"{corner['header']}\"\n{netlist}\n{body}\n.end\n"
        if not reuse:
            spice.run(text, name, timeout_s=15 * 60)
        data = spice.read_wrdata(corner["dir"] / name / "prerun.txt")
        t = data["time"]
        _, errors = phase_errors(t, data["v(ref)"], data["v(vcm)"], data["v(phi0)"],
                                 corner["vdd"] / 2, t_from=(PRERUN_NS - 4) * 1e-9)
        error_ps = float(np.mean(errors)) * 1e12
        print(f"prerun {attempt}: phase 0 falls {error_ps:.1f} ps after the zero crossing", flush=True)
        if attempt == 0:
            shift -= error_ps - lock_ps
    if abs(error_ps - lock_ps) > 10:
        raise MeasureError(f"prerun left phase 0 {error_ps:.1f} ps from the zero crossing, "
                           f"not {lock_ps:.1f}")
    values = {}
    slope = 2 * math.pi * REFERENCE_HZ * REF_PEAK * 1e-12
    for k, node in zip(AC_PHASES, holds):
        # take out the residual error along the sine's ideal slope
        held = float(data[f"v({node})"][-1]) - slope * math.cos(k * math.pi / 4) * (error_ps - lock_ps)
        values[k] = held
        print(f"phase {k}: held {held:.4f} V at the lock point", flush=True)
    print(f"vcm {data['v(vcm)'][-1]:.4f} V", flush=True)
    vcm = float(data["v(vcm)"][-1])
    held = [(f"xchip.xphases.xsample{k}.hold", v) for k, v in values.items()]
    coupled = [(f"xchip.s{k}", vcm) for k in AC_PHASES]
    # the reference's dc block charges to vcm, or it would drain vcm at the start
    reference = [("xchip.vcm", vcm), ("ref", vcm), ("ref_block", vcm)]
    return held + coupled + reference


def static_phase(corner):
    """The sampler bench's nominal static phase at this corner, s, from its own prerun and static run.

    The runs go to a folder of their own, so they can run beside the loop's.
    """
    folder = corner["dir"] / STATIC_FOLDER
    wall = time.time()
    with spice.run_folder(folder):
        lock = sampler_bench.prerun(dict(corner, dir=folder))
        phase = sampler_bench.static_run(dict(corner, dir=folder), lock)
    print(f"static phase measurement took {(time.time() - wall) / 60:.1f} min of wall time", flush=True)
    return phase


class WholeLines:
    """A text stream that writes each thread's output whole lines at a time.

    print writes its text and its newline separately, so two threads printing
    at once could otherwise run two figures into one line.
    """

    def __init__(self, stream):
        self.stream = stream
        self.lock = threading.Lock()
        self.local = threading.local()

    def write(self, text):
        whole, newline, rest = (getattr(self.local, "pending", "") + text).rpartition("\n")
        self.local.pending = rest
        if newline:
            with self.lock:
                self.stream.write(whole + newline)
        return len(text)

    def flush(self):
        with self.lock:
            self.stream.flush()

    def __getattr__(self, name):
        return getattr(self.stream, name)


def operating_point(corner, netlist, band, vctrl):
    """Node voltages of the whole deck at its starting point, through the held-vclk aids."""
    body, _ = deck_text(corner, band, vctrl, [], [], 1.0, [])
    return spice.operating_point(corner, netlist, body)


# The tank starts in about 3 ns, but its bias creeps for tens of ns once it
# swings, so the window ends as late as the counter's start allows.
FREQUENCY_FROM_NS = 5.5
FREQUENCY_TO_NS = SETTLING.run - 0.5


def deck_frequency(corner, netlist, band, vctrl, nodesets):
    """Oscillator frequency of the whole deck, held by the preset, before the restart."""
    body, _ = deck_text(corner, band, vctrl, [], [], FREQUENCY_TO_NS, [], nodesets, open_loop=True)
    name = f"frequency_band{band:02d}"
    text = f"* girdclk open-loop frequency\n.include \"{corner['header']}\"\n{netlist}\n{body}\n.end\n"
    spice.run(text, name, timeout_s=15 * 60)
    data = spice.read_wrdata(corner["dir"] / name / "tank.txt")
    tank = data["v(xchip.tank_p)"] - data["v(xchip.tank_n)"]
    return frequency(data["time"], tank, 0.0, FREQUENCY_FROM_NS * 1e-9)


def band_from_deck(corner, netlist, band, nodesets):
    """Band nearest 10 GHz for the whole deck at its mid-range preset, and its error there, Hz.

    The band pick uses the oscillator bench, whose loads differ a little from
    the deck's. vpreset comes from tune_dac at mid-range, so the loop closes
    with whatever frequency error that band leaves, as it does after the
    band search. One more run on the next band is made when the first is
    more than half a band step from 10 GHz.
    """
    errors = {}
    for attempt in range(2):
        f = deck_frequency(corner, netlist, band, VCTRL_MID, nodesets)
        errors[band] = f - TARGET_HZ
        print(f"whole deck on band {band} at its preset: {f / 1e9:.5f} GHz, "
              f"{errors[band] / 1e6:+.2f} MHz from 10 GHz", flush=True)
        neighbour = band - 1 if errors[band] > 0 else band + 1
        if attempt or not 0 <= neighbour <= 31 or neighbour in errors:
            break
        step = abs(frequency_of(neighbour, VCTRL_MID, ()) - frequency_of(band, VCTRL_MID, ()))
        if abs(errors[band]) <= step / 2:
            break
        band = neighbour
    band = min(errors, key=lambda b: abs(errors[b]))
    return band, errors[band]


BEHAVIOURAL_ALL = ["coil", "dco", "cml_buffer", "phase_array", "pump", "loop_filter", "ref_input",
                   "ref_squarer", "squarer_replica", "tspc_div4", "restart_sync", "helper_pfd",
                   "helper_pump", "bias", "cml_driver", "level_up"]


def arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--behavioural", default="",
                        help="comma-separated blocks to run as behavioural models")
    parser.add_argument("--run", choices=("settling", "ten_cycle"), default=None,
                        help="closed-loop run (default by corner: settling at typ, ten_cycle at "
                             "slow and fast, settling wherever --loop-ns is given)")
    parser.add_argument("--loop-ns", type=float, default=None,
                        help="settling run after the loop closes, ns (default by corner)")
    parser.add_argument("--reuse-prerun", action="store_true",
                        help="read the sampler preruns left in the run folder")
    parser.add_argument("--band", type=int, default=None, help="skip the band search")
    parser.add_argument("--vctrl", type=float, default=None)
    parser.add_argument("--track", type=int, default=None,
                        help="tracking code held through the run (default: the one that cancels "
                             "the deck's error, or mid-range with --band or behavioural blocks)")
    return parser


def argument_problem(args):
    """What is wrong with the bench's arguments, or None."""
    if args.track is not None and not 0 <= args.track < TRACK_CODES:
        return f"--track must lie from 0 to {TRACK_CODES - 1}"
    if (args.band is None) != (args.vctrl is None):
        return "--band and --vctrl go together"
    if args.run == "ten_cycle" and args.loop_ns is not None:
        return "--loop-ns sets the settling run alone"
    return None


def run_kind(corner, args):
    if args.run is not None:
        return args.run
    if args.loop_ns is not None:
        return "settling"
    return RUNS.get(corner["name"], "settling")


class InOrder:
    """An executor that runs each task at once on the calling thread."""

    def __enter__(self):
        return self

    def __exit__(self, *failure):
        return False

    def submit(self, function, *args):
        future = Future()
        try:
            future.set_result(function(*args))
        except Exception as failure:
            future.set_exception(failure)
        return future


def transistor_loop(corner, args=None, report=True):
    """The closed loop on the whole transistor deck at one corner, and its figures.

    args are the bench's own arguments (the defaults when None). With report
    the figures are printed as "name = value" lines as they are measured.
    Returns a dict: the run ("settling" or "ten_cycle"), its figures, the
    reference crossings after the loop closes and the phase error at each (s,
    positive when phi0 is late), the times at which the reference moves and
    the loop closes, the signed step, the start error and the lock point (s).
    The ten-cycle run's lock point is the phase at which it started.
    """
    if args is None:
        args = arguments().parse_args([])
    problem = argument_problem(args)
    if problem:
        raise ValueError(problem)
    swapped = [b for b in args.behavioural.split(",") if b]
    if swapped == ["all"]:
        swapped = list(BEHAVIOURAL_ALL)
    kind = run_kind(corner, args)
    settling = kind == "settling"
    sequence = SETTLING if settling else TEN_CYCLE
    figures = {}

    def figure(name, value, spec=""):
        figures[name] = value
        if report:
            print(f"{name} = {value:{spec}}", flush=True)

    print(f"loop bench at {corner['name']}, behavioural: {', '.join(swapped) or 'none'}", flush=True)

    netlist = netlist_for(corner, swapped)
    hbts = hbt_terminals(netlist, "girdclk_analog", "xchip")
    models = hbt_models(netlist, "girdclk_analog", "xchip")
    print(f"{len(hbts)} HBTs in the deck", flush=True)
    deck_body = netlist + "\n"
    header = f'.include "{corner["header"]}"\n'

    if settling:
        loop_ns = args.loop_ns if args.loop_ns is not None else T_LOOP.get(corner["name"], max(T_LOOP.values()))
        print(f"closed-loop run of {loop_ns:.0f} ns", flush=True)
    else:
        # one cycle more than counted, so the last counted cycle lies whole inside the record
        loop_ns = (TEN_CYCLES + 1) / REFERENCE_HZ * 1e9
        print(f"ten reference cycles closed, started in lock, restart at {sequence.run:.0f} ns", flush=True)
    t_stop = sequence.close + loop_ns
    # Run the sampler prerun beside the band pick, the operating point and the frequency
    # runs. It needs none of them, and the typical loop run is the longest path of a whole
    # sign-off. At typ the sampler bench's static run follows it on the same side thread,
    # and the loop run need not wait for it. The ten-cycle run is short, so there the
    # prerun runs in order and the bench keeps to one ngspice run at a time.
    with ThreadPoolExecutor(max_workers=1) if settling else InOrder() as side:
        prerun = static = None
        lock_ps = 0.0
        if not settling and not swapped:
            # The ten-cycle run starts where the whole detector gives no current, which is the
            # sampler bench's static phase, so the samplers' holds and phase 0 start there.
            # Started from the crossing, the pivot's offset at slow kept the pump pushing
            # vctrl through the preset before the loop closed.
            static = side.submit(static_phase, corner)
            lock_ps = static.result() * 1e12
            print(f"ten-cycle run starts phase 0 {lock_ps:.2f} ps after the crossing", flush=True)
        if "phase_array" in swapped:
            ics = [(f"xchip.xphases.h{k}", VCM_NOMINAL + REF_PEAK * math.sin(k * math.pi / 4))
                   for k in AC_PHASES]
        else:
            prerun = side.submit(sampler_lock_values, corner, netlist, args.reuse_prerun, lock_ps)
        if settling and corner["name"] in STATIC_CORNERS and not swapped:
            static = side.submit(static_phase, corner)
        elif settling and corner["name"] in STATIC_CORNERS:
            print("static phase not measured: behavioural blocks in the loop", flush=True)

        kvco = None
        if args.band is None:
            band, vctrl, kvco = pick_band(tuple(swapped))
            # a behavioural oscillator's gain is its own constant, not a figure
            if "dco" not in swapped:
                figure("kvco_mhz_per_v", kvco / 1e6, ".2f")
        else:
            band, vctrl = args.band, args.vctrl
        start = {} if swapped else operating_point(corner, netlist, band, vctrl)
        track = TRACK_MID if args.track is None else args.track
        if not swapped and args.vctrl is None:
            # The band search leaves up to half a band step, and C1 then takes a tail of about
            # R C1 to charge to the new vctrl: from -17 MHz at typ the last 20 cycles still
            # drifted 2.1 ps after 100 ns. The bench therefore starts the loop where a
            # calibration of the tracking code as well would leave it, within half a code.
            band, error = band_from_deck(corner, netlist, band, list(start.items()))
            figure("preset_error_mhz", error / 1e6, ".2f")
            gain = tracking_gain(band)
            if args.track is None:
                track, predicted = tracking_code(error, gain)
            else:
                predicted = predicted_error(error, gain, track)
            figure("tracking_gain_mhz_per_code", gain / 1e6, ".3f")
            figure("track_code", track)
            figure("preset_error_predicted_mhz", predicted / 1e6, ".2f")
            print("preset_error_predicted_mhz is the error at the mid code less the oscillator "
                  "bench's gain times the code's distance from it, not a measurement", flush=True)
            vctrl = clamped(VCTRL_MID - predicted / kvco)
        if prerun is not None:
            ics = prerun.result()
        print(f"tracking code {track}", flush=True)
        if "xchip.vpreset" in start:
            figure("vpreset_v", start["xchip.vpreset"], ".4f")
        step = step_ps(vctrl, STEP_PS if settling else TEN_CYCLE_STEP_PS)

        def loop_text(seeds):
            body, saved = deck_text(corner, band, vctrl, swapped, hbts, t_stop, ics, seeds, track=track,
                                    sequence=sequence, step=abs(step), lock_ps=lock_ps)
            return f"* girdclk closed loop\n{header}{deck_body}{body}\n.end\n", saved

        text, saved = loop_text(list(start.items()))
        if static is not None and static.done():
            static.result()
        wall = time.time()
        try:
            log = spice.run(text, "loop", timeout_s=130 * 60)
        except spice.SimulationError:
            # The operating point above holds the mid code and the first band tried. At fast the
            # run found no operating point from it with the code two steps away, and the final
            # deck solved with the seeding aid from it. At slow that aided solve failed where the
            # run itself solved, so it comes only after the run's own failure.
            if not start or not spice.operating_point_failed(corner["dir"] / "loop" / "loop.log"):
                raise
            print("the loop run found no operating point from the first one, so the final deck is "
                  "solved again, seeded with it", flush=True)
            final, _ = deck_text(corner, band, vctrl, swapped, hbts, 1.0, [], track=track)
            start = spice.reseeded_operating_point("operating_point_final", corner, netlist, final,
                                                   start.items())
            text, saved = loop_text(list(start.items()))
            log = spice.run(text, "loop", timeout_s=130 * 60)
        print(f"loop run took {(time.time() - wall) / 60:.1f} min of wall time", flush=True)

        # fail on a failed static run before any figure is read
        static_figure = static.result() if static is not None else None
        cpu = re.findall(r"Total analysis time \(seconds\) = ([0-9.]+)", log)
        restart = re.search(r"^restart_error = ([-+0-9.e]+)", log, re.M)
        if not restart:
            raise MeasureError("the loop run printed no restart error")
        data = spice.read_wrdata(corner["dir"] / "loop" / "loop.txt")
        t = data["time"]
        if t[-1] < (t_stop - 0.01) * 1e-9:
            raise MeasureError(f"the loop run ended at {t[-1] * 1e9:.2f} ns, not {t_stop} ns")

    result = {"corner": corner["name"], "run": kind, "figures": figures,
              "step_time": sequence.step * 1e-9, "close_time": sequence.close * 1e-9,
              "step": step * 1e-12}
    figure("band", band)
    figure("vctrl_lock_estimate_v", vctrl, ".4f")
    if settling:
        settling_figures(corner, data, saved, hbts, models, sequence, static_figure, figure, result)
    else:
        lock = static_figure if static_figure is not None else 0.0
        ten_cycle_figures(corner, data, saved, hbts, models, sequence, band, kvco, swapped, lock, figure,
                          result)
    figure("vctrl_final_v", float(data["v(xchip.vctrl)"][-1]), ".4f")
    figure("restart_error_ps", float(restart.group(1)) * 1e12, ".1f")
    if cpu:
        figure("cpu_minutes", sum(float(c) for c in cpu) / 60, ".2f")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figure("bench_cpu_minutes", (children.ru_utime + children.ru_stime) / 60, ".2f")
    return result


def largest_vce(t, data, saved, hbts, models, figure):
    """Every HBT against its own rating over the whole run, start-up and restart included."""
    if not hbts:
        return
    voltages = {n: data[f"v({n})"] for n in saved}
    vce = largest_vce_by_family(t, hbts, models, voltages)
    for family, (peak, where, rating) in vce.items():
        figure(f"vce_max_{family}_v", peak, ".3f")
        print(f"largest Vce of {family} in {where}, rated {rating} V", flush=True)


def settling_figures(corner, data, saved, hbts, models, sequence, static_figure, figure, result):
    """Lock figures of the settling run, its last 20 cycles taken as locked."""
    t = data["time"]
    times, errors = phase_errors(t, data["v(ref)"], data["v(xchip.vcm)"], data["v(xchip.phi0)"],
                                 corner["vdd"] / 2, t_from=sequence.close * 1e-9)
    print("phase error per reference cycle, ps:")
    print(" ".join(f"{e * 1e12:.1f}" for e in errors), flush=True)
    lock_window = t[-1] - SETTLE_CYCLES / REFERENCE_HZ
    power = mean_power(t, [(data["i(vvdd)"], corner["vdd"]), (data["i(vvcc)"], corner["vcc"])],
                       lock_window, t[-1])
    flags = 0
    for name in ("v(xchip.up)", "v(xchip.dn)"):
        flags += crossings(t, data[name], corner["vdd"] / 2, "rise", lock_window).size

    locked = lock_point(errors, SETTLE_CYCLES)
    figure("lock_point_ps", locked * 1e12, ".2f")
    if static_figure is not None:
        figure("static_phase_nominal_ps", static_figure * 1e12, ".2f")
        figure("lock_point_difference_ps", lock_point_difference(locked, static_figure) * 1e12, ".2f")
    figure("lock_drift_ps", drift(errors, SETTLE_CYCLES) * 1e12, ".3f")
    start = start_error(errors, SETTLE_CYCLES)
    figure("start_error_ps", start * 1e12, ".2f")
    figure("power_mw", power * 1e3, ".2f")
    figure("helper_flags", flags)
    largest_vce(t, data, saved, hbts, models, figure)
    vctrl_slope = fitted_slope(t, data["v(xchip.vctrl)"], lock_window, t[-1])
    figure("vctrl_slope_mv_per_us", vctrl_slope * 1e-3, ".2f")
    result.update(cycle_times=times, errors=errors, start_error=start, lock_point=locked)


def ten_cycle_figures(corner, data, saved, hbts, models, sequence, band, kvco, swapped, lock, figure,
                      result):
    """Count and correction of the ten-cycle run, under names that no lock row reads.

    The lock rows at these corners read the fitted model's settling run. lock
    is the phase at which the run started, s after the crossing.
    """
    t = data["time"]
    close = sequence.close * 1e-9
    ref, vcm, phi0 = data["v(ref)"], data["v(xchip.vcm)"], data["v(xchip.phi0)"]
    figure("ten_cycle_step_ps", result["step"] * 1e12, ".1f")

    # count phi0's falls in each reference cycle
    ref_times, counts = falls_per_cycle(t, ref, vcm, phi0, corner["vdd"] / 2, close, TEN_CYCLES)
    print("phi0 falls per reference cycle: " + " ".join(str(c) for c in counts), flush=True)
    figure("ten_cycle_falls", int(counts.sum()))
    figure("ten_cycle_miscounted_cycles", int(np.count_nonzero(counts != 1)))
    if np.any(counts != 1):
        raise MeasureError(f"phi0 fell {counts.sum()} times in {TEN_CYCLES} reference cycles")

    # per-cycle errors from the zero crossing
    times, errors = phase_errors(t, ref, vcm, phi0, corner["vdd"] / 2, t_from=close)
    times, errors = times[:TEN_CYCLES], errors[:TEN_CYCLES]
    if times.size != TEN_CYCLES or np.max(np.abs(times - ref_times)) > 1e-12:
        raise MeasureError("the counted cycles and the measured errors disagree")
    print("phase error per reference cycle, ps:")
    print(" ".join(f"{e * 1e12:.1f}" for e in errors), flush=True)
    figure("ten_cycle_lock_point_ps", lock * 1e12, ".2f")
    figure("ten_cycle_first_error_ps", errors[0] * 1e12, ".2f")
    figure("ten_cycle_last_error_ps", errors[-1] * 1e12, ".2f")

    # judge the correction's sign
    if kvco is None:
        _, kvco = band_gain(band, tuple(swapped))
    period = 1 / REFERENCE_HZ
    vctrl = data["v(xchip.vctrl)"]
    before = mean_level(t, vctrl, close - period, close)
    after = mean_level(t, vctrl, ref_times[-1] - period / 2, ref_times[-1] + period / 2)
    shrinks, vctrl_right = correction_signs(errors - lock, after - before, kvco)
    figure("ten_cycle_vctrl_start_v", before, ".4f")
    if "v(xchip.xfilter.top)" in data:
        figure("ten_cycle_c1_start_v", float(np.interp(close, t, data["v(xchip.xfilter.top)"])), ".4f")
    figure("ten_cycle_vctrl_change_mv", (after - before) * 1e3, ".2f")
    figure("ten_cycle_error_shrinks", int(shrinks))
    figure("ten_cycle_vctrl_right", int(vctrl_right))
    figure("ten_cycle_sign_right", int(shrinks and vctrl_right))

    # power and helper over the ten cycles
    window = (ref_times[0] - period / 2, ref_times[-1] + period / 2)
    power = mean_power(t, [(data["i(vvdd)"], corner["vdd"]), (data["i(vvcc)"], corner["vcc"])], *window)
    figure("ten_cycle_power_mw", power * 1e3, ".2f")
    pulses = 0
    for name in ("v(xchip.up)", "v(xchip.dn)"):
        rises = crossings(t, data[name], corner["vdd"] / 2, "rise", window[0])
        pulses += np.count_nonzero(rises <= window[1])
    figure("ten_cycle_helper_pulses", int(pulses))
    largest_vce(t, data, saved, hbts, models, figure)
    result.update(cycle_times=times, errors=errors, start_error=abs(float(errors[0]) - lock), lock_point=lock)


def main():
    parser = arguments()
    args = parser.parse_args()
    problem = argument_problem(args)
    if problem:
        parser.error(problem)
    transistor_loop(spice.corner(), args)


if __name__ == "__main__":
    sys.stdout = WholeLines(sys.stdout)
    try:
        main()
    except (spice.SimulationError, MeasureError) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
