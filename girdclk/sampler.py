"""Sampler bench figures."""

import math
import re

import numpy as np

from girdclk.measure import MeasureError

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
    sweep = np.asarray(sweep, dtype=float)
    current = np.asarray(current, dtype=float)
    if sweep.shape != current.shape or sweep.ndim != 1 or sweep.size < 3:
        raise MeasureError("a transconductance needs three or more points of matching shape")
    if not (np.all(np.isfinite(sweep)) and np.all(np.isfinite(current))):
        raise MeasureError("sweep points that are not finite")
    if np.ptp(sweep) == 0:
        raise MeasureError("the sweep does not move its input")
    return float(np.polyfit(sweep, current, 1)[0])


def weight_errors(gains):
    """Each path's gain as its share of the ideal, and the worst departure.

    gains maps phase to its contribution to the pump's current per ps. The
    ideal contribution of phase k is the pivot's times cos(k pi/4) squared,
    because the sampler's slope and the pump's weight both follow the
    cosine. Each error is in percent of the path's own ideal contribution.
    Returns the effective weights (ideal cos(k pi/4)), the errors, and the
    phase and error of the worst.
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
    worst = max(errors, key=lambda phase: abs(errors[phase]))
    return weights, errors, worst, errors[worst]


def drift(t, v, start, span):
    """Change of v over span from start, both ends interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or t.size < 2:
        raise MeasureError("time and value shapes differ or hold fewer than two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("samples that are not finite")
    if span <= 0 or start < t[0] or start + span > t[-1]:
        raise MeasureError(f"{start:.4e} s plus {span:.4e} s lies outside the waveform")
    return float(np.interp(start + span, t, v) - np.interp(start, t, v))


def step_grid(until, step):
    """A source line whose pwl corners every step up to until keep ngspice's steps that short.

    ngspice lands a time point on every corner of a pwl source, so a run whose largest step
    is long for a quiet span still follows the tank while it runs.
    """
    if not (until > 0 and step > 0) or until / step > 100000:
        raise MeasureError(f"no step grid for {until} s in steps of {step} s")
    count = int(math.ceil(until / step))
    corners = " ".join(f"{k * step * 1e9:.6f}n {1e-3 * (k % 2):g}" for k in range(count + 1))
    return f"vgrid grid 0 pwl({corners})\nrgrid grid 0 1g"
