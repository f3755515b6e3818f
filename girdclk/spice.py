"""ngspice runs for the command benches."""

import contextlib
import contextvars
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from girdclk.measure import MeasureError
from girdclk.netlist import drop

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {osdi}/psp103.osdi
osdi {osdi}/psp103_nqs.osdi
osdi {osdi}/r3_cmc.osdi
osdi {osdi}/mosvar.osdi
"""

ERROR_PATTERNS = (
    re.compile(r"^\s*error", re.I | re.M),
    re.compile(r"timestep too small", re.I),
    re.compile(r"^doAnalyses:", re.M),
    re.compile(r"could not find a valid modelname", re.I),
    re.compile(r"unknown subckt", re.I),
    re.compile(r"no such vector", re.I),
)


GAP = r"(?:(?:[ \t]*|[^\n]*OSDI[^\n]*)\n){0,3}"
PAUSE = re.compile(rf"condition met: stop[^\n]*\n{GAP}doAnalyses:[^\n]*\n{GAP}[a-z]* ?simulation interrupted\n")


class SimulationError(RuntimeError):
    pass


# run folder of the calling thread in place of SIGNOFF_DIR, set by run_folder
FOLDER = contextvars.ContextVar("girdclk_run_folder", default=None)


def corner():
    """Corner name, supplies and temperature of the signoff run."""
    try:
        return {
            "name": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "vcc": float(os.environ["SIGNOFF_VCC"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "dir": FOLDER.get() or Path(os.environ["SIGNOFF_DIR"]),
        }
    except KeyError as missing:
        raise SimulationError(
            f"{missing} is not set: run the bench through "
            "'signoff sim signoff/girdclk.toml BENCH --corner typ'") from None


@contextlib.contextmanager
def run_folder(path):
    """Put the calling thread's runs under path instead of SIGNOFF_DIR.

    A thread starts with no folder of its own, so a measurement run in a
    side thread this way shares no run folder with the bench's main thread.
    """
    path = Path(path)
    token = FOLDER.set(path)
    try:
        yield path
    finally:
        FOLDER.reset(token)


def workers():
    """ngspice runs a bench may have at once, from GIRDCLK_WORKERS (default 1).

    signoff runs every bench at every corner side by side, so a bench that
    starts its own pool multiplies the load. CI leaves this at 1.
    """
    text = os.environ.get("GIRDCLK_WORKERS", "1")
    try:
        count = int(text)
    except ValueError:
        count = 0
    if count < 1:
        raise SimulationError(f"GIRDCLK_WORKERS must be a positive integer, not {text!r}")
    return count


def parents(*names):
    """Include lines for the parent subcircuits, which signoff does not list."""
    lines = []
    for name in names:
        path = ROOT / "spice" / f"{name}.sp"
        if not path.exists():
            raise SimulationError(f"missing parent netlist {path}")
        lines.append(f'.include "{path}"')
    return "\n".join(lines)


def deck(title, body, parent_blocks=(), header=True):
    """A whole deck: title line, corner header, cells, parents and body."""
    where = corner()
    lines = [f"* {title}"]
    if header:
        lines.append(f'.include "{where["header"]}"')
        lines.append(f'.include "{where["netlist"]}"')
    if parent_blocks:
        lines.append(parents(*parent_blocks))
    lines.append(body.strip())
    lines.append(".end")
    return "\n".join(lines) + "\n"


def run(text, name, folder=None, timeout_s=1800):
    """Run one deck in batch mode in its own folder and return its log text.

    The run fails on a non-zero exit, a time-out or an error line in the
    log, so a bench never reads figures from a broken simulation.
    """
    folder = Path(folder) if folder else corner()["dir"] / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        SPICEINIT.format(osdi=PDK / "libs.tech" / "ngspice" / "osdi"))
    path = folder / f"{name}.sp"
    path.write_text(text)
    print(f"running {path}", flush=True)
    try:
        done = subprocess.run(
            ["ngspice", "-b", path.name], cwd=folder, capture_output=True,
            text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: time-out after {timeout_s} s") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited {done.returncode}; see {folder}/{name}.log")
    line = first_error(log)
    if line:
        raise SimulationError(f"{name}: {line}; see {folder}/{name}.log")
    return log


STEP_TOO_SMALL = re.compile(r"timestep too small", re.I)


def run_trap_then_gear(make_text, name, timeout_s=1800):
    """Run a deck with trap, and once more with gear if trap ends in a time step too small.

    make_text(method) returns the deck for that integration method. Any other failure, and a
    failure of the gear run, is raised. Returns the log and the method that gave it.
    """
    try:
        return run(make_text("trap"), name, timeout_s=timeout_s), "trap"
    except SimulationError:
        path = corner()["dir"] / name / f"{name}.log"
        if not path.exists() or not STEP_TOO_SMALL.search(path.read_text()):
            raise
    print(f"{name}: time step too small with trap, run again with gear", flush=True)
    return run(make_text("gear"), name, timeout_s=timeout_s), "gear"


def first_error(log):
    """The first line of a log that reports a failed analysis, or None.

    A singular matrix that gmin stepping gets past is only a warning, and an
    analysis that it stops ends in an error or a time step too small.
    """
    # a stop in the control block pauses the analysis with a doAnalyses line
    log = PAUSE.sub("\n", log)
    for pattern in ERROR_PATTERNS:
        hit = pattern.search(log)
        if hit:
            start = log.rfind("\n", 0, hit.start()) + 1
            return log[start:].splitlines()[0].strip()
    return None


def read_wrdata(path):
    """Vectors written by 'wrdata' with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"missing waveform file {path}")
    with path.open() as handle:
        names = handle.readline().split()
        if not names:
            raise SimulationError(f"{path}: no header line")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as garbled:
            raise SimulationError(f"{path}: {garbled}") from None
    if data.size == 0 or data.shape[1] != len(names):
        raise SimulationError(f"{path}: {data.shape[1] if data.size else 0} columns for {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: values that are not finite")
    return {name: data[:, i] for i, name in enumerate(names)}


def measures(log):
    """Values of .meas and print lines ('name = number') in a log."""
    found = {}
    for match in re.finditer(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)", log, re.M):
        try:
            found[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            continue
    return found


WRDATA_SETUP = "set wr_singlescale\nset wr_vecnames\noption numdgt=10"


ROOM_TEMPERATURE = 27.0

# options that help ngspice to the operating point, tried in turn
OP_AIDS = ("rshunt=1e10 gmin=1e-11", "rshunt=1e10", "rshunt=1e10 gmin=1e-10",
           # spice3 gmin stepping, which hands over to source stepping when it fails
           "rshunt=1e10 gmin=1e-11 gminsteps=200")

# time-out of a held-vclk operating point
HELD_TIMEOUT_S = 180

# vclk held by a source in place of the regulator, for a first operating point
HELD_REGULATOR = """.subckt clock_regulator vclk en ibias vcc vss
vheld vclk vss 1.2
rheld ibias vss 30k
.ends clock_regulator
"""


def header_at(header, temperature):
    """Corner header text with its temperature replaced."""
    text, count = re.subn(r"^\.temp\s+\S+\s*$", f".temp {temperature:g}", header, flags=re.M)
    if count != 1:
        raise MeasureError(f"the corner header has {count} .temp lines, not one")
    return text


def node_voltages(log):
    voltages = {name: float(value)
                for name, value in re.findall(r"^([a-z0-9_.]+) = ([-+0-9.e]+)$", log, re.M)}
    if len(voltages) < 100:
        raise MeasureError(f"only {len(voltages)} node voltages in the operating point")
    return voltages


def held_netlist(netlist):
    """The deck's cells with clock_regulator replaced by a held vclk."""
    return drop(netlist, ["clock_regulator"]) + HELD_REGULATOR


def operating_point(where, netlist, body, timeout_s=600):
    """Node voltages of the whole deck at its starting point.

    body is the deck below its header and cells, with a .control block that
    is replaced here by an operating point. A plain operating point of the
    whole deck fails in ngspice at some corners (gmin and source stepping
    both end in NaN on the vcc mirrors). With a 10 GOhm shunt on every node
    and a slightly larger gmin it converges, and its node voltages then serve
    as .nodeset for the deck's own run, which is solved without either aid.

    With clock_regulator in the deck, gmin and source stepping fail at the
    slow and fast corners, while the same deck with vclk held by a source
    solves at once. That solution seeds the whole deck first. The held deck
    is solved at 27 C with the corner's models and supplies first, and that
    solution seeds the corner's own temperature.
    """
    return operating_point_named("operating_point", where, netlist, body, timeout_s)


def op_attempt(name, aid, header_text, cells, body, seeds=(), timeout_s=600):
    """Node voltages of one operating point with one aid, or None if it fails.

    body's .control block is replaced by an operating point that prints every node.
    """
    nodesets = "".join(f".nodeset v({node})={value:.6g}\n" for node, value in seeds)
    control = f".option {aid}\n.control\nop\nprint all\n.endc"
    text = (f"* girdclk operating point\n{header_text}\n{cells}\n{nodesets}"
            + re.sub(r"\.control.*\.endc", control, body, flags=re.S) + "\n.end\n")
    try:
        log = run(text, name, timeout_s=timeout_s)
    except SimulationError as failure:
        print(f"{name} with {aid} failed: {failure}", flush=True)
        return None
    voltages = node_voltages(log)
    print(f"{name} with {aid}: {len(voltages)} node voltages", flush=True)
    return voltages


def operating_point_named(prefix, where, netlist, body, timeout_s=600):
    """operating_point with its runs named from prefix, for a bench that seeds several decks."""
    header = Path(where["header"]).read_text()
    held = held_netlist(netlist)

    def attempt(name, aid, header_text, seeds=(), cells=netlist):
        # Cut a stuck held deck short. One that solves takes under half a minute, and at
        # the fast corner the loop's held deck at 27 C once ran its whole ten minutes.
        limit = min(timeout_s, HELD_TIMEOUT_S) if cells is held else timeout_s
        return op_attempt(name, aid, header_text, cells, body, seeds, limit)

    # held vclk at room temperature first, then at the corner's own
    seeds = attempt(f"{prefix}_held_room", OP_AIDS[0], header_at(header, ROOM_TEMPERATURE),
                    cells=held)
    if seeds and where["temp"] != ROOM_TEMPERATURE:
        seeds = attempt(f"{prefix}_held_seeded", OP_AIDS[0], header, seeds.items(), cells=held)
    if not seeds:
        seeds = attempt(f"{prefix}_held", OP_AIDS[0], header, cells=held)
    if seeds:
        voltages = attempt(f"{prefix}_seeded", OP_AIDS[0], header, seeds.items())
        if voltages:
            return voltages

    for k, aid in enumerate(OP_AIDS):
        voltages = attempt(f"{prefix}{k}", aid, header)
        if voltages:
            return voltages
    raise MeasureError(f"no operating point with any of {', '.join(OP_AIDS)}, "
                       f"nor seeded from a held vclk")


OP_FAILED = re.compile(r"transient op failed|initial timepoint", re.I)


def operating_point_failed(path):
    """Whether the log at path shows a run that stopped at its operating point."""
    path = Path(path)
    return path.exists() and bool(OP_FAILED.search(path.read_text()))


def reseeded_operating_point(name, where, netlist, body, seeds, timeout_s=600):
    """Operating point of a deck close to one already solved, seeded with that one's nodes.

    The aided solution then seeds the deck's own run. Seeded with another deck's nodes, the
    loop's run at fast found no operating point once its tracking code differed from the
    solved deck's by two codes.
    """
    header = Path(where["header"]).read_text()
    voltages = op_attempt(name, OP_AIDS[0], header, netlist, body, list(seeds), timeout_s)
    if not voltages:
        raise MeasureError(f"{name}: no operating point seeded from the nearby deck")
    return voltages
