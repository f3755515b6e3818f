"""Sampler bench figures."""

import math
import re

import numpy as np

from girdclk.detector import window_mean
from girdclk.measure import MeasureError, sweep_points

PHASES = (0, 1, 3, 4, 5, 7)


def cosine_weight(phase):
    """Weight the pump gives the sampler of this phase, cos(k pi/4)."""
    if phase not in PHASES:
        raise MeasureError(f"no sampler at phase {phase}")
    return math.cos(phase * math.pi / 4)


def printed_value(log, name):
    """The number a run printed as 'name = number', which must appear exactly once."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.M | re.I)
    if len(found) != 1:
        raise MeasureError(f"{name} printed {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"{name} = {found[0]} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


def static_phase(phase, neutral_current, zeroed_current, stepped_current, step):
    """Phase at which the pump's current vanishes with the ac-coupled paths at dc.

    neutral_current is taken at phase with every coupling capacitor at its
    settled charge, zeroed_current at the same phase and stepped_current at
    phase + step, both with the ac-coupled outputs held at vcm, so that their
    difference is the pivot path's dc gain alone.
    """
    values = (phase, neutral_current, zeroed_current, stepped_current, step)
    if not all(math.isfinite(v) for v in values):
        raise MeasureError("a current or phase of the static run is not finite")
    if step == 0:
        raise MeasureError("a zero phase step gives no dc gain")
    gain = (stepped_current - zeroed_current) / step
    if not gain > 0:
        raise MeasureError(f"the pivot path's dc gain is {gain:.4g}, not positive")
    return phase - neutral_current / gain, gain


def transconductance(sweep, current):
    """Slope of a pump current against one input over a short dc sweep."""
    sweep, current = sweep_points(sweep, current, "a transconductance")
    if np.ptp(sweep) == 0:
        raise MeasureError("the sweep does not move its input")
    return float(np.polyfit(sweep, current, 1)[0])


def weight_errors(gains):
    """Each path's gain as its share of the ideal, and the worst departure.

    gains maps phase to its contribution to the pump's current per ps. The
    ideal contribution of phase k is the pivot's times cos(k pi/4) squared,
    because the sampler's slope and the pump's weight both follow the
    cosine. Each error is in percent of the path's own ideal contribution.
    Returns the effective weights (ideal cos(k pi/4)) and the errors.
    """
    if 0 not in gains:
        raise MeasureError("no pivot gain to refer the weights to")
    pivot = gains[0]
    if not (math.isfinite(pivot) and pivot > 0):
        raise MeasureError(f"the pivot's gain is {pivot:.4g}, not positive")
    weights, errors = {}, {}
    for phase, gain in gains.items():
        ideal = cosine_weight(phase)
        if not math.isfinite(gain):
            raise MeasureError(f"the gain of phase {phase} is not finite")
        weights[phase] = gain / (pivot * ideal)
        errors[phase] = 100 * (gain / (pivot * ideal * ideal) - 1)
    return weights, errors


def _checked_figures(figures, what):
    if not figures:
        raise MeasureError(f"no {what} to compare")
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"the {what} of {name} is {value}")


def worst_weight_error(errors):
    """Phase and magnitude of the largest weight error, in percent."""
    _checked_figures(errors, "weight errors")
    phase = max(errors, key=lambda key: abs(errors[key]))
    return phase, abs(errors[phase])


def worst_settling(cycles):
    """Phase and count of the slowest sampler to settle."""
    _checked_figures(cycles, "settling counts")
    phase = max(cycles, key=lambda key: cycles[key])
    return phase, cycles[phase]


def most_edges(counts):
    """Counter state and count of the run with the most counter edges after the tank stopped."""
    _checked_figures(counts, "edge counts")
    if any(value < 0 for value in counts.values()):
        raise MeasureError("a negative edge count")
    state = max(counts, key=lambda key: counts[key])
    return state, counts[state]


def edge_count(t, v, low, high, start, end):
    """Swings of v from below low to above high or back, from start to end.

    The two levels give hysteresis, so a node resting near one threshold
    counts no edges from numerical noise.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or t.size < 2:
        raise MeasureError("time and value shapes differ or hold fewer than two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("samples that are not finite")
    if not high > low:
        raise MeasureError(f"upper level {high} is not above lower level {low}")
    if not end > start or start < t[0] or end > t[-1]:
        raise MeasureError(f"{start:.4e} s to {end:.4e} s lies outside the waveform")
    inside = v[(t >= start) & (t <= end)]
    state, count = None, 0
    for value in inside:
        now = "high" if value > high else "low" if value < low else state
        if state is not None and now != state:
            count += 1
        state = now
    return count


def held_change(t, v, before, after):
    """Change of v's mean from the window before to the window after, each a (start, end) pair.

    A held node is read where every node around it is in the same state at
    both ends, so that only charge that reached it counts, not a displacement
    that the circuit takes back.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or t.size < 2:
        raise MeasureError("time and value shapes differ or hold fewer than two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("samples that are not finite")
    (first, first_end), (second, second_end) = before, after
    if not (first_end > first and second_end > second and second >= first_end):
        raise MeasureError(f"windows {before} and {after} are empty or out of order")
    return window_mean(t, v, second, second_end) - window_mean(t, v, first, first_end)


def step_grid(spans, step):
    """A source line whose pwl corners every step through each span keep ngspice's steps that short.

    ngspice lands a time point on every corner of a pwl source, so a run whose largest step
    is long for a quiet span still follows the tank while it runs.
    """
    times = []
    for start, end in spans:
        if not (end > start >= 0 and step > 0) or (times and start <= times[-1]):
            raise MeasureError(f"no step grid from {start} s to {end} s in steps of {step} s")
        count = int(math.ceil((end - start) / step))
        times += [start + k * step for k in range(count + 1)]
    if not times or len(times) > 100000:
        raise MeasureError(f"a step grid of {len(times)} corners")
    corners = " ".join(f"{time * 1e9:.6f}n {1e-3 * (k % 2):g}" for k, time in enumerate(times))
    return f"vgrid grid 0 pwl({corners})\nrgrid grid 0 1g"
