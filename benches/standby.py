#!/usr/bin/env python3
"""Standby power and oxide stress of the whole deck."""

import math
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from girdclk import spice  # noqa: E402
from girdclk.measure import MeasureError  # noqa: E402
from girdclk.netlist import thin_oxide_terminals  # noqa: E402
from girdclk.phase import largest_oxide_stress  # noqa: E402

ROOT = spice.ROOT
DECK = ROOT / "benches" / "standby.sp"
# blocks above the leaf cells, which signoff does not list
PARENTS = ("johnson_counter", "phase_array", "girdclk_analog")
HEADER_INCLUDE = "header.spice"
GROUND = ("0",)
# The deck's own arithmetic is checked against the corner's supplies to this share.
POWER_AGREEMENT = 1e-3
PROBES_PER_FILE = 100

INCLUDE = re.compile(r'^\.include\s+"?([^"\s]+)"?\s*$', re.I | re.M)
WINDOW = re.compile(r"^meas\s+tran\s+(\w+)\s+avg\s+i\((\w+)\)\s+from=([0-9.]+)n\s+to=([0-9.]+)n\s*$",
                    re.I | re.M)


def split_deck(text):
    """The deck's body without its include lines, and the parents it includes.

    The deck includes the corner's header, the leaf cells and their parents
    from spice/. signoff gives the header and the leaf cells itself, so only
    the parents are kept, in their order.
    """
    lines = text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise MeasureError("the standby deck has no title line")
    headers, parents, body = 0, [], []
    for line in lines[1:]:
        match = INCLUDE.match(line.strip())
        if not match:
            body.append(line)
            continue
        path = Path(match.group(1))
        if path.name == HEADER_INCLUDE:
            headers += 1
        elif path.parent.name != "spice" or path.suffix != ".sp":
            raise MeasureError(f"the standby deck includes {path}, which is no cell")
        elif path.stem in PARENTS:
            parents.append(path.stem)
    if headers != 1:
        raise MeasureError(f"the standby deck includes the corner's header {headers} times, not once")
    missing = [name for name in PARENTS if name not in parents]
    if missing:
        raise MeasureError(f"the standby deck does not include {', '.join(missing)}")
    body = "\n".join(body)
    body = re.sub(r"^\.end\s*\Z", "", body.rstrip(), flags=re.M | re.I)
    return body.strip() + "\n", parents


def measuring_window(body):
    """Start and end of the deck's averaging window, in seconds, and the supplies it averages."""
    found = WINDOW.findall(body)
    if len(found) != 2:
        raise MeasureError(f"{len(found)} supply averages in the standby deck, not two")
    windows = {(float(start), float(end)) for _, _, start, end in found}
    if len(windows) != 1:
        raise MeasureError("the two supply averages use different windows")
    start, end = windows.pop()
    if not 0 <= start < end:
        raise MeasureError(f"averaging window from {start} to {end} ns")
    return start * 1e-9, end * 1e-9, {name.lower(): source.lower() for name, source, _, _ in found}


def with_probes(body, nets):
    """The body with the oxide nets saved and written after its transient, and the files.

    The nets go in groups of PROBES_PER_FILE, to keep each control line short.
    """
    if body.count(".control") != 1 or body.count(".endc") != 1:
        raise MeasureError("the standby deck needs one .control block")
    groups = [nets[k:k + PROBES_PER_FILE] for k in range(0, len(nets), PROBES_PER_FILE)]
    files = [f"oxide{k}.txt" for k in range(len(groups))]
    saved = ["save i(vvdd) i(vvcc) v(vdd) v(vcc)"]
    written = []
    for name, group in zip(files, groups):
        vectors = " ".join(f"v({net})" for net in group)
        saved.append(f"save {vectors}")
        written.append(f"wrdata {name} {vectors}")
    body = body.replace(".control", ".control\n" + "\n".join(saved), 1)
    return body.replace(".endc", "\n".join(written + [".endc"]), 1), files


def supply_figures(log, vdd, vcc):
    """Current of each supply and the power, from the deck's printed figures.

    The deck prints vdd_ma, vcc_ma (drawn from each supply) and power_mw. The
    power is worked out again from the corner's supplies and must agree.
    """
    found = spice.measures(log)
    try:
        vdd_ma, vcc_ma, printed = found["vdd_ma"], found["vcc_ma"], found["power_mw"]
    except KeyError as missing:
        raise MeasureError(f"the standby run printed no {missing}") from None
    for name, value in (("vdd_ma", vdd_ma), ("vcc_ma", vcc_ma), ("power_mw", printed)):
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {value}")
    power = vdd_ma * vdd + vcc_ma * vcc
    if abs(power - printed) > POWER_AGREEMENT * max(abs(power), 1e-6):
        raise MeasureError(f"the deck's power {printed} mW differs from {power} mW at "
                           f"{vdd} V and {vcc} V")
    return {"vdd_ma": vdd_ma, "vcc_ma": vcc_ma, "power_mw": power}


def read_probes(paths, nets):
    """Time axis and node voltages from the probe files, which must share one time axis."""
    t, voltages = None, {}
    for path in paths:
        data = spice.read_wrdata(path)
        if t is None:
            t = data["time"]
        elif data["time"].shape != t.shape or not np.array_equal(data["time"], t):
            raise MeasureError(f"{path} has another time axis")
        voltages.update({key[2:-1]: value for key, value in data.items() if key.startswith("v(")})
    missing = [net for net in nets if net not in voltages]
    if t is None or missing:
        raise MeasureError(f"no waveform for {', '.join(missing[:5]) or 'any net'}")
    return t, voltages


def oxide_nets(devices):
    return sorted({net for _, *nets in devices for net in nets} - set(GROUND))


def main():
    started = time.time()
    corner = spice.corner()
    print(f"standby bench at {corner['name']}", flush=True)
    body, parents = split_deck(DECK.read_text())
    window_from, window_to, _ = measuring_window(body)
    cells = Path(corner["netlist"]).read_text()
    for name in parents:
        cells += (ROOT / "spice" / f"{name}.sp").read_text() + "\n"
    devices = thin_oxide_terminals(cells, "girdclk_analog", "xchip")
    nets = oxide_nets(devices)
    print(f"{len(devices)} thin-oxide devices on {len(nets)} nets", flush=True)

    # operating point through the held-vclk aids, then the deck's own transient from it
    start = spice.operating_point(corner, cells, body)
    nodesets = "".join(f".nodeset v({node})={value:.6g}\n" for node, value in start.items())
    name = "standby"
    probed, files = with_probes(body, nets)
    text = (f"* girdclk standby\n.include \"{corner['header']}\"\n.include \"{corner['netlist']}\"\n"
            + spice.parents(*parents) + "\n" + nodesets + probed + ".end\n")
    log = spice.run(text, name, timeout_s=20 * 60)

    figures = supply_figures(log, corner["vdd"], corner["vcc"])
    t, voltages = read_probes([corner["dir"] / name / file for file in files], nets)
    if t[-1] < window_to * (1 - 1e-6):
        raise MeasureError(f"the standby run ended at {t[-1]:.4e} s, before {window_to:.4e} s")
    voltages.update({net: np.zeros_like(t) for net in GROUND})
    stress, device = largest_oxide_stress(t, devices, voltages, t_from=window_from)
    print(f"largest thin-oxide stress in {device}", flush=True)

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"standby bench took {(time.time() - started) / 60:.1f} min of wall time and "
          f"{(used.ru_utime + used.ru_stime) / 60:.1f} min of ngspice CPU", flush=True)
    print(f"vdd_ma = {figures['vdd_ma']:.4f}")
    print(f"vcc_ma = {figures['vcc_ma']:.4f}")
    print(f"power_mw = {figures['power_mw']:.4f}")
    print(f"oxide_max_v = {stress:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError) as failure:
        print(f"standby bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
