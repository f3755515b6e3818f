#!/usr/bin/env python3
"""Reference spur of the sampler chain on the loop filter."""

import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import dco  # noqa: E402
import sampler as sampler_bench  # noqa: E402
from girdclk import netlist, spice  # noqa: E402
from girdclk.detector import nearest_phase, window_mean  # noqa: E402
from girdclk.measure import MeasureError  # noqa: E402
from girdclk.spur import harmonic_amplitudes, kvco, spur_dbc, worst_spur  # noqa: E402

REFERENCE_HZ = 1.25e9
PERIOD = 1 / REFERENCE_HZ
TARGET_HZ = 10e9
HIGHEST_HZ = 10e9
VCTRL_MID = 0.625
WINDOW_HALF = 0.045
BANDS = 32

# lock run, reference cycles from phi0's first fall
SETTLE_CYCLES = 4
MEASURE_CYCLES = 8
MAX_STEP = 4e-12
PHASE_TOLERANCE = 20e-12

# The pump drives the real filter, and the oscillator, free-running on its own tank, loads vctrl
# with its varactor gates as in lock.
FILTER = f"""
* loop filter in lock: C1 connected, preset open
vout out vctrl 0
vpreset_on preset_on 0 0
vpreset vpreset 0 {VCTRL_MID}
xfilter vctrl vctrl_mid loop_on preset_on vpreset ibias_hp vdd 0 loop_filter
xw_vctrl vctrl 0 cparasitic c=25f
xw_vctrl_mid vctrl_mid 0 cparasitic c=10f

* helper pump off below R
vup up 0 0
vdn dn 0 0
vhelper_on helper_on 0 0
xhelper up dn vctrl_mid helper_on ibias_hp vdd 0 helper_pump
"""

OSCILLATOR = """
* oscillator on vctrl, its own tank kicked to start
vtrk vtrack 0 dc {vtrack}
{bands}
xosc osc_p osc_n vctrl vtrack band0 band1 band2 band3 band4 osc_on vcc vcc vdd 0 dco_bench
ikick osc_n osc_p pulse(0 {kick} 20p 10p 10p 50p 1)
{bench}
"""


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def replace_once(text, old, new):
    count = text.count(old)
    if count != 1:
        raise MeasureError(f"the sampler deck holds {count} copies of {old.strip()!r}, not one")
    return text.replace(old, new)


def pick_band():
    """Band whose mid-range frequency lies nearest 10 GHz, by a binary search on the oscillator bench."""
    low, high = 0, BANDS - 1
    found = {}
    while low < high:
        middle = (low + high + 1) // 2
        found[middle] = dco.frequency(middle, VCTRL_MID) * 1e9
        print(f"band {middle}: {found[middle] / 1e9:.4f} GHz at {VCTRL_MID} V", flush=True)
        if found[middle] <= TARGET_HZ:
            low = middle
        else:
            high = middle - 1
    band = low
    for neighbour in (band, band + 1):
        if neighbour < BANDS and neighbour not in found:
            found[neighbour] = dco.frequency(neighbour, VCTRL_MID) * 1e9
            print(f"band {neighbour}: {found[neighbour] / 1e9:.4f} GHz at {VCTRL_MID} V", flush=True)
    if band + 1 < BANDS and found[band + 1] - TARGET_HZ < TARGET_HZ - found[band]:
        band += 1
    return band, found[band]


def oscillator_gain(band):
    """Kvco across the tracking window at this band, from one oscillator bench deck."""
    where = spice.corner()
    points = [dco.Point(band, VCTRL_MID + side * WINDOW_HALF, where["vcc"], where["vdd"]) for side in (-1, 1)]
    found = dco.run_points(points, f"kvco_b{band:02d}")
    low, high = (found[point.key()]["frequency"] for point in points)
    print(f"band {band}: {low / 1e9:.4f} GHz at {points[0].vctrl:.3f} V, "
          f"{high / 1e9:.4f} GHz at {points[1].vctrl:.3f} V", flush=True)
    return kvco(low, high, points[0].vctrl, points[1].vctrl)


def lock_deck(corner, lock, band, stop, method="trap"):
    """The sampler deck at the lock phase with its pump on the loop filter and the oscillator on vctrl."""
    vdd = corner["vdd"]
    bands = "\n".join(f"vband{k} band{k} 0 dc {vdd if band >> k & 1 else 0}" for k in range(5))
    oscillator = OSCILLATOR.format(vtrack=dco.track_volts(dco.TRACK_MID), bands=bands, kick=dco.KICK,
                                   bench=dco.BENCH_CIRCUIT)
    ics = sampler_bench.initial_conditions(lock)
    ics += [("vctrl", VCTRL_MID), ("vctrl_mid", VCTRL_MID), ("xfilter.top", VCTRL_MID)]
    saved = "v(vctrl) v(vctrl_mid) v(xfilter.top) i(vout) v(phi0) v(ref) v(vcm) v(vclk) v(osc_p) v(osc_n)"
    control = f"{sampler_bench.transient(stop, MAX_STEP)}\nwrdata spur.txt {saved}"
    text = sampler_bench.deck(corner, "spur", control, lock["ref_delay"], ics=ics, extra=[oscillator],
                              method=method)
    text = replace_once(text, f"vout out 0 {sampler_bench.VCTRL}\n", FILTER)
    # The helper pump's own diode takes the bias line in place of the sampler deck's stand-in.
    text = replace_once(text, "xload_hp ibias_hp ibias_hp 0 0 sg13_hv_nmos w=2u l=0.5u\n", "")
    return replace_once(text, "* girdclk sampler spur\n", "* girdclk spur in lock\n")


def lock_run(corner, lock, band):
    """vctrl over whole reference cycles in steady lock, and the checks that it was locked."""
    start = lock["first_fall"] + SETTLE_CYCLES * PERIOD
    end = start + MEASURE_CYCLES * PERIOD
    stop = end + PERIOD / 4
    before = cpu_seconds()
    _, method = spice.run_trap_then_gear(lambda m: lock_deck(corner, lock, band, stop, m), "spur",
                                         timeout_s=20 * 60)
    print(f"lock run integrated with {method}", flush=True)
    print(f"lock_run_cpu_s = {cpu_seconds() - before:.1f}", flush=True)
    data = spice.read_wrdata(corner["dir"] / "spur" / "spur.txt")
    t, falls, rises = sampler_bench.edges(data)
    phase = nearest_phase(rises, falls, start, end, 0.0)
    print(f"lock_phase_ps = {phase * 1e12:.2f}", flush=True)
    if abs(phase) > PHASE_TOLERANCE:
        raise MeasureError(f"phi0 sits {phase * 1e12:.1f} ps from the crossing in the lock run")
    osc = data["v(osc_p)"] - data["v(osc_n)"]
    swing = float(np.ptp(osc[t >= start]))
    if swing < dco.LEAST_SWING:
        raise MeasureError(f"the oscillator on vctrl swings {swing * 1e3:.0f} mVpp, it did not start")
    print(f"oscillator_swing_mvpp = {swing * 1e3:.1f}")
    print(f"vctrl_mean_v = {window_mean(t, data['v(vctrl)'], start, end):.4f}")
    print(f"pump_mean_ua = {window_mean(t, data['i(vout)'], start, end) * 1e6:.3f}")
    c1 = data["v(xfilter.top)"]
    print(f"c1_move_mv = {(np.interp(end, t, c1) - np.interp(start, t, c1)) * 1e3:.3f}")
    return harmonic_amplitudes(t, data["v(vctrl)"], PERIOD, start, MEASURE_CYCLES, HIGHEST_HZ)


def main():
    corner = spice.corner()
    print(f"spur bench at {corner['name']}: vcc {corner['vcc']} V, vdd {corner['vdd']} V, "
          f"{corner['temp']} C", flush=True)

    # measure the oscillator's gain at the band nearest 10 GHz
    band, at_mid = pick_band()
    gain = oscillator_gain(band)
    print(f"band = {band}")
    print(f"f_mid_ghz = {at_mid / 1e9:.4f}")
    print(f"kvco_mhz_per_v = {gain / 1e6:.2f}")
    print(f"oscillator_cpu_s = {cpu_seconds():.1f}", flush=True)

    # run the sampler chain at the lock phase, its holds started at their lock values
    lock = sampler_bench.prerun(corner)
    ripple = lock_run(corner, lock, band)

    # turn each harmonic of the ripple into its spur
    spurs = {k: spur_dbc(gain, amplitude, k, REFERENCE_HZ) for k, amplitude in ripple.items()}
    for k, amplitude in ripple.items():
        print(f"ripple_h{k}_mv = {amplitude * 1e3:.4f}")
        print(f"spur_h{k}_dbc = {spurs[k]:.2f}")
    harmonic, level = worst_spur(spurs)
    print(f"ref_spur_harmonic = {harmonic}")
    print(f"ref_spur_dbc = {level:.2f}")
    print(f"cpu_minutes = {cpu_seconds() / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError, netlist.NetlistError, ValueError) as failure:
        print(f"spur bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
