"""Jitter and supply budgets of the fitted loop."""

import math

import numpy as np

from girdclk.measure import MeasureError

OUTPUT_HZ = 10e9
BOLTZMANN = 1.380649e-23

# integrated jitter band
JITTER_START_HZ = 1e4
JITTER_STOP_HZ = 1e8
JITTER_POINTS = 2000

# supply ripple, peak to peak, and its band
RIPPLE_VPP = 0.02
RIPPLE_START_HZ = 1e6
RIPPLE_STOP_HZ = 200e6
RIPPLE_POINTS = 400

# reference source behind its 50 ohm, and the crossing slope at the pin
SOURCE_OHM = 50.0
CROSSING_SLOPE_V_PER_S = 2.36e-3 / 1e-12

# lowest frequency from which the closed-loop response may be held down to the band's start
HOLD_BELOW_HZ = 1e6

JITTER_SOURCES = ("oscillator", "pump", "filter_resistor", "reference_source", "instants")


def _number(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{what} is not finite")
    return number


def _key(params, name):
    if not isinstance(params, dict) or name not in params:
        raise MeasureError(f"the parameters have no {name}")
    return params[name]


def _positive(params, name):
    value = _number(_key(params, name), name)
    if value <= 0:
        raise MeasureError(f"{name} is {value}, not positive")
    return value


def _table(pairs, what):
    """Rising positive frequencies and their values from a list of [frequency, value] pairs."""
    try:
        rows = [(_number(f, f"a frequency of {what}"), _number(v, f"a value of {what}")) for f, v in pairs]
    except (TypeError, ValueError):
        raise MeasureError(f"{what} is not a list of [frequency, value] pairs") from None
    if len(rows) < 2:
        raise MeasureError(f"{what} has fewer than two points")
    frequency = np.array([row[0] for row in rows])
    values = np.array([row[1] for row in rows])
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"the frequencies of {what} do not rise from above zero")
    return frequency, values


def _by_frequency(mapping, what):
    """A {frequency as text: value} mapping as a table, leaving out dc."""
    if not isinstance(mapping, dict):
        raise MeasureError(f"{what} is not a mapping of frequency to value")
    pairs = sorted((_number(key, f"a frequency of {what}"), value) for key, value in mapping.items())
    return _table([pair for pair in pairs if pair[0] > 0], what)


def _interpolate_log(frequency, values, grid, what, logarithmic_values=True):
    """Values at the grid, interpolated in log frequency, refusing a grid outside the table."""
    if grid[0] < frequency[0] * (1 - 1e-9) or grid[-1] > frequency[-1] * (1 + 1e-9):
        raise MeasureError(f"{what} covers {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, "
                           f"not {grid[0]:.3g} to {grid[-1]:.3g} Hz")
    if not logarithmic_values:
        return np.interp(np.log(grid), np.log(frequency), values)
    magnitude = np.abs(values)
    if np.any(magnitude == 0):
        return np.interp(np.log(grid), np.log(frequency), magnitude)
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(magnitude)))


def _held_log(frequency, values, grid, what):
    """Values at the grid as _interpolate_log, held at the table's end values outside it.

    The oscillator's ripple tones start above the bottom of the ripple range, 10 MHz on vcc and
    80 MHz on vdd, because a slower tone would need a run of several microseconds. Pushing rises
    from its dc value towards the tones, so holding the lowest tone's figure below it overstates
    it there, where |1 - H| is small anyway.
    """
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    inside = np.clip(grid, frequency[0], frequency[-1])
    return _interpolate_log(frequency, values, inside, what)


def _response(f_hz, h, grid):
    """The closed-loop response at the grid, refusing a response that does not cover it.

    A phase-step run seldom resolves 10 kHz, so below its lowest frequency the response is held
    at its value there, as long as that lies at or below HOLD_BELOW_HZ, well inside the loop's
    bandwidth. That keeps |H| near one and overstates |1 - H|, which only rises with frequency.
    """
    f_hz = np.asarray(f_hz, dtype=float)
    h = np.asarray(h, dtype=complex)
    if f_hz.ndim != 1 or f_hz.shape != h.shape or f_hz.size < 2:
        raise MeasureError("f_hz and h must be one-dimensional and of one length")
    if not (np.all(np.isfinite(f_hz)) and np.all(np.isfinite(h))):
        raise MeasureError("f_hz or h holds values that are not finite")
    if np.any(f_hz <= 0) or np.any(np.diff(f_hz) <= 0):
        raise MeasureError("f_hz does not rise from above zero")
    if f_hz[0] > grid[0]:
        if f_hz[0] > HOLD_BELOW_HZ:
            raise MeasureError(f"the closed-loop response starts at {f_hz[0]:.3g} Hz, above "
                               f"{HOLD_BELOW_HZ:.3g} Hz")
        f_hz = np.concatenate(([grid[0]], f_hz))
        h = np.concatenate(([h[0]], h))
    real = _interpolate_log(f_hz, h.real, grid, "the closed-loop response", logarithmic_values=False)
    imaginary = _interpolate_log(f_hz, h.imag, grid, "the closed-loop response", logarithmic_values=False)
    return real + 1j * imaginary


def detector_gain(params):
    """Sum of the path gains, A/s, which must be positive for negative feedback."""
    paths = _key(params, "path_a_per_s")
    if not isinstance(paths, dict) or not paths:
        raise MeasureError("path_a_per_s is not a mapping of path to gain")
    total = sum(_number(value, f"path gain {name}") for name, value in paths.items())
    if total <= 0:
        raise MeasureError(f"the path gains sum to {total:.4g} A/s, so the loop is not negative feedback")
    return total


def _rms_ps(grid, density):
    return math.sqrt(float(np.trapezoid(density, grid))) * 1e12


def jitter_ps(params, f_hz, h):
    """Integrated jitter from 10 kHz to 100 MHz, ps rms, and each source's share.

    This is an estimate: ngspice's devices are silent in transient, so every term comes from
    .noise densities and simulated sensitivities. Output time noise densities, s^2/Hz:

    - oscillator: 2 L(f) / (2 pi f0)^2 through |1 - H|^2
    - pump: its current noise over Kpd^2, the sum of path gains, through |H|^2
    - filter resistor: 4kTR in series with C1, through its transfer to vctrl, Kvco / (2 pi f f0)
      and |1 - H|^2
    - reference source: kT R of the 50 ohm source halved by the termination, over the crossing
      slope squared, through |H|^2; the samplers' folding of this wideband noise is left out
    - instants: their jitter density through |H|^2, only when the parameters carry it

    A source missing from the parameters is missing from the result, so the caller can tell
    that its term was not counted.
    """
    grid = np.geomspace(JITTER_START_HZ, JITTER_STOP_HZ, JITTER_POINTS)
    closed = _response(f_hz, h, grid)
    open_part = np.abs(1 - closed) ** 2
    closed_part = np.abs(closed) ** 2
    kpd = detector_gain(params)
    kelvin = _number(_key(params, "temp_c"), "temp_c") + 273.15
    if kelvin <= 0:
        raise MeasureError("temp_c is below absolute zero")
    shares = {}

    # oscillator
    frequency, dbc = _table(_key(params, "osc_phase_noise"), "osc_phase_noise")
    phase = 2 * 10 ** (_interpolate_log(frequency, dbc, grid, "osc_phase_noise", logarithmic_values=False) / 10)
    shares["oscillator"] = _rms_ps(grid, phase / (2 * math.pi * OUTPUT_HZ) ** 2 * open_part)

    # pump current
    frequency, density = _table(_key(params, "pump_noise_a2_per_hz"), "pump_noise_a2_per_hz")
    if np.any(density < 0):
        raise MeasureError("a negative pump noise density")
    current = _interpolate_log(frequency, density, grid, "pump_noise_a2_per_hz")
    shares["pump"] = _rms_ps(grid, current / kpd ** 2 * closed_part)

    # filter resistor
    ohms, c1, c2 = (_positive(params, name) for name in ("r_ohm", "c1_f", "c2_f"))
    kvco = _positive(params, "kvco_hz_per_v")
    s = 2j * math.pi * grid
    to_vctrl = (1 / (s * c2)) / (ohms + 1 / (s * c1) + 1 / (s * c2))
    to_time = kvco / (2 * math.pi * grid * OUTPUT_HZ)
    shares["filter_resistor"] = _rms_ps(
        grid, 4 * BOLTZMANN * kelvin * ohms * np.abs(to_vctrl) ** 2 * to_time ** 2 * open_part)

    # reference source
    source = BOLTZMANN * kelvin * SOURCE_OHM
    shares["reference_source"] = _rms_ps(grid, source / CROSSING_SLOPE_V_PER_S ** 2 * closed_part)

    # sampling instants
    if "instant_noise_s2_per_hz" in params:
        frequency, density = _table(params["instant_noise_s2_per_hz"], "instant_noise_s2_per_hz")
        if np.any(density < 0):
            raise MeasureError("a negative instant noise density")
        instants = _interpolate_log(frequency, density, grid, "instant_noise_s2_per_hz")
        shares["instants"] = _rms_ps(grid, instants * closed_part)

    total = math.sqrt(sum(value ** 2 for value in shares.values()))
    return total, shares


def supply_pj_ps(params, f_hz, h, supply):
    """Periodic jitter for 20 mVpp sine ripple on one supply from 1 to 200 MHz, ps peak to peak.

    The three paths add linearly at each ripple frequency: the oscillator's pushing as an
    open-loop time deviation, delta f / (2 pi fm f0), through |1 - H|, held at its lowest and
    highest measured tones outside them, the sampling instants'
    delay per volt through |H|, and the pump's current per volt over Kpd through |H|, taken from
    pump_a_per_v_by_hz where the parameters give it by frequency. Returns
    the worst sum, its frequency and each path's part at that frequency.
    """
    if supply not in ("vdd", "vcc"):
        raise MeasureError(f"no supply {supply!r}")
    grid = np.geomspace(RIPPLE_START_HZ, RIPPLE_STOP_HZ, RIPPLE_POINTS)
    closed = np.abs(_response(f_hz, h, grid))
    open_part = np.abs(1 - _response(f_hz, h, grid))
    kpd = detector_gain(params)
    amplitude = RIPPLE_VPP / 2

    frequency, pushing = _by_frequency(_key(params, f"push_{supply}_hz_per_v"), f"push_{supply}_hz_per_v")
    deviation = _held_log(frequency, pushing, grid, f"push_{supply}_hz_per_v") * amplitude
    paths = {"pushing": 2 * deviation / (2 * math.pi * grid * OUTPUT_HZ) * open_part}

    instants = _key(params, "clock_s_per_v")
    if not isinstance(instants, dict) or supply not in instants:
        raise MeasureError(f"clock_s_per_v has no {supply}")
    frequency, delay = _by_frequency(instants[supply], f"clock_s_per_v {supply}")
    paths["instants"] = 2 * _interpolate_log(frequency, delay, grid, f"clock_s_per_v {supply}") * amplitude * closed

    if "pump_a_per_v_by_hz" in params:
        pump = params["pump_a_per_v_by_hz"]
        if not isinstance(pump, dict) or supply not in pump:
            raise MeasureError(f"pump_a_per_v_by_hz has no {supply}")
        frequency, current = _by_frequency(pump[supply], f"pump_a_per_v_by_hz {supply}")
        per_volt = _interpolate_log(frequency, current, grid, f"pump_a_per_v_by_hz {supply}")
    else:
        pump = _key(params, "pump_a_per_v")
        if not isinstance(pump, dict) or supply not in pump:
            raise MeasureError(f"pump_a_per_v has no {supply}")
        per_volt = abs(_number(pump[supply], f"pump_a_per_v {supply}"))
    paths["pump"] = 2 * per_volt * amplitude / kpd * closed

    total = sum(paths.values())
    worst = int(np.argmax(total))
    return (float(total[worst]) * 1e12, float(grid[worst]),
            {name: float(values[worst]) * 1e12 for name, values in paths.items()})


def missing_sources(shares):
    """Jitter sources absent from jitter_ps's shares, whose terms the total leaves out."""
    if not isinstance(shares, dict):
        raise MeasureError("the shares are not a mapping of source to jitter")
    unknown = set(shares) - set(JITTER_SOURCES)
    if unknown:
        raise MeasureError(f"unknown jitter sources {', '.join(sorted(unknown))}")
    return [name for name in JITTER_SOURCES if name not in shares]
