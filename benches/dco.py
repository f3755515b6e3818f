"""Oscillator range, gain and pushing"""

import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from girdclk import measure, netlist, spice  # noqa: E402
from girdclk.measure import MeasureError  # noqa: E402
from girdclk.phase import largest_vce  # noqa: E402

BANDS = 32
MID_BAND = 16
VCTRL_LOW = 0.3
VCTRL_MID = 0.625
VCTRL_HIGH = 0.95
KVCO_VCTRL = (0.3, 0.43, 0.56, 0.69, 0.82, 0.95)
SUPPLY_STEP = 0.05
POINTS_PER_DECK = 4

# Trap at 2 ps a step reads the tank about 0.14% low (13 MHz at 10 GHz) at every point.
# The base bias and the upper varactor taps settle over tens of ns, so the frequency creeps by up
# to 2 MHz/ns at the fast corner, and the window must not end before 4.5 ns.
STEP = 2e-12
STOP = 4.5e-9
SETTLE = 2.5e-9
KICK = 2e-3
LEAST_SWING = 0.1
GROUND = {"0", "vss"}

BENCH_CIRCUIT = """
.subckt dco_bench tank_p tank_n vctrl band0 band1 band2 band3 band4 osc_on vcc_dco vcc vdd vss

* bias and enables
xbias ibias_dco ibias_buf ibias_pa ibias_sampler ibias_pump ibias_ref ibias_hp ibias_drv vdd vcc vss bias
rpa ibias_pa vss 30k
rsampler ibias_sampler vss 30k
rpump ibias_pump vss 30k
rref ibias_ref vss 30k
rhp ibias_hp vss 30k
xlevel_osc osc_on osc_on_hv vdd vcc vss level_up
xlevel_driver osc_on driver_on_hv vdd vcc vss level_up

* oscillator
xcoil tank_p tank_n ct vss coil
xdco tank_p tank_n ct vctrl band0 band1 band2 band3 band4 osc_on ibias_dco vcc_dco vdd vss dco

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
    """One transient: band code, vctrl and supplies."""

    def __init__(self, band, vctrl, vcc, vdd):
        if not 0 <= band < BANDS:
            raise ValueError(f"band code {band} outside 0 to {BANDS - 1}")
        self.band = band
        self.vctrl = vctrl
        self.vcc = vcc
        self.vdd = vdd

    def key(self):
        return (self.band, round(self.vctrl, 4), round(self.vcc, 4), round(self.vdd, 4))


def hbts():
    """Collector and emitter nets of every HBT in the bench circuit."""
    text = Path(spice.corner()["netlist"]).read_text() + BENCH_CIRCUIT
    found = netlist.hbt_terminals(text, "dco_bench", "xbench")
    if not found:
        raise MeasureError("no HBTs found in the bench circuit")
    return found


def probe_nets(devices):
    nets = {"tank_p", "tank_n"}
    for _, collector, emitter in devices:
        nets.update((collector, emitter))
    return sorted(nets - GROUND)


def deck_text(points, nets, title):
    """A deck that runs each point in turn and writes its waveforms."""
    first = points[0]
    bands = "\n".join(
        f"vband{k} band{k} 0 dc {first.vdd if first.band >> k & 1 else 0}" for k in range(5))
    saved = " ".join(f"v({net})" for net in nets) + " i(vdco)"
    steps = []
    for i, point in enumerate(points):
        lines = [f"alter vvcc dc = {point.vcc}", f"alter vvdd dc = {point.vdd}",
                 f"alter vosc dc = {point.vdd}", f"alter vctl dc = {point.vctrl}"]
        lines += [f"alter vband{k} dc = {point.vdd if point.band >> k & 1 else 0}"
                  for k in range(5)]
        lines.append(f"tran {STEP} {STOP} 0 {STEP}")
        lines.append(f"wrdata point{i}.txt {saved}")
        lines.append("destroy all")
        steps.append("\n".join(lines))
    body = f"""
.option method=trap
vvcc vcc 0 dc {first.vcc}
vdco vcc vcc_dco dc 0
vvdd vdd 0 dc {first.vdd}
vosc osc_on 0 dc {first.vdd}
vctl vctrl 0 dc {first.vctrl}
{bands}
xbench tank_p tank_n vctrl band0 band1 band2 band3 band4 osc_on vcc_dco vcc vdd 0 dco_bench
{BENCH_CIRCUIT}
ikick tank_n tank_p pulse(0 {KICK} 20p 10p 10p 50p 1)

.control
{spice.WRDATA_SETUP}
{chr(10).join(steps)}
.endc
"""
    return spice.deck(title, body)


def measure_point(path, devices):
    """Frequency, swing, largest Vce and dco current of one written point."""
    waves = spice.read_wrdata(path)
    t = waves["time"]
    voltages = {name[2:-1]: values for name, values in waves.items() if name.startswith("v(")}
    voltages.update({net: np.zeros_like(t) for net in GROUND})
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
    return {
        "frequency": measure.frequency(t, tank, 0.0, SETTLE),
        "swing": swing,
        "vce": vce,
        "vce_device": worst,
        "current": float(np.mean(current[window])),
    }


def run_points(points, name, devices=None):
    """Simulate points in decks of a few each, at most GIRDCLK_WORKERS at once."""
    workers = spice.workers()
    devices = devices if devices is not None else hbts()
    nets = probe_nets(devices)
    groups = [points[i:i + POINTS_PER_DECK] for i in range(0, len(points), POINTS_PER_DECK)]
    folder = spice.corner()["dir"]

    def simulate(index):
        group = groups[index]
        deck_name = f"{name}_{index:02d}"
        spice.run(deck_text(group, nets, f"dco bench {deck_name}"), deck_name)
        found = {}
        for i, point in enumerate(group):
            found[point.key()] = measure_point(folder / deck_name / f"point{i}.txt", devices)
        print(f"{deck_name}: band {group[0].band}, {len(group)} points done", flush=True)
        return found

    results = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for found in pool.map(simulate, range(len(groups))):
            results.update(found)
    return results


def frequency(band, vctrl):
    """Oscillator frequency in GHz at one band code and vctrl, at the bench's corner."""
    where = spice.corner()
    point = Point(band, vctrl, where["vcc"], where["vdd"])
    found = run_points([point], f"dco_b{band:02d}_v{int(round(vctrl * 1000)):04d}")
    return found[point.key()]["frequency"] / 1e9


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
    if np.any(np.diff(vctrl) <= 0):
        raise MeasureError("vctrl points must rise")
    mean = (frequencies[-1] - frequencies[0]) / (vctrl[-1] - vctrl[0])
    if not mean > 0:
        raise MeasureError("frequency does not rise with vctrl")
    segments = np.diff(frequencies) / np.diff(vctrl)
    spread = float(np.max(np.abs(segments - mean)) / mean * 100)
    return float(mean), spread


def main():
    where = spice.corner()
    vcc, vdd = where["vcc"], where["vdd"]
    print(f"dco bench at {where['name']}: vcc {vcc} V, vdd {vdd} V, {where['temp']} C", flush=True)
    devices = hbts()
    print(f"{len(devices)} HBTs in the bench, {spice.workers()} ngspice runs at once", flush=True)

    # Collect the points
    range_points = [Point(b, v, vcc, vdd) for b in range(BANDS) for v in (VCTRL_LOW, VCTRL_HIGH)]
    kvco_points = [Point(MID_BAND, v, vcc, vdd) for v in KVCO_VCTRL if v not in (VCTRL_LOW, VCTRL_HIGH)]
    nominal = Point(MID_BAND, VCTRL_MID, vcc, vdd)
    supply_points = [
        Point(MID_BAND, VCTRL_MID, vcc + SUPPLY_STEP, vdd),
        Point(MID_BAND, VCTRL_MID, vcc - SUPPLY_STEP, vdd),
        Point(MID_BAND, VCTRL_MID, vcc, vdd + SUPPLY_STEP),
        Point(MID_BAND, VCTRL_MID, vcc, vdd - SUPPLY_STEP),
    ]

    # Simulate every point
    points = kvco_points + [nominal] + supply_points + range_points
    print(f"simulating {len(points)} points", flush=True)
    results = run_points(points, "dco", devices)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice CPU {(used.ru_utime + used.ru_stime) / 60:.2f} min for {len(points)} points", flush=True)

    def f_mhz(band, vctrl, vcc_at=vcc, vdd_at=vdd):
        return results[Point(band, vctrl, vcc_at, vdd_at).key()]["frequency"] / 1e6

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

    # Pushing at mid band
    push_vcc = (f_mhz(MID_BAND, VCTRL_MID, vcc + SUPPLY_STEP) -
                f_mhz(MID_BAND, VCTRL_MID, vcc - SUPPLY_STEP)) / (2 * SUPPLY_STEP)
    push_vdd = (f_mhz(MID_BAND, VCTRL_MID, vcc, vdd + SUPPLY_STEP) -
                f_mhz(MID_BAND, VCTRL_MID, vcc, vdd - SUPPLY_STEP)) / (2 * SUPPLY_STEP)

    # Stress and operating point
    worst = max(results.values(), key=lambda r: r["vce"])
    print(f"largest Vce in {worst['vce_device']}", flush=True)
    centre = results[nominal.key()]

    print(f"fmin_ghz = {low[0] / 1e3:.4f}")
    print(f"fmax_ghz = {high[-1] / 1e3:.4f}")
    print(f"overlap_min_mhz = {float(np.min(overlaps)):.2f}")
    print(f"kvco_mhz_per_v = {kvco:.2f}")
    print(f"kvco_spread_pct = {spread:.2f}")
    print(f"pushing_vcc_mhz_per_v = {push_vcc:.2f}")
    print(f"pushing_vdd_mhz_per_v = {push_vdd:.2f}")
    print(f"vce_max_v = {worst['vce']:.3f}")
    print(f"tank_amplitude_mvpp = {centre['swing'] * 1e3:.1f}")
    print(f"dco_current_ma = {centre['current'] * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError, netlist.NetlistError) as failure:
        print(f"dco bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
