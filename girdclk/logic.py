"""The control logic inside the behavioural model."""

import subprocess
import time
from pathlib import Path

import numpy as np

from girdclk import ctrl_vectors, model, spice
from girdclk.measure import MeasureError

ROOT = spice.ROOT
SOURCES = (ROOT / "model" / "girdclk_ctrl_cosim.sv", ROOT / "rtl" / "girdclk_ctrl.sv")

# deck nodes of the logic's outputs, where they differ from the pin's name
NODES = {"run": "run_req"}

RESET_S = 20e-9


class LogicError(MeasureError):
    pass


def build(folder, parameters=None):
    """Build the d_cosim library in folder with vlnggen, with parameters overriding the RTL's."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    overrides = [f"-G{name}={value}" for name, value in (parameters or {}).items()]
    command = ["ngspice", "vlnggen", "--", "--top-module", "girdclk_ctrl_cosim", *overrides,
               *map(str, SOURCES)]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=900)
    (folder / "vlnggen.log").write_text(done.stdout + done.stderr)
    library = folder / ".so"
    if done.returncode != 0 or not library.exists():
        raise LogicError(f"vlnggen did not build the logic; see {folder}/vlnggen.log")
    target = folder / "girdclk_ctrl_cosim.so"
    library.replace(target)
    return target


def event_nodes():
    return [NODES.get(pin, pin) for pin in ctrl_vectors.pins(ctrl_vectors.OUTPUTS)]


def host_levels(host, standby=()):
    """Levels of the logic's own pins: reset released after RESET_S, standby over (start, end) pairs."""
    case = ctrl_vectors.HOST_CASES[host]
    levels = {"rst_n": [(0.0, 0), (RESET_S, 1)], "standby": [(0.0, 0)]}
    for start, end in standby:
        if not RESET_S < start < end:
            raise LogicError(f"standby from {start} to {end} s")
        levels["standby"] += [(start, 1), (end, 0)]
    for bit in range(3):
        levels[f"host_case{bit}"] = [(0.0, case >> bit & 1)]
    return levels


def replace_once(text, old, new, what):
    if text.count(old) != 1:
        raise LogicError(f"the model deck does not hold {what} exactly once")
    return text.replace(old, new)


def deck(params, case, library):
    """The model deck with the logic from library."""
    body, _, _ = model.deck_text(params, case, "stimulus.txt")
    return replace_once(body, f'simulation="{model.BUILD / "girdclk_ctrl_cosim.so"}"',
                        f'simulation="{library}"', "the logic's library")


def control(case, osdi):
    saved = " ".join(f"v({name})" for name in model.SAVED)
    loads = "\n".join(f"pre_osdi {path}" for path in osdi)
    return f"""
.options method=trap reltol={model.RELTOL} interp
.control
{loads}
{spice.WRDATA_SETUP}
save {saved}
tran {case.output_step_s:.6g} {case.stop_s:.6g} 0 {case.max_step_s:.6g}
wrdata model.txt {saved}
eprint nq1 > phi0_events.txt
eprint {' '.join(event_nodes())} > logic_events.txt
rusage time
.endc
"""


def run(params, case, folder, library, host, standby=()):
    """Run one model case with the logic in folder; returns waveforms, phase 0's and the logic's events."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    case.logic = True
    case.host = host_levels(host, standby)
    body = deck(params, case, library)
    model.write_stimulus(folder / "stimulus.txt", case)
    text = f"* girdclk model with the logic: {case.label}\n{body}\n{control(case, model.osdi_files())}\n.end\n"
    wall = time.time()
    log = spice.run(text, case.label, folder=folder, timeout_s=1800)
    data = spice.read_wrdata(folder / "model.txt")
    if data["time"][-1] < case.stop_s - 2 * case.output_step_s:
        raise LogicError(f"{case.label} ended at {data['time'][-1]:.4e} s, not {case.stop_s:.4e} s")
    result = {
        "data": data,
        "events": model.read_events(folder / "phi0_events.txt"),
        "logic": read_event_table(folder / "logic_events.txt", event_nodes()),
        "cpu_s": model.cpu_seconds(log),
    }
    print(f"{case.label}: {case.stop_s * 1e6:.2f} us, {result['cpu_s']:.1f} s of CPU, "
          f"{time.time() - wall:.1f} s of wall time", flush=True)
    return result


def read_event_table(path, names):
    """Event times and 0/1 levels of digital nodes from an eprint table of names.

    An unknown level reads -1. The table must list exactly the names, in order.
    """
    path = Path(path)
    if not path.exists():
        raise LogicError(f"missing event table {path}")
    lines = path.read_text().splitlines()
    try:
        start = next(i for i, line in enumerate(lines) if line.strip() == "Time or Step")
    except StopIteration:
        raise LogicError(f"{path} has no event table") from None
    header = []
    index = start + 1
    while index < len(lines) and lines[index].strip():
        header.append(lines[index].strip())
        index += 1
    if header != list(names):
        raise LogicError(f"{path} lists {header[:4]}..., not the logic's outputs")
    levels = {"0": 0, "1": 1, "U": -1}
    times, rows = [], []
    for line in lines[index:]:
        parts = line.split()
        if not parts:
            continue
        if parts[0].startswith("****"):
            break
        if len(parts) != len(names) + 1:
            raise LogicError(f"garbled event row {line!r}")
        try:
            times.append(float(parts[0]))
            rows.append([levels[part[0]] for part in parts[1:]])
        except (ValueError, KeyError):
            raise LogicError(f"garbled event row {line!r}") from None
    if not times:
        raise LogicError(f"{path} holds no events")
    times = np.array(times)
    if np.any(np.diff(times) < 0):
        raise LogicError(f"{path} runs backwards in time")
    table = np.array(rows)
    return {"time": times, **{name: table[:, i] for i, name in enumerate(names)}}


def level_at(table, name, when):
    """Level of a node at a time, from the last event at or before it."""
    index = np.searchsorted(table["time"], when, side="right") - 1
    if index < 0:
        raise LogicError(f"no event of {name} before {when:.4e} s")
    return int(table[name][index])


def code_at(table, prefix, width, when):
    """Integer on the nodes prefix0 to prefix(width-1) at a time; an unknown bit fails."""
    bits = [level_at(table, f"{prefix}{i}", when) for i in range(width)]
    if -1 in bits:
        raise LogicError(f"{prefix} has an unknown bit at {when:.4e} s")
    return sum(bit << i for i, bit in enumerate(bits))


def status_at(table, when):
    """Last STATUS value that the host read at or before a time, as a dict of bits."""
    value = code_at(table, "reg_rdata", 8, when)
    return {name: value >> bit & 1 for name, bit in ctrl_vectors.STATUS.items()}


def codes(table, prefix, width, after=0.0):
    """Every value that the bus prefix shows from after on, in order, with its time."""
    times = table["time"]
    seen = []
    for when in times[times >= after]:
        value = code_at(table, prefix, width, when)
        if not seen or seen[-1][1] != value:
            seen.append((float(when), value))
    return seen


def first_code(table, prefix, width, value, after=0.0):
    """Time at which the bus prefix first shows value, from after on."""
    for when, seen in codes(table, prefix, width, after):
        if seen == value:
            return when
    raise LogicError(f"{prefix} never shows {value} after {after:.4e} s")


def edges(table, name, level, after=0.0):
    """Times at which a node goes to level, from after on."""
    values = table[name]
    times = table["time"]
    changed = np.nonzero((values[1:] == level) & (values[:-1] != level))[0] + 1
    found = times[changed]
    return found[found >= after]


def first_edge(table, name, level, after=0.0):
    found = edges(table, name, level, after)
    if found.size == 0:
        raise LogicError(f"{name} never goes to {level} after {after:.4e} s")
    return float(found[0])


def standby_steps(table, start):
    """Gaps from freeze to the pumps, the pumps to run and run to the oscillator, entering standby after start."""
    freeze = first_edge(table, "freeze", 1, start)
    pumps = first_edge(table, "loop_on", 0, start)
    run_off = first_edge(table, "run_req", 0, start)
    oscillator = first_edge(table, "osc_on", 0, start)
    return pumps - freeze, run_off - pumps, oscillator - run_off


def wake_steps(table, end):
    """Gaps from the oscillator to run, run to the pumps and the pumps to freeze's release, waking after end."""
    awake = first_edge(table, "osc_on", 1, end)
    run_on = first_edge(table, "run_req", 1, awake)
    pumps = first_edge(table, "loop_on", 1, awake)
    thawed = first_edge(table, "freeze", 0, awake)
    return run_on - awake, pumps - run_on, thawed - pumps
