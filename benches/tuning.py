#!/usr/bin/env python3
"""Tuning DAC, vctrl window and reference detector bench."""

import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from girdclk import spice  # noqa: E402
from girdclk.measure import MeasureError, crossings  # noqa: E402

CODES = 128
TRACK_BITS = 7
WINDOW = {"lo": 0.580, "hi": 0.670}
PRESET = {"mid": 0.625, "search": 0.535}
VDD_STEP = 0.05

# Every code is solved by its own operating point at the DAC output before the low-pass. An operating
# point that ngspice reaches only through its transient fallback can stop before the reference loops
# or the low-pass settle, so each point also reports both loops' errors and the drop across the
# low-pass resistor, which carries no current in a true operating point.
SUPPLY_CODES = (0, 63, 64, 127)
LOOP_TOLERANCE = 10e-3
# A fresh rerun is trusted only if it repeats the first level within this share of a step.
RERUN_AGREEMENT_LSB = 0.05
MAX_RERUNS = 16

# dc sweep of vctrl through both window edges
SWEEP_FROM = 0.45
SWEEP_TO = 0.8
SWEEP_STEP = 0.0005

# preset into the loop filter: vctrl and C1 start at the ends of the vctrl range
SETTLE_STEP = 2e-9
SETTLE_STEPS = 1000
PRESET_AT = 100e-9
SETTLE_TOLERANCE = 1e-3
SETTLE_CASES = {
    "rise": {"start": 0.3, "select": 0, "level": "mid"},
    "fall": {"start": 0.95, "select": 1, "level": "search"},
}
FLAT_STEPS = 100
FLAT_TOLERANCE = 0.2e-3

# Pump current ramps the closed filter through both edges. The reference run is the same with
# en low, so the window's own RC loads both alike and only the comparators' working differs.
KICK_STEP = 2e-9
KICK_STEPS = 1300
KICK_START = 0.40
KICK_SLOPE = 187.5e3
C1_C2 = 30.4e-12
# skip the start, where the filter takes up the pump current through its resistor
KICK_SKIP_STEPS = 100

# reference path: power-up with no reference, start, then a stop
REF_PERIOD = 800e-12
REF4_PERIOD = 4 * REF_PERIOD
REF_STEP = 2e-12
REF_MAX_STEP = 50e-12
POWER_UP = 10e-9
DIVIDER_RELEASE = 30e-9
REF_START = 125 * REF_PERIOD
REF_STOP = 315 * REF_PERIOD
REF_AFTER = 750 * REF_PERIOD
REF_EDGE = 30e-12
HOLD_AFTER_EDGE = 0.2e-9

# fast path of vtrack: preset_on rises with vtrack at 0 V, the code then takes 32-code steps up
# and down, and preset_on falls at each release code
FAST_STEP = 2e-9
FAST_EDGE = 50e-12
FAST_START = 0.2e-6
FAST_WINDOW = 1.5e-6
FAST_WATCH = 0.5e-6
POWERUP_CODE = 64
STEP_CODES = (96, 64, 32, 64)
RELEASE_CODES = (64, 0, 127)
SETTLE_LSB = 0.25
# the DAC's level is the mean of steer_out over the last part of each window
LEVEL_SPAN = 0.3e-6
LEVEL_FLAT_LSB = 0.05
# vtrack after a release, once the switch has opened
RELEASE_FROM = 50e-9
RELEASE_TO = 150e-9
RELEASE_FLAT_LSB = 0.05
# fit of a first-order step with a slew limit
SLOPE_SPAN = 10e-9
TAU_UPPER = 0.3
TAU_LOWER = 0.03
# every device of the fast path whose source is on vcc
FAST_SUPPLY = ("xbdiode", "xblift", "xbtail", "xbsource", "xbup_on", "xbup_off")
# supply current with preset_on high, read before the first release
# Trap rings on the supply current by about 2 uA from step to step, so only its mean is read.
CURRENT_GUARD = 20e-9
CURRENT_FLAT = 10e-6

SUPPLIES = """
* supplies and bias
vvdd vdd 0 {{vdd}}
vvcc vcc 0 {{vcc}}
xbias ibias_dco ibias_buf ibias_pa ibias_sampler ibias_pump ibias_ref ibias_hp ibias_drv ibias_clk ibias_tune ibias_win vdd vcc 0 bias
xload_dco ibias_dco ibias_dco 0 0 sg13_hv_nmos w=2u l=0.5u
xload_buf ibias_buf ibias_buf 0 0 sg13_hv_nmos w=2u l=0.5u
xload_pa ibias_pa ibias_pa 0 0 sg13_hv_nmos w=2u l=0.5u
xload_sampler ibias_sampler ibias_sampler 0 0 sg13_hv_nmos w=2u l=0.5u
xload_pump ibias_pump ibias_pump 0 0 sg13_hv_nmos w=2u l=0.5u
xload_ref ibias_ref ibias_ref 0 0 sg13_hv_nmos w=2u l=0.5u
xload_hp ibias_hp ibias_hp 0 0 sg13_hv_nmos w=2u l=0.5u
xload_drv ibias_drv ibias_drv 0 0 sg13_hv_nmos w=2u l=0.5u
xload_clk ibias_clk ibias_clk 0 0 sg13_hv_nmos w=2u l=0.5u
"""

DAC = """
* code and preset select through kit buffers
vsel sel_source 0 {select}
xsel sel sel_source vdd 0 sg13g2_buf_1
{bits}
vidd_dac vdd vdd_dac 0
vicc_dac vcc vcc_dac 0
xdac sel preset_on track0 track1 track2 track3 track4 track5 track6 vpreset vtrack win_lo win_hi ibias_tune vdd_dac vcc_dac 0
+ tune_dac
"""

LEVELS = SUPPLIES + DAC + """
* fast path of vtrack off
vpreset_on preset_on 0 0

* window comparators on a swept vctrl, each output into a kit inverter
vvctrl vctrl 0 0.625
ven en_source 0 {{vdd}}
xen en en_source vdd 0 sg13g2_buf_1
vidd_win vdd vdd_win 0
xwin vctrl win_lo win_hi en below above ibias_win vdd_win 0 vctrl_window
xbelow below_n below vdd 0 sg13g2_inv_1
xabove above_n above vdd 0 sg13g2_inv_1

* Leave KLU off. With it code 121 found no operating point at typ, and the transient fallback
* left vtrack's 20 pF at 0.42 V, which pulled the output 16.6 mV low through 800 kOhm.
.control
{wrdata_setup}
{control}
.endc
"""

LEVELS_SWEEPS = """dc vsel 0 {vdd} {vdd}
wrdata select.txt v(vpreset)
dc vvctrl {sweep_from} {sweep_to} {sweep_step}
wrdata window.txt v(below) v(above)"""

SETTLE = SUPPLIES + DAC + """xload_win ibias_win ibias_win 0 0 sg13_hv_nmos w=2u l=0.5u

* preset into the loop filter
vpreset_on preset_source 0 pwl(0 0 {preset_at} 0 {preset_end} {{vdd}})
xpreset preset_on preset_source vdd 0 sg13g2_buf_1
vloop loop_on 0 0
xfilter vctrl mid loop_on preset_on vpreset ibias_hp vdd 0 loop_filter
.ic v(vctrl)={start} v(mid)={start} v(xfilter.top)={start}

.option method=trap
.control
{wrdata_setup}
tran {step} {stop} 0 {step}
wrdata settle.txt v(vctrl) v(xfilter.top) v(vpreset)
.endc
"""

KICK = SUPPLIES + DAC + """
* pump current ramping the closed loop filter
vloop loop_source 0 {{vdd}}
xloop loop_on loop_source vdd 0 sg13g2_buf_1
vpreset_on preset_on 0 0
xfilter vctrl mid loop_on preset_on vpreset ibias_hp vdd 0 loop_filter
ipump 0 vctrl {current}
.ic v(vctrl)={start} v(mid)={start} v(xfilter.top)={start} v(xwin.sense)={start}

{window}

.option method=trap reltol=1e-4
.control
{wrdata_setup}
tran {step} {stop} 0 {step}
wrdata kick.txt v(vctrl) v(below) v(above) i(vidd_win)
.endc
"""

KICK_WINDOW = """* window comparators
ven en_source 0 {enable}
xen en en_source vdd 0 sg13g2_buf_1
vidd_win vdd vdd_win 0
xwin vctrl win_lo win_hi en below above ibias_win vdd_win 0 vctrl_window
xbelow below_n below vdd 0 sg13g2_inv_1
xabove above_n above vdd 0 sg13g2_inv_1"""

FAST = SUPPLIES + """xload_win ibias_win ibias_win 0 0 sg13_hv_nmos w=2u l=0.5u

* code and preset_on through kit buffers
vsel sel 0 0
{sources}
vidd_dac vdd vdd_dac 0
vicc_dac vcc vcc_dac 0
xdac sel preset_on track0 track1 track2 track3 track4 track5 track6 vpreset vtrack win_lo win_hi ibias_tune vdd_dac vcc_dac 0
+ tune_dac

* vtrack starts discharged, as at power-up
.ic v(vtrack)=0

.option method=trap
.control
{wrdata_setup}
op
{off_lines}
tran {step} {stop} 0 {step}
wrdata fast.txt v(vtrack) v(xdac.steer_out) i(vicc_dac)
.endc
"""

REFERENCE = """
* supply from zero, as at power-up
vvdd vdd 0 pwl(0 0 {power_up} {vdd})
vvcm vcm 0 0.6

* reference: 600 mV peak behind 50 ohm into the on-chip termination, absent until it starts
bsource source 0 v = 0.6 + 0.6*sin(7.853981634e9*time)*u(time - {start})*u({source_stop} - time)
rsource source ref 50
xterm ref vcm 0 rppd w=4u l=0.5u

* controls through kit buffers for real edges
vrst rst_source 0 pwl(0 {vdd} {release} {vdd} {release_end} 0 {rst_points})
xrst div_rst rst_source vdd 0 sg13g2_buf_1
ven en_source 0 pwl(0 {vdd} {en_points})
xen squarer_en en_source vdd 0 sg13g2_buf_1

* reference path and detector
xsquarer ref ref_square squarer_en vdd 0 ref_squarer
xref4 ref_square div_rst ref4 vdd 0 tspc_div4
xref16 ref4 div_rst ref16 vdd 0 tspc_div4
vidd_det vdd vdd_det 0
xdetect ref4 present vdd_det 0 ref_detect
xsync present_n present vdd 0 sg13g2_inv_1

.option method=trap
.control
{wrdata_setup}
tran {step} {stop} 0 {max_step}
wrdata ref.txt v(ref4) v(present) i(vidd_det)
.endc
"""


# measurements

def require(found, names, run):
    """Values of names from a run's printed figures, failing on any that is missing."""
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{run} printed no {', '.join(missing[:5])}"
                           + (f" and {len(missing) - 5} more" if len(missing) > 5 else ""))
    values = [found[name] for name in names]
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{run} printed values that are not finite")
    return values


def single_edge(x, wave, level, edge):
    """The one place where wave crosses level in the given direction."""
    found = crossings(x, wave, level, edge)
    other = crossings(x, wave, level, "fall" if edge == "rise" else "rise")
    if found.size != 1 or other.size != 0:
        raise MeasureError(f"{found.size} {edge} and {other.size} opposite crossings where one {edge} was expected")
    return float(found[0])


def window_edges(vctrl, below, above, vdd):
    """vctrl where below falls and above rises in a rising sweep."""
    low = single_edge(vctrl, below, vdd / 2, "fall")
    high = single_edge(vctrl, above, vdd / 2, "rise")
    if low >= high:
        raise MeasureError(f"the lower edge {low:.4f} V is not below the upper edge {high:.4f} V")
    return low, high


def largest_error(pairs):
    """Largest magnitude of measured less target over (measured, target) pairs."""
    pairs = list(pairs)
    if not pairs:
        raise MeasureError("no levels to compare")
    errors = [abs(measured - target) for measured, target in pairs]
    if not np.all(np.isfinite(errors)):
        raise MeasureError("a level or target that is not finite")
    return max(errors)


def steps_and_dnl(levels):
    """Mean step and largest differential nonlinearity, in steps, of a rising DAC curve."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size < 3:
        raise MeasureError(f"{levels.size} levels, too few for a step")
    if not np.all(np.isfinite(levels)):
        raise MeasureError("levels that are not finite")
    steps = np.diff(levels)
    mean = (levels[-1] - levels[0]) / (levels.size - 1)
    if mean <= 0:
        raise MeasureError("the DAC curve falls from the first code to the last")
    return mean, float(np.max(np.abs(steps / mean - 1)))


def sensitivity(low, high, supply_step):
    """Slope of a level against the supply, from values at supply less and plus one step."""
    if supply_step <= 0:
        raise MeasureError("the supply step must be positive")
    return (high - low) / (2 * supply_step)


def settling_time(t, wave, final, tolerance, start):
    """Time from start until wave stays within tolerance of final."""
    t = np.asarray(t, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if t.shape != wave.shape or t.size < 2:
        raise MeasureError("time and wave differ in length or are too short")
    after = t >= start
    if not np.any(after):
        raise MeasureError("the run ends before the step")
    outside = np.nonzero(after & (np.abs(wave - final) > tolerance))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == t.size - 1:
        raise MeasureError("the wave is still outside the tolerance at the end of the run")
    # interpolate the last exit from the band
    error_out = abs(wave[last] - final) - tolerance
    error_in = abs(wave[last + 1] - final) - tolerance
    share = error_out / (error_out - error_in) if error_out != error_in else 0.0
    return float(t[last] + share * (t[last + 1] - t[last]) - start)


def settled_value(t, wave, steps, tolerance):
    """Mean of the last steps samples, failing if they still move by more than tolerance."""
    wave = np.asarray(wave, dtype=float)
    if wave.size < steps or steps < 2:
        raise MeasureError(f"{wave.size} samples, fewer than the {steps} to judge settling")
    tail = wave[-steps:]
    if np.ptp(tail) > tolerance:
        raise MeasureError(f"the wave still moves {np.ptp(tail) * 1e3:.3f} mV at the end of the run")
    return float(np.mean(tail))


def disturbance_pp(t, wave, t_reference, reference, start):
    """Peak-to-peak of wave less reference after start, with the straight line through the difference removed."""
    t = np.asarray(t, dtype=float)
    wave = np.asarray(wave, dtype=float)
    t_reference = np.asarray(t_reference, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if t.shape != wave.shape or t_reference.shape != reference.shape:
        raise MeasureError("time and wave differ in length")
    keep = (t >= start) & (t <= t_reference[-1])
    if np.count_nonzero(keep) < 10:
        raise MeasureError("fewer than ten samples after the start")
    difference = wave[keep] - np.interp(t[keep], t_reference, reference)
    slope, offset = np.polyfit(t[keep], difference, 1)
    residual = difference - (slope * t[keep] + offset)
    return float(np.ptp(residual))


def first_edge_after(t, wave, level, edge, start):
    """Time from start to the first crossing of level in the given direction."""
    times = crossings(t, wave, level, edge, start)
    if times.size == 0:
        raise MeasureError(f"no {edge} crossing after {start * 1e9:.1f} ns")
    return float(times[0] - start)


def held(t, wave, level, start, end, high):
    """Whether wave stays above (high) or below level from start to end."""
    t = np.asarray(t, dtype=float)
    wave = np.asarray(wave, dtype=float)
    inside = (t >= start) & (t <= end)
    if not np.any(inside):
        raise MeasureError("no samples in the span")
    return bool(np.all(wave[inside] > level) if high else np.all(wave[inside] < level))


def stop_time(edges, after, delay):
    """A stop instant delay after the first edge that follows after."""
    edges = np.asarray(edges, dtype=float)
    later = edges[edges > after]
    if later.size == 0:
        raise MeasureError(f"no ref/4 edge after {after * 1e9:.1f} ns")
    return float(later[0] + delay)


def worst(*values):
    if not values:
        raise MeasureError("nothing to take the worst of")
    # refuse NaN, which max() keeps or drops by its place in the list
    if not np.all(np.isfinite(values)):
        raise MeasureError("a value that is not finite")
    return max(values)


def window_level(t, wave, start, end, flat):
    """Time-weighted mean of wave from start to end, failing if it moves by more than flat there."""
    span, values = samples_between(t, wave, start, end, 3)
    if np.ptp(values) > flat:
        raise MeasureError(f"the wave moves by {np.ptp(values):.4g}, more than {flat:.4g}, "
                           f"from {start * 1e6:.3f} to {end * 1e6:.3f} us")
    return float(np.trapezoid(values, span) / (span[-1] - span[0]))


def settle_within(t, wave, final, tolerance, start, end):
    """Time from start until wave stays within tolerance of final up to end."""
    t = np.asarray(t, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if t.shape != wave.shape:
        raise MeasureError("time and wave differ in length")
    keep = t <= end
    return settling_time(t[keep], wave[keep], final, tolerance, start)


def samples_between(t, wave, start, end, least):
    """Times and finite values of wave from start to end, at least least of them."""
    t = np.asarray(t, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if t.shape != wave.shape:
        raise MeasureError("time and wave differ in length")
    inside = (t >= start) & (t <= end)
    if np.count_nonzero(inside) < least:
        raise MeasureError(f"fewer than {least} samples from {start * 1e6:.3f} to {end * 1e6:.3f} us")
    if not np.all(np.isfinite(wave[inside])):
        raise MeasureError("samples that are not finite")
    return t[inside], wave[inside]


def step_samples(t, wave, start, end):
    return samples_between(t, wave, start, end, 10)


def time_constant(t, wave, start, end, final, upper=TAU_UPPER, lower=TAU_LOWER):
    """Time constant of a step's exponential tail, fitted where its error falls from upper to lower of the step."""
    t, wave = step_samples(t, wave, start, end)
    error = np.abs(wave - final)
    step = error[0]
    if step <= 0:
        raise MeasureError("the wave starts at its final level")
    below_upper = np.nonzero(error < upper * step)[0]
    below_lower = np.nonzero(error < lower * step)[0]
    if below_upper.size == 0 or below_lower.size == 0:
        raise MeasureError(f"the error never falls below {lower:.0%} of the step")
    first, last = below_upper[0], below_lower[0]
    if last - first < 5:
        raise MeasureError(f"{last - first} samples in the tail, too few for a time constant")
    slope = np.polyfit(t[first:last], np.log(error[first:last]), 1)[0]
    if slope >= 0:
        raise MeasureError("the error grows in the tail")
    return float(-1 / slope)


def peak_slope(t, wave, start, end, span, direction):
    """Largest slope of wave in the given direction (+1 up, -1 down), each taken over span, in V/s."""
    if direction not in (1, -1):
        raise MeasureError(f"direction must be +1 or -1, not {direction}")
    t, wave = step_samples(t, wave, start, end)
    if span <= 0 or span * 2 > t[-1] - t[0]:
        raise MeasureError("the slope span must be positive and well inside the step")
    grid = np.arange(t[0], t[-1], span / 10)
    uniform = np.interp(grid, t, wave)
    slopes = direction * (uniform[10:] - uniform[:-10]) / span
    best = float(np.max(slopes))
    if best <= 0:
        raise MeasureError(f"the wave never moves {'up' if direction > 0 else 'down'}")
    return best


def code_step(levels):
    """Step of one code from the DAC's levels at two or more codes, a dict of code and level."""
    if len(levels) < 2:
        raise MeasureError("fewer than two codes for a step")
    low, high = min(levels), max(levels)
    step = (levels[high] - levels[low]) / (high - low)
    if not np.isfinite(step) or step <= 0:
        raise MeasureError("the DAC's level does not rise from the lowest code to the highest")
    return float(step)


def offset_lsb(level, target, lsb):
    """Signed offset of level from target, in steps."""
    if lsb <= 0 or not np.isfinite(lsb):
        raise MeasureError("the step must be positive")
    if not (np.isfinite(level) and np.isfinite(target)):
        raise MeasureError("a level that is not finite")
    return float((level - target) / lsb)


# runs

def bit_sources():
    return "\n".join(f"vb{bit} b{bit}_source 0 0\nxb{bit} track{bit} b{bit}_source vdd 0 sg13g2_buf_1"
                     for bit in range(TRACK_BITS))


def code_lines(code, vdd):
    """alter lines that set every code source."""
    return [f"alter vb{bit} dc = {vdd if (code >> bit) & 1 else 0}" for bit in range(TRACK_BITS)]


def column(data, name, run):
    if name not in data:
        raise MeasureError(f"{run} wrote no {name}")
    return data[name]


def sweep_scale(data, run):
    """The swept source of a dc run's waveform file, its first column."""
    names = list(data)
    if not names or names[0].startswith(("v(", "i(")):
        raise MeasureError(f"{run} wrote no sweep column")
    return data[names[0]]


SIDES = {"low": -VDD_STEP, "nom": 0.0, "high": VDD_STEP}


def point_lines(code, side, vdd):
    """Control lines that solve one code at vdd less, at or plus one step and print its level and settling errors."""
    name = f"{side}_{code:03d}"
    return code_lines(code, vdd) + [
        f"alter vvdd dc = {vdd + SIDES[side]:.4f}", "op",
        f"let {name}_out = v(xdac.steer_out)",
        f"let {name}_ref_mv = (v(xdac.ref_sense) - v(xdac.n80))*1e3",
        f"let {name}_offset_mv = (v(xdac.offset_sense) - v(xdac.n0))*1e3",
        f"let {name}_lowpass_mv = (v(xdac.steer_out) - v(vtrack))*1e3",
        f"print {name}_out {name}_ref_mv {name}_offset_mv {name}_lowpass_mv"]


def read_point(found, code, side, run):
    """Level and the largest settling error, in volts, of one operating point."""
    name = f"{side}_{code:03d}"
    level, reference, offset, lowpass = require(
        found, [f"{name}_out", f"{name}_ref_mv", f"{name}_offset_mv", f"{name}_lowpass_mv"], run)
    return level, max(abs(reference), abs(offset), abs(lowpass)) * 1e-3


def levels_deck(where, control):
    return LEVELS.format(select=0, bits=bit_sources(), wrdata_setup=spice.WRDATA_SETUP, control=control)


def levels_run(where):
    """Every code at nominal vdd, the supply codes one step either side, then the select and window sweeps.

    Each code has an operating point of its own, because a dc sweep across the codes was slower
    and returned a stray level at a code edge.
    """
    vdd = where["vdd"]
    lines = point_lines(0, "nom", vdd) + [
        "let dac_vdd_ua = i(vidd_dac)*1e6", "let dac_vcc_ua = i(vicc_dac)*1e6",
        "let window_vdd_ua = i(vidd_win)*1e6", "let vpreset_mid = v(vpreset)",
        "let win_lo_v = v(win_lo)", "let win_hi_v = v(win_hi)",
        "print vpreset_mid win_lo_v win_hi_v dac_vdd_ua dac_vcc_ua window_vdd_ua"]
    for code in range(1, CODES):
        lines += point_lines(code, "nom", vdd)
    for side in ("low", "high"):
        for code in SUPPLY_CODES:
            lines += point_lines(code, side, vdd)
    # Set code 0 and vdd again without an operating point. One here fell back to a transient op whose
    # unsettled ladder then started both sweeps 0.6 % high.
    lines += [f"alter vvdd dc = {vdd}"] + code_lines(0, vdd)
    lines.append(LEVELS_SWEEPS.format(vdd=vdd, sweep_from=SWEEP_FROM, sweep_to=SWEEP_TO, sweep_step=SWEEP_STEP))
    log = spice.run(spice.deck("tuning levels", levels_deck(where, "\n".join(lines))), "levels")
    folder = where["dir"] / "levels"
    files = {name: spice.read_wrdata(folder / f"{name}.txt") for name in ("select", "window")}
    return spice.measures(log), files


def rerun_point(where, code, side):
    """One code and supply solved again as the first operating point of a fresh run."""
    name = f"{side}_{code:03d}"
    control = "\n".join(point_lines(code, side, where["vdd"]))
    log = spice.run(spice.deck(f"tuning level {name}", levels_deck(where, control)), f"rerun_{name}")
    return read_point(spice.measures(log), code, side, f"rerun {name}")


def suspect_codes(levels, errors, tolerance):
    """Codes whose operating point cannot be trusted as it stands.

    A code is suspect when a reference loop is off by more than tolerance, or when its level
    breaks monotonicity against a neighbour, so both codes of a falling step are named.
    """
    levels = np.asarray(levels, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if levels.ndim != 1 or levels.shape != errors.shape or levels.size < 2:
        raise MeasureError("levels and loop errors differ in length or are too few")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(errors))):
        raise MeasureError("levels or loop errors that are not finite")
    suspect = set(np.nonzero(np.abs(errors) > tolerance)[0].tolist())
    falling = np.nonzero(np.diff(levels) <= 0)[0]
    suspect.update(falling.tolist())
    suspect.update((falling + 1).tolist())
    return sorted(int(code) for code in suspect)


def judge_rerun(first, rerun, error, tolerance, lsb, agreement):
    """Level to keep after a fresh rerun, failing if the fresh point is unsettled too.

    The rerun replaces the first level. It also returns whether the two agree, which the bench reports.
    """
    if not np.isfinite(rerun) or not np.isfinite(error):
        raise MeasureError("a rerun level or loop error that is not finite")
    if abs(error) > tolerance:
        raise MeasureError(f"a reference loop is off by {abs(error) * 1e3:.2f} mV in the fresh run as well")
    if lsb <= 0:
        raise MeasureError("the step must be positive")
    return float(rerun), bool(abs(rerun - first) <= agreement * lsb)


def settle_run(where, name, case):
    stop = SETTLE_STEPS * SETTLE_STEP
    body = SETTLE.format(select="{vdd}" if case["select"] else 0, bits=bit_sources(), start=case["start"],
                         preset_at=f"{PRESET_AT:.4e}", preset_end=f"{PRESET_AT + 50e-12:.4e}",
                         wrdata_setup=spice.WRDATA_SETUP, step=f"{SETTLE_STEP:.3e}", stop=f"{stop:.4e}")
    spice.run(spice.deck(f"tuning preset {name}", body), f"settle_{name}")
    return spice.read_wrdata(where["dir"] / f"settle_{name}" / "settle.txt")


def kick_run(where, name, enable):
    stop = KICK_STEPS * KICK_STEP
    body = KICK.format(bits=bit_sources(), select=0, current=f"{KICK_SLOPE * C1_C2:.5e}", start=KICK_START,
                       window=KICK_WINDOW.format(enable="{vdd}" if enable else 0),
                       wrdata_setup=spice.WRDATA_SETUP, step=f"{KICK_STEP:.3e}", stop=f"{stop:.4e}")
    spice.run(spice.deck(f"tuning kickback {name}", body), f"kick_{name}")
    return spice.read_wrdata(where["dir"] / f"kick_{name}" / "kick.txt")


def reference_run(where, name, stop, mode):
    """Power-up, reference start and a stop at which the squarer is disabled.

    mode 'reset' also resets the dividers, so ref/4 is held high, and mode 'hold'
    leaves the dividers in the state they had at the stop.
    """
    vdd = where["vdd"]
    end = stop + REF_AFTER
    rst_points = f"{stop:.5e} 0 {stop + REF_EDGE:.5e} {vdd}" if mode == "reset" else ""
    en_points = f"{stop:.5e} {vdd} {stop + REF_EDGE:.5e} 0"
    body = REFERENCE.format(vdd=vdd, power_up=f"{POWER_UP:.4e}", start=f"{REF_START:.5e}",
                            source_stop=f"{stop:.5e}", release=f"{DIVIDER_RELEASE:.4e}",
                            release_end=f"{DIVIDER_RELEASE + REF_EDGE:.4e}", rst_points=rst_points,
                            en_points=en_points, wrdata_setup=spice.WRDATA_SETUP,
                            step=f"{REF_STEP:.3e}", max_step=f"{REF_MAX_STEP:.3e}", stop=f"{end:.5e}")
    spice.run(spice.deck(f"tuning reference {name}", body), f"ref_{name}")
    return spice.read_wrdata(where["dir"] / f"ref_{name}" / "ref.txt")


def pwl(points, edge):
    """A pwl source holding each (time, value) until the next change, which takes edge."""
    if not points or points[0][0] != 0:
        raise MeasureError("a pwl must start at time 0")
    parts = [f"0 {points[0][1]}"]
    level = points[0][1]
    last = 0.0
    for time, value in points[1:]:
        if time < last + edge:
            raise MeasureError("pwl changes closer than one edge")
        if value != level:
            parts.append(f"{time:.5e} {level} {time + edge:.5e} {value}")
            level = value
            last = time
    return "pwl(" + " ".join(parts) + ")"


def fast_schedule():
    """Changes of code and preset_on in the fast-path run, and the instants that are measured.

    events holds (time, code, preset_on). preset_on rises once vtrack has been held at 0 V,
    the code takes its 32-code steps, and preset_on then falls at each release code, rising
    again with the next code.
    """
    events = [(0.0, POWERUP_CODE, False), (FAST_START, POWERUP_CODE, True)]
    steps = []
    time = FAST_START + FAST_WINDOW
    code = POWERUP_CODE
    for target in STEP_CODES:
        steps.append((time, code, target))
        events.append((time, target, True))
        code = target
        time += FAST_WINDOW
    releases = []
    for target in RELEASE_CODES:
        if target != code:
            events.append((time, target, True))
            code = target
            time += FAST_WINDOW
        releases.append((time, target))
        events.append((time, target, False))
        time += FAST_WATCH
    return {"events": events, "powerup": FAST_START, "steps": steps, "releases": releases, "stop": time}


def fast_sources(events, vdd):
    """Code and preset_on sources, each through a kit buffer."""
    lines = []
    for bit in range(TRACK_BITS):
        points = [(time, vdd if (code >> bit) & 1 else 0) for time, code, _ in events]
        lines.append(f"vb{bit} b{bit}_source 0 {pwl(points, FAST_EDGE)}")
        lines.append(f"xb{bit} track{bit} b{bit}_source vdd 0 sg13g2_buf_1")
    points = [(time, vdd if on else 0) for time, _, on in events]
    lines.append(f"vpreset_on preset_on_source 0 {pwl(points, FAST_EDGE)}")
    lines.append("xpreset_on preset_on preset_on_source vdd 0 sg13g2_buf_1")
    return "\n".join(lines)


def fast_off_lines():
    lines = [f"let off_{name}_na = abs(@n.xdac.{name}.nsg13_hv_pmos[ids])*1e9" for name in FAST_SUPPLY]
    lines.append("let off_dac_vcc_ua = i(vicc_dac)*1e6")
    lines.append("print " + " ".join(f"off_{name}_na" for name in FAST_SUPPLY) + " off_dac_vcc_ua")
    return "\n".join(lines)


def fast_run(where, schedule):
    """The fast-path transient and the off currents of its first operating point."""
    body = FAST.format(sources=fast_sources(schedule["events"], where["vdd"]), wrdata_setup=spice.WRDATA_SETUP,
                       off_lines=fast_off_lines(), step=f"{FAST_STEP:.3e}", stop=f"{schedule['stop']:.5e}")
    log = spice.run(spice.deck("tuning fast path", body), "fast")
    return spice.measures(log), spice.read_wrdata(where["dir"] / "fast" / "fast.txt")


def main():
    where = spice.corner()
    vdd = where["vdd"]
    print(f"tuning bench at {where['name']}", flush=True)

    # static levels, DAC curve and window edges
    found, files = levels_run(where)
    preset_mid, win_lo, win_hi, dac_ua, dac_vcc_ua, window_ua = require(
        found, ["vpreset_mid", "win_lo_v", "win_hi_v", "dac_vdd_ua", "dac_vcc_ua", "window_vdd_ua"], "levels")
    select = column(files["select"], "v(vpreset)", "select sweep")
    if select.size != 2:
        raise MeasureError(f"the select sweep has {select.size} points, not 2")
    preset_search = float(select[-1])
    window = files["window"]
    edge_lo, edge_hi = window_edges(sweep_scale(window, "window sweep"), column(window, "v(below)", "window sweep"),
                                    column(window, "v(above)", "window sweep"), vdd)

    print(f"window_lo_v = {edge_lo:.5f}")
    print(f"window_hi_v = {edge_hi:.5f}")
    print(f"win_lo_level_v = {win_lo:.5f}")
    print(f"win_hi_level_v = {win_hi:.5f}")
    print(f"window_error_max_mv = {largest_error([(edge_lo, WINDOW['lo']), (edge_hi, WINDOW['hi'])]) * 1e3:.3f}")
    print(f"vpreset_mid_v = {preset_mid:.5f}")
    print(f"vpreset_search_v = {preset_search:.5f}")
    print(f"preset_error_max_mv = "
          f"{largest_error([(preset_mid, PRESET['mid']), (preset_search, PRESET['search'])]) * 1e3:.3f}")

    # DAC output before the low-pass at every code
    print(f"vtrack is xdac.steer_out, solved at every code 0 to {CODES - 1}", flush=True)
    points = {(code, side): read_point(found, code, side, "levels")
              for side in ("low", "high") for code in SUPPLY_CODES}
    points.update({(code, "nom"): read_point(found, code, "nom", "levels") for code in range(CODES)})
    levels = np.array([points[(code, "nom")][0] for code in range(CODES)])
    lsb = (levels[-1] - levels[0]) / (CODES - 1)
    if lsb <= 0:
        raise MeasureError("the DAC curve falls from the first code to the last")
    rerun = set()
    for _ in range(MAX_RERUNS + 1):
        errors = [points[(code, "nom")][1] for code in range(CODES)]
        suspects = [(code, "nom") for code in suspect_codes(levels, errors, LOOP_TOLERANCE)]
        for side in ("low", "high"):
            for code in SUPPLY_CODES:
                level, error = points[(code, side)]
                if not error <= LOOP_TOLERANCE or not abs(level - levels[code]) <= lsb:
                    suspects.append((code, side))
        suspects = [point for point in suspects if point not in rerun]
        if not suspects:
            break
        if len(rerun) + len(suspects) > MAX_RERUNS:
            raise MeasureError(f"{len(rerun) + len(suspects)} operating points to solve again, more than {MAX_RERUNS}")
        for code, side in suspects:
            first, first_error = points[(code, side)]
            level, error = rerun_point(where, code, side)
            kept, agrees = judge_rerun(first, level, error, LOOP_TOLERANCE, lsb, RERUN_AGREEMENT_LSB)
            print(f"rerun code {code} at {side} vdd: {first:.5f} V with a loop error of {first_error * 1e3:.2f} mV, "
                  f"then {kept:.5f} V with {error * 1e3:.2f} mV, {'repeated' if agrees else 'replaced'}", flush=True)
            points[(code, side)] = (kept, error)
            if side == "nom":
                levels[code] = kept
            rerun.add((code, side))
    else:
        raise MeasureError("operating points still suspect after every rerun")
    # A fresh run repeats a stray point exactly, so a fall that survives the reruns is not printed as DNL.
    falling = suspect_codes(levels, [points[(code, "nom")][1] for code in range(CODES)], LOOP_TOLERANCE)
    if falling:
        raise MeasureError("the DAC curve still falls at codes " + ", ".join(
            f"{code} ({levels[code]:.5f} V)" for code in falling) + " after a fresh run of each")
    for code, level in enumerate(levels):
        print(f"vtrack_{code:03d}_v = {level:.5f}")
    step, dnl = steps_and_dnl(levels)
    print(f"track_step_mv = {step * 1e3:.4f}")
    print(f"track_dnl_max_lsb = {dnl:.4f}")
    slopes = []
    for code in SUPPLY_CODES:
        slopes.append(abs(sensitivity(points[(code, "low")][0], points[(code, "high")][0], VDD_STEP)))
        print(f"vtrack_{code:03d}_vdd_mv_per_v = {slopes[-1] * 1e3:.4f}")
    print(f"vtrack_vdd_sensitivity_mv_per_v = {worst(*slopes) * 1e3:.4f}")
    print(f"tune_dac_vdd_ua = {dac_ua:.2f}")
    print(f"tune_dac_vcc_ua = {dac_vcc_ua:.2f}")
    print(f"window_vdd_ua = {window_ua:.2f}")

    # fast path of vtrack with preset_on high
    schedule = fast_schedule()
    found_off, data = fast_run(where, schedule)
    off = require(found_off, [f"off_{name}_na" for name in FAST_SUPPLY] + ["off_dac_vcc_ua"], "fast path")
    t = data["time"]
    vtrack = column(data, "v(vtrack)", "fast path")
    steer = column(data, "v(xdac.steer_out)", "fast path")
    dac_vcc = column(data, "i(vicc_dac)", "fast path")
    flat = LEVEL_FLAT_LSB * step

    def level_before(end):
        return window_level(t, steer, end - LEVEL_SPAN, end, flat)

    tolerance = SETTLE_LSB * step
    target = level_before(schedule["powerup"] + FAST_WINDOW)
    powerup = settle_within(t, vtrack, target, tolerance, schedule["powerup"], schedule["powerup"] + FAST_WINDOW)
    print(f"track_powerup_us = {powerup * 1e6:.3f}")
    settles, taus, slews = [], [], {1: [], -1: []}
    for start, first, last in schedule["steps"]:
        end = start + FAST_WINDOW
        target = level_before(end)
        name = f"track_step_{first:03d}_{last:03d}"
        settles.append(settle_within(t, vtrack, target, tolerance, start, end))
        final = window_level(t, vtrack, end - LEVEL_SPAN, end, flat)
        direction = 1 if last > first else -1
        taus.append(time_constant(t, vtrack, start, end, final))
        slews[direction].append(peak_slope(t, vtrack, start, end, SLOPE_SPAN, direction))
        print(f"{name}_settle_us = {settles[-1] * 1e6:.3f}")
        print(f"{name}_tau_ns = {taus[-1] * 1e9:.1f}")
        print(f"{name}_slew_v_per_us = {slews[direction][-1] * 1e-6:.3f}")
    print(f"track_fast_settle_us = {worst(*settles) * 1e6:.3f}")
    print(f"track_fast_tau_ns = {worst(*taus) * 1e9:.1f}")
    print(f"track_fast_slew_up_v_per_us = {min(slews[1]) * 1e-6:.3f}")
    print(f"track_fast_slew_down_v_per_us = {min(slews[-1]) * 1e-6:.3f}")
    print(f"track_fast_slew_v_per_us = {min(slews[1] + slews[-1]) * 1e-6:.3f}")

    # release of preset_on at each code
    release_levels, released = {}, {}
    for fall, code in schedule["releases"]:
        release_levels[code] = level_before(fall)
        released[code] = window_level(t, vtrack, fall + RELEASE_FROM, fall + RELEASE_TO, RELEASE_FLAT_LSB * step)
    code_lsb = code_step(release_levels)
    offsets = []
    for code in sorted(release_levels):
        offsets.append(offset_lsb(released[code], release_levels[code], code_lsb))
        print(f"track_release_{code:03d}_lsb = {offsets[-1]:+.4f}")
    print(f"track_release_lsb = {worst(*np.abs(offsets)):.4f}")

    # supply of the fast path
    print(f"track_fast_off_na = {sum(off[:-1]):.3f}")
    # stop short of the release, whose edge moves the current at once
    fall = schedule["releases"][0][0]
    on = window_level(t, dac_vcc, fall - LEVEL_SPAN, fall - CURRENT_GUARD, CURRENT_FLAT)
    print(f"track_fast_on_ua = {on * 1e6 - off[-1]:.2f}")

    # preset into the loop filter
    times = {}
    c1_times = {}
    for name, case in SETTLE_CASES.items():
        data = settle_run(where, name, case)
        t = data["time"]
        final = settled_value(t, data["v(vpreset)"], FLAT_STEPS, FLAT_TOLERANCE)
        expected = preset_mid if case["level"] == "mid" else preset_search
        if abs(final - expected) > SETTLE_TOLERANCE:
            raise MeasureError(f"vpreset ends at {final:.4f} V in the {name} run, not at its level {expected:.4f} V")
        on = PRESET_AT
        vctrl_time = settling_time(t, data["v(vctrl)"], final, SETTLE_TOLERANCE, on)
        c1_time = settling_time(t, data["v(xfilter.top)"], final, SETTLE_TOLERANCE, on)
        times[name] = vctrl_time
        c1_times[name] = c1_time
        print(f"preset_{name}_settle_ns = {vctrl_time * 1e9:.1f}")
        print(f"preset_{name}_c1_settle_ns = {c1_time * 1e9:.1f}")
    print(f"preset_settle_ns = {worst(*times.values()) * 1e9:.1f}")
    print(f"preset_settle_us = {worst(*c1_times.values()) * 1e6:.3f}")

    # kickback of the window on the closed filter
    with_window = kick_run(where, "on", True)
    alone = kick_run(where, "off", False)
    t = with_window["time"]
    start = KICK_SKIP_STEPS * KICK_STEP
    first_lo = first_edge_after(t, with_window["v(below)"], vdd / 2, "fall", 0.0)
    first_hi = first_edge_after(t, with_window["v(above)"], vdd / 2, "rise", 0.0)
    if min(first_lo, first_hi) < start:
        raise MeasureError("a comparator switched before the kickback window opens")
    kick = disturbance_pp(t, with_window["v(vctrl)"], alone["time"], alone["v(vctrl)"], start)
    print(f"kick_below_switch_ns = {first_lo * 1e9:.0f}")
    print(f"kick_above_switch_ns = {first_hi * 1e9:.0f}")
    print(f"kickback_mvpp = {kick * 1e3:.4f}")
    # the reference run has en low across both edges
    for output in ("v(below)", "v(above)"):
        if not held(alone["time"], alone[output], 0.1 * vdd, 0.0, alone["time"][-1], False):
            raise MeasureError(f"{output} is not low with en low")
    print(f"window_off_vdd_ua = {np.mean(alone['i(vidd_win)']) * 1e6:.3f}")

    # reference lost, both ways, and found
    high_run = reference_run(where, "stop_high", REF_STOP, "reset")
    t = high_run["time"]
    if not held(t, high_run["v(present)"], vdd / 2, POWER_UP, REF_START, False):
        raise MeasureError("present rose before the reference started")
    found_time = first_edge_after(t, high_run["v(present)"], vdd / 2, "rise", REF_START)
    if not held(t, high_run["v(present)"], vdd / 2, REF_START + found_time + 1e-9, REF_STOP, True):
        raise MeasureError("present fell while the reference ran")
    falls = crossings(t, high_run["v(ref4)"], vdd / 2, "fall")
    # Both runs are alike up to the stop, so the low run stops just after a ref/4 fall of the high run.
    low_stop = stop_time(falls, REF_STOP - 2 * REF4_PERIOD, HOLD_AFTER_EDGE)
    low_run = reference_run(where, "stop_low", low_stop, "hold")
    lost = {}
    for label, data, stop, high in (("high", high_run, REF_STOP, True), ("low", low_run, low_stop, False)):
        tt = data["time"]
        settle = REF_EDGE + 0.5e-9
        if not held(tt, data["v(ref4)"], vdd / 2, stop + settle, tt[-1], high):
            raise MeasureError(f"ref/4 did not stay {label} after the stop")
        lost[label] = first_edge_after(tt, data["v(present)"], vdd / 2, "fall", stop)
        print(f"ref_lost_{label}_ns = {lost[label] * 1e9:.1f}")
    print(f"ref_lost_ns = {worst(*lost.values()) * 1e9:.1f}")
    print(f"ref_found_ns = {found_time * 1e9:.1f}")
    toggling = (t > REF_START + 100e-9) & (t < REF_STOP)
    current = np.trapezoid(high_run["i(vidd_det)"][toggling], t[toggling]) / np.ptp(t[toggling])
    print(f"ref_detect_vdd_ua = {current * 1e6:.2f}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError) as failure:
        print(f"tuning bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
