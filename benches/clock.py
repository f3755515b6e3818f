#!/usr/bin/env python3
"""Supply sensitivity of the sampling instants and the clock regulator."""

import argparse
import math
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from girdclk import spice  # noqa: E402
from girdclk.clock import (delays, driver_supply, falling_edges, headroom, largest_magnitude,  # noqa: E402
                           largest_ripple, largest_settling, mean_delay, movement, period_means, rejection_db,
                           ripple_pp, sensitivity, settled_spread, sine_ripples_pp, switch_openings)
from girdclk.measure import MeasureError, crossings  # noqa: E402
from girdclk.netlist import subcircuits, thin_oxide_terminals  # noqa: E402
from girdclk.phase import largest_oxide_stress  # noqa: E402

TANK_HZ = 10e9
TANK_PERIOD = 1 / TANK_HZ
REFERENCE_PERIOD = 8 * TANK_PERIOD
TANK_PEAK = 0.4
REF_SOURCE_PEAK = 0.6
VCTRL = 0.625

# transient sizes, in steps and periods
STEPS_PER_TANK_PERIOD = 20
RUN_AT_PERIODS = 0.25
RUN_EDGE_STEPS = 25
SETTLE_PERIODS = 1.5
STEP_PERIODS = 2
RIPPLE_HZ = (20e6, 200e6)
RIPPLE_PERIODS = 0.43
PRIME_GUESS = 5e-3
VECTORS_PER_FILE = 60

# wake: run 5 ns after the start, at the steps' reference phase, with the instants compared 20 and 80 ns after run
WAKE_RUN_AT = 5e-9
WAKE_EARLY = 20e-9
WAKE_LATE = 80e-9
WAKE_WINDOW_PERIODS = 3
# The late window stands in for the instants' final place only while vclk's period means stay within
# this bound over the 20 ns before it, 0.01 ps at the instants' 400 ps/V.
WAKE_SETTLED_SPAN = 20e-9
WAKE_SETTLED_V = 20e-6
# At 5 steps a period the bias block's PTAT HBT stops the run with a time step too small.
WAKE_STEPS_PER_TANK_PERIOD = 10

STEP_V = 0.025
RIPPLE_VPP = 0.02
SUPPLIES = ("vdd", "vcc")
REJECTION_HZ = (1e6, 20e6, 200e6)

PHASES = (0, 1, 3, 4, 5, 7)
SAMPLERS = {0: ("xpivot", "sampler_pivot")} | {k: (f"xsample{k}", "sampler_ac") for k in PHASES[1:]}
CONVERTER_OUTPUTS = {0: "phi0"} | {k: f"xphases.ph{k}" for k in PHASES[1:]}

# top-level blocks, wired to these nets
BLOCKS = (
    ("xbias", "ibias_dco ibias_buf ibias_pa ibias_sampler ibias_pump ibias_ref ibias_hp ibias_drv ibias_clk "
              "ibias_tune ibias_win vdd vcc 0", "bias"),
    ("xlevel_clock", "clock_on_in clock_on vdd vcc 0", "level_up"),
    ("xlevel_osc", "vdd osc_on vdd vcc 0", "level_up"),
    ("xregulator", "vclk_out clock_on ibias_clk vcc_regulator 0", "clock_regulator"),
    ("xbuffer", "tank_p tank_n ck_p ck_n osc_on ibias_buf vcc 0", "cml_buffer"),
    ("xref", "ref vcm ibias_ref vdd 0", "ref_input"),
    ("xphases", "ck_p ck_n ref vcm run freeze ac_zero clock_on s0 s1 s3 s4 s5 s7 phi0 ibias_pa ibias_sampler vclk vcc vdd 0",
     "phase_array"),
    ("xpump", "s0 s1 s3 s4 s5 s7 vcm out loop_on ibias_pump vdd 0", "pump"),
)
UNUSED_TAPS = ("ibias_dco", "ibias_hp", "ibias_drv", "ibias_tune", "ibias_win")
PARENTS = ("johnson_counter", "phase_array")

SOURCES = """
* supplies, with probes on the regulator's input and output
vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}
vregulator_supply vcc vcc_regulator 0
vclk_probe vclk_out vclk 0

* tank stand-in behind the tank's impedance, centred on vcc and starting at a peak
btank_p tank_source_p 0 v = v(vcc) + {tank_peak}*cos({tank_omega}*time)
btank_n tank_source_n 0 v = v(vcc) - {tank_peak}*cos({tank_omega}*time)
rtank_p tank_source_p tank_p 150
rtank_n tank_source_n tank_n 150

* reference behind 50 ohm and a dc block
vref ref_source 0 sin(0 {ref_peak} {ref_hz} 0 0)
cref_block ref_source ref_block 200p
rref_source ref_block ref 50

* clock path enable and counter restart through real edges
bclock_on clock_on_source 0 v = v(vdd)*min(max((time - {clock_on_at})/{run_edge}, 0), 1)
rclock_on clock_on_source clock_on_in 200
brun run_source 0 v = v(vdd)*min(max((time - {run_at})/{run_edge}, 0), 1)
rrun run_source run 200

* The counter starts from reset, so vclk's load steps up by several mA at the restart, and the
* follower takes nanoseconds to follow. A bench current on vclk stands in for the load until then.
iprime vclk 0 pwl(0 {prime} {run_at} {prime} {prime_end} 0)

* held controls and the pump into a held vctrl
vfreeze freeze 0 0
vac_zero ac_zero 0 0
vloop loop_on 0 0
vout out 0 {vctrl}

* wire loads
xw_tank_p tank_p 0 cparasitic c=12f
xw_tank_n tank_n 0 cparasitic c=12f
xw_ck_p ck_p 0 cparasitic c=20f
xw_ck_n ck_n 0 cparasitic c=20f
xw_ref ref 0 cparasitic c=40f
xw_vcm vcm 0 cparasitic c=20f
xw_vclk vclk 0 cparasitic c=40f
xw_phi0 phi0 0 cparasitic c=12f
xw_run run 0 cparasitic c=10f
"""


def blocks_text():
    lines = [f"{name} {nets} {cell}" for name, nets, cell in BLOCKS]
    lines += [f"xload_{tap} {tap} {tap} 0 0 sg13_hv_nmos w=2u l=0.5u" for tap in UNUSED_TAPS]
    return "\n".join(lines)


def supply_source(level, ripple_hz=None, start=0.0):
    """DC level, or a sine of RIPPLE_VPP that peaks at start."""
    if ripple_hz is None:
        return f"{level:.6f}"
    phase = (90 - 360 * ripple_hz * start) % 360
    return f"sin({level:.6f} {RIPPLE_VPP / 2:.6f} {ripple_hz:.6g} 0 0 {phase:.6f})"


def cells_text(corner):
    """Cells and their parents as one text, without the standard cells that the header includes."""
    parts = [Path(corner["netlist"]).read_text()]
    for name in PARENTS:
        path = spice.ROOT / "spice" / f"{name}.sp"
        if not path.exists():
            raise MeasureError(f"missing parent netlist {path}")
        parts.append(path.read_text())
    return "\n".join(parts)


def netlist_text(corner):
    """Cells, parents and standard cells as one text, for the oxide walk."""
    library = spice.PDK / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    if not library.exists():
        raise MeasureError(f"missing standard cell netlist {library}")
    return cells_text(corner) + "\n" + library.read_text()


def oxide_devices(text):
    """Every thin-oxide MOS of the deck, its nets named as the deck names them."""
    devices = []
    for name, nets, cell in BLOCKS:
        found = thin_oxide_terminals(text, cell, name)
        ports = subcircuits(text)[cell.lower()]["ports"]
        mapping = dict(zip(ports, nets.split()))
        for device, *terminals in found:
            devices.append((device, *[mapping.get(net, net) for net in terminals]))
    if not devices:
        raise MeasureError("no thin-oxide devices in the deck")
    return devices


def instant_nets(text):
    """Sampling-instant and converter-output nets, each with the supply of its driver."""
    deck_net = {"vdd": "vdd", "vclk": "vclk"}
    instants = {}
    for k, (instance, cell) in SAMPLERS.items():
        instants[k] = (f"xphases.{instance}.tn", deck_net[driver_supply(text, cell, "tn")])
    outputs = {k: (net, deck_net[driver_supply(text, "phase_converter", "out")])
               for k, net in CONVERTER_OUTPUTS.items()}
    return instants, outputs


TIME_STEP_FAILURE = re.compile(r"timestep too small", re.I)
OP_FAILURE = re.compile(r"operating point could not be simulated|transient op failed", re.I)


def seeded(corner, name, lines):
    """The deck's lines with .nodeset lines from the held-vclk operating point in front."""
    seeds = spice.operating_point_named(f"{name}_op", corner, cells_text(corner), "\n".join(lines))
    return [f".nodeset v({node})={value:.6g}" for node, value in seeds.items()] + lines


def transient(corner, name, vdd, vcc, stop, vectors, prime, run_at=None, steps_per_period=STEPS_PER_TANK_PERIOD,
              method="trap", extra=""):
    """One run of the clock path, which is on from the start, with extra lines added to its circuit."""
    max_step = TANK_PERIOD / steps_per_period
    run_edge = RUN_EDGE_STEPS * TANK_PERIOD / STEPS_PER_TANK_PERIOD
    if run_at is None:
        run_at = RUN_AT_PERIODS * REFERENCE_PERIOD
    clock_on_at = -2 * run_edge
    body = SOURCES.format(
        vdd=vdd, vcc=vcc, tank_peak=TANK_PEAK, tank_omega=2 * math.pi * TANK_HZ, ref_peak=REF_SOURCE_PEAK,
        ref_hz=1 / REFERENCE_PERIOD, run_at=run_at, run_edge=run_edge, clock_on_at=clock_on_at, vctrl=VCTRL,
        prime=f"{prime:.6e}", prime_end=run_at + REFERENCE_PERIOD) + "\n" + blocks_text()
    if extra:
        body += "\n" + extra

    # write long vector lists in parts, since one line of hundreds of names is fragile
    parts = [vectors[i:i + VECTORS_PER_FILE] for i in range(0, len(vectors), VECTORS_PER_FILE)]
    # a 10 GOhm shunt on every node gets the operating point past the bias block's start-up
    lines = [body, f".option method={method} rshunt=1e10", ".control", spice.WRDATA_SETUP]
    lines += [f"save {' '.join(part)}" for part in parts]
    lines.append(f"tran {max_step:.6e} {stop:.6e} 0 {max_step:.6e}")
    lines += [f"wrdata {name}_{i}.txt {' '.join(part)}" for i, part in enumerate(parts)]
    lines.append(".endc")
    text = spice.deck(f"girdclk clock {name}", "\n".join(lines), PARENTS)
    try:
        spice.run(text, name, timeout_s=30 * 60)
    except spice.SimulationError:
        log = corner["dir"] / name / f"{name}.log"
        if not (log.exists() and OP_FAILURE.search(log.read_text())):
            raise
        print(f"{name}: no operating point, seeding it from a held vclk", flush=True)
        lines = seeded(corner, name, lines)
        text = spice.deck(f"girdclk clock {name}", "\n".join(lines), PARENTS)
        log.unlink()
        try:
            spice.run(text, name, timeout_s=30 * 60)
        except spice.SimulationError:
            if not (log.exists() and OP_FAILURE.search(log.read_text())):
                raise

            # Solve the run's own operating point with the aid that solved its seed. With a
            # converter's supply pin on vdd the seeded run's own solution still stopped at the
            # bias block's PTAT HBT at typ, and 1e-11 gmin is negligible against the bias currents.
            print(f"{name}: no operating point from the seeds, solving it with gmin 1e-11", flush=True)
            lines = [line.replace(f"method={method} rshunt=1e10", f"method={method} rshunt=1e10 gmin=1e-11")
                     for line in lines]
            text = spice.deck(f"girdclk clock {name}", "\n".join(lines), PARENTS)
            spice.run(text, name, timeout_s=30 * 60)
    data = {}
    for i in range(len(parts)):
        found = spice.read_wrdata(corner["dir"] / name / f"{name}_{i}.txt")
        if "time" in data and not np.array_equal(found["time"], data["time"]):
            raise MeasureError(f"{name}: the waveform files disagree on time")
        data.update(found)
    return data


def wave(data, net):
    key = f"v({net})"
    if key not in data:
        raise MeasureError(f"no waveform {key}")
    return data[key]


def instant_delays(data, nets, t_from, t_to):
    """Delay of each falling edge of each net from the tank's rising zero crossing."""
    t = data["time"]
    tank = wave(data, "tank_p") - wave(data, "tank_n")
    reference = crossings(t, tank, 0.0, "rise")
    found = {}
    for k, (net, supply) in nets.items():
        edges = falling_edges(t, wave(data, net), wave(data, supply), t_from, t_to)
        if edges.size < 2:
            raise MeasureError(f"{edges.size} falling edges of {net} from {t_from:.3e} s to {t_to:.3e} s")
        found[k] = (edges, delays(edges, reference))
    return found


def switch_thresholds(text, cell, vdd, level):
    """Threshold of the track switch's NMOS and PMOS halves with their channel at level, volts."""
    sizes = {}
    for device, model in (("xsn", "sg13_lv_nmos"), ("xsp", "sg13_lv_pmos")):
        found = re.search(rf"^\.subckt {cell}\b.*?^{device} \S+ \S+ \S+ \S+ {model} ([^$;\n]*)",
                          text, re.M | re.S | re.I)
        if found is None:
            raise MeasureError(f"no {device} {model} in {cell}")
        sizes[device] = found.group(1).strip()
    body = "\n".join([
        f"vvdd vdd 0 {vdd:.6f}", f"vlevel level 0 {level:.6f}",
        f"xsn level vdd level 0 sg13_lv_nmos {sizes['xsn']}",
        f"xsp level 0 level vdd sg13_lv_pmos {sizes['xsp']}",
        ".control", "op", "print @n.xsn.nsg13_lv_nmos[vth] @n.xsp.nsg13_lv_pmos[vth]", ".endc"])
    name = f"threshold_{cell}_{int(round(vdd * 1000))}mv"
    found = printed(spice.run(spice.deck(f"girdclk clock {name}", body), name, timeout_s=5 * 60))
    values = [found.get("@n.xsn.nsg13_lv_nmos[vth]"), found.get("@n.xsp.nsg13_lv_pmos[vth]")]
    if any(value is None or not math.isfinite(value) for value in values):
        raise MeasureError(f"{name} printed no thresholds")
    return abs(values[0]), abs(values[1])


def opening_delays(data, samplers, thresholds, t_from, t_to):
    """Delay of each track switch's opening from the tank's rising zero crossing."""
    t = data["time"]
    tank = wave(data, "tank_p") - wave(data, "tank_n")
    reference = crossings(t, tank, 0.0, "rise")
    signal = wave(data, "ref")
    found = {}
    for k, (instance, cell) in samplers.items():
        vtn, vtp = thresholds[cell]
        opens = switch_openings(t, wave(data, f"xphases.{instance}.tn"), wave(data, f"xphases.{instance}.tp"),
                                signal, vtn, vtp, t_from, t_to, min_gap=REFERENCE_PERIOD / 2)
        if opens.size < 2:
            raise MeasureError(f"{opens.size} openings of {instance} from {t_from:.3e} s to {t_to:.3e} s")
        found[k] = (opens, delays(opens, reference))
    return found


def window_mean(data, key, t_from, t_to):
    t = data["time"]
    if key not in data:
        raise MeasureError(f"no waveform {key}")
    inside = (t >= t_from) & (t <= t_to)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no samples of {key} in the window")
    return float(np.trapezoid(data[key][inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def regulator_ac(corner, load):
    """Operating point and supply gains of the regulator with its measured load."""
    levels = {"vdd": corner["vdd"], "vcc": corner["vcc"]}
    lines = [
        "vvdd vdd 0 dc {vdd} ac {ac_vdd}", "vvcc vcc 0 dc {vcc} ac {ac_vcc}",
        "vregulator_supply vcc vcc_regulator 0", "vclock_on clock_on_in vdd 0",
        f"{BLOCKS[0][0]} {BLOCKS[0][1]} {BLOCKS[0][2]}",
        f"{BLOCKS[1][0]} {BLOCKS[1][1]} {BLOCKS[1][2]}",
        f"{BLOCKS[3][0]} {BLOCKS[3][1]} {BLOCKS[3][2]}",
        "vclk_probe vclk_out vclk 0",
        f"iload vclk 0 {load:.6e}",
        "xw_vclk vclk 0 cparasitic c=40f",
    ]
    lines += [f"xload_{tap} {tap} {tap} 0 0 sg13_hv_nmos w=2u l=0.5u"
              for tap in UNUSED_TAPS + ("ibias_buf", "ibias_pa", "ibias_sampler", "ibias_pump", "ibias_ref")]
    gains = []
    for supply in SUPPLIES:
        control = [".option rshunt=1e10", ".control", "op",
                   "print v(vclk) v(vcc) v(xregulator.base) i(vregulator_supply)",
                   "print @n.xregulator.xmo.nsg13_hv_pmos[vdss] @n.xregulator.xmo.nsg13_hv_pmos[vds]",
                   "print @n.xregulator.xtail.nsg13_lv_nmos[ids] @n.xregulator.xtd.nsg13_lv_nmos[ids]",
                   "ac dec 100 100k 1G"]
        control += [f"meas ac gain_{int(f / 1e6)}mhz find vm(vclk) at={f:.6e}" for f in REJECTION_HZ]
        control.append(".endc")
        body = "\n".join(lines).format(vdd=levels["vdd"], vcc=levels["vcc"],
                                       ac_vdd=1 if supply == "vdd" else 0, ac_vcc=1 if supply == "vcc" else 0)
        text = spice.deck(f"girdclk clock regulator {supply}", body + "\n" + "\n".join(control))
        log = spice.run(text, f"regulator_{supply}", timeout_s=5 * 60)
        found = spice.measures(log) | printed(log)
        for f in REJECTION_HZ:
            key = f"gain_{int(f / 1e6)}mhz"
            if key not in found:
                raise MeasureError(f"the {supply} ac run printed no {key}")
            gains.append((f"{supply} at {f / 1e6:g} MHz", found[key]))
        needed = ("v(vclk)", "v(vcc)", "v(xregulator.base)", "i(vregulator_supply)",
                  "@n.xregulator.xmo.nsg13_hv_pmos[vdss]", "@n.xregulator.xmo.nsg13_hv_pmos[vds]",
                  "@n.xregulator.xtail.nsg13_lv_nmos[ids]", "@n.xregulator.xtd.nsg13_lv_nmos[ids]")
        op = {key: found.get(key) for key in needed}
        if any(value is None for value in op.values()):
            raise MeasureError(f"the {supply} ac run printed an incomplete operating point")
        op["vdss"] = abs(op["@n.xregulator.xmo.nsg13_hv_pmos[vdss]"])
        op["vsd"] = abs(op["@n.xregulator.xmo.nsg13_hv_pmos[vds]"])
        # the amplifier draws its tail and the tail's reference from vcc
        op["amplifier"] = abs(op["@n.xregulator.xtail.nsg13_lv_nmos[ids]"]) + abs(op["@n.xregulator.xtd.nsg13_lv_nmos[ids]"])
    return op, gains


def printed(log):
    """Values of print lines whose names hold brackets, such as v(vclk) or @n.x[vdss]."""
    return {name.lower(): float(value)
            for name, value in re.findall(r"^(\S+) = ([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$", log, re.M | re.I)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--wake", action="store_true",
                        help="run the wake alone, as its own bench, so the supply steps' fault reruns stay short")
    args = parser.parse_args()
    workers = spice.workers()
    corner = spice.corner()
    print(f"clock bench at {corner['name']}{', wake' if args.wake else ''}, {workers} worker(s)", flush=True)
    text = netlist_text(corner)
    instants, outputs = instant_nets(text)
    for k in PHASES:
        print(f"phase {k}: instant {instants[k][0]} on {instants[k][1]}, converter {outputs[k][0]} on {outputs[k][1]}")
    if args.wake:
        wake_bench(corner, text, instants)
    else:
        steps_bench(corner, text, instants, outputs, workers)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.2f}")


def steps_bench(corner, text, instants, outputs, workers):
    """Supply steps and ripple, the regulator's rejection and headroom, and the oxide stress."""
    devices = oxide_devices(text)

    # plan the runs
    period = REFERENCE_PERIOD
    t_from = (RUN_AT_PERIODS + SETTLE_PERIODS) * period
    step_stop = t_from + (STEP_PERIODS + 0.1) * period
    ripple_stop = t_from + (math.ceil(RIPPLE_PERIODS / min(RIPPLE_HZ) / period) + 0.1) * period
    vectors = ["v(tank_p)", "v(tank_n)", "v(vdd)", "v(vcc)", "v(vclk)", "i(vregulator_supply)", "i(vclk_probe)"]
    vectors += [f"v({net})" for net, _ in instants.values()] + [f"v({net})" for net, _ in outputs.values()]
    switch_gates = [f"v(xphases.{instance}.tp)" for instance, _ in SAMPLERS.values()]
    vectors += ["v(ref)"] + switch_gates
    oxide_nets = [f"v({net})" for net in sorted({net for _, *nets in devices for net in nets} - {"0"})]
    oxide_vectors = vectors + [v for v in oxide_nets if v not in vectors]
    steps = []
    for supply in SUPPLIES:
        for sign, label in ((1, "up"), (-1, "down")):
            levels = {"vdd": corner["vdd"], "vcc": corner["vcc"]}
            levels[supply] += sign * STEP_V
            steps.append((f"{supply}_{label}", levels["vdd"], levels["vcc"], step_stop, vectors))

    # Each ripple run carries both frequencies, one on each supply, and a joint fit tells them apart.
    # The fit also lets the window cover a little under half of the slower ripple's period, which
    # keeps the bench within 10 CPU minutes a corner.
    ripples = {}
    for slow_supply, fast_supply in (("vdd", "vcc"), ("vcc", "vdd")):
        levels = {slow_supply: supply_source(corner[slow_supply], RIPPLE_HZ[0], t_from),
                  fast_supply: supply_source(corner[fast_supply], RIPPLE_HZ[1], t_from)}
        saved = oxide_vectors if slow_supply == "vdd" else vectors
        ripples[f"ripple_{slow_supply}"] = ((slow_supply, fast_supply),
                                            (levels["vdd"], levels["vcc"], ripple_stop, saved))

    # steps first, whose load over their last period then primes the ripple runs
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = dict(zip([run[0] for run in steps],
                           pool.map(lambda run: transient(corner, *run, PRIME_GUESS), steps)))
    load_guess = np.mean([window_mean(results[name], "i(vclk_probe)", step_stop - period, step_stop)
                          for name in results])
    print(f"prime_ma = {load_guess * 1e3:.3f}")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        done = pool.map(lambda item: transient(corner, item[0], *item[1][1], load_guess), ripples.items())
        results.update(zip(ripples, done))
    # switch thresholds at each vdd of the runs, with the channel at the reference's mean
    level = window_mean(results["vdd_up"], "v(ref)", t_from, step_stop)
    print(f"reference_mean_v = {level:.4f}")
    thresholds = {}
    for vdd in sorted({corner["vdd"] + sign * STEP_V for sign in (-1, 0, 1)}):
        thresholds[round(vdd, 6)] = {cell: switch_thresholds(text, cell, vdd, level)
                                     for cell in sorted({cell for _, cell in SAMPLERS.values()})}
    for vdd, cells in thresholds.items():
        for cell, (vtn, vtp) in cells.items():
            print(f"{cell} at vdd {vdd:.3f} V: NMOS threshold {vtn:.4f} V, PMOS {vtp:.4f} V")

    def threshold_at(name):
        vdd = corner["vdd"] + (STEP_V if name == "vdd_up" else -STEP_V if name == "vdd_down" else 0.0)
        return thresholds[round(vdd, 6)]

    # delays and sensitivities from the steps, timed at the switches' opening and at their gates
    delay = {name: {k: found[1] for k, found in
                    opening_delays(results[name], SAMPLERS, threshold_at(name), t_from, step_stop).items()}
             for name, *_ in steps}
    gate = {name: {k: found[1] for k, found in instant_delays(results[name], instants, t_from, step_stop).items()}
            for name, *_ in steps}
    converter = {name: {k: found[1] for k, found in instant_delays(results[name], outputs, t_from, step_stop).items()}
                 for name, *_ in steps}
    # the spread of each instant inside one step run shows what is left of the restart's settling
    run, k, settling = largest_settling(delay, TANK_PERIOD)
    print(f"widest settling spread in {run} at phase {k}")
    print(f"step_settling_max_ps = {settling * 1e12:.2f}")
    for k in PHASES:
        middle = np.concatenate([delay["vdd_up"][k], delay["vdd_down"][k]])
        print(f"delay{k}_ps = {mean_delay(middle, TANK_PERIOD) * 1e12:.2f}")
        middle = np.concatenate([gate["vdd_up"][k], gate["vdd_down"][k]])
        print(f"gate_delay{k}_ps = {mean_delay(middle, TANK_PERIOD) * 1e12:.2f}")
        middle = np.concatenate([converter["vdd_up"][k], converter["vdd_down"][k]])
        print(f"converter_delay{k}_ps = {mean_delay(middle, TANK_PERIOD) * 1e12:.2f}")
    worst = {}
    for supply in SUPPLIES:
        instant_figures, gate_figures, converter_figures = {}, {}, {}
        for k in PHASES:
            for figures, source, label in ((instant_figures, delay, ""), (gate_figures, gate, "gate_"),
                                           (converter_figures, converter, "converter_")):
                up = mean_delay(source[f"{supply}_up"][k], TANK_PERIOD)
                down = mean_delay(source[f"{supply}_down"][k], TANK_PERIOD)
                figures[k] = sensitivity(up, down, STEP_V, TANK_PERIOD) * 1e12
                print(f"{label}{supply}_sensitivity{k}_psv = {figures[k]:.2f}")
        worst[supply] = largest_magnitude(instant_figures)
        _, gate_worst = largest_magnitude(gate_figures)
        print(f"gate_{supply}_sensitivity_max_psv = {gate_worst:.2f}")
        _, converter_worst = largest_magnitude(converter_figures)
        print(f"converter_{supply}_sensitivity_max_psv = {converter_worst:.2f}")

    # ripple of the instants, a sine fitted at each ripple frequency
    for name, (supplies, _) in ripples.items():
        found = opening_delays(results[name], SAMPLERS, threshold_at(name), t_from, ripple_stop)
        spreads = {supply: {} for supply in supplies}
        for k, (edges, values) in found.items():
            for supply, size in zip(supplies, sine_ripples_pp(edges, values, RIPPLE_HZ, TANK_PERIOD)):
                spreads[supply][k] = size * 1e12
            print(f"{name}_spread{k}_ps = {ripple_pp(values, TANK_PERIOD) * 1e12:.2f}")
        for supply, hz in zip(supplies, RIPPLE_HZ):
            label = f"{supply}_ripple_{int(hz / 1e6)}mhz"
            for k in PHASES:
                print(f"{label}{k}_pspp = {spreads[supply][k]:.2f}")
            k, size = largest_ripple(spreads[supply])
            print(f"largest {label} at phase {k}")
            print(f"{label}_max_pspp = {size:.2f}")

    # regulator load, current and rejection
    load = np.mean([window_mean(results[name], "i(vclk_probe)", t_from, ripple_stop) for name in ripples])
    supplied = np.mean([window_mean(results[name], "i(vregulator_supply)", t_from, ripple_stop) for name in ripples])
    vclk = np.mean([window_mean(results[name], "v(vclk)", t_from, ripple_stop) for name in ripples])
    if load <= 0:
        raise MeasureError(f"the clock load draws {load:.3e} A")
    op, gains = regulator_ac(corner, load)
    rejection, where = rejection_db(gains)
    for label, gain in gains:
        print(f"vclk_gain_{label.replace(' at ', '_').replace(' MHz', 'mhz')}_db = {20 * math.log10(gain):.2f}")
    print(f"vclk_v = {vclk:.4f}")
    print(f"vclk_op_v = {op['v(vclk)']:.4f}")
    print(f"vclk_load_ma = {load * 1e3:.3f}")
    print(f"regulator_current_ma = {supplied * 1e3:.3f}")
    print(f"regulator_own_ma = {(supplied - load) * 1e3:.4f}")

    # Headroom is the smaller of two margins: the follower's collector above its base, and the
    # amplifier's output PMOS's source-drain voltage above the saturation voltage it needs.
    room = headroom(op["v(vcc)"], op["v(xregulator.base)"], op["vsd"], op["vdss"])
    print(f"follower_margin_mv = {(op['v(vcc)'] - op['v(xregulator.base)']) * 1e3:.1f}")
    print(f"source_margin_mv = {(op['vsd'] - op['vdss']) * 1e3:.1f}")
    print(f"amplifier_ua = {op['amplifier'] * 1e6:.2f}")

    # thin-oxide stress over the run that swings both supplies 10 mV above their levels
    data = results["ripple_vdd"]
    voltages = {key[2:-1]: value for key, value in data.items() if key.startswith("v(")}
    voltages["0"] = np.zeros_like(data["time"])
    stress, device = largest_oxide_stress(data["time"], devices, voltages)
    print(f"largest oxide stress on {device}")
    print(f"largest vdd sensitivity at phase {worst['vdd'][0]}, vcc at phase {worst['vcc'][0]}")
    print(f"smallest rejection: {where}")
    print(f"vdd_sensitivity_max_psv = {worst['vdd'][1]:.2f}")
    print(f"vcc_sensitivity_max_psv = {worst['vcc'][1]:.2f}")
    print(f"vclk_rejection_min_db = {rejection:.2f}")
    print(f"headroom_mv = {room * 1e3:.1f}")
    print(f"oxide_max_v = {stress:.4f}")


def wake_bench(corner, text, instants):
    """vclk and the six instants from 20 to 80 ns after the counter starts."""
    period = REFERENCE_PERIOD
    switch_gates = [f"v(xphases.{instance}.tp)" for instance, _ in SAMPLERS.values()]
    # The wake starts from the held deck with the clock path already on. With clock_on's edge inside
    # the run, the converters' start 2.8 ns later stops it at 10 ps steps, and 5 ps steps would cost
    # twice the CPU time. The coarser step times every instant with the same error in both windows,
    # so their difference keeps its accuracy.
    # vclk settles with a time constant of 5 to 7 ns after run, and at every corner the instants
    # move by under 0.015 ps from 80 to 300 ns after run, so the run ends at 80 ns and not at the
    # 300 ns of the wake budget.
    wake_run_at = WAKE_RUN_AT
    wake_stop = wake_run_at + WAKE_LATE + 0.1 * period
    wake_vectors = ["v(tank_p)", "v(tank_n)", "v(vclk)", "v(ref)"] + switch_gates
    wake_vectors += [f"v({net})" for net, _ in instants.values()]

    # At the slow corner trap stops the wake at its first steps in the bias block's PTAT HBT, so a
    # stopped wake runs again with gear.
    try:
        wake = transient(corner, "wake", corner["vdd"], corner["vcc"], wake_stop, wake_vectors, 0.0,
                         run_at=wake_run_at, steps_per_period=WAKE_STEPS_PER_TANK_PERIOD)
    except spice.SimulationError:
        log = corner["dir"] / "wake" / "wake.log"
        if not (log.exists() and TIME_STEP_FAILURE.search(log.read_text())):
            raise
        print("wake: time step too small with trap, running it again with gear", flush=True)
        wake = transient(corner, "wake_gear", corner["vdd"], corner["vcc"], wake_stop, wake_vectors, 0.0,
                         run_at=wake_run_at, steps_per_period=WAKE_STEPS_PER_TANK_PERIOD, method="gear")

    # switch thresholds at the run's vdd, with the channel at the reference's mean
    level = window_mean(wake, "v(ref)", wake_run_at + WAKE_EARLY, wake_run_at + WAKE_LATE)
    print(f"reference_mean_v = {level:.4f}")
    cells = {cell: switch_thresholds(text, cell, corner["vdd"], level)
             for cell in sorted({cell for _, cell in SAMPLERS.values()})}
    for cell, (vtn, vtp) in cells.items():
        print(f"{cell} at vdd {corner['vdd']:.3f} V: NMOS threshold {vtn:.4f} V, PMOS {vtp:.4f} V")

    # check that vclk has settled before the late window
    early_from = wake_run_at + WAKE_EARLY
    late_to = wake_run_at + WAKE_LATE
    drift = settled_spread(wake["time"], wave(wake, "vclk"), period, late_to - WAKE_SETTLED_SPAN, late_to,
                           WAKE_SETTLED_V)
    print(f"vclk_late_drift_mv = {drift * 1e3:.4f}")

    # instants 20 ns after run against the late window, and the late window against one 20 ns before it
    window = WAKE_WINDOW_PERIODS * period
    early = opening_delays(wake, SAMPLERS, cells, early_from, early_from + window)
    late = opening_delays(wake, SAMPLERS, cells, late_to - window, late_to)
    before = opening_delays(wake, SAMPLERS, cells, late_to - WAKE_SETTLED_SPAN - window,
                            late_to - WAKE_SETTLED_SPAN)
    moves, creeps = {}, {}
    for k in PHASES:
        moves[k] = movement(early[k][1], late[k][1], TANK_PERIOD) * 1e12
        creeps[k] = movement(before[k][1], late[k][1], TANK_PERIOD) * 1e12
        print(f"restart_movement{k}_ps = {moves[k]:.3f}")
        print(f"late_creep{k}_ps = {creeps[k]:.4f}")
    move_phase, move_worst = largest_magnitude(moves)
    _, creep_worst = largest_magnitude(creeps)
    vclk_held = window_mean(wake, "v(vclk)", wake_run_at - period, wake_run_at)
    settled = period_means(wake["time"], wave(wake, "vclk"), period, early_from, late_to)
    restart = period_means(wake["time"], wave(wake, "vclk"), period, wake_run_at, early_from)
    print(f"vclk_held_v = {vclk_held:.4f}")
    print(f"vclk_restart_dip_mv = {(vclk_held - restart.min()) * 1e3:.2f}")
    print(f"vclk_{WAKE_EARLY * 1e9:.0f}ns_v = {settled[0]:.5f}")
    print(f"vclk_{WAKE_LATE * 1e9:.0f}ns_v = {settled[-1]:.5f}")
    print(f"vclk_wake_settling_mv = {np.max(np.abs(settled - settled[-1])) * 1e3:.3f}")
    print(f"late_creep_max_ps = {creep_worst:.4f}")
    print(f"largest restart movement at phase {move_phase}")
    print(f"restart_movement_max_ps = {move_worst:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError, OSError, KeyError) as failure:
        print(f"clock bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
