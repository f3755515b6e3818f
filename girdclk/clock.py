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


def switch_openings(t, gate_n, gate_p, signal, threshold_n, threshold_p, t_from=None, t_to=None, min_gap=None):
    """Times at which a transmission gate stops conducting.

    The NMOS half conducts while its gate is more than threshold_n above
    the signal, and the PMOS half while its gate is more than threshold_p
    below it. The switch opens when the larger of the two overdrives falls
    through zero, so a half that never turned on at that signal level does
    not count.
    """
    t = np.asarray(t, dtype=float)
    arrays = [np.asarray(a, dtype=float) for a in (gate_n, gate_p, signal)]
    if any(a.shape != t.shape for a in arrays):
        raise MeasureError("gate and signal waveforms do not match the time axis")
    for label, value in (("NMOS", threshold_n), ("PMOS", threshold_p)):
        if not math.isfinite(value) or value <= 0:
            raise MeasureError(f"{label} threshold {value}")
    gate_n, gate_p, signal = arrays
    overdrive = np.maximum(gate_n - signal - threshold_n, signal - gate_p - threshold_p)
    opens = crossings(t, overdrive, 0.0, "fall", t_from)

    # keep the last of openings closer than min_gap, since the overdrive can touch zero during track
    if min_gap is not None and opens.size > 1:
        opens = opens[np.append(np.diff(opens) >= min_gap, True)]
    if t_to is not None:
        opens = opens[opens <= t_to]
    if opens.size == 0:
        raise MeasureError("the switch never opens")
    return opens


def checked(figures):
    """Figures as floats, refusing an empty set, a missing value or NaN."""
    if not figures:
        raise MeasureError("no figures to compare")
    values = {}
    for name, value in figures.items():
        if value is None or not math.isfinite(value):
            raise MeasureError(f"{name} is {value}")
        values[name] = float(value)
    return values


def largest_ripple(spreads):
    """Name and value of the largest peak-to-peak ripple over the instants."""
    values = checked(spreads)
    if min(values.values()) < 0:
        raise MeasureError("a negative peak-to-peak ripple")
    name = max(values, key=values.get)
    return name, values[name]


def largest_settling(runs, period):
    """Run, instant and spread of the widest spread of delays inside one run.

    runs maps each run to its instants' delays. What spread is left inside
    a run of constant supplies is the restart's settling.
    """
    if not runs:
        raise MeasureError("no runs to compare")
    spreads = {}
    for run, instants in runs.items():
        if not instants:
            raise MeasureError(f"run {run} has no instants")
        for k, values in instants.items():
            if values is None:
                raise MeasureError(f"run {run} has no delays for instant {k}")
            values = np.asarray(values, dtype=float)
            if not np.all(np.isfinite(values)):
                raise MeasureError(f"run {run} has a non-finite delay for instant {k}")
            spreads[(run, k)] = ripple_pp(values, period)
    (run, k), value = largest_ripple(spreads)
    return run, k, value


def movement(early, late, period):
    """Change of the mean delay from the early window to the late one, folded into half a period."""
    for label, values in (("early", early), ("late", late)):
        values = np.asarray(values, dtype=float)
        if values.size == 0 or not np.all(np.isfinite(values)):
            raise MeasureError(f"the {label} window has no usable delays")
    return float(fold(mean_delay(late, period) - mean_delay(early, period), period, 0.0))


def period_means(t, signal, period, t_from, t_to):
    """Mean of signal over each whole period from t_from to t_to."""
    t = np.asarray(t, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if signal.shape != t.shape:
        raise MeasureError(f"{signal.size} samples for {t.size} times")
    count = int(math.floor((t_to - t_from) / period + 1e-9))
    if count < 1 or t_from < t[0] or t_from + count * period > t[-1] + 1e-15:
        raise MeasureError(f"no whole period from {t_from:.3e} s to {t_to:.3e} s in the run")
    means = []
    for i in range(count):
        start, stop = t_from + i * period, t_from + (i + 1) * period
        grid = np.linspace(start, stop, 65)
        means.append(float(np.trapezoid(np.interp(grid, t, signal), grid) / period))
    return np.array(means)


def settled_spread(t, signal, period, t_from, t_to, bound):
    """Peak-to-peak of signal's period means from t_from to t_to, refusing one over bound."""
    means = period_means(t, signal, period, t_from, t_to)
    if means.size < 2:
        raise MeasureError(f"{means.size} whole period from {t_from:.3e} s to {t_to:.3e} s, too few to judge")
    spread = float(means.max() - means.min())
    if not math.isfinite(spread) or spread > bound:
        raise MeasureError(f"the period means move by {spread:.3e} from {t_from:.3e} s to {t_to:.3e} s, "
                           f"over the {bound:.3e} that the window allows")
    return spread
