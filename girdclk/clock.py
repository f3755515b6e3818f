"""Clock path figures: sampling-instant delays, supply sensitivity and the regulator."""

import math

import numpy as np

from girdclk.measure import MeasureError, crossings, largest_magnitude
from girdclk.netlist import subcircuits

SUPPLY_NETS = ("vdd", "vclk")


def driver_supply(text, subcircuit, net, depth=3):
    """Supply port that the pull-up of net reaches inside one subcircuit.

    The path runs from a PMOS drain on net to its source, and on through
    further PMOS channels or rppd resistors, until it meets one of
    SUPPLY_NETS. A net pulled up from no supply, or from two, fails.
    """
    circuits = subcircuits(text)
    name = subcircuit.lower()
    if name not in circuits:
        raise MeasureError(f"no subcircuit {subcircuit}")
    ports = circuits[name]["ports"]
    links = []
    for _, nodes, model in circuits[name]["instances"]:
        if model == "sg13_lv_pmos" and len(nodes) >= 3:
            links.append((nodes[0], nodes[2]))
        elif model == "rppd" and len(nodes) >= 2:
            links.append((nodes[0], nodes[1]))
            links.append((nodes[1], nodes[0]))
    found, frontier, seen = set(), {net.lower()}, {net.lower()}
    for _ in range(depth):
        reached = {b for a, b in links if a in frontier} - seen
        found |= {n for n in reached if n in SUPPLY_NETS and n in ports}
        seen |= reached
        frontier = reached - set(SUPPLY_NETS)
    if len(found) != 1:
        raise MeasureError(f"{net} in {subcircuit} is pulled up from {sorted(found) or 'no supply'}")
    return found.pop()


def falling_edges(t, signal, supply, t_from=None, t_to=None):
    """Falling crossings of signal through half the supply beside it, sample by sample."""
    t = np.asarray(t, dtype=float)
    signal = np.asarray(signal, dtype=float)
    supply = np.asarray(supply, dtype=float)
    if signal.shape != t.shape or supply.shape != t.shape:
        raise MeasureError(f"{signal.size} signal and {supply.size} supply samples for {t.size} times")
    level = signal - 0.5 * supply
    times = crossings(t, level, 0.0, "fall", t_from)
    if t_to is not None:
        times = times[times <= t_to]
    return times


def delays(edges, reference):
    """Time from the latest reference crossing to each edge."""
    edges = np.asarray(edges, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if edges.size == 0:
        raise MeasureError("no edges to time")
    if reference.size == 0:
        raise MeasureError("no reference crossings")
    before = np.searchsorted(reference, edges, side="right") - 1
    if np.any(before < 0):
        raise MeasureError("an edge comes before the first reference crossing")
    return edges - reference[before]


def fold(values, period, about):
    """Values moved by whole periods into about plus or minus half a period."""
    values = np.asarray(values, dtype=float)
    return values - period * np.round((values - about) / period)


def centre(values, period):
    """Circular mean of values that wrap at period, as a time from 0 to period."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values to average")
    angle = np.angle(np.mean(np.exp(2j * np.pi * values / period)))
    return float((angle / (2 * np.pi) * period) % period)


def mean_delay(values, period):
    """Mean of delays that wrap at period, folded about their circular mean."""
    middle = centre(values, period)
    return float(np.mean(fold(values, period, middle)))


def sensitivity(delay_up, delay_down, step, period):
    """Delay change per volt from runs step above and step below the supply.

    Positive when the instant comes later at the higher supply. The
    difference is folded into half a period, so a delay that crosses the
    reference's wrap point is still read as a small change.
    """
    if step <= 0:
        raise MeasureError(f"a supply step of {step} V")
    change = float(fold(delay_up - delay_down, period, 0.0))
    return change / (2 * step)


def ripple_pp(values, period):
    """Peak-to-peak spread of delays that wrap at period."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise MeasureError(f"{values.size} delays, too few for a ripple")
    folded = fold(values, period, centre(values, period))
    return float(folded.max() - folded.min())


def sine_ripples_pp(times, values, frequencies, period):
    """Peak-to-peak of the sine at each frequency in a joint fit to delays taken at times.

    The fit finds each ripple's size whatever its phase lag, so a window of
    half a period of the lowest frequency serves even when the delay's
    extremes fall outside it, and two supplies rippled at different
    frequencies in one run are told apart.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    frequencies = list(frequencies)
    if not frequencies or min(frequencies) <= 0:
        raise MeasureError(f"ripple frequencies {frequencies}")
    if times.shape != values.shape or times.size < 2 * len(frequencies) + 2:
        raise MeasureError(f"{values.size} delays, too few to fit {len(frequencies)} ripple(s)")
    if (times[-1] - times[0]) * min(frequencies) < 0.4:
        raise MeasureError(f"delays over {(times[-1] - times[0]) * min(frequencies):.2f} of a ripple period, under 0.4")
    folded = fold(values, period, centre(values, period))
    columns = [np.ones_like(times)]
    for hz in frequencies:
        columns += [np.cos(2 * np.pi * hz * times), np.sin(2 * np.pi * hz * times)]
    fit, *_ = np.linalg.lstsq(np.column_stack(columns), folded, rcond=None)
    return [float(2 * np.hypot(fit[1 + 2 * i], fit[2 + 2 * i])) for i in range(len(frequencies))]


def rejection_db(gains):
    """Smallest rejection in dB over (label, gain magnitude) pairs, and its label."""
    worst, where = math.inf, None
    for label, gain in gains:
        if not math.isfinite(gain) or gain <= 0:
            raise MeasureError(f"gain {gain} at {label}")
        rejection = -20 * math.log10(gain)
        if rejection < worst:
            worst, where = rejection, label
    if where is None:
        raise MeasureError("no gains to judge")
    return worst, where


def headroom(vcc, base, source_drain, saturation):
    """Smaller margin of the follower and of its base's current source, volts.

    The follower's margin is its collector above its base, and the source's
    is its source-drain voltage less the saturation voltage it needs.
    """
    for label, value in (("vcc", vcc), ("base", base), ("vsd", source_drain), ("vdsat", saturation)):
        if not math.isfinite(value):
            raise MeasureError(f"{label} is {value}")
    if source_drain < 0 or saturation <= 0:
        raise MeasureError(f"source-drain {source_drain} V and saturation {saturation} V")
    return min(vcc - base, source_drain - saturation)
