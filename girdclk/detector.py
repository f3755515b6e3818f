"""Detector chain figures from the sampler and pump waveforms."""

import math

import numpy as np

from girdclk.measure import MeasureError, crossings, sweep_points

REFERENCE_PERIOD = 800e-12
PHASES = (0, 1, 3, 4, 5, 7)


def ideal_slope_mv_per_ps(peak_v, period=REFERENCE_PERIOD):
    """Slope of a sine of this peak at its zero crossing."""
    return 2 * math.pi * peak_v / period * 1e-12 * 1e3


def window_mean(t, v, start, end):
    """Time average of v from start to end, interpolated at both ends."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value shapes differ or hold fewer than two samples")
    if not end > start:
        raise MeasureError(f"empty window from {start:.4e} to {end:.4e} s")
    if start < t[0] or end > t[-1]:
        raise MeasureError(f"window {start:.4e} to {end:.4e} s lies outside the waveform")
    inside = (t > start) & (t < end)
    if np.count_nonzero(inside) < 4:
        raise MeasureError(f"fewer than 4 samples in the window from {start:.4e} s")
    times = np.concatenate(([start], t[inside], [end]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(end, t, v)]))
    return float(np.trapezoid(values, times) / (end - start))


def nearest_phase(ref_rises, phi0_falls, start, end, expected, period=REFERENCE_PERIOD):
    """Mean phase error over the reference crossings from start to end.

    Each crossing is paired with the phi0 falling edge closest to the
    crossing plus the expected error, so that errors near half a period keep
    their sign.
    """
    ref_rises = np.asarray(ref_rises, dtype=float)
    phi0_falls = np.asarray(phi0_falls, dtype=float)
    chosen = ref_rises[(ref_rises >= start) & (ref_rises <= end)]
    if chosen.size == 0 or phi0_falls.size == 0:
        raise MeasureError(f"no reference crossing or phi0 edge from {start:.4e} s to {end:.4e} s")
    errors = []
    for rise in chosen:
        fall = phi0_falls[np.argmin(np.abs(phi0_falls - rise - expected))]
        error = fall - rise
        if abs(error - expected) > period / 4:
            raise MeasureError(f"phi0 edge {error * 1e12:.1f} ps from the crossing at {rise:.4e} s, "
                               f"expected {expected * 1e12:.1f} ps")
        errors.append(error)
    return float(np.mean(errors))


def local_slope(x, y, span, at=0.0):
    """Slope at x = at of a cubic through the points within span of it."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    near = np.abs(x - at) <= span
    if np.count_nonzero(near) < 5:
        raise MeasureError(f"{np.count_nonzero(near)} points within {span} of {at}, fewer than 5")
    if np.count_nonzero(x[near] < at) < 2 or np.count_nonzero(x[near] > at) < 2:
        raise MeasureError(f"fewer than two points on each side of {at}")
    coefficients = np.polyfit(x[near] - at, y[near], 3)
    return float(coefficients[2])


def sine_fit(phase_s, values, period=REFERENCE_PERIOD):
    """Offset, amplitude and phase (rad) of offset + amplitude*sin(w*phase + angle)."""
    phase_s = np.asarray(phase_s, dtype=float)
    values = np.asarray(values, dtype=float)
    if phase_s.shape != values.shape or phase_s.size < 4:
        raise MeasureError("a sine fit needs at least four points of matching shape")
    spread = np.ptp(np.mod(phase_s, period))
    if spread < period / 2:
        raise MeasureError(f"points cover {spread * 1e12:.0f} ps, less than half a period")
    w = 2 * math.pi / period
    basis = np.column_stack([np.ones_like(phase_s), np.sin(w * phase_s), np.cos(w * phase_s)])
    (offset, a, b), *_ = np.linalg.lstsq(basis, values, rcond=None)
    amplitude = math.hypot(a, b)
    if amplitude == 0:
        raise MeasureError("no sine in the points")
    return float(offset), float(amplitude), float(math.atan2(b, a))


def wrap_degrees(angle):
    """Angle folded into -180 to 180 degrees."""
    return (angle + 180.0) % 360.0 - 180.0


def settling_cycles(before, samples, tolerance=0.05, least_step=1e-3):
    """Samples taken until every later one lies within tolerance of the last.

    before is the settled value ahead of the step and samples the held value
    after each update, one per reference cycle. The last sample stands for
    the final value, so the samples must run past the settling.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.size < 3:
        raise MeasureError(f"{samples.size} samples after the step, fewer than 3")
    final = samples[-1]
    step = final - before
    if abs(step) < least_step:
        raise MeasureError(f"step of {step * 1e3:.2f} mV is too small to judge settling")
    outside = np.nonzero(np.abs(samples - final) > tolerance * abs(step))[0]
    count = 1 if outside.size == 0 else int(outside[-1]) + 2
    if count >= samples.size:
        raise MeasureError(f"not settled within {samples.size - 1} of {samples.size} samples")
    return count


def zero_crossing(x, y, near=0.0):
    """Rising zero crossing of y(x) closest to near, linearly interpolated."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.size < 2:
        raise MeasureError("a zero crossing needs two or more points of matching shape")
    order = np.argsort(x)
    x, y = x[order], y[order]
    index = np.nonzero((y[:-1] <= 0) & (y[1:] > 0))[0]
    if index.size == 0:
        raise MeasureError("y never rises through zero")
    x0, x1, y0, y1 = x[index], x[index + 1], y[index], y[index + 1]
    roots = x0 - y0 * (x1 - x0) / (y1 - y0)
    return float(roots[np.argmin(np.abs(roots - near))])


def periodic_resample(x, y, grid, period=REFERENCE_PERIOD):
    """Values of a periodic y(x) at the grid points, linearly interpolated."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.size < 3:
        raise MeasureError("a periodic curve needs three or more points of matching shape")
    folded = np.mod(x, period)
    order = np.argsort(folded)
    folded, y = folded[order], y[order]
    if np.any(np.diff(folded) <= 0):
        raise MeasureError("two points of the curve fall on the same phase")
    largest_gap = max(np.max(np.diff(folded)), folded[0] + period - folded[-1])
    if largest_gap > 2.5 * period / x.size:
        raise MeasureError(f"a gap of {largest_gap * 1e12:.0f} ps in the curve")
    extended_x = np.concatenate(([folded[-1] - period], folded, [folded[0] + period]))
    extended_y = np.concatenate(([y[-1]], y, [y[0]]))
    return np.interp(np.mod(np.asarray(grid, dtype=float), period), extended_x, extended_y)


def largest_each_way(currents):
    """Largest current sourced and largest current sunk, both as magnitudes."""
    currents = np.asarray(currents, dtype=float)
    if currents.size == 0 or not np.all(np.isfinite(currents)):
        raise MeasureError("no finite currents")
    if not (currents.max() > 0 and currents.min() < 0):
        raise MeasureError("the currents do not change sign")
    return float(currents.max()), float(-currents.min())


def flatness(currents, middle):
    """Largest departure of the currents from the one at mid-range, as a share of it."""
    currents = np.asarray(currents, dtype=float)
    if currents.size == 0 or middle == 0 or not np.all(np.isfinite(currents)):
        raise MeasureError("no currents or a zero mid-range current")
    return float(np.max(np.abs(currents - middle)) / abs(middle))


def switch_edges(t, n_gate, p_gate, level, closing, t_from=None, period=REFERENCE_PERIOD):
    """Times a transmission gate closes (first half on) or opens (last half off)."""
    if closing:
        n_edges = crossings(t, n_gate, level, "rise", t_from)
        p_edges = crossings(t, p_gate, level, "fall", t_from)
    else:
        n_edges = crossings(t, n_gate, level, "fall", t_from)
        p_edges = crossings(t, p_gate, level, "rise", t_from)
    if n_edges.size == 0 or p_edges.size == 0:
        raise MeasureError("a switch gate never toggles")
    times = []
    for edge in n_edges:
        partner = p_edges[np.argmin(np.abs(p_edges - edge))]
        if abs(partner - edge) > period / 4:
            continue
        times.append(min(edge, partner) if closing else max(edge, partner))
    if not times:
        raise MeasureError("the NMOS and PMOS gates of a switch never toggle together")
    return np.array(times)


def smallest_gap(opens, closes, period=REFERENCE_PERIOD):
    """Shortest time from a switch opening to the other switch closing after it."""
    opens = np.asarray(opens, dtype=float)
    closes = np.asarray(closes, dtype=float)
    gaps = []
    for when in opens:
        later = closes[closes > when - period / 4]
        if later.size == 0:
            continue
        gaps.append(later[0] - when)
    if not gaps:
        raise MeasureError("no switch closes after the other opens")
    return float(min(gaps))


def saturated_rows(currents):
    """Indices of the largest current sourced and the largest current sunk."""
    currents = np.asarray(currents, dtype=float)
    largest_each_way(currents)
    return int(np.argmax(currents)), int(np.argmin(currents))


def clip_voltage(vout, current, middle, upward, share=0.9):
    """Output voltage at which a saturated current falls to share of its value at middle.

    The sweep is searched from middle upward for a sourced current (positive)
    or downward for a sunk one (negative), and the crossing is interpolated.
    """
    vout, current = sweep_points(vout, current, "a clip")
    if np.any(np.diff(vout) <= 0):
        raise MeasureError("the output sweep does not rise")
    if not vout[0] < middle < vout[-1]:
        raise MeasureError(f"mid-range {middle} V lies outside the sweep")
    level = float(np.interp(middle, vout, current))
    if (level > 0) != upward or level == 0:
        raise MeasureError(f"the saturated current at mid-range is {level * 1e6:.2f} uA, "
                           f"not {'sourced' if upward else 'sunk'}")
    magnitude = np.abs(current)
    limit = share * abs(level)

    # walk away from mid-range
    side = vout > middle if upward else vout < middle
    order = slice(None) if upward else slice(None, None, -1)
    points = np.concatenate(([middle], vout[side][order]))
    values = np.concatenate(([abs(level)], magnitude[side][order]))
    below = np.nonzero(values < limit)[0]
    if below.size == 0:
        raise MeasureError(f"the current never falls to {share:.0%} of its mid-range value in the sweep")
    k = int(below[0])
    v0, v1, i0, i1 = points[k - 1], points[k], values[k - 1], values[k]
    return float(v0 + (limit - i0) * (v1 - v0) / (i1 - i0))


def resistance(v_high, v_low, current):
    """Resistance from the voltage across it and the current through it."""
    values = (v_high, v_low, current)
    if not all(math.isfinite(v) for v in values):
        raise MeasureError("a voltage or current of the resistance is not finite")
    if not v_high > v_low or not current > 0:
        raise MeasureError(f"{v_high - v_low:.4g} V across and {current:.4g} A through the resistor")
    return (v_high - v_low) / current


def clip_room(clip_high, clip_low, edge_high, edge_low, jump_up, jump_down):
    """Room from each window edge plus its jump to the clip beyond it, above and below."""
    values = (clip_high, clip_low, edge_high, edge_low, jump_up, jump_down)
    if not all(math.isfinite(v) for v in values):
        raise MeasureError("a clip, window edge or jump is not finite")
    if not edge_high > edge_low:
        raise MeasureError(f"window edges {edge_low} and {edge_high} V are swapped")
    if jump_up < 0 or jump_down < 0:
        raise MeasureError("a jump through R is negative")
    return clip_high - edge_high - jump_up, edge_low - jump_down - clip_low


def smaller_room(above, below):
    """The end with less room, 'above' or 'below', and its room."""
    if not (math.isfinite(above) and math.isfinite(below)):
        raise MeasureError("a room is not finite")
    return ("above", above) if above <= below else ("below", below)
