"""Oscillator range, gain, pushing, tracking, drift and start-up"""

import contextvars
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from girdclk import measure, netlist, spice  # noqa: E402
from girdclk.measure import MeasureError  # noqa: E402
from girdclk.phase import largest_oxide_stress, largest_vce  # noqa: E402

BANDS = 32
MID_BAND = 16
VCTRL_LOW = 0.3
VCTRL_MID = 0.625
VCTRL_HIGH = 0.95
KVCO_VCTRL = (0.3, 0.43, 0.56, 0.69, 0.82, 0.95)
SUPPLY_STEP = 0.05
PUSH_POINTS = ((MID_BAND, VCTRL_MID),)

# supply ripple
# Two runs ripple both supplies at once after the tank settles, the second with every tone inverted.
# Half their difference keeps the odd part of the response, so the settling from the kick and every
# even-order product of the strong vcc pushing cancel, and no run without ripple is needed.
# Every tone is a whole multiple of the slowest, so all are orthogonal over its one period, and
# no tone of one supply lies on a sum or difference of two tones of the other.
# vcc ripples at 2 mV a tone, so its third-order products stay well below the vdd pushing.
# The runs keep the 2 ps step of the points, since at 4 ps every vcc tone reads about 3% low.
RIPPLE = {"vcc": ((5e6, 20e6, 50e6, 200e6), 0.002), "vdd": ((10e6, 35e6, 110e6, 185e6), 0.01)}
RIPPLE_RUNS = {"ripple_plus": 1, "ripple_minus": -1}
POINTS_PER_DECK = 4

# tracking DAC
TRACK_CODES = 128
TRACK_LOW = 0.2
TRACK_HIGH = 1.0
TRACK_STEP = (TRACK_HIGH - TRACK_LOW) / (TRACK_CODES - 1)
TRACK_MID = 64
TRACK_SWEEP = (0, 16, 32, 48, 64, 80, 96, 112, 127)

# drift between the temperature and vcc extremes
TARGET_MHZ = 10000.0
WINDOW_LOW = 0.525
WINDOW_HIGH = 0.725
COLD = (-40.0, 2.375)
HOT = (105.0, 2.625)
BAND_SEARCH_ROUNDS = 4

# Trap at 2 ps a step reads the tank about 0.14% low (13 MHz at 10 GHz) at every point.
# The kick puts the tank near full swing at once, so 12 cycles from 1.5 ns read the frequency.
STEP = 2e-12
STOP = 2.7e-9
SETTLE = 1.5e-9
KICK = 6e-3
LEAST_SWING = 0.1
GROUND = {"0", "vss"}

# start-up from standby
# Noise of 5 uA rms sampled every 10 ps (22 pA/rtHz, a few times the tank's own thermal noise)
# starts the oscillator. Trap at 5 ps a step is coarse for frequency but reads the envelope within 1%.
START_AT = 1e-9
START_STEP = 5e-12
START_STOP = 18e-9
START_SETTLED = 3e-9
START_WINDOW = 150e-12
START_FRACTION = 0.9
NOISE = "trnoise(5u 10p 0 0)"

BENCH_CIRCUIT = """
.subckt dco_bench tank_p tank_n vctrl vtrack band0 band1 band2 band3 band4 osc_on vcc_dco vcc vdd vss

* bias and enables
xbias ibias_dco ibias_buf ibias_pa ibias_sampler ibias_pump ibias_ref ibias_hp ibias_drv ibias_clk ibias_tune ibias_win vdd vcc vss bias
rpa ibias_pa vss 30k
rsampler ibias_sampler vss 30k
rpump ibias_pump vss 30k
rref ibias_ref vss 30k
rhp ibias_hp vss 30k
rclk ibias_clk vss 30k
rtune ibias_tune vss 30k
rwin ibias_win vss 30k
xlevel_osc osc_on osc_on_hv vdd vcc vss level_up
xlevel_driver osc_on driver_on_hv vdd vcc vss level_up

* oscillator
xcoil tank_p tank_n ct vss coil
xdco tank_p tank_n ct vctrl vtrack band0 band1 band2 band3 band4 osc_on ibias_dco vcc_dco vdd vss dco

* loads on the tank
xbuffer tank_p tank_n ck_p ck_n osc_on_hv ibias_buf vcc vss cml_buffer
xdriver tank_p tank_n clk_p clk_n driver_on_hv ibias_drv vcc vss cml_driver
xw_tank_p tank_p vss cparasitic c=12f
xw_tank_n tank_n vss cparasitic c=12f

* counter clock inputs and the lane load
cck_p ck_p vss 50f
cck_n ck_n vss 50f
xw_ck_p ck_p vss cparasitic c=20f
xw_ck_n ck_n vss cparasitic c=20f
rlane clk_p clk_n 100
xw_clk_p clk_p vss cparasitic c=30f
xw_clk_n clk_n vss cparasitic c=30f
.ends dco_bench
"""


class Point:
    """One transient: band code, vctrl, tracking voltage, supplies and temperature."""

    def __init__(self, band, vctrl, vcc, vdd, vtrack=None, temp=None):
        if not 0 <= band < BANDS:
            raise ValueError(f"band code {band} outside 0 to {BANDS - 1}")
        self.band = band
        self.vctrl = vctrl
        self.vcc = vcc
        self.vdd = vdd
        self.vtrack = track_volts(TRACK_MID) if vtrack is None else vtrack
        self.temp = temp

    def key(self):
        return (self.band, round(self.vctrl, 4), round(self.vcc, 4), round(self.vdd, 4),
                round(self.vtrack, 5), self.temp)


def track_volts(code):
    """DAC output for one tracking code."""
    if not 0 <= code < TRACK_CODES:
        raise ValueError(f"tracking code {code} outside 0 to {TRACK_CODES - 1}")
    return TRACK_LOW + code * TRACK_STEP


def header_at(header, temperature):
    """Corner header text with its temperature replaced."""
    text, count = re.subn(r"^\.temp\s+\S+\s*$", f".temp {temperature:g}", header, flags=re.M)
    if count != 1:
        raise MeasureError(f"the corner header has {count} .temp lines, not one")
    return text


def bench_text():
    return Path(spice.corner()["netlist"]).read_text() + BENCH_CIRCUIT


def hbts():
    """Collector and emitter nets of every HBT in the bench circuit."""
    found = netlist.hbt_terminals(bench_text(), "dco_bench", "xbench")
    if not found:
        raise MeasureError("no HBTs found in the bench circuit")
    return found


def oxide_devices():
    """Terminal nets of every thin-oxide device inside the oscillator."""
    found = [device for device in netlist.thin_oxide_terminals(bench_text(), "dco_bench", "xbench")
             if device[0].startswith("xbench.xdco.")]
    if not found:
        raise MeasureError("no thin-oxide devices found in the oscillator")
    return found


def probe_nets(devices, oxide=()):
    nets = {"tank_p", "tank_n"}
    for _, collector, emitter in devices:
        nets.update((collector, emitter))
    for _, *terminals in oxide:
        nets.update(terminals)
    return sorted(nets - GROUND)


def band_sources(band, vdd):
    return "\n".join(f"vband{k} band{k} 0 dc {vdd if band >> k & 1 else 0}" for k in range(5))


def header_include(temp):
    """Include line of the corner header, rewritten for another temperature if asked."""
    where = spice.corner()
    if temp is None:
        return f'.include "{where["header"]}"'
    path = where["dir"] / f"header_{temp:+.0f}C.spice"
    path.write_text(header_at(Path(where["header"]).read_text(), temp))
    return f'.include "{path}"'


def deck_text(points, nets, title):
    """A deck that runs each point in turn and writes its waveforms."""
    first = points[0]
    if any(point.temp != first.temp for point in points):
        raise ValueError("every point of one deck must share its temperature")
    saved = " ".join(f"v({net})" for net in nets) + " i(vdco)"
    steps = []
    for i, point in enumerate(points):
        lines = [f"alter vvcc dc = {point.vcc}", f"alter vvdd dc = {point.vdd}",
                 f"alter vosc dc = {point.vdd}", f"alter vctl dc = {point.vctrl}",
                 f"alter vtrk dc = {point.vtrack}"]
        lines += [f"alter vband{k} dc = {point.vdd if point.band >> k & 1 else 0}"
                  for k in range(5)]
        lines.append(f"tran {STEP} {STOP} 0 {STEP}")
        lines.append(f"wrdata point{i}.txt {saved}")
        lines.append("destroy all")
        steps.append("\n".join(lines))
    body = f"""
{header_include(first.temp)}
.include "{spice.corner()["netlist"]}"
.option method=trap
vvcc vcc 0 dc {first.vcc}
vdco vcc vcc_dco dc 0
vvdd vdd 0 dc {first.vdd}
vosc osc_on 0 dc {first.vdd}
vctl vctrl 0 dc {first.vctrl}
vtrk vtrack 0 dc {first.vtrack}
{band_sources(first.band, first.vdd)}
xbench tank_p tank_n vctrl vtrack band0 band1 band2 band3 band4 osc_on vcc_dco vcc vdd 0 dco_bench
{BENCH_CIRCUIT}
ikick tank_n tank_p pulse(0 {KICK} 20p 10p 10p 50p 1)

.control
{spice.WRDATA_SETUP}
{chr(10).join(steps)}
.endc
"""
    return spice.deck(title, body, header=False)


def node_waves(waves, t):
    voltages = {name[2:-1]: values for name, values in waves.items() if name.startswith("v(")}
    voltages.update({net: np.zeros_like(t) for net in GROUND})
    return voltages


def measure_point(path, devices, oxide=()):
    """Frequency, swing, largest Vce, oxide stress and dco current of one written point."""
    waves = spice.read_wrdata(path)
    t = waves["time"]
    voltages = node_waves(waves, t)
    try:
        tank = voltages["tank_p"] - voltages["tank_n"]
        current = waves["i(vdco)"]
    except KeyError as missing:
        raise MeasureError(f"{path}: no waveform {missing}") from None
    window = t >= SETTLE
    swing = float(np.max(tank[window]) - np.min(tank[window]))
    if swing < LEAST_SWING:
        raise MeasureError(f"{path}: tank swing {swing * 1e3:.0f} mVpp, the oscillator did not start")
    vce, worst = largest_vce(t, devices, voltages, t_from=SETTLE)
    found = {
        "frequency": measure.frequency(t, tank, 0.0, SETTLE),
        "swing": swing,
        "vce": vce,
        "vce_device": worst,
        "current": float(np.mean(current[window])),
    }
    if oxide:
        found["oxide"], found["oxide_device"] = largest_oxide_stress(t, oxide, voltages)
    return found


def run_points(points, name, devices=None, oxide=()):
    """Simulate points in decks of a few each, at most GIRDCLK_WORKERS at once."""
    workers = spice.workers()
    devices = devices if devices is not None else hbts()
    nets = probe_nets(devices, oxide)
    groups = []
    for temp in dict.fromkeys(point.temp for point in points):
        same = [point for point in points if point.temp == temp]
        groups += [same[i:i + POINTS_PER_DECK] for i in range(0, len(same), POINTS_PER_DECK)]
    folder = spice.corner()["dir"]

    def simulate(index):
        group = groups[index]
        deck_name = f"{name}_{index:02d}"
        spice.run(deck_text(group, nets, f"dco bench {deck_name}"), deck_name)
        found = {}
        for i, point in enumerate(group):
            found[point.key()] = measure_point(folder / deck_name / f"point{i}.txt", devices, oxide)
        print(f"{deck_name}: band {group[0].band}, {len(group)} points done", flush=True)
        return found

    # Carry the caller's run folder into each worker thread, which starts with none.
    results = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(contextvars.copy_context().run, simulate, index) for index in range(len(groups))]
        for future in futures:
            results.update(future.result())
    return results


def frequency(band, vctrl, code=TRACK_MID):
    """Oscillator frequency in GHz at one band code, vctrl and tracking code, at the bench's corner."""
    where = spice.corner()
    point = Point(band, vctrl, where["vcc"], where["vdd"], track_volts(code))
    suffix = "" if code == TRACK_MID else f"_t{code:03d}"
    found = run_points([point], f"dco_b{band:02d}_v{int(round(vctrl * 1000)):04d}{suffix}")
    return found[point.key()]["frequency"] / 1e9


def supply_chain(name, node, level, tones=(), amplitude=0.0, sign=1, start=SETTLE):
    """Source lines that hold node at level, with one series source a tone when tones are given.

    An ngspice source takes one transient function, so the tones are stacked in series.
    Each tone starts at start.
    """
    if not tones:
        return f"v{name} {node} 0 dc {level}"
    lines = [f"v{name} {node} {name}_tone0 dc {level}"]
    for i, tone in enumerate(tones):
        below = f"{name}_tone{i + 1}" if i + 1 < len(tones) else "0"
        lines.append(f"v{name}_tone{i} {name}_tone{i} {below} dc 0 "
                     f"sin(0 {sign * amplitude:g} {tone:g} {start:g})")
    return "\n".join(lines)


def check_tone_sets(sets):
    """Window of the ripple fit in seconds, after checking the tone sets can be told apart.

    sets maps each supply to its tones and their peak amplitude. Every tone must
    be a whole multiple of the slowest, so that all are orthogonal over its one
    period, no tone may appear twice, and no tone may lie on the sum or
    difference of two tones of another supply.
    """
    if not sets:
        raise MeasureError("no ripple tone sets")
    everything = []
    for supply, (tones, amplitude) in sets.items():
        tones = np.asarray(tones, dtype=float)
        if tones.ndim != 1 or tones.size == 0 or not np.all(np.isfinite(tones)) or np.any(tones <= 0):
            raise MeasureError(f"ripple on {supply} needs positive tone frequencies")
        if not amplitude > 0:
            raise MeasureError(f"the ripple amplitude on {supply} must be positive")
        everything += list(tones)
    everything = np.array(everything)
    if np.unique(everything).size != everything.size:
        raise MeasureError("a ripple tone appears twice")
    slowest = np.min(everything)
    cycles = everything / slowest
    if np.any(np.abs(cycles - np.round(cycles)) > 1e-6):
        raise MeasureError(f"ripple tones that are not whole multiples of {slowest / 1e6:g} MHz")
    for supply, (tones, _) in sets.items():
        for other, (others, _) in sets.items():
            if other == supply:
                continue
            products = [a + b for i, a in enumerate(others) for b in others[i + 1:]]
            products += [abs(a - b) for i, a in enumerate(others) for b in others[i + 1:]]
            clash = [tone for tone in tones if np.any(np.isclose(products, tone, rtol=1e-9, atol=0))]
            if clash:
                raise MeasureError(f"{supply} tone {clash[0] / 1e6:g} MHz lies on a sum or difference "
                                   f"of two {other} tones")
    return 1 / slowest


def ripple_deck(band, vctrl, vcc, vdd, sign, sets=RIPPLE, start=SETTLE, extra="", nets=("tank_p", "tank_n")):
    """A deck that ripples both supplies with every tone at once after the tank settles.

    Band bits and osc_on are logic highs at vdd, so they are wired to vdd and carry its ripple.
    The tones start at start, extra lines join the circuit, and the deck writes nets.
    """
    if sign not in (1, -1):
        raise ValueError(f"the ripple sign must be 1 or -1, not {sign!r}")
    window = check_tone_sets(sets)
    bands = "\n".join(f"rband{k} band{k} {'vdd' if band >> k & 1 else '0'} 1" for k in range(5))
    stop = start + window
    saved = " ".join(f"v({net})" for net in nets)
    body = f"""
.include "{spice.corner()["header"]}"
.include "{spice.corner()["netlist"]}"
.option method=trap
{supply_chain("vcc", "vcc", vcc, *sets["vcc"], sign, start)}
vdco vcc vcc_dco dc 0
{supply_chain("vdd", "vdd", vdd, *sets["vdd"], sign, start)}
rosc osc_on vdd 1
vctl vctrl 0 dc {vctrl}
vtrk vtrack 0 dc {track_volts(TRACK_MID)}
{bands}
xbench tank_p tank_n vctrl vtrack band0 band1 band2 band3 band4 osc_on vcc_dco vcc vdd 0 dco_bench
{BENCH_CIRCUIT}
ikick tank_n tank_p pulse(0 {KICK} 20p 10p 10p 50p 1)
{extra}
.control
{spice.WRDATA_SETUP}
save {saved}
tran {STEP} {stop:.6e} 0 {STEP}
wrdata ripple.txt {saved}
.endc
"""
    polarity = "inverted" if sign < 0 else "upright"
    return spice.deck(f"dco bench ripple on both supplies, {polarity}", body, header=False)


def waveform(t, v, what):
    """Time and value arrays of one record, checked for equal length, finite samples and rising time."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 3:
        raise MeasureError(f"{what} needs equal time and value arrays")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) <= 0):
        raise MeasureError(f"{what} needs finite samples in rising time")
    return t, v


def instant_frequency(t, v, t_start, t_end):
    """Instantaneous frequency of v from its rising zero crossings between t_start and t_end."""
    t, v = waveform(t, v, "a frequency record")
    if t[-1] < t_end * (1 - 1e-9):
        raise MeasureError(f"the record ends {(t_end - t[-1]) * 1e9:.2f} ns before a whole ripple period")
    rises = rising_zeros(t, v)
    if not np.all(np.isfinite(rises)):
        raise MeasureError("a tank zero crossing could not be placed")
    rises = rises[(rises >= t_start) & (rises <= t_end)]
    if rises.size < 3:
        raise MeasureError(f"{rises.size} tank periods in the ripple window")
    return (rises[1:] + rises[:-1]) / 2, 1 / np.diff(rises)


def rising_zeros(t, v):
    """Rising zero crossings of v, each found on the cubic through the four samples around it.

    A straight line between two samples misplaces each crossing by up to a few fs,
    and the error beats with the sample grid as the frequency moves. The cubic
    cuts it by more than ten.
    """
    index = np.nonzero((v[:-1] <= 0) & (v[1:] > 0))[0]
    index = index[(index >= 1) & (index + 2 < v.size)]
    rows = index[:, None] + np.arange(-1, 3)
    start = t[index]
    span = t[index + 1] - start
    x = (t[rows] - start[:, None]) / span[:, None]
    powers = np.arange(4)
    coefficients = np.linalg.solve(x[..., None] ** powers, v[rows][..., None])[..., 0]

    # refine the straight-line crossing on the cubic
    root = -v[index] / (v[index + 1] - v[index])
    for _ in range(4):
        value = np.sum(coefficients * root[:, None] ** powers, axis=1)
        slope = np.sum(coefficients[:, 1:] * powers[1:] * root[:, None] ** powers[:-1], axis=1)
        root = np.clip(root - value / slope, 0.0, 1.0)
    return start + root * span


def ripple_gains(t, v, t_start, sets, inverted=None):
    """Pushing at each tone of each supply in MHz/V, with its phase against that supply in degrees.

    sets maps each supply to its tones and their peak amplitude, as sines that
    start at t_start. A sine and a cosine of every tone, a constant and a slope
    are fitted to the instantaneous frequency of v over one period of the
    slowest tone. inverted, the (t, v) of the same run with every tone inverted,
    is subtracted and the difference halved first when given, which removes the
    settling and the even-order products. A signed figure keeps the sign of the
    part in phase with the supply, so a frequency that falls as the supply rises
    reads negative.
    """
    window = check_tone_sets(sets)
    t_end = t_start + window
    tones = [(supply, float(tone), amplitude) for supply, (listed, amplitude) in sets.items() for tone in listed]
    fastest = max(tone for _, tone, _ in tones)
    middle, instant = instant_frequency(t, v, t_start, t_end)
    # Ask for ten samples a period of the fastest tone, at least.
    least = int(10 * fastest * window) + 2
    if middle.size < least:
        raise MeasureError(f"{middle.size} tank periods in the ripple window, fewer than {least}")
    if inverted is not None:
        other_middle, other_instant = instant_frequency(*inverted, t_start, t_end)
        if other_middle.size < least or abs(np.median(other_instant) / np.median(instant) - 1) > 0.01:
            raise MeasureError("the inverted run does not match the upright one")
        instant = (instant - np.interp(middle, other_middle, other_instant)) / 2
    since = middle - t_start
    columns = [np.ones_like(since), since - np.mean(since)]
    for _, tone, _ in tones:
        columns += [np.sin(2 * np.pi * tone * since), np.cos(2 * np.pi * tone * since)]
    fit, *_ = np.linalg.lstsq(np.column_stack(columns), instant, rcond=None)
    gains = {supply: {} for supply in sets}
    for i, (supply, tone, amplitude) in enumerate(tones):
        in_phase, quadrature = fit[2 + 2 * i], fit[3 + 2 * i]
        size = float(np.hypot(in_phase, quadrature) / amplitude / 1e6)
        gains[supply][tone] = (size if in_phase >= 0 else -size,
                               float(np.degrees(np.arctan2(quadrature, in_phase))))
    return gains


def tank_record(path):
    waves = spice.read_wrdata(path)
    try:
        tank = waves["v(tank_p)"] - waves["v(tank_n)"]
    except KeyError as missing:
        raise MeasureError(f"{path}: no waveform {missing}") from None
    window = waves["time"] >= SETTLE
    swing = float(np.max(tank[window]) - np.min(tank[window]))
    if swing < LEAST_SWING:
        raise MeasureError(f"{path}: tank swing {swing * 1e3:.0f} mVpp, the oscillator did not start")
    return waves["time"], tank


def measure_ripple(upright_path, inverted_path, sets=RIPPLE):
    """Gains at each tone of each supply from the upright and the inverted run."""
    return ripple_gains(*tank_record(upright_path), SETTLE, sets, inverted=tank_record(inverted_path))


def startup_deck(nets, vcc, vdd, vctrl):
    """A deck that holds the oscillator in standby, then enables it once."""
    saved = " ".join(f"v({net})" for net in nets) + " v(osc_on)"
    body = f"""
.include "{spice.corner()["header"]}"
.include "{spice.corner()["netlist"]}"
.option method=trap
vvcc vcc 0 dc {vcc}
vdco vcc vcc_dco dc 0
vvdd vdd 0 dc {vdd}
vosc osc_drive 0 pulse(0 {vdd} {START_AT} 50p 50p 1 2)
rosc osc_drive osc_on 1k
vctl vctrl 0 dc {vctrl}
vtrk vtrack 0 dc {track_volts(TRACK_MID)}
{band_sources(MID_BAND, vdd)}
xbench tank_p tank_n vctrl vtrack band0 band1 band2 band3 band4 osc_on vcc_dco vcc vdd 0 dco_bench
{BENCH_CIRCUIT}
inoise tank_n tank_p dc 0 {NOISE}

.control
{spice.WRDATA_SETUP}
tran {START_STEP} {START_STOP} 0 {START_STEP}
wrdata startup.txt {saved}
.endc
"""
    return spice.deck("dco bench start-up", body, header=False)


def envelope(t, v, window):
    """Peak-to-peak of v in consecutive windows, with each window's end time."""
    t, v = waveform(t, v, "an envelope")
    edges = np.arange(t[0], t[-1] + window / 2, window)
    if edges.size < 3:
        raise MeasureError("the record is shorter than two envelope windows")
    ends, swings = [], []
    for start, end in zip(edges[:-1], edges[1:]):
        inside = (t >= start) & (t <= end)
        if np.count_nonzero(inside) < 2:
            raise MeasureError(f"fewer than two samples between {start:.3e} and {end:.3e} s")
        ends.append(end)
        swings.append(np.max(v[inside]) - np.min(v[inside]))
    return np.array(ends), np.array(swings)


def startup_time(t, v, t_on, settled_for, window=START_WINDOW, fraction=START_FRACTION):
    """Time from t_on until the swing first reaches fraction of its settled value.

    The settled swing is the mean envelope over the last settled_for of the record.
    """
    ends, swings = envelope(t, v, window)
    tail = ends > ends[-1] - settled_for
    if np.count_nonzero(tail) < 2 or ends[-1] - settled_for <= t_on:
        raise MeasureError("the record ends before the swing can settle")
    settled = float(np.mean(swings[tail]))
    if settled < LEAST_SWING:
        raise MeasureError(f"settled swing {settled * 1e3:.0f} mVpp, the oscillator did not start")
    after = ends > t_on
    reached = np.nonzero(after & (swings >= fraction * settled))[0]
    if reached.size == 0:
        raise MeasureError("the swing never reaches its settled value")
    early = np.nonzero(~after)[0]
    if early.size and np.max(swings[early]) >= fraction * settled:
        raise MeasureError("the tank already swings before the enable")
    return float(ends[reached[0]] - t_on), settled


def measure_startup(folder, oxide):
    waves = spice.read_wrdata(folder / "startup.txt")
    t = waves["time"]
    voltages = node_waves(waves, t)
    try:
        tank = voltages["tank_p"] - voltages["tank_n"]
        enable = voltages["osc_on"]
    except KeyError as missing:
        raise MeasureError(f"{folder}: no waveform {missing}") from None
    rises = measure.crossings(t, enable, float(np.max(enable)) / 2, "rise")
    if rises.size != 1:
        raise MeasureError(f"{rises.size} rising edges of osc_on in the start-up run, not one")
    delay, settled = startup_time(t, tank, float(rises[0]), START_SETTLED)
    stress, device = largest_oxide_stress(t, oxide, voltages)
    return {"delay": delay, "swing": settled, "oxide": stress, "oxide_device": device}


def pushing(f_up, f_down, step):
    """Signed pushing in MHz/V from frequencies in MHz at plus and minus one supply step."""
    if not step > 0:
        raise MeasureError("the supply step must be positive")
    values = np.array([f_up, f_down], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError("pushing from frequencies that are not finite")
    return float((values[0] - values[1]) / (2 * step))


def worst_magnitude(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to pick the worst from")
    return float(values[int(np.argmax(np.abs(values)))])


def largest_of(records, key):
    """The record whose figure under key is largest."""
    return _pick(records, key, max)


def smallest_of(records, key):
    """The record whose figure under key is smallest."""
    return _pick(records, key, min)


def _pick(records, key, choose):
    records = list(records)
    if not records:
        raise MeasureError(f"no records to pick the {key} from")
    for record in records:
        try:
            value = float(record[key])
        except KeyError:
            raise MeasureError(f"a record has no {key}") from None
        if not np.isfinite(value):
            raise MeasureError(f"a record's {key} is {value}")
    return choose(records, key=lambda record: float(record[key]))


def tracking(vtrack, frequencies, mid, step):
    """Range below and above the mid voltage and the largest step of one code, all in MHz.

    The step is the largest slope between adjacent points times the DAC step,
    so points a few codes apart read the slope averaged over their span.
    """
    vtrack = np.asarray(vtrack, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if vtrack.ndim != 1 or vtrack.shape != frequencies.shape or vtrack.size < 3:
        raise MeasureError("tracking needs at least three points of vtrack and frequency")
    if not (np.all(np.isfinite(vtrack)) and np.all(np.isfinite(frequencies))):
        raise MeasureError("tracking points that are not finite")
    if np.any(np.diff(vtrack) <= 0):
        raise MeasureError("vtrack points must rise")
    at_mid = np.nonzero(np.isclose(vtrack, mid, rtol=0, atol=1e-6))[0]
    if at_mid.size != 1:
        raise MeasureError(f"no tracking point at the mid voltage {mid:.4f} V")
    slopes = np.diff(frequencies) / np.diff(vtrack)
    if np.any(slopes <= 0):
        raise MeasureError("frequency does not rise with every step of vtrack")
    centre = frequencies[at_mid[0]]
    return (float(centre - frequencies[0]), float(frequencies[-1] - centre),
            float(np.max(slopes) * step), slopes)


def closest_band(frequencies, target):
    """Band whose frequency lies closest to target, from a {band: MHz} map.

    The answer must not sit at the edge of the bands tried unless that edge is
    the end of the band code, so the search has bracketed the target.
    """
    if not frequencies:
        raise MeasureError("no bands to choose from")
    bands = sorted(frequencies)
    values = np.array([frequencies[b] for b in bands], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError("band frequencies that are not finite")
    if np.any(np.diff(values) <= 0):
        raise MeasureError("frequency does not rise with the band code")
    best = bands[int(np.argmin(np.abs(values - target)))]
    bracketed = (best != bands[0] or best == 0) and (best != bands[-1] or best == BANDS - 1)
    return best, bracketed


def reach_margin(low, high, target):
    """How far target lies inside the reach from low to high, in MHz (negative when outside)."""
    values = np.array([low, high], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError("a reach that is not finite")
    if not values[1] > values[0]:
        raise MeasureError("the reach must rise from its low to its high end")
    return float(min(target - values[0], values[1] - target))


def drift_run(cal, run, vdd, devices, name, start_band):
    """Calibrate the band at one extreme and return the reach margin at the other.

    The tracking loop may settle on any code at the other extreme, so the reach
    runs from code 0 at the bottom of the vctrl window to code 127 at its top,
    whatever code calibration chose.
    """
    cal_temp, cal_vcc = cal
    run_temp, run_vcc = run
    tried = {}
    bands = [b for b in (start_band - 1, start_band, start_band + 1) if 0 <= b < BANDS]
    for attempt in range(BAND_SEARCH_ROUNDS):
        points = [Point(b, VCTRL_MID, cal_vcc, vdd, temp=cal_temp) for b in bands]
        found = run_points(points, f"{name}_cal{attempt}", devices)
        tried.update({p.band: found[p.key()]["frequency"] / 1e6 for p in points})
        band, bracketed = closest_band(tried, TARGET_MHZ)
        if bracketed:
            break
        bands = [band + 1] if band == max(tried) else [band - 1]
    else:
        raise MeasureError(f"{name}: no band brackets {TARGET_MHZ:.0f} MHz after {BAND_SEARCH_ROUNDS} rounds")
    low = Point(band, WINDOW_LOW, run_vcc, vdd, track_volts(0), run_temp)
    high = Point(band, WINDOW_HIGH, run_vcc, vdd, track_volts(TRACK_CODES - 1), run_temp)
    found = run_points([low, high], f"{name}_run", devices)
    f_low = found[low.key()]["frequency"] / 1e6
    f_high = found[high.key()]["frequency"] / 1e6
    return {"band": band, "calibrated": tried[band], "low": f_low, "high": f_high,
            "margin": reach_margin(f_low, f_high, TARGET_MHZ)}


def cpu_minutes():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (used.ru_utime + used.ru_stime) / 60


def band_overlaps(low, high):
    """Overlap of each adjacent pair of bands, from their lowest and highest frequencies.

    The frequency must rise with the band code at both ends of the vctrl
    range, because the calibration search relies on it.
    """
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    if low.ndim != 1 or low.shape != high.shape or low.size < 2:
        raise MeasureError("band ranges need two equal lists of at least two bands")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
        raise MeasureError("band ranges that are not finite")
    if np.any(high <= low):
        raise MeasureError(f"frequency falls with vctrl in band {int(np.argmax(high <= low))}")
    if np.any(np.diff(low) <= 0) or np.any(np.diff(high) <= 0):
        raise MeasureError("frequency does not rise with every step of the band code")
    return high[:-1] - low[1:]


def kvco_profile(vctrl, frequencies):
    """Mean gain over the vctrl range and the largest deviation of a segment from it, in percent."""
    vctrl = np.asarray(vctrl, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if vctrl.ndim != 1 or vctrl.shape != frequencies.shape or vctrl.size < 3:
        raise MeasureError("Kvco needs at least three points of vctrl and frequency")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(frequencies))):
        raise MeasureError("Kvco points that are not finite")
    if np.any(np.diff(vctrl) <= 0):
        raise MeasureError("vctrl points must rise")
    mean = (frequencies[-1] - frequencies[0]) / (vctrl[-1] - vctrl[0])
    if not mean > 0:
        raise MeasureError("frequency does not rise with vctrl")
    segments = np.diff(frequencies) / np.diff(vctrl)
    # A segment that falls turns the loop's feedback over there, so it is no spread to report.
    if np.any(segments <= 0):
        raise MeasureError(f"frequency falls with vctrl between {vctrl[int(np.argmin(segments))]:.3f} V "
                           "and the next point")
    spread = float(np.max(np.abs(segments - mean)) / mean * 100)
    return float(mean), spread


def main():
    where = spice.corner()
    vcc, vdd = where["vcc"], where["vdd"]
    print(f"dco bench at {where['name']}: vcc {vcc} V, vdd {vdd} V, {where['temp']} C", flush=True)
    devices = hbts()
    oxide = oxide_devices()
    print(f"{len(devices)} HBTs and {len(oxide)} thin-oxide devices in the bench, "
          f"{spice.workers()} ngspice runs at once", flush=True)

    # Collect the points
    range_points = [Point(b, v, vcc, vdd) for b in range(BANDS) for v in (VCTRL_LOW, VCTRL_HIGH)]
    kvco_points = [Point(MID_BAND, v, vcc, vdd) for v in KVCO_VCTRL if v not in (VCTRL_LOW, VCTRL_HIGH)]
    nominal = Point(MID_BAND, VCTRL_MID, vcc, vdd)
    supply_points = []
    for band, vctrl in PUSH_POINTS:
        supply_points += [Point(band, vctrl, vcc + SUPPLY_STEP, vdd), Point(band, vctrl, vcc - SUPPLY_STEP, vdd),
                          Point(band, vctrl, vcc, vdd + SUPPLY_STEP), Point(band, vctrl, vcc, vdd - SUPPLY_STEP)]
    track_points = [Point(MID_BAND, VCTRL_MID, vcc, vdd, track_volts(code))
                    for code in TRACK_SWEEP if code != TRACK_MID]

    # Simulate every point
    points = kvco_points + [nominal] + track_points + supply_points + range_points
    print(f"simulating {len(points)} points", flush=True)
    results = run_points(points, "dco", devices, oxide)
    print(f"ngspice CPU {cpu_minutes():.2f} min after {len(points)} points", flush=True)

    def f_mhz(band, vctrl, vcc_at=vcc, vdd_at=vdd, vtrack=None):
        return results[Point(band, vctrl, vcc_at, vdd_at, vtrack).key()]["frequency"] / 1e6

    # Range and overlap
    low = [f_mhz(b, VCTRL_LOW) for b in range(BANDS)]
    high = [f_mhz(b, VCTRL_HIGH) for b in range(BANDS)]
    for b in range(BANDS):
        print(f"band {b:2d}: {low[b] / 1e3:.4f} to {high[b] / 1e3:.4f} GHz", flush=True)
    overlaps = band_overlaps(low, high)
    worst_pair = int(np.argmin(overlaps))
    print(f"smallest overlap between bands {worst_pair} and {worst_pair + 1}", flush=True)

    # Gain at mid band
    kvco_freqs = [f_mhz(MID_BAND, v) for v in KVCO_VCTRL]
    kvco, spread = kvco_profile(KVCO_VCTRL, kvco_freqs)
    segments = np.diff(kvco_freqs) / np.diff(KVCO_VCTRL)
    print("Kvco by segment, MHz/V: " + " ".join(f"{s:.1f}" for s in segments), flush=True)

    # Tracking at mid band and mid vctrl
    sweep_volts = [track_volts(code) for code in TRACK_SWEEP]
    sweep_freqs = [f_mhz(MID_BAND, VCTRL_MID, vtrack=v) for v in sweep_volts]
    down, up, step_max, slopes = tracking(sweep_volts, sweep_freqs, track_volts(TRACK_MID), TRACK_STEP)
    gain = (sweep_freqs[-1] - sweep_freqs[0]) / (sweep_volts[-1] - sweep_volts[0])
    print("tracking by code: " + " ".join(f"{c}:{f:.1f}" for c, f in zip(TRACK_SWEEP, sweep_freqs)), flush=True)
    print("tracking gain by segment, MHz/V: " + " ".join(f"{s:.1f}" for s in slopes), flush=True)
    print(f"tracking step from the steepest segment times {TRACK_STEP * 1e3:.2f} mV, "
          "not from single codes", flush=True)

    # Pushing by dc steps, which stand for 1 MHz and below
    push_vcc, push_vdd = [], []
    for band, vctrl in PUSH_POINTS:
        push_vcc.append(pushing(f_mhz(band, vctrl, vcc + SUPPLY_STEP), f_mhz(band, vctrl, vcc - SUPPLY_STEP),
                                SUPPLY_STEP))
        push_vdd.append(pushing(f_mhz(band, vctrl, vcc, vdd + SUPPLY_STEP), f_mhz(band, vctrl, vcc, vdd - SUPPLY_STEP),
                                SUPPLY_STEP))
        print(f"dc pushing at band {band}, vctrl {vctrl} V: vcc {push_vcc[-1]:.2f} MHz/V, "
              f"vdd {push_vdd[-1]:.2f} MHz/V", flush=True)

    # Pushing by ripple at the band nearest the target, with the real bias block
    ripple_band = int(np.argmin(np.abs((np.array(low) + np.array(high)) / 2 - TARGET_MHZ)))
    for name, sign in RIPPLE_RUNS.items():
        spice.run(ripple_deck(ripple_band, VCTRL_MID, vcc, vdd, sign), name)
    upright, inverted = (where["dir"] / name / "ripple.txt" for name in RIPPLE_RUNS)
    ripple = measure_ripple(upright, inverted)
    for supply, gains in ripple.items():
        print(f"ripple on {supply} at band {ripple_band}, vctrl {VCTRL_MID} V: " + ", ".join(
            f"{tone / 1e6:g} MHz {value:.2f} MHz/V at {phase:.0f} deg"
            for tone, (value, phase) in gains.items()), flush=True)
    push_vcc += [value for value, _ in ripple["vcc"].values()]
    push_vdd += [value for value, _ in ripple["vdd"].values()]
    worst_vcc = worst_magnitude(push_vcc)
    worst_vdd = worst_magnitude(push_vdd)

    # Start-up from standby
    nets = probe_nets(devices, oxide)
    spice.run(startup_deck(nets, vcc, vdd, VCTRL_MID), "startup")
    start = measure_startup(where["dir"] / "startup", oxide)
    print(f"start-up to {START_FRACTION:.0%} of {start['swing'] * 1e3:.0f} mVpp", flush=True)

    # Drift between the extremes, both ways
    start_band = ripple_band
    # Each drift step is a single deck, so two directions at once never exceed two ngspice runs.
    jobs = {"cold_to_hot": (COLD, HOT), "hot_to_cold": (HOT, COLD)}
    with ThreadPoolExecutor(max_workers=min(2, spice.workers())) as pool:
        futures = {name: pool.submit(drift_run, cal, run, vdd, devices, f"drift_{name}", start_band)
                   for name, (cal, run) in jobs.items()}
        drifts = {name: future.result() for name, future in futures.items()}
    for name, found in drifts.items():
        code = TRACK_MID + (TARGET_MHZ - found["calibrated"]) / (gain * TRACK_STEP)
        print(f"drift {name.replace('_', ' ')}: band {found['band']} at {found['calibrated']:.1f} MHz, "
              f"code near {code:.0f}, then reach {found['low']:.1f} to {found['high']:.1f} MHz, "
              f"margin {found['margin']:.1f} MHz", flush=True)
    margin = smallest_of(drifts.values(), "margin")["margin"]

    # Stress and operating point
    worst = largest_of(results.values(), "vce")
    print(f"largest Vce in {worst['vce_device']}", flush=True)
    stressed = largest_of(list(results.values()) + [start], "oxide")
    print(f"largest thin-oxide stress in {stressed['oxide_device']}", flush=True)
    centre = results[nominal.key()]
    print(f"ngspice CPU {cpu_minutes():.2f} min for the whole bench", flush=True)

    print(f"fmin_ghz = {low[0] / 1e3:.4f}")
    print(f"fmax_ghz = {high[-1] / 1e3:.4f}")
    print(f"overlap_min_mhz = {float(np.min(overlaps)):.2f}")
    print(f"kvco_mhz_per_v = {kvco:.2f}")
    print(f"kvco_spread_pct = {spread:.2f}")
    print(f"pushing_vcc_mhz_per_v = {worst_vcc:.2f}")
    print(f"pushing_vdd_mhz_per_v = {worst_vdd:.2f}")
    for supply, gains in ripple.items():
        for tone, (value, _) in gains.items():
            print(f"ripple_{supply}_{tone / 1e6:g}mhz_mhz_per_v = {value:.2f}")
    print(f"push_vcc_max_mhzv = {abs(worst_vcc):.2f}")
    print(f"push_vdd_max_mhzv = {abs(worst_vdd):.2f}")
    print(f"oxide_max_v = {stressed['oxide']:.3f}")
    print(f"startup_ns = {start['delay'] * 1e9:.2f}")
    print(f"track_gain_mhz_per_v = {gain:.1f}")
    print(f"track_down_mhz = {down:.2f}")
    print(f"track_up_mhz = {up:.2f}")
    print(f"track_step_max_mhz = {step_max:.3f}")
    for name, found in drifts.items():
        print(f"drift_{name}_mhz = {found['margin']:.2f}")
    print(f"drift_margin_mhz = {margin:.2f}")
    print(f"vce_max_v = {worst['vce']:.3f}")
    print(f"tank_amplitude_mvpp = {centre['swing'] * 1e3:.1f}")
    print(f"dco_current_ma = {centre['current'] * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError, netlist.NetlistError, ValueError) as failure:
        print(f"dco bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
