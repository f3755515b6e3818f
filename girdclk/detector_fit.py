"""Detector, pump, filter and clock-path parameters of the loop model."""

import importlib.util
import math
import re
import resource
import sys

import numpy as np
from scipy.optimize import curve_fit, least_squares, minimize_scalar

from girdclk import spice
from girdclk.clock import fold
from girdclk.detector import REFERENCE_PERIOD, window_mean
from girdclk.measure import MeasureError, crossings, sweep_points
from girdclk.sampler import PHASES, printed_value

PERIOD = REFERENCE_PERIOD
TANK_PERIOD = PERIOD / 8
VCTRL = 0.625

# detector run: the ac outputs held at vcm and a 20 ps step that only the pivot sees, then every
# path live 25 ps early, at the lock point and 25 ps late
ZERO_FROM = 10e-12
ZERO_CYCLES = 10
PIVOT_STEP_PS = 20
GAIN_STEP_PS = 25
POINT_CYCLES = 4
WRAP_CYCLES = 3
# At typ the pump's current still rose by a tenth of the pivot step five cycles after it.
STEP_CYCLES = 8

# phase error grid of the detector's sine model, for the pump's saturated states
SATURATION_GRID_PS = np.arange(-400.0, 400.0, 2.0)

# loop filter admittance frequencies, Hz
FILTER_HZ = (1e4, 1e5, 1e6, 1e7, 1e8, 3e8, 1e9)

# ac corner sweep, Hz
CORNER_START_HZ = 100.0
CORNER_STOP_HZ = 1e9

# pump noise and supply frequencies, Hz
NOISE_START_HZ = 1e3
NOISE_STOP_HZ = 1e9
SUPPLY_HZ = (1e6, 5e6, 20e6, 50e6, 200e6)

# clock path: supply step, vclk kick and the frequencies of the regulator's transfer
CLOCK_STEP_V = 0.025
KICK_A = 3e-3
KICK_PERIODS = 4
KICK_EDGE = 50e-12
VCLK_WINDOW = 200e-12
REGULATOR_DC_HZ = 1e3
CLOCK_HZ = (1e6, 20e6, 200e6)

# converter noise: trip-point search, noise band and the edges' rate
TRIP_SWEEP_V = 0.2
TRIP_STEP_V = 0.0005
INSTANT_NOISE_START_HZ = 1e3
INSTANT_NOISE_STOP_HZ = 20e9
EDGE_HZ = 1 / PERIOD

# restarts at three tank phases 25 ps apart
RESTART_DELAYS = (0.0, 25e-12, 50e-12)

# C1 held at mid-range, and the frozen run's span, first reading and largest step
HOLD_LEVEL = 0.625
FROZEN_SPAN = 1e-6
FROZEN_SETTLE = 50e-9
FROZEN_STEP = 10e-9


def load_bench(name):
    """A bench script as a module, for its decks and measurements."""
    module = f"girdclk_bench_{name}"
    if module in sys.modules:
        return sys.modules[module]
    path = spice.ROOT / "benches" / f"{name}.py"
    if not path.exists():
        raise MeasureError(f"missing bench {path}")
    spec = importlib.util.spec_from_file_location(module, path)
    found = importlib.util.module_from_spec(spec)
    sys.modules[module] = found
    spec.loader.exec_module(found)
    return found


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def finite(value, what):
    value = float(value)
    if not math.isfinite(value):
        raise MeasureError(f"{what} is not finite")
    return value


# detector figures

def central_slope(low, middle, high, phases):
    """Slope at the middle point from the outer two, per second, refusing points out of order."""
    low_phase, middle_phase, high_phase = (finite(p, "a phase") for p in phases)
    finite(middle, "a held sample")
    if not low_phase < middle_phase < high_phase:
        raise MeasureError(f"phases {low_phase:.4g}, {middle_phase:.4g}, {high_phase:.4g} s are not in order")
    return (finite(high, "a held sample") - finite(low, "a held sample")) / (high_phase - low_phase)


def path_gains(slopes, transconductances):
    """Each path's pump current per second of phase error, signed by its pump weight."""
    if set(slopes) != set(PHASES) or set(transconductances) != set(PHASES):
        raise MeasureError("slopes and transconductances must cover phases 0, 1, 3, 4, 5 and 7")
    return {k: finite(slopes[k], f"slope {k}") * finite(transconductances[k], f"gm {k}") for k in PHASES}


def pivot_gain(zeroed_current, stepped_current, zeroed_phase, stepped_phase):
    """The pivot path's dc gain, A/s, from two currents with the ac outputs at vcm."""
    step = finite(stepped_phase, "a phase") - finite(zeroed_phase, "a phase")
    if step <= 0:
        raise MeasureError(f"the pivot step is {step * 1e12:.2f} ps, not positive")
    return (finite(stepped_current, "a current") - finite(zeroed_current, "a current")) / step


def step_response(t, current, instants, t_step, t_end):
    """Pump current after a sampling instant, less the cycle before it, per unit of its final change.

    The cycle before the step is repeated from each later sampling instant and taken off, so
    that the clock's kicks, which repeat every cycle, leave the response.
    """
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    instants = np.asarray(instants, dtype=float)
    before = instants[instants < t_step]
    if before.size == 0:
        raise MeasureError("no sampling instant before the step")
    last = before[-1]
    cycle = t_step - last
    if not 0.5 * PERIOD < cycle < 1.5 * PERIOD:
        raise MeasureError(f"sampling instants {cycle * 1e12:.0f} ps apart around the step")
    keep = (t >= t_step) & (t <= t_end)
    if np.count_nonzero(keep) < 20:
        raise MeasureError("fewer than 20 samples after the step")
    times = t[keep]
    t_end = times[-1]
    latest = instants[np.searchsorted(instants, times, side="right") - 1]
    since = np.minimum(times - latest, cycle)
    change = current[keep] - np.interp(last + since, t, current)
    final = window_mean(times, change, t_end - PERIOD, t_end)
    if abs(final) < 0.2e-6:
        raise MeasureError(f"the step moves the pump current by {final * 1e6:.3f} uA, too little to time")
    return times - t_step, change / final


def delayed_lag(t, delay, tau):
    return np.where(t > delay, 1 - np.exp(-np.clip(t - delay, 0, None) / tau), 0.0)


def delay_and_lag(t, response):
    """Delay and time constant of a normalised step response fitted as a delayed first-order lag."""
    t = np.asarray(t, dtype=float)
    response = np.asarray(response, dtype=float)
    if t.shape != response.shape or t.size < 10 or not np.all(np.isfinite(response)):
        raise MeasureError("a step response needs ten or more finite points")
    if not np.any(response > 0.5):
        raise MeasureError("the response never reaches half its final value")
    half = float(t[np.argmax(response > 0.5)])

    # A grid over the delay, with the best lag at each, keeps the fit off the kink's local minima.
    def error(delay, tau):
        return float(np.sum((delayed_lag(t, delay, tau) - response) ** 2))

    best = None
    for delay in np.linspace(0.0, half, 101):
        found = minimize_scalar(lambda x: error(delay, math.exp(x)),
                                bounds=(math.log(1e-12), math.log(max(t[-1], 2e-12))), method="bounded")
        if best is None or found.fun < best[0]:
            best = (found.fun, delay, math.exp(found.x))
    try:
        (delay, tau), _ = curve_fit(delayed_lag, t, response, p0=best[1:],
                                    bounds=([0.0, 1e-12], [t[-1], t[-1]]), x_scale=(1e-10, 1e-10))
    except (RuntimeError, ValueError) as failure:
        raise MeasureError(f"no delayed lag fits the step response: {failure}") from None
    residual = np.sqrt(np.mean((delayed_lag(t, delay, tau) - response) ** 2))
    if residual > 0.3:
        raise MeasureError(f"the delayed lag leaves an rms residual of {residual:.2f} of the step")
    return float(delay), float(tau)


def sine_states(inputs, gains, transconductances, grid_ps=SATURATION_GRID_PS):
    """Pump inputs at the phase errors of the largest current each way, from a sine model.

    Each held sample follows the reference's sine at its sampler's nominal phase, k times 100 ps,
    with the amplitude that gives the measured slope at lock.
    """
    omega = 2 * math.pi / PERIOD
    grid = np.asarray(grid_ps, dtype=float) * 1e-12
    total = np.zeros_like(grid)
    moves = {}
    for k in PHASES:
        angle = k * math.pi / 4
        amplitude = gains[k] / transconductances[k] / (omega * math.cos(angle))
        moves[k] = amplitude * (np.sin(omega * grid + angle) - math.sin(angle))
        total += transconductances[k] * moves[k]
    if not (total.max() > 0 > total.min()):
        raise MeasureError("the sine model's current does not change sign over the turn")
    states = {}
    for label, index in (("up", int(np.argmax(total))), ("down", int(np.argmin(total)))):
        states[label] = {k: float(inputs[k] + moves[k][index]) for k in PHASES}
    return states, {"up": float(grid[np.argmax(total)]), "down": float(grid[np.argmin(total)])}


def align(where, sampler):
    """Reference delay that puts phi0 on the rising crossing, and phi0's first fall."""
    control = "\n".join(sampler.alignment() + ["wrdata look.txt v(phi0) v(vclk) v(vcm)"])
    log, method = spice.run_trap_then_gear(lambda m: sampler.deck(where, "look", control, method=m), "look",
                                           timeout_s=5 * 60)
    print(f"look run integrated with {method}", flush=True)
    data = spice.read_wrdata(where["dir"] / "look" / "look.txt")
    falls = crossings(data["time"], data["v(phi0)"], float(np.mean(data["v(vclk)"])) / 2, "fall")
    if falls.size < 1:
        raise MeasureError("phi0 never fell in the look run")
    return {"ref_delay": printed_value(log, "ref_delay_ns") * 1e-9, "first_fall": float(falls[0]),
            "vcm_start": float(data["v(vcm)"][0])}


def lock_state(data, zeroed):
    """vcm, the pump's inputs at lock and every held node's level at lock, from the detector run.

    The pivot's input and held level are its held sample at the lock point, and each ac output's
    input is its operating point at the run's start, where its coupling settles at lock. Each ac
    hold node's level is its held sample at the lock point.
    """
    window = (zeroed["end"] - PERIOD, zeroed["end"])
    pivot = finite(zeroed["samples"][0][-1], "the pivot's held sample at lock")
    rest = {k: finite(data[f"v(s{k})"][0], f"the operating point of output {k}") for k in PHASES[1:]}
    holds = {0: pivot} | {k: finite(zeroed["holds"][k][-1], f"hold node {k}") for k in PHASES[1:]}
    return {"vcm": window_mean(data["time"], data["v(vcm)"], *window), "inputs": {0: pivot} | rest,
            "rest": rest, "holds": holds}


def detector_run(where, sampler, aligned):
    """Pump currents at the lock point and 20 ps late with only the pivot live, then the held
    samples 25 ps early, at the lock point and 25 ps late with every path live.

    The pivot's output starts at vcm. Left at its operating point at the slow corner, it sat
    0.14 V above its lock level over the first cycle, and the pump's current then took over ten
    cycles to settle.
    The ac outputs are held at vcm from the start, as in the sampler bench's static run, which
    also charges their coupling capacitors, and let go as the tank turns a whole reference
    period on to the live points, because the tank's delay may only grow and the pivot's held
    output flattens about 30 ps past the lock point. Letting go moves each ac output by some
    tens of mV, which leaves the slopes of the held samples but not the pump's operating point,
    so the pump is measured at the inputs of lock_state.
    """
    turn = round(PERIOD * 1e12)
    zeroed = [(0, ZERO_CYCLES), (PIVOT_STEP_PS, STEP_CYCLES)]
    live = [(turn - GAIN_STEP_PS, WRAP_CYCLES + POINT_CYCLES), (turn, POINT_CYCLES),
            (turn + GAIN_STEP_PS, POINT_CYCLES)]
    schedule = sampler.Schedule(aligned["first_fall"], zeroed + live)
    release = schedule.starts[len(zeroed)]
    control = f"{sampler.transient(schedule.end + PERIOD)}\nwrdata detector.txt {sampler.vectors()}"
    _, method = spice.run_trap_then_gear(
        lambda m: sampler.deck(where, "detector", control, aligned["ref_delay"], schedule.source(),
                               controls={"ac_zero": [(ZERO_FROM, 1), (release, 0)]},
                               ics=[("s0", aligned["vcm_start"])], method=m),
        "detector", timeout_s=10 * 60)
    print(f"detector run integrated with {method}", flush=True)
    data = spice.read_wrdata(where["dir"] / "detector" / "detector.txt")
    rows = sampler.segment_figures(schedule, data)
    rows[0]["end"] = schedule.starts[1]
    half = float(np.mean(data["v(vclk)"])) / 2
    instants = crossings(data["time"], data["v(xphases.xpivot.tn)"], half, "fall")
    step_from = schedule.starts[1] + schedule.ramps[1]
    after = instants[instants > step_from]
    if after.size == 0:
        raise MeasureError("no pivot sampling instant after the pivot step")
    times, response = step_response(data["time"], data["i(vout)"], instants, after[0], schedule.starts[2])
    return rows, times, response, lock_state(data, rows[0])


# pump and filter

def pump_deck(where, sampler, vcm, inputs, control):
    sources = "\n".join(f"vs{k} s{k} 0 {inputs[k]:.6f}" for k in PHASES)
    body = sampler.PUMP_CIRCUIT.format(vdd=where["vdd"], vcc=where["vcc"], vcm=f"{vcm:.6f}", inputs=sources,
                                       vctrl=VCTRL)
    return "\n".join([body, "* output current as a voltage", "hsense sense 0 vout 1", ".control",
                      spice.WRDATA_SETUP, control, ".endc"])


def spectrum(data, name):
    """Frequencies and a noise density squared from a noise run's waveform file."""
    if "frequency" not in data or name not in data:
        raise MeasureError(f"no frequency or {name} in the noise run")
    frequency, density = sweep_points(data["frequency"], data[name], "a noise spectrum")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the noise frequencies do not rise from above zero")
    return frequency, density ** 2


def pump_noise_and_supply(where, sampler, vcm, inputs):
    """The pump's output current noise at lock and its current per volt of each supply."""
    # .noise needs an input source with an ac value, which is taken off again before the ac runs
    lines = ["alter @vvcm[acmag]=1", f"noise v(sense) vvcm dec 10 {NOISE_START_HZ:g} {NOISE_STOP_HZ:g}",
             "setplot noise1", "wrdata pump_noise.txt onoise_spectrum", "setplot const", "alter @vvcm[acmag]=0"]
    for supply in ("vdd", "vcc"):
        other = "vcc" if supply == "vdd" else "vdd"
        lines += [f"alter @v{supply}[acmag]=1", f"alter @v{other}[acmag]=0", "ac dec 10 1meg 300meg"]
        lines += [f"meas ac pump_{supply}_{int(f / 1e6)}mhz find vm(sense) at={f:.6e}" for f in SUPPLY_HZ]
    text = spice.deck("girdclk detector fit pump noise", pump_deck(where, sampler, vcm, inputs, "\n".join(lines)))
    log = spice.run(text, "pump_noise", timeout_s=5 * 60)
    frequency, density = spectrum(spice.read_wrdata(where["dir"] / "pump_noise" / "pump_noise.txt"),
                                  "onoise_spectrum")
    found = spice.measures(log)
    per_volt = {}
    for supply in ("vdd", "vcc"):
        per_volt[supply] = {}
        for f in SUPPLY_HZ:
            key = f"pump_{supply}_{int(f / 1e6)}mhz"
            if key not in found:
                raise MeasureError(f"the pump's supply run printed no {key}")
            per_volt[supply][str(int(f))] = finite(found[key], key)
    return [[float(f), float(d)] for f, d in zip(frequency, density)], per_volt


FILTER_AC = """
* loop filter with C1's switch closed, driven at vctrl
vpreset vpreset 0 {vctrl}
vloop loop_on 0 {vdd}
vpreset_on preset_on 0 0
vdrive vctrl 0 dc {vctrl} ac 1
hadmittance admittance 0 vdrive -1
xfilter vctrl mid loop_on preset_on vpreset ibias_hp vdd 0 loop_filter
"""


def filter_admittance(frequency, series, c1, c2):
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    return s * c2 + 1 / (series + 1 / (s * c1))


def filter_values(frequency, admittance):
    """Series resistance, C1 and C2 of the filter from its admittance at vctrl."""
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if frequency.shape != admittance.shape or frequency.size < 4:
        raise MeasureError("the filter fit needs four or more admittance points")
    if not np.all(np.isfinite(admittance)) or np.any(frequency <= 0):
        raise MeasureError("admittance points that are not finite or at no frequency")
    omega = 2 * math.pi * frequency
    total = admittance[0].imag / omega[0]
    ripple = admittance[-1].imag / omega[-1]
    conductance = admittance[-1].real
    if not (total > ripple > 0 and conductance > 0):
        raise MeasureError("the admittance is not that of a series RC beside a capacitor")
    guess = np.log([1 / conductance, total - ripple, ripple])

    def residual(values):
        model = filter_admittance(frequency, *np.exp(values))
        error = (model - admittance) / np.abs(admittance)
        return np.concatenate([error.real, error.imag])

    fit = least_squares(residual, guess)
    series, c1, c2 = np.exp(fit.x)
    if np.max(np.abs(residual(fit.x))) > 0.05:
        raise MeasureError("the filter's admittance departs from a series RC beside C2 by over 5%")
    return float(series), float(c1), float(c2)


def filter_run(where, sampler):
    lines = [sampler.SUPPLIES.format(vdd=where["vdd"], vcc=where["vcc"]),
             "xload_pa ibias_pa ibias_pa 0 0 sg13_lv_nmos w=2u l=2u",
             "xload_sampler ibias_sampler ibias_sampler 0 0 sg13_lv_nmos w=2u l=2u",
             "xload_pump ibias_pump ibias_pump 0 0 sg13_lv_nmos w=2u l=2u",
             "xload_ref ibias_ref ibias_ref 0 0 sg13_lv_nmos w=2u l=2u",
             "xload_buf ibias_buf ibias_buf 0 0 sg13_hv_nmos w=0.6u l=0.45u",
             "xload_clk ibias_clk ibias_clk 0 0 sg13_hv_nmos w=2u l=2u",
             FILTER_AC.format(vctrl=VCTRL, vdd=where["vdd"]), ".control", "ac dec 10 1k 2g"]
    for index, f in enumerate(FILTER_HZ):
        lines += [f"meas ac real{index} find vr(admittance) at={f:.6e}",
                  f"meas ac imag{index} find vi(admittance) at={f:.6e}"]
    lines.append(".endc")
    log = spice.run(spice.deck("girdclk detector fit filter", "\n".join(lines)), "filter_ac", timeout_s=5 * 60)
    found = spice.measures(log)
    points = []
    for index in range(len(FILTER_HZ)):
        if f"real{index}" not in found or f"imag{index}" not in found:
            raise MeasureError(f"the filter run printed no admittance at {FILTER_HZ[index]:g} Hz")
        points.append(complex(found[f"real{index}"], found[f"imag{index}"]))
    return filter_values(FILTER_HZ, points)


def probe_subcircuit(text, cell, node):
    """A copy of a subcircuit named cell_probe, with one of its inner nodes brought out as a port."""
    found = re.search(rf"^\.subckt\s+{cell}\b(.*?)^\.ends\s+{cell}\b", text, re.M | re.S | re.I)
    if found is None:
        raise MeasureError(f"no subcircuit {cell} in the netlist")
    body = found.group(1)
    header, rest = body.split("\n", 1)
    if node in header.split():
        raise MeasureError(f"{node} is already a port of {cell}")
    if not re.search(rf"\s{node}\s", rest):
        raise MeasureError(f"no node {node} in {cell}")
    return f".subckt {cell}_probe{header} {node}\n{rest}.ends {cell}_probe\n"


def corner_frequency(frequency, gain):
    """Frequency where a high-pass gain falls to its passband gain over the square root of two."""
    frequency, gain = sweep_points(frequency, gain, "a high-pass corner")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("the frequencies do not rise")
    passband = float(gain[-1])
    if not passband > 0:
        raise MeasureError("no passband gain")
    level = passband / math.sqrt(2)
    above = np.nonzero(gain >= level)[0]
    if above.size == 0 or above[0] == 0:
        raise MeasureError("the gain does not rise through the corner inside the sweep")
    k = int(above[0])
    x0, x1 = math.log(frequency[k - 1]), math.log(frequency[k])
    return float(math.exp(x0 + (level - gain[k - 1]) * (x1 - x0) / (gain[k] - gain[k - 1])))


AC_CORNER = """
* one ac-coupled sampler holding, its hold node driven, into the pump's input
vvcm vcm 0 {vcm:.6f}
vvclk vclk 0 {vclk:.4f}
vck ck 0 0
vfreeze freeze 0 0
vac_zero ac_zero 0 0
vhold hold 0 dc {vcm:.6f} ac 1
xbias_sampler vcm vbp ibias_sampler vdd 0 sampler_bias
xsample vcm ck out vcm vbp freeze ac_zero vclk vdd 0 hold sampler_ac_probe
vloop loop_on 0 {vdd}
vout pump_out 0 {vctrl}
xpump vcm out vcm vcm vcm vcm vcm pump_out loop_on ibias_pump vdd 0 pump
"""


def ac_corner_run(where, sampler, vcm):
    probe = probe_subcircuit(open(where["netlist"]).read(), "sampler_ac", "hold")
    lines = [sampler.SUPPLIES.format(vdd=where["vdd"], vcc=where["vcc"]),
             "xload_pa ibias_pa ibias_pa 0 0 sg13_lv_nmos w=2u l=2u",
             "xload_ref ibias_ref ibias_ref 0 0 sg13_lv_nmos w=2u l=2u",
             "xload_buf ibias_buf ibias_buf 0 0 sg13_hv_nmos w=0.6u l=0.45u",
             "xload_clk ibias_clk ibias_clk 0 0 sg13_hv_nmos w=2u l=2u",
             probe, AC_CORNER.format(vcm=vcm, vclk=where["vdd"], vdd=where["vdd"], vctrl=VCTRL),
             ".control", spice.WRDATA_SETUP, f"ac dec 20 {CORNER_START_HZ:g} {CORNER_STOP_HZ:g}",
             "let gain = vm(out)", "wrdata corner.txt gain", ".endc"]
    spice.run(spice.deck("girdclk detector fit ac corner", "\n".join(lines)), "ac_corner", timeout_s=5 * 60)
    data = spice.read_wrdata(where["dir"] / "ac_corner" / "corner.txt")
    names = [name for name in data if name != "frequency"]
    if "frequency" not in data or len(names) != 1:
        raise MeasureError(f"unexpected columns {', '.join(data)} in the ac corner run")
    return corner_frequency(data["frequency"], data[names[0]])


# clock path

def worst_instant(figures):
    """Value of the largest magnitude over the six instants, signed."""
    if set(figures) != set(PHASES):
        raise MeasureError("figures must cover phases 0, 1, 3, 4, 5 and 7")
    values = {k: finite(v, f"the figure of phase {k}") for k, v in figures.items()}
    return values[max(values, key=lambda k: abs(values[k]))]


def supply_transfer(direct, vclk_sensitivity, gain):
    """Instant's delay per volt of supply at one frequency, from its direct part and vclk's share."""
    return abs(finite(direct, "a direct sensitivity") + finite(vclk_sensitivity, "a vclk sensitivity") * gain)


def kick_sensitivity(delays, vclk_levels):
    """Slope of the instants' delays against vclk's level before each, s/V."""
    delays = np.asarray(delays, dtype=float)
    vclk_levels = np.asarray(vclk_levels, dtype=float)
    if delays.shape != vclk_levels.shape or delays.size < 4:
        raise MeasureError("a vclk sensitivity needs four or more delays")
    if not (np.all(np.isfinite(delays)) and np.all(np.isfinite(vclk_levels))):
        raise MeasureError("delays or vclk levels that are not finite")
    if np.ptp(vclk_levels) < 2e-3:
        raise MeasureError(f"vclk moves by {np.ptp(vclk_levels) * 1e3:.2f} mV, too little for a slope")
    return float(np.polyfit(vclk_levels, delays, 1)[0])


def regulator_transfer(where, clock, load):
    """vclk per volt of each supply, complex, at the regulator's dc point and each clock frequency."""
    lines = ["vvdd vdd 0 dc {vdd} ac 0".format(vdd=where["vdd"]), "vvcc vcc 0 dc {vcc} ac 0".format(vcc=where["vcc"]),
             "vregulator_supply vcc vcc_regulator 0", "vclock_on clock_on_in vdd 0"]
    lines += [f"{name} {nets} {cell}" for name, nets, cell in (clock.BLOCKS[0], clock.BLOCKS[1], clock.BLOCKS[3])]
    lines += ["vclk_probe vclk_out vclk 0", f"iload vclk 0 {load:.6e}", "xw_vclk vclk 0 cparasitic c=40f"]
    lines += [f"xload_{tap} {tap} {tap} 0 0 sg13_hv_nmos w=2u l=0.5u"
              for tap in clock.UNUSED_TAPS + ("ibias_buf", "ibias_pa", "ibias_sampler", "ibias_pump", "ibias_ref")]
    frequencies = (REGULATOR_DC_HZ,) + CLOCK_HZ
    control = [".option rshunt=1e10", ".control"]
    for supply in ("vdd", "vcc"):
        other = "vcc" if supply == "vdd" else "vdd"
        control += [f"alter @v{supply}[acmag]=1", f"alter @v{other}[acmag]=0", "ac dec 20 100 1g"]
        for index, f in enumerate(frequencies):
            control += [f"meas ac {supply}_real{index} find vr(vclk) at={f:.6e}",
                        f"meas ac {supply}_imag{index} find vi(vclk) at={f:.6e}"]
    control.append(".endc")
    log = spice.run(spice.deck("girdclk detector fit regulator", "\n".join(lines + control)), "regulator_ac",
                    timeout_s=5 * 60)
    found = spice.measures(log)
    gains = {}
    for supply in ("vdd", "vcc"):
        gains[supply] = {}
        for index, f in enumerate(frequencies):
            keys = (f"{supply}_real{index}", f"{supply}_imag{index}")
            if any(key not in found for key in keys):
                raise MeasureError(f"the regulator run printed no {supply} transfer at {f:g} Hz")
            gains[supply][0.0 if index == 0 else f] = complex(found[keys[0]], found[keys[1]])
    return gains


def clock_sensitivities(where, clock):
    """Worst sampling-instant sensitivity to each supply at dc and at each clock frequency, s/V.

    dc comes from runs 25 mV above each supply against a nominal run. The instants' sensitivity
    to vclk comes from a 3 mA load kick on vclk at the nominal run's end, and each frequency adds
    vclk's share through the regulator's ac transfer to the instant's direct part, which is taken
    as flat in frequency.
    """
    text = clock.netlist_text(where)
    period = clock.REFERENCE_PERIOD
    t_from = (clock.RUN_AT_PERIODS + clock.SETTLE_PERIODS) * period
    step_stop = t_from + (clock.STEP_PERIODS + 0.1) * period
    kick_at = step_stop
    kick_stop = kick_at + (KICK_PERIODS + 0.1) * period
    vectors = ["v(tank_p)", "v(tank_n)", "v(vclk)", "v(ref)", "i(vclk_probe)", "v(phi0)", "v(xphases.p6)",
               "v(xphases.p2)"]
    vectors += [f"v(xphases.{instance}.{gate})" for instance, _ in clock.SAMPLERS.values() for gate in ("tn", "tp")]
    kick = f"ikick vclk 0 pwl(0 0 {kick_at:.6e} 0 {kick_at + KICK_EDGE:.6e} {KICK_A:.4e})"
    levels = {"vdd": where["vdd"], "vcc": where["vcc"]}
    runs = {"nominal": clock.transient(where, "clock_nominal", levels["vdd"], levels["vcc"], kick_stop, vectors,
                                       clock.PRIME_GUESS, extra=kick)}
    for supply in ("vdd", "vcc"):
        shifted = dict(levels, **{supply: levels[supply] + CLOCK_STEP_V})
        runs[supply] = clock.transient(where, f"clock_{supply}_up", shifted["vdd"], shifted["vcc"], step_stop,
                                       vectors, clock.PRIME_GUESS)

    level = clock.window_mean(runs["nominal"], "v(ref)", t_from, step_stop)
    thresholds = {vdd: {cell: clock.switch_thresholds(text, cell, vdd, level)
                        for cell in sorted({cell for _, cell in clock.SAMPLERS.values()})}
                  for vdd in (levels["vdd"], levels["vdd"] + CLOCK_STEP_V)}

    def openings(name, start, end):
        vdd = levels["vdd"] + (CLOCK_STEP_V if name == "vdd" else 0.0)
        return clock.opening_delays(runs[name], clock.SAMPLERS, thresholds[vdd], start, end)

    nominal = openings("nominal", t_from, step_stop)
    dc = {}
    for supply in ("vdd", "vcc"):
        shifted = openings(supply, t_from, step_stop)
        dc[supply] = {k: clock.sensitivity(clock.mean_delay(shifted[k][1], TANK_PERIOD),
                                           clock.mean_delay(nominal[k][1], TANK_PERIOD),
                                           CLOCK_STEP_V / 2, TANK_PERIOD) for k in PHASES}

    # vclk sensitivity from the kick, each opening against vclk's mean just before it
    data = runs["nominal"]
    kicked = openings("nominal", t_from, kick_stop)
    per_vclk = {}
    for k, (times, values) in kicked.items():
        folded = fold(values, TANK_PERIOD, clock.mean_delay(values, TANK_PERIOD))
        before = [clock.window_mean(data, "v(vclk)", when - VCLK_WINDOW, when) for when in times]
        per_vclk[k] = kick_sensitivity(folded, before)
    load = clock.window_mean(data, "i(vclk_probe)", t_from, step_stop)
    gains = regulator_transfer(where, clock, load)

    figures = {}
    for supply in ("vdd", "vcc"):
        direct = {k: dc[supply][k] - per_vclk[k] * gains[supply][0.0].real for k in PHASES}
        figures[supply] = {"0": abs(worst_instant(dc[supply]))}
        for f in CLOCK_HZ:
            figures[supply][str(int(f))] = abs(worst_instant(
                {k: supply_transfer(direct[k], per_vclk[k], gains[supply][f]) for k in PHASES}))
    print("clock_vclk_sensitivity_psv = " + " ".join(f"{k}:{v * 1e12:.1f}" for k, v in per_vclk.items()))
    return figures, runs["nominal"]


CONVERTER_NOISE = """
* converter 0 at its trip point, its counter inputs from a common mode and a difference
vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}
vvclk vclk 0 {vclk:.4f}
ven en 0 {vcc}
vcommon common 0 {common:.4f}
vdifference difference 0 0
einput_p in_p common difference 0 0.5
einput_n in_n common difference 0 -0.5
rbias bias 0 1meg
xconverter in_p in_n out en bias vclk vcc vdd 0 phase_converter
xw_out out 0 cparasitic c=12f
vref ref 0 {vcm:.4f}
vfreeze freeze 0 0
xpivot ref out held freeze vclk vdd 0 sampler_pivot
"""


def crossing_slew(t, v, level=0.0):
    """Mean rate of v through level on its edges either way, V/s, as a magnitude."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    edges = crossings(t, v, level, "both")
    if edges.size < 2:
        raise MeasureError(f"{edges.size} crossings, too few for a slew rate")
    rates = np.abs(np.interp(edges, (t[1:] + t[:-1]) / 2, np.diff(v) / np.diff(t)))
    return float(np.mean(rates))


def instant_density(frequency, output_density, gain, slew, edge_hz=EDGE_HZ):
    """Sampling-instant jitter density, s^2/Hz, from a converter's output noise at its trip point.

    The output noise is referred to the input through the low-frequency gain and divided by the
    input's slew rate, which gives the instant's density at each offset, and the whole band's
    variance, sampled once per edge, is folded flat into the first Nyquist band.
    """
    frequency, output_density = sweep_points(frequency, output_density, "an instant noise density")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0) or np.any(output_density < 0):
        raise MeasureError("noise frequencies that do not rise or a negative density")
    gain, slew = finite(gain, "the converter's gain"), finite(slew, "the slew rate")
    if gain <= 0 or slew <= 0:
        raise MeasureError("the converter's gain or the slew rate is not positive")
    scale = (gain * slew) ** 2
    variance = float(np.trapezoid(output_density, frequency)) / scale
    return frequency, output_density / scale + variance / (edge_hz / 2)


def instant_noise(where, clock, data, vcm):
    """Jitter density of the pivot's sampling instant from converter 0's .noise at its trip point."""
    t = data["time"]
    vclk = clock.window_mean(data, "v(vclk)", t[0], t[-1])
    common = (clock.window_mean(data, "v(xphases.p6)", t[0], t[-1])
              + clock.window_mean(data, "v(xphases.p2)", t[0], t[-1])) / 2
    late = t > t[-1] / 2
    slew = crossing_slew(t[late], data["v(xphases.p6)"][late] - data["v(xphases.p2)"][late])
    body = CONVERTER_NOISE.format(vdd=where["vdd"], vcc=where["vcc"], vclk=vclk, common=common, vcm=vcm)
    control = [".option rshunt=1e10", ".control", spice.WRDATA_SETUP,
               f"dc vdifference {-TRIP_SWEEP_V} {TRIP_SWEEP_V} {TRIP_STEP_V}",
               f"meas dc trip find v(difference) when v(out)={vclk / 2:.4f} cross=1",
               "alter vdifference dc = trip", "alter @vdifference[acmag]=1",
               f"noise v(out) vdifference dec 20 {INSTANT_NOISE_START_HZ:g} {INSTANT_NOISE_STOP_HZ:g}",
               "setplot noise1", "wrdata converter_noise.txt onoise_spectrum inoise_spectrum", ".endc"]
    text = spice.deck("girdclk detector fit converter noise", body + "\n".join(control))
    log = spice.run(text, "converter_noise", timeout_s=5 * 60)
    trip = printed_value(log, "trip")
    data = spice.read_wrdata(where["dir"] / "converter_noise" / "converter_noise.txt")
    frequency, output = spectrum(data, "onoise_spectrum")
    _, referred = spectrum(data, "inoise_spectrum")
    gain = math.sqrt(output[0] / referred[0])
    frequency, jitter = instant_density(frequency, output, gain, slew)
    print(f"converter_trip_mv = {trip * 1e3:.2f}")
    print(f"converter_gain = {gain:.1f}")
    print(f"converter_input_slew_v_per_ns = {slew * 1e-9:.3f}")
    return [[float(f), float(d)] for f, d in zip(frequency, jitter)]


# restart and leakage

def drift_rate(t, state, start, end):
    """Mean rate of a held state from start to end, V/s."""
    t = np.asarray(t, dtype=float)
    state = np.asarray(state, dtype=float)
    if t.shape != state.shape or t.size < 2 or not (np.all(np.isfinite(t)) and np.all(np.isfinite(state))):
        raise MeasureError("a held state needs two or more finite samples of matching shape")
    if not (end > start and t[0] <= start and end <= t[-1]):
        raise MeasureError(f"{start:.3e} to {end:.3e} s lies outside the frozen run")
    return float((np.interp(end, t, state) - np.interp(start, t, state)) / (end - start))


def hold_leak(where, sampler, lock):
    """Largest drift rate of a held state with freeze high and the clocks stopped, V/s, signed.

    Every held node starts at its lock level, freeze rises at once, the tank, reference, counter
    and clock path stay off, and the pump stays on, because with its tails off the pump's pairs
    charge up for microseconds and the pivot's output, a pump gate, follows them.
    """
    states = ["v(s0)"] + [f"v({sampler.hold_node(k)}) v(s{k})" for k in PHASES[1:]]
    control = (f"tran {FROZEN_STEP * 1e9 / 100:.4f}n {FROZEN_SPAN * 1e9:.1f}n 0 {FROZEN_STEP * 1e9:.1f}n\n"
               f"wrdata frozen.txt {' '.join(states)}")
    ics = sampler.initial_conditions(lock) + [(sampler.hold_node(0), lock["holds"][0])]
    off = [(ZERO_FROM, 0)]
    text = sampler.deck(where, "frozen", control, lock["ref_delay"], tank_on="vtank_on tank_on 0 0",
                        ref_on="vref_on ref_on 0 0", ics=ics, method="gear",
                        controls={"freeze": [(ZERO_FROM, 1)], "run": [], "osc_on": off, "clock_on": off})
    spice.run(text, "frozen", timeout_s=5 * 60)
    data = spice.read_wrdata(where["dir"] / "frozen" / "frozen.txt")
    rates = {k: drift_rate(data["time"], sampler.held_state(data, k), FROZEN_SETTLE, FROZEN_SPAN) for k in PHASES}
    print("hold_drift_mv_per_us = " + " ".join(f"{k}:{v * 1e-3:.3f}" for k, v in rates.items()))
    return worst_instant(rates)


def c1_leak(where, filter_bench):
    data = filter_bench.hold_run(where, "fit", HOLD_LEVEL)
    t = data["time"]
    entry = filter_bench.STANDBY_AT - filter_bench.BEFORE
    end = filter_bench.STANDBY_AT + filter_bench.HOLD
    return filter_bench.drift(t, data["v(xfilter.top)"], entry, end) / (end - entry)


def measure(corner):
    """Detector, pump, filter and clock-path parameters of the loop model at one corner.

    Every figure comes from a transistor run through the corner's header and netlist, in the
    folder detector_fit of the calling bench's run folder. To keep to a few CPU minutes a corner,
    some runs are shorter than their bench's:

    - one detector run holds the ac outputs at vcm and steps the pivot alone by 20 ps from the
      lock point, as the sampler bench's static run does, which gives the pivot's dc
      gain, and the pump current after that step gives the hold delay and the settling time
      constant as a delayed first-order lag; the same run then turns the tank on by a whole
      reference period with every path live, to 25 ps early, the lock point and 25 ps late, and
      each path's gain is its held sample's slope across the outer two times the pump's
      transconductance at lock, the pivot at its held sample at the lock point and the ac
      outputs at their operating point; the sampler bench's prerun is replaced by its short
      alignment run, since holding the ac outputs at vcm charges their coupling capacitors
    - the pump's saturated currents and clip come from the pump alone at the inputs of a sine
      model of the samplers fitted to the measured slopes, in place of a whole turn
    - the hold drift comes from 1 us with freeze high, the clocks stopped and every held node
      started at its lock level, in place of the sampler bench's standby sequence from each
      counter state, so the kicks of entering and leaving standby are not in it; the restart
      error comes from three tank phases 25 ps apart, and C1's drift from one hold at mid-range
    - the instants' supply sensitivities come from dc steps, a load kick on vclk and the
      regulator's ac transfer, not from ripple runs
    - the instants' noise is converter 0's output noise at its trip point, referred to its input
      through its low-frequency gain and divided by the counter output's slew rate at its
      crossing, with the whole band's variance folded into the first Nyquist band of the
      1.25 GHz edges; the counter, the samplers' clock buffers and vclk's own noise are left out,
      and every instant is taken to have the pivot's density

    r_ohm is the series resistance of C1's branch, the rppd resistor and C1's switch together,
    from the filter's admittance at vctrl. pump_a_per_v is the largest of the pump's current
    per volt from 1 to 200 MHz, which grows with frequency through the output devices'
    capacitance, and pump_a_per_v_by_hz gives it at 1, 5, 20, 50 and 200 MHz.
    """
    sampler = load_bench("sampler")
    clock = load_bench("clock")
    helper = load_bench("helper")
    filter_bench = load_bench("filter")
    folder = corner["dir"] / "detector_fit"
    where = dict(corner, dir=folder)
    params = {}
    times = {}

    with spice.run_folder(folder):
        # align the reference
        start = cpu_seconds()
        aligned = align(where, sampler)

        # measure the path gains, the pivot's dc gain and the hold's timing
        rows, step_times, response, lock = detector_run(where, sampler, aligned)
        zeroed, stepped, early, middle, late = rows
        vcm, inputs = lock["vcm"], lock["inputs"]
        lock.update(aligned)
        gm = sampler.pump_run(where, vcm, inputs)
        phases = (early["measured"], middle["measured"], late["measured"])
        slopes = {k: central_slope(early["samples"][k][-1], middle["samples"][k][-1], late["samples"][k][-1],
                                   phases) for k in PHASES}
        gains = path_gains(slopes, gm)
        params["path_a_per_s"] = {str(k): gains[k] for k in PHASES}
        params["pivot_dc_a_per_s"] = pivot_gain(zeroed["current"], stepped["current"], zeroed["measured"],
                                                stepped["measured"])
        params["hold_delay_s"], params["settle_tau_s"] = delay_and_lag(step_times, response)
        times["detector"] = cpu_seconds() - start

        # measure the pump's saturation, clip, offset, noise and supply current, and the filter
        start = cpu_seconds()
        states, extremes = sine_states(inputs, gains, gm)
        offset, ohms, sweeps = sampler.clip_run(where, vcm, states)
        vout, current = sweeps["up"]
        sourced = float(np.interp(VCTRL, vout, current))
        high = sampler.clip_voltage(vout, current, VCTRL, upward=True, share=sampler.CLIP_SHARE)
        vout, current = sweeps["down"]
        sunk = -float(np.interp(VCTRL, vout, current))
        low = sampler.clip_voltage(vout, current, VCTRL, upward=False, share=sampler.CLIP_SHARE)
        params["pump_sat_a"] = min(sourced, sunk)
        params["pump_offset_a"] = offset
        params["vctrl_clip_low_v"], params["vctrl_clip_high_v"] = low, high
        series, c1, c2 = filter_run(where, sampler)
        params["r_ohm"], params["c1_f"], params["c2_f"] = series, c1, c2
        params["ac_corner_hz"] = ac_corner_run(where, sampler, vcm)
        noise, per_volt = pump_noise_and_supply(where, sampler, vcm, inputs)
        params["pump_noise_a2_per_hz"] = noise
        params["pump_a_per_v"] = {supply: max(values.values()) for supply, values in per_volt.items()}
        params["pump_a_per_v_by_hz"] = per_volt
        print(f"pump_sat_up_ua = {sourced * 1e6:.2f} at {extremes['up'] * 1e12:.0f} ps")
        print(f"pump_sat_down_ua = {sunk * 1e6:.2f} at {extremes['down'] * 1e12:.0f} ps")
        print(f"filter_resistor_ohm = {ohms:.1f}")
        times["pump_filter"] = cpu_seconds() - start

        # measure the leakages
        start = cpu_seconds()
        params["hold_leak_v_per_s"] = hold_leak(where, sampler, lock)
        params["c1_leak_v_per_s"] = c1_leak(where, filter_bench)
        times["leakage"] = cpu_seconds() - start

        # restart the counter
        start = cpu_seconds()
        params["restart_error_s"] = [helper.counter_restart(where, delay) for delay in RESTART_DELAYS]
        times["restart"] = cpu_seconds() - start

        # measure the clock path
        start = cpu_seconds()
        params["clock_s_per_v"], nominal = clock_sensitivities(where, clock)
        params["instant_noise_s2_per_hz"] = instant_noise(where, clock, nominal, vcm)
        times["clock"] = cpu_seconds() - start

    for part, seconds in times.items():
        print(f"detector_fit_{part}_cpu_s = {seconds:.1f}", flush=True)
    return params
