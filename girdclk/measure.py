"""Waveform measurements."""

import math

import numpy as np


class MeasureError(ValueError):
    pass


def _checked(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError(f"time and value shapes differ: {t.shape} and {v.shape}")
    if t.size < 2:
        raise MeasureError("fewer than two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("samples that are not finite")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time runs backwards")
    return t, v


def sweep_points(sweep, values, what):
    """A dc sweep and its readings as arrays, refused unless three or more finite points match."""
    sweep = np.asarray(sweep, dtype=float)
    values = np.asarray(values, dtype=float)
    if sweep.shape != values.shape or sweep.ndim != 1 or sweep.size < 3:
        raise MeasureError(f"{what} needs three or more sweep points of matching shape")
    if not (np.all(np.isfinite(sweep)) and np.all(np.isfinite(values))):
        raise MeasureError("sweep points that are not finite")
    return sweep, values

def crossings(t, v, level=0.0, edge="rise", t_from=None):
    """Times at which v crosses level, linearly interpolated."""
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"unknown edge {edge!r}")
    t, v = _checked(t, v)
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[index + 1]
    if edge == "rise":
        index = index[rising]
    elif edge == "fall":
        index = index[~rising]
    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    times = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    if t_from is not None:
        times = times[times >= t_from]
    return times


def frequency(t, v, level=0.0, t_from=None):
    """Mean frequency from the rising crossings after t_from."""
    times = crossings(t, v, level, "rise", t_from)
    if times.size < 3:
        raise MeasureError(f"{times.size} rising crossings, too few for a frequency")
    return (times.size - 1) / (times[-1] - times[0])


def duty(t, v, level=0.0, t_from=None):
    """Share of whole periods spent above level."""
    rises = crossings(t, v, level, "rise", t_from)
    falls = crossings(t, v, level, "fall", t_from)
    if rises.size < 2:
        raise MeasureError(f"{rises.size} rising crossings, too few for a duty cycle")
    high = []
    for start, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < end)]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} falling crossings in one period at {start:.4e} s")
        high.append((inside[0] - start) / (end - start))
    return float(np.mean(high))


def edge_delays(t, a, level_a, edge_a, b, level_b, edge_b, t_from=None):
    """Delay from each edge of a to the next edge of b."""
    starts = crossings(t, a, level_a, edge_a, t_from)
    ends = crossings(t, b, level_b, edge_b, t_from)
    if starts.size == 0 or ends.size == 0:
        raise MeasureError("no edges to pair")
    following = np.searchsorted(ends, starts, side="left")
    keep = following < ends.size
    if not np.any(keep):
        raise MeasureError("no edge of b follows an edge of a")
    return ends[following[keep]] - starts[keep]


def largest_magnitude(figures):
    """Name and value of the figure with the largest magnitude."""
    if not figures:
        raise MeasureError("no figures to compare")
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {value}")
    name = max(figures, key=lambda key: abs(figures[key]))
    return name, abs(figures[name])
