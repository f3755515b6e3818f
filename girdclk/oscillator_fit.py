"""Oscillator fit at one corner"""

import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

from girdclk import netlist, spice
from girdclk.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT / "benches") not in sys.path:
    sys.path.insert(0, str(ROOT / "benches"))

import dco  # noqa: E402

FOLDER = "oscillator"
BAND_MEASURED = (0, 8, 16, 24, 31)
VCTRL_MID = dco.VCTRL_MID
KVCO_VCTRL = (0.3, 0.56, VCTRL_MID, 0.69, 0.95)
TRACK_CODES = (48, 80)
DRIFT_SPAN = 20.0
TEMP_HIGH = 105.0

# supply ripple
# The oscillator bench's pair of 200 ns ripple runs, whose slowest tone is 5 MHz, takes about 10 CPU
# minutes. Here one run of 100 ns follows the ISF kicks, which settle the bias network first, so the
# slowest tone is 10 MHz and nothing below it is measured but the dc pushing. At the typical corner
# this run read the vcc tones within 3% of a pair of 100 ns runs without kicks (hand runs, schematic).
# vdd takes the only four tones that keep clear of the sums and differences of these vcc tones.
RIPPLE = {"vcc": ((10e6, 20e6, 50e6, 200e6), 0.002), "vdd": ((80e6, 110e6, 140e6, 170e6), 0.01)}


def cpu_seconds():
    """CPU time of every finished child process so far, s."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


class Timer:
    """CPU and wall time of each part of the fit."""

    def __init__(self):
        self.parts = {}
        self.cpu = cpu_seconds()
        self.wall = time.time()

    def lap(self, part):
        cpu, wall = cpu_seconds(), time.time()
        self.parts[part] = cpu - self.cpu
        print(f"oscillator fit, {part}: {cpu - self.cpu:.1f} s of ngspice CPU, "
              f"{wall - self.wall:.1f} s of wall time", flush=True)
        self.cpu, self.wall = cpu, wall


def band_table(measured, bands=dco.BANDS):
    """Frequency of every band code, linear between the measured ones.

    measured maps band codes to Hz. The first and the last code must be among
    them, so nothing is extrapolated, and the frequency must rise with the code.
    """
    if not measured:
        raise MeasureError("no measured bands")
    codes = sorted(measured)
    values = np.array([measured[code] for code in codes], dtype=float)
    if codes[0] != 0 or codes[-1] != bands - 1:
        raise MeasureError(f"the measured bands must include 0 and {bands - 1}, not only {codes}")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError("band frequencies that are not finite and positive")
    if np.any(np.diff(values) <= 0):
        raise MeasureError("frequency does not rise with the band code")
    return [float(f) for f in np.interp(np.arange(bands), codes, values)]


def slope_around(x, y, centre):
    """Signed slope between the nearest points below and above centre."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2:
        raise MeasureError("a slope needs two or more points of matching shape")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("slope points that are not finite")
    below = np.nonzero(x < centre)[0]
    above = np.nonzero(x > centre)[0]
    if below.size == 0 or above.size == 0:
        raise MeasureError(f"no points on both sides of {centre:g}")
    low = below[np.argmax(x[below])]
    high = above[np.argmin(x[above])]
    return float((y[high] - y[low]) / (x[high] - x[low]))


def other_temperature(temperature, span=DRIFT_SPAN, highest=TEMP_HIGH):
    """Temperature of the drift point, span above the corner's, or below it at the top of the range."""
    if not np.isfinite(temperature):
        raise MeasureError(f"temperature {temperature}")
    return temperature + span if temperature + span <= highest else temperature - span


def drift(f_here, f_there, t_here, t_there):
    """Signed frequency change per degree between two temperatures."""
    values = np.array([f_here, f_there, t_here, t_there], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError("drift from values that are not finite")
    if t_there == t_here:
        raise MeasureError("drift needs two different temperatures")
    return float((f_there - f_here) / (t_there - t_here))


def tone_table(gains):
    """Magnitudes in Hz/V keyed by the tone in Hz as a string, from {tone_hz: (MHz/V, degrees)}."""
    if not gains:
        raise MeasureError("no ripple tones")
    table = {}
    for tone, (value, _) in sorted(gains.items()):
        if not (np.isfinite(tone) and np.isfinite(value)):
            raise MeasureError(f"ripple figure at {tone} Hz that is not finite")
        table[f"{tone:.0f}"] = abs(float(value)) * 1e6
    return table


def frequency_points(where, devices, timer):
    """Band, gain, tracking, drift and dc pushing points, each a short transient."""
    vcc, vdd, temp = where["vcc"], where["vdd"], where["temp"]
    track_mid = dco.track_volts(dco.TRACK_MID)
    there = other_temperature(temp)
    bands = [dco.Point(b, VCTRL_MID, vcc, vdd) for b in BAND_MEASURED]
    kvco = [dco.Point(dco.MID_BAND, v, vcc, vdd) for v in KVCO_VCTRL]
    track = [dco.Point(dco.MID_BAND, VCTRL_MID, vcc, vdd, dco.track_volts(c)) for c in TRACK_CODES]
    step = dco.SUPPLY_STEP
    supply = [dco.Point(dco.MID_BAND, VCTRL_MID, vcc + step, vdd), dco.Point(dco.MID_BAND, VCTRL_MID, vcc - step, vdd),
              dco.Point(dco.MID_BAND, VCTRL_MID, vcc, vdd + step), dco.Point(dco.MID_BAND, VCTRL_MID, vcc, vdd - step)]
    away = dco.Point(dco.MID_BAND, VCTRL_MID, vcc, vdd, track_mid, there)
    unique = list({p.key(): p for p in bands + kvco + track + supply + [away]}.values())
    print(f"oscillator fit: {len(unique)} frequency points on transistors", flush=True)
    found = dco.run_points(unique, "fit", devices)
    timer.lap("frequency points")

    def hz(point):
        return float(found[point.key()]["frequency"])

    measured = {p.band: hz(p) for p in bands}
    for band, f in measured.items():
        print(f"band {band:2d} at {VCTRL_MID} V: {f / 1e9:.4f} GHz", flush=True)
    curve = [[float(p.vctrl), hz(p)] for p in kvco]
    print("band 16: " + ", ".join(f"{v:.3f} V {f / 1e9:.4f} GHz" for v, f in curve), flush=True)
    kvco_hz = slope_around([v for v, _ in curve], [f for _, f in curve], VCTRL_MID)
    f_low, f_high = (hz(p) for p in track)
    per_code = (f_high - f_low) / (TRACK_CODES[1] - TRACK_CODES[0])
    centre = hz(dco.Point(dco.MID_BAND, VCTRL_MID, vcc, vdd))
    per_degree = drift(centre, hz(away), temp, there)
    print(f"drift: {centre / 1e9:.4f} GHz at {temp:g} C, {hz(away) / 1e9:.4f} GHz at {there:g} C", flush=True)
    push_vcc = dco.pushing(hz(supply[0]), hz(supply[1]), step)
    push_vdd = dco.pushing(hz(supply[2]), hz(supply[3]), step)
    print(f"Kvco at band 16 around {VCTRL_MID} V: {kvco_hz / 1e6:.1f} MHz/V; tracking gain around code "
          f"{dco.TRACK_MID}: {per_code / 1e6:.3f} MHz a code; drift {per_degree / 1e3:.1f} kHz/C", flush=True)
    print(f"dc pushing by {step * 1e3:.0f} mV steps: vcc {push_vcc / 1e6:.2f} MHz/V, "
          f"vdd {push_vdd / 1e6:.3f} MHz/V", flush=True)
    return {
        "band_hz": band_table(measured),
        "band_measured": list(BAND_MEASURED),
        "kvco_hz_per_v": kvco_hz,
        "kvco_curve": curve,
        "track_hz_per_code": float(per_code),
        "drift_hz_per_c": per_degree,
        "push_dc_vcc_hz_per_v": push_vcc,
        "push_dc_vdd_hz_per_v": push_vdd,
        "swing_v": float(found[dco.Point(dco.MID_BAND, VCTRL_MID, vcc, vdd).key()]["swing"]),
    }


# phase noise estimate
# Each kick is a trapezoid of 1 ps edges and 2 ps top, so its charge is its peak current times 3 ps.
# Every phase is kicked twice, once each way, because part of the shift does not change sign with the
# kick (the trap run's shorter time steps around it, and its second order). At 2 ps a step that part
# was about a tenth of a 1% kick's shift. Half the difference of a pair keeps the kick's own shift,
# and half the sum shows what was cancelled.
KICK_EDGE = 1e-12
KICK_TOP = 2e-12
KICK_FRACTION = 0.01
KICK_PHASES = 16
KICK_CYCLES = 10
KICK_SETTLE_CYCLES = 5
KICK_START = 3e-9
BIAS_POINTS = 16
OFFSET_LOW = 1e4
OFFSET_HIGH = 1e8
OFFSETS_A_DECADE = 4
CHOKE = 1e6
TAIL = "tail"
TRANSFER_AT = 1e4
TAIL_STEP = 50e-6
OP_FAILED = re.compile(r"operating point could not be simulated|transient op failed", re.I)
STEERED_SHARE = 0.5
GRID = 720


def spice_value(text):
    """A SPICE number with its scale suffix, such as 0.25n or 1.5meg."""
    scales = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    text = text.strip().lower()
    for suffix in ("meg", "t", "g", "k", "m", "u", "n", "p", "f"):
        if text.endswith(suffix):
            number, scale = text[:-len(suffix)], scales[suffix]
            break
    else:
        number, scale = text, 1.0
    try:
        return float(number) * scale
    except ValueError:
        raise MeasureError(f"not a SPICE number: {text!r}") from None


def subcircuit_text(text, name):
    """The lines of one subcircuit, from its .subckt line to its .ends line."""
    lines, inside = [], False
    for raw in text.splitlines():
        words = raw.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            if inside or lines:
                raise MeasureError(f"subcircuit {name} is defined twice")
            inside = True
        if inside:
            lines.append(raw)
            if words and words[0].lower() == ".ends":
                inside = False
    if not lines or inside:
        raise MeasureError(f"no whole subcircuit {name} in the netlist")
    return lines


def coil_inductors(text):
    """Name, nodes and value of every inductor of the coil subcircuit."""
    found = []
    for raw in subcircuit_text(text, "coil")[1:-1]:
        words = raw.split(";")[0].split()
        if words and words[0].lower().startswith("l"):
            if len(words) < 4:
                raise MeasureError(f"inductor line without a value: {raw!r}")
            found.append((words[0].lower(), words[1].lower(), words[2].lower(), spice_value(words[3])))
    if not found:
        raise MeasureError("the coil has no inductors")
    return found


def coil_inductance(text):
    """Inductance across the tank, from the inductors in series between tank_p and tank_n, H."""
    inductors = coil_inductors(text)
    total = sum(value for _, _, _, value in inductors)
    if not total > 0:
        raise MeasureError("the coil's inductance is not positive")
    return total


def kick_times(start, period, phases=KICK_PHASES, cycles=KICK_CYCLES):
    """Instants and signs of the kicks, a pair at each of phases spread over one cycle.

    The two kicks of a pair lie whole cycles apart, the first into tank_p
    (sign 1) and the second out of it (sign -1), and each pair lands
    1/phases of a cycle later than the one before.
    """
    if not (period > 0 and phases >= 2 and cycles >= 2):
        raise MeasureError("kicks need a positive period, two or more phases and two or more cycles apart")
    index = np.arange(2 * phases)
    times = start + (index * cycles + index // 2 / phases) * period
    return times, np.where(index % 2 == 0, 1.0, -1.0)


def kick_source(times, signs, current):
    """A PWL current source into tank_p that carries every kick."""
    points = ["0 0"]
    for t, sign in zip(times, signs):
        peak = sign * current
        points += [f"{t:.6e} 0", f"{t + KICK_EDGE:.6e} {peak:.6e}",
                   f"{t + KICK_EDGE + KICK_TOP:.6e} {peak:.6e}", f"{t + 2 * KICK_EDGE + KICK_TOP:.6e} 0"]
    return "ikicks tank_n tank_p pwl(" + " ".join(points) + ")"


def paired_shifts(phases, shifts, signs):
    """Phase, shift per positive kick and the even part left, for each pair of opposite kicks."""
    phases = np.asarray(phases, dtype=float)
    shifts = np.asarray(shifts, dtype=float)
    signs = np.asarray(signs, dtype=float)
    if phases.ndim != 1 or not (phases.shape == shifts.shape == signs.shape) or phases.size % 2:
        raise MeasureError("kick pairs need an even number of kicks of matching phase, shift and sign")
    if not np.array_equal(signs, np.tile([1.0, -1.0], phases.size // 2)):
        raise MeasureError("each pair must be a positive kick and then a negative one")
    first, second = phases[0::2], phases[1::2]
    apart = np.angle(np.exp(1j * (second - first)))
    if np.any(np.abs(apart) > 0.2):
        raise MeasureError("the two kicks of a pair land more than 0.2 rad apart in the cycle")
    middle = np.mod(first + apart / 2, 2 * np.pi)
    return middle, (shifts[0::2] - shifts[1::2]) / 2, (shifts[0::2] + shifts[1::2]) / 2


def kick_charge(current):
    return current * (KICK_EDGE + KICK_TOP)


def phase_shifts(t, v, kicks, t_start, settle_cycles=KICK_SETTLE_CYCLES):
    """Phase of each kick in its cycle and the phase shift it leaves, both in rad.

    v is the tank's differential voltage. The rising crossings between two
    kicks, less the first settle_cycles after a kick, are fitted with a
    straight line of crossing time against crossing number. A crossing within
    a tenth of a period before a kick is left out too, as the kick may bend
    it. A kick's shift is the step between the lines on either side of it,
    positive when the crossings come earlier (the oscillator leads). Its
    phase is zero at a rising crossing of the undisturbed line before it.
    """
    t, v = dco.waveform(t, v, "a kick record")
    kicks = np.asarray(kicks, dtype=float)
    if kicks.ndim != 1 or kicks.size < 1 or not np.all(np.isfinite(kicks)) or np.any(np.diff(kicks) <= 0):
        raise MeasureError("kick times must be finite and rising")
    if not (t[0] <= t_start < kicks[0] and kicks[-1] < t[-1]):
        raise MeasureError("the kicks must lie inside the record, after its settled start")
    rises = dco.rising_zeros(t, v)
    if rises.size < 3 or not np.all(np.isfinite(rises)):
        raise MeasureError("too few tank crossings in the kick record")
    period = float(np.median(np.diff(rises)))
    index = np.arange(rises.size)
    edges = np.concatenate([[t_start], kicks, [t[-1]]])

    lines = []
    for k, (start, end) in enumerate(zip(edges[:-1], edges[1:])):
        if k > 0:
            start += settle_cycles * period
        inside = (rises > start) & (rises < end - 0.1 * period)
        if np.count_nonzero(inside) < 3:
            raise MeasureError(f"{np.count_nonzero(inside)} crossings between kicks {k - 1} and {k}, too few")
        slope, offset = np.polyfit(index[inside], rises[inside], 1)
        residual = rises[inside] - (offset + slope * index[inside])
        if np.max(np.abs(residual)) > 0.02 * slope:
            raise MeasureError(f"the crossings between kicks {k - 1} and {k} do not lie on a line")
        lines.append((offset, slope))

    phases, shifts = [], []
    for k, kick in enumerate(kicks):
        (offset_before, slope_before), (offset_after, slope_after) = lines[k], lines[k + 1]
        count = (kick - offset_before) / slope_before
        following = np.floor(count) + 1
        step = (offset_after + slope_after * following) - (offset_before + slope_before * following)
        phases.append(2 * np.pi * (count - np.floor(count)))
        shifts.append(-2 * np.pi * step / slope_before)
    return np.array(phases), np.array(shifts)


def isf(phases, shifts, charge, charge_max):
    """ISF at each kick's phase, the phase shift per kick charge times the tank's largest charge."""
    phases = np.asarray(phases, dtype=float)
    shifts = np.asarray(shifts, dtype=float)
    if phases.ndim != 1 or phases.shape != shifts.shape or phases.size < 4:
        raise MeasureError("the ISF needs four or more kicks of matching phase and shift")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(shifts))):
        raise MeasureError("kick phases or shifts that are not finite")
    if not (charge > 0 and charge_max > 0):
        raise MeasureError("the kick's charge and the tank's charge must be positive")
    return shifts * charge_max / charge


def periodic(grid, phases, values):
    """values at phases, linear between them around the cycle, on grid."""
    phases = np.mod(np.asarray(phases, dtype=float), 2 * np.pi)
    values = np.asarray(values, dtype=float)
    if np.unique(np.round(phases, 9)).size != phases.size:
        raise MeasureError("two samples at one phase")
    return np.interp(grid, phases, values, period=2 * np.pi)


def phase_noise(isf_phases, rad_per_coulomb, bias_phases, white, low, offsets, tail=None):
    """Single-sideband phase noise in dBc/Hz at each offset, an estimate.

    rad_per_coulomb is each kick's phase shift over its charge, at
    isf_phases. white (A^2/Hz) is the noise current density across the tank
    near the carrier at each of bias_phases, and low (A^2/Hz, one row a bias
    phase) is the density at each offset. Following the cyclostationary form
    of Hajimiri and Lee, the white density is weighted by the square of the
    ISF over the cycle, and what low holds above white (flicker) by the
    square of the ISF's mean weighted with the square root of that excess.
    That excess is taken as one source whose modulation keeps its sign over
    the cycle:

        L(f) = (<h^2 S_white> + <h sqrt(S_low(f) - S_white)>^2) / (2 (2 pi f)^2)

    The pair steers the tail's current across the tank with a sign that
    follows the cycle, which this form cannot weigh from densities alone.
    tail = (K, steering, S_tail) takes it out of the excess and adds it
    through the frequency's dc sensitivity to the tail current instead: K
    in Hz/A, the tank's response to a tail current over its response to the
    same current across the tank at each bias point, and the tail current's
    low-frequency density in A^2/Hz at each offset. The excess loses
    steering^2 S_tail(f), and K^2 S_tail(f) / (2 f^2) is added. K is a dc
    figure, so this part reads high at offsets above the corners of the bias
    network.
    """
    isf_phases = np.asarray(isf_phases, dtype=float)
    rad_per_coulomb = np.asarray(rad_per_coulomb, dtype=float)
    bias_phases = np.asarray(bias_phases, dtype=float)
    white = np.asarray(white, dtype=float)
    low = np.asarray(low, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if white.ndim != 1 or white.shape != bias_phases.shape or white.size < 4:
        raise MeasureError("the noise needs four or more bias points of matching phase and density")
    if low.shape != (white.size, offsets.size) or offsets.ndim != 1 or offsets.size == 0:
        raise MeasureError("the low-frequency densities need one row a bias point and one column an offset")
    if not (np.all(np.isfinite(isf_phases)) and np.all(np.isfinite(rad_per_coulomb))):
        raise MeasureError("ISF values that are not finite")
    for what, values in (("white", white), ("low-frequency", low), ("offset", offsets)):
        if not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise MeasureError(f"{what} values that are not finite and positive")
    if tail is None:
        gain, steering, density = 0.0, np.zeros_like(white), np.zeros_like(offsets)
    else:
        gain, steering, density = float(tail[0]), np.asarray(tail[1], dtype=float), np.asarray(tail[2], dtype=float)
        if steering.shape != white.shape or density.shape != offsets.shape:
            raise MeasureError("the tail needs one steering a bias point and one density an offset")
        if not (np.isfinite(gain) and np.all(np.isfinite(steering)) and np.all(np.isfinite(density))) \
                or np.any(density < 0):
            raise MeasureError("the tail's gain, steering and density must be finite, the density not negative")
    grid = np.linspace(0, 2 * np.pi, GRID, endpoint=False)
    h = periodic(grid, isf_phases, rad_per_coulomb)
    white_term = np.mean(h ** 2 * periodic(grid, bias_phases, white))
    found = []
    for j, offset in enumerate(offsets):
        rest = np.maximum(low[:, j] - white - steering ** 2 * density[j], 0)
        rest_term = np.mean(h * np.sqrt(periodic(grid, bias_phases, rest))) ** 2
        cycle = (white_term + rest_term) / (2 * (2 * np.pi * offset) ** 2)
        found.append(10 * np.log10(cycle + gain ** 2 * density[j] / (2 * offset ** 2)))
    return np.array(found)


def tail_density(steering, low, share=STEERED_SHARE):
    """The tail current's low-frequency density at each offset, A^2/Hz.

    steering is the tank's response to a current into the tail over its
    response to the same current across the tank, at each bias point, and
    low the densities at the tank as phase_noise takes them. At the bias
    points where the pair steers at least share of its largest steering,
    what low holds above its own value at the top offset is divided by the
    steering squared, and the mean over those points is returned. The top
    offset stands for the floor that the cycle leaves there, such as the
    coil's own resistance, because the steering does not change enough
    between those points to tell the floor from the tail.
    """
    steering = np.asarray(steering, dtype=float)
    low = np.asarray(low, dtype=float)
    if steering.ndim != 1 or low.ndim != 2 or low.shape[0] != steering.size or low.shape[1] < 2:
        raise MeasureError("the steering needs one value and one row of two or more densities a bias point")
    if not (np.all(np.isfinite(steering)) and np.all(np.isfinite(low))):
        raise MeasureError("steering figures that are not finite")
    largest = np.max(np.abs(steering))
    if not largest > 0:
        raise MeasureError("the pair steers none of the tail's current to the tank")
    steered = np.abs(steering) >= share * largest
    excess = np.maximum(low[steered] - low[steered, -1:], 0)
    return np.mean(excess / steering[steered, None] ** 2, axis=0)


def dco_nodes(text):
    """Inner nodes of the dco subcircuit, with the names that the bench gives them."""
    circuit = netlist.subcircuits(text).get("dco")
    if circuit is None:
        raise MeasureError("no dco subcircuit in the netlist")
    nodes = set()
    for _, nets, _ in circuit["instances"]:
        nodes.update(nets)
    inner = sorted(nodes - set(circuit["ports"]) - {"0"})
    if not inner:
        raise MeasureError("the dco subcircuit has no inner nodes")
    return inner


def bias_instants(t, v, before, count=BIAS_POINTS):
    """count instants spread over the last whole cycle that ends before the given time."""
    rises = dco.rising_zeros(*dco.waveform(t, v, "a bias record"))
    rises = rises[rises < before]
    if rises.size < 2:
        raise MeasureError("no whole cycle before the first kick")
    start, end = rises[-2], rises[-1]
    return start + (end - start) * np.arange(count) / count, 2 * np.pi * np.arange(count) / count


def held_subcircuits(text, inner, coil_values):
    """dco and coil copies whose inner nodes are ports and whose inductors carry held dc sources.

    inner lists the dco's inner nodes, which become ports in that order.
    coil_values gives the dc voltage across each inductor, the transient's
    value at one instant, so that the operating point sits on the cycle there.
    """
    dco_lines = subcircuit_text(text, "dco")
    words = dco_lines[0].split()
    dco_lines[0] = " ".join([".subckt", "dco_held"] + words[2:] + list(inner))
    coil_lines = subcircuit_text(text, "coil")
    words = coil_lines[0].split()
    coil_lines[0] = " ".join([".subckt", "coil_held"] + words[2:])
    held = []
    inductors = {name: value for name, value in coil_values}
    for raw in coil_lines:
        words = raw.split(";")[0].split()
        if words and words[0].lower() in inductors:
            name = words[0].lower()
            held.append(f"{words[0]} {words[1]} {name}_held {' '.join(words[3:])}")
            held.append(f"v{name}_held {name}_held {words[2]} dc {inductors[name]:.9g}")
        else:
            held.append(raw)
    if len(held) != len(coil_lines) + len(inductors):
        raise MeasureError("not every coil inductor was found")
    return "\n".join(dco_lines) + "\n" + "\n".join(held) + "\n"


def held_bench(inner):
    """The oscillator bench circuit with the held dco and coil, its dco's inner nodes brought out."""
    extra = " ".join(f"h_{n}" for n in inner)
    lines = []
    replaced = {"subckt": 0, "xcoil": 0, "xdco": 0}
    for raw in dco.BENCH_CIRCUIT.strip().splitlines():
        words = raw.split()
        if words[:2] == [".subckt", "dco_bench"]:
            raw = raw.replace("dco_bench", "dco_bench_held", 1) + " " + extra
            replaced["subckt"] += 1
        elif words and words[0] == "xcoil" and words[-1] == "coil":
            raw = raw[:raw.rfind("coil")] + "coil_held"
            replaced["xcoil"] += 1
        elif words and words[0] == "xdco" and words[-1] == "dco":
            raw = raw[:raw.rfind("dco")] + extra + " dco_held"
            replaced["xdco"] += 1
        lines.append(raw)
    if set(replaced.values()) != {1}:
        raise MeasureError(f"the oscillator bench circuit has changed: {replaced}")
    return "\n".join(lines).replace(".ends dco_bench", ".ends dco_bench_held")


def noise_deck(point, text, inner, nodes, coil_values, tank, frequency):
    """A deck whose operating point is one instant of the cycle, with .noise at the tank.

    Each held node hangs on a source through a 1 MH choke, which fixes its dc
    voltage and leaves it free above a few Hz. The coil's inductors carry dc
    sources, so that the tank can sit off the centre tap at dc. The deck also
    prints steering, the tank's response to a current into the tail over its
    response to the same current across the tank.
    """
    if TAIL not in inner:
        raise MeasureError(f"the dco has no node {TAIL}")
    holds = []
    for k, node in enumerate(inner):
        holds.append(f"vhold{k} hold{k} 0 dc {nodes[node]:.9g}")
        holds.append(f"lhold{k} hold{k} h_{node} {CHOKE:g}")
    for side, value in zip(("p", "n"), tank):
        holds.append(f"vhold_{side} hold_{side} 0 dc {value:.9g}")
        holds.append(f"lhold_{side} hold_{side} tank_{side} {CHOKE:g}")
    extra = " ".join(f"h_{n}" for n in inner)
    where = spice.corner()
    body = f"""
{dco.header_include(point.temp)}
.include "{where["netlist"]}"
{held_subcircuits(text, inner, coil_values)}
vvcc vcc 0 dc {point.vcc}
vdco vcc vcc_dco dc 0
vvdd vdd 0 dc {point.vdd}
vosc osc_on 0 dc {point.vdd}
vctl vctrl 0 dc {point.vctrl}
vtrk vtrack 0 dc {point.vtrack}
{dco.band_sources(point.band, point.vdd)}
xbench tank_p tank_n vctrl vtrack band0 band1 band2 band3 band4 osc_on vcc_dco vcc vdd 0 {extra} dco_bench_held
{held_bench(inner)}
{chr(10).join(holds)}
iin tank_n tank_p dc 0 ac 1
itail 0 h_{TAIL} dc 0 ac 0

* A noise run leaves its integrated plot current, so each spectrum is one plot back.
* The run near the carrier has two points, because a one-point run makes no integrated plot.
.control
{spice.WRDATA_SETUP}
noise v(tank_p,tank_n) iin dec {OFFSETS_A_DECADE} {OFFSET_LOW:g} {OFFSET_HIGH:g}
setplot previous
wrdata low.txt inoise_spectrum
noise v(tank_p,tank_n) iin lin 2 {frequency:.6e} {frequency * 1.001:.6e}
setplot previous
wrdata white.txt inoise_spectrum
ac lin 1 {TRANSFER_AT:g} {TRANSFER_AT:g}
let across = v(tank_p) - v(tank_n)
set tankplot = $curplot
alter iin acmag = 0
alter itail acmag = 1
ac lin 1 {TRANSFER_AT:g} {TRANSFER_AT:g}
let steering = real((v(tank_p) - v(tank_n)) / {{$tankplot}}.across)
print steering
.endc
"""
    return spice.deck("oscillator fit, noise at one instant of the cycle", body, header=False)


def held_run(deck, name):
    """Run a held deck, and again with each of the project's operating point aids if its operating point fails.

    The bias block's operating point failed at one instant of the cycle at
    the fast corner, and solved with a 10 GOhm shunt on every node, whose
    noise lies far below the tank's.
    """
    try:
        return spice.run(deck, name)
    except spice.SimulationError:
        if not OP_FAILED.search((spice.corner()["dir"] / name / f"{name}.log").read_text()):
            raise
    for aid in spice.OP_AIDS:
        print(f"{name}: no operating point, run again with {aid}", flush=True)
        try:
            return spice.run(deck.replace("\n.control\n", f"\n.option {aid}\n.control\n", 1), name)
        except spice.SimulationError:
            if not OP_FAILED.search((spice.corner()["dir"] / name / f"{name}.log").read_text()):
                raise
    raise MeasureError(f"{name}: no operating point with any of {', '.join(spice.OP_AIDS)}")


def coil_net(node):
    """Transient name of a coil node, as the oscillator bench wires xcoil."""
    ports = {"tank_p": "tank_p", "tank_n": "tank_n", "ct": "xbench.ct", "vss": "0", "0": "0"}
    return ports.get(node, f"xbench.xcoil.{node}")


def kick_and_ripple(point, frequency, swing, tail_gain, timer):
    """Phase noise estimate and ripple pushing from one transient of the oscillator bench's ripple deck.

    The tank is kicked in pairs at spread phases for the ISF first. The last
    whole cycle after the kicks gives the instants at which the cycle is
    held for .noise, and both supplies are then rippled with every tone at
    once. The kicks also settle the bias network, which a ripple run started
    from the operating point would otherwise read as pushing at its slowest
    tones. At each instant an ac run finds how much of a current into the
    tail the pair steers across the tank. The tail's flicker then reaches
    the phase through tail_gain, the frequency's dc sensitivity to the tail
    current in Hz/A (phase_noise). The phase noise is an estimate, because
    ngspice has no periodic noise analysis.
    """
    where = spice.corner()
    text = Path(where["netlist"]).read_text()
    inner = dco_nodes(text)
    inductors = coil_inductors(text)
    inductance = coil_inductance(text)
    coil_nodes = {n for _, a, b, _ in inductors for n in (a, b)}
    nets = sorted({"tank_p", "tank_n"} | {f"xbench.xdco.{n}" for n in inner}
                  | {coil_net(n) for n in coil_nodes} - {"0"})

    # Kick the tank in pairs, then ripple the supplies
    period = 1 / frequency
    charge_max = swing / 2 / ((2 * np.pi * frequency) ** 2 * inductance)
    current = KICK_FRACTION * charge_max / (KICK_EDGE + KICK_TOP)
    kicks, signs = kick_times(KICK_START, period)
    # Start the ripple on a whole 10 ps, so that the deck's printed stop time is not rounded below a whole window.
    ripple_start = np.ceil((kicks[-1] + KICK_CYCLES * period) / 10e-12) * 10e-12
    print(f"ISF estimate: {kicks.size} kicks of {kick_charge(current) * 1e15:.2f} fC, a pair each way at "
          f"{KICK_PHASES} phases, {KICK_CYCLES} cycles apart, then ripple from {ripple_start * 1e9:.1f} ns, "
          f"all in one transient", flush=True)
    spice.run(dco.ripple_deck(point.band, point.vctrl, point.vcc, point.vdd, 1, RIPPLE, ripple_start,
                              kick_source(kicks, signs, current), nets), "fit_kicks")
    waves = spice.read_wrdata(where["dir"] / "fit_kicks" / "ripple.txt")
    t = waves["time"]
    try:
        tank = waves["v(tank_p)"] - waves["v(tank_n)"]
    except KeyError as missing:
        raise MeasureError(f"no waveform {missing} in the kick run") from None
    timer.lap("kicks and ripple")

    # ISF from the kicks
    before = t < ripple_start
    phases, shifts, even = paired_shifts(*phase_shifts(t[before], tank[before], kicks, dco.SETTLE), signs)
    settled = (t > ripple_start - 2 * period) & before
    amplitude = float(np.max(tank[settled]) - np.min(tank[settled])) / 2
    charge_max = amplitude / ((2 * np.pi * frequency) ** 2 * inductance)
    charge = kick_charge(current)
    gamma = isf(phases, shifts, charge, charge_max)
    print("ISF estimate by phase: " + ", ".join(f"{np.degrees(x):.0f} deg {g:+.3f}" for x, g in zip(phases, gamma)),
          flush=True)
    grid = np.linspace(0, 2 * np.pi, GRID, endpoint=False)
    over_cycle = periodic(grid, phases, gamma)
    print(f"ISF estimate: rms {np.sqrt(np.mean(over_cycle ** 2)):.3f}, mean {np.mean(over_cycle):+.4f}, "
          f"tank charge {charge_max * 1e15:.0f} fC at {amplitude * 1e3:.0f} mV peak; the pairs cancelled "
          f"{np.mean(even) * 1e3:+.3f} mrad a kick on average", flush=True)

    # Pushing from the ripple
    gains = dco.ripple_gains(t, tank, ripple_start, RIPPLE)
    for supply, found in gains.items():
        print(f"ripple on {supply} at band {point.band}: " + ", ".join(
            f"{tone / 1e6:g} MHz {value:.2f} MHz/V at {angle:.0f} deg" for tone, (value, angle) in found.items()),
            flush=True)

    # Hold the cycle at spread instants for .noise
    instants, bias_phases = bias_instants(t, tank, ripple_start)
    white, low, steering = [], [], []
    for k, instant in enumerate(instants):
        value = {name[2:-1]: float(np.interp(instant, t, wave)) for name, wave in waves.items()
                 if name.startswith("v(")}
        value["0"] = 0.0
        try:
            nodes = {n: value[f"xbench.xdco.{n}"] for n in inner}
            coil_values = [(name, value[coil_net(a)] - value[coil_net(b)]) for name, a, b, _ in inductors]
            tank_values = (value["tank_p"], value["tank_n"])
        except KeyError as missing:
            raise MeasureError(f"no waveform {missing} in the kick run") from None
        name = f"fit_noise_{k:02d}"
        log = held_run(noise_deck(point, text, inner, nodes, coil_values, tank_values, frequency), name)
        high = spice.read_wrdata(where["dir"] / name / "white.txt")
        spectrum = spice.read_wrdata(where["dir"] / name / "low.txt")
        try:
            white.append(float(high["inoise_spectrum"][0]) ** 2)
            low.append(spectrum["inoise_spectrum"] ** 2)
            offsets = spectrum["frequency"]
            steering.append(spice.measures(log)["steering"])
        except KeyError as missing:
            raise MeasureError(f"{name}: no {missing} in the noise output") from None
        print(f"noise at {np.degrees(bias_phases[k]):.0f} deg of the cycle, tank "
              f"{(tank_values[0] - tank_values[1]) * 1e3:+.0f} mV: {np.sqrt(white[-1]) * 1e12:.2f} pA/rtHz "
              f"near the carrier, {np.sqrt(low[-1][0]) * 1e12:.1f} pA/rtHz at {offsets[0] / 1e3:.0f} kHz, "
              f"tail current steered to the tank {steering[-1]:+.3f}", flush=True)
    timer.lap("noise at the bias points")

    low = np.array(low)
    density = tail_density(steering, low)
    print(f"tail current flicker, from the tank's excess where the pair steers: "
          f"{np.sqrt(density[0]) * 1e9:.2f} nA/rtHz at {offsets[0] / 1e3:.0f} kHz, "
          f"{np.sqrt(density[-1]) * 1e9:.3f} nA/rtHz at {offsets[-1] / 1e6:.0f} MHz", flush=True)
    dbc = phase_noise(phases, shifts / charge, bias_phases, white, low, offsets, (tail_gain, steering, density))
    for offset, value in zip(offsets, dbc):
        print(f"open-loop phase noise estimate at {offset / 1e6:g} MHz: {value:.1f} dBc/Hz", flush=True)
    noise = [[float(f), float(v)] for f, v in zip(offsets, dbc)]
    return noise, tone_table(gains["vcc"]), tone_table(gains["vdd"])


def tail_sensitivity(point, devices, timer):
    """Frequency change per ampere of extra pair current drawn from the tail, Hz/A.

    A top-level source reaches the dco's inner tail node by its flattened
    name, so the bench circuit is left as it is.
    """
    nets = dco.probe_nets(devices)
    start_kick = f"ikick tank_n tank_p pulse(0 {dco.KICK} 20p 10p 10p 50p 1)"
    found = {}
    for name, current in (("fit_tail_more", TAIL_STEP), ("fit_tail_less", -TAIL_STEP)):
        text = dco.deck_text([point], nets, "oscillator fit, tail current step")
        if text.count(start_kick) != 1:
            raise MeasureError("the oscillator bench's deck has changed its starting kick")
        step = f"itail_step xbench.xdco.{TAIL} 0 dc {current:g}"
        spice.run(text.replace(start_kick, start_kick + "\n" + step), name)
        found[name] = dco.measure_point(spice.corner()["dir"] / name / "point0.txt", devices)["frequency"]
    gain = float((found["fit_tail_more"] - found["fit_tail_less"]) / (2 * TAIL_STEP))
    print(f"frequency against tail current by {TAIL_STEP * 1e6:.0f} uA steps: {gain / 1e9:.2f} MHz/mA", flush=True)
    timer.lap("tail current steps")
    return gain


def startup(point, timer):
    """Time from osc_on to full swing, starting from standby, s."""
    devices = dco.hbts()
    oxide = dco.oxide_devices()
    spice.run(dco.startup_deck(dco.probe_nets(devices, oxide), point.vcc, point.vdd, point.vctrl), "fit_startup")
    found = dco.measure_startup(spice.corner()["dir"] / "fit_startup", oxide)
    print(f"start-up from standby: {found['delay'] * 1e9:.2f} ns to {dco.START_FRACTION:.0%} of "
          f"{found['swing'] * 1e3:.0f} mVpp", flush=True)
    timer.lap("start-up")
    return found["delay"]


def measure(corner):
    """The oscillator's parameters for the model, every one from transistor runs at this corner.

    The runs go to the folder oscillator in the corner's run folder. The
    phase noise is an estimate from the ISF of charge kicks and .noise at
    instants of the cycle, because ngspice has no periodic noise analysis.
    """
    folder = Path(corner["dir"]) / FOLDER
    folder.mkdir(parents=True, exist_ok=True)
    with spice.run_folder(folder):
        where = spice.corner()
        print(f"oscillator fit at {where['name']}: vcc {where['vcc']} V, vdd {where['vdd']} V, "
              f"{where['temp']:g} C, runs in {folder}", flush=True)
        timer = Timer()
        devices = dco.hbts()
        found = frequency_points(where, devices, timer)
        swing = found.pop("swing_v")
        mid = dco.Point(dco.MID_BAND, VCTRL_MID, where["vcc"], where["vdd"])
        found["startup_s"] = startup(mid, timer)
        tail_gain = tail_sensitivity(mid, devices, timer)
        noise, found["push_vcc_hz_per_v"], found["push_vdd_hz_per_v"] = kick_and_ripple(
            mid, found["band_hz"][dco.MID_BAND], swing, tail_gain, timer)
        found["osc_phase_noise"] = noise
        found["temp_c"] = float(where["temp"])
        total = sum(timer.parts.values())
        print(f"oscillator fit: {total / 60:.2f} min of ngspice CPU in all", flush=True)
    return found
