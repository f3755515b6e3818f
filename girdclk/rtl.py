"""RTL runs of the control logic in Icarus and yosys."""

import re
import shutil
import subprocess
from pathlib import Path

from girdclk.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "girdclk_ctrl.sv"
TOP = "girdclk_ctrl"

CHECK = re.compile(r"^check (\S+) (\S+) (\S+)\s*$")


class ToolError(RuntimeError):
    pass


def require(*tools):
    """Paths of the named programs, or ToolError for the first one missing."""
    paths = []
    for tool in tools:
        path = shutil.which(tool)
        if path is None:
            raise ToolError(f"{tool} is not installed")
        paths.append(path)
    return paths


def call(command, folder, name, timeout_s=600):
    """Run one tool in folder, keep its output in NAME.log and return it."""
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout_s)
    log = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    if result.returncode != 0:
        tail = "\n".join(log.strip().splitlines()[-10:])
        raise ToolError(f"{name} failed with exit code {result.returncode}:\n{tail}")
    return log


def synthesize(folder, sources=(RTL,), top=TOP):
    """Read the sources with yosys read_slang and run synth; any error fails."""
    (yosys,) = require("yosys")
    files = " ".join(str(source) for source in sources)
    log = call([yosys, "-p", f"read_slang {files}; synth -top {top}; stat"], folder, "yosys")
    errors = [line for line in log.splitlines() if re.search(r"\berror\b", line, re.I)
              and not re.search(r"\b0 errors\b", line)]
    if errors:
        raise ToolError(f"yosys reported: {errors[0].strip()}")
    cells = re.findall(r"^\s+(\d+)\s+cells\s*$", log, re.M)
    if not cells:
        raise ToolError("yosys printed no cell count")
    return int(cells[-1])


def simulate(folder, sources, name, defines=()):
    """Compile the sources with Icarus (SystemVerilog 2012) and return the run's output."""
    iverilog, vvp = require("iverilog", "vvp")
    binary = Path(folder) / f"{name}.vvp"
    flags = [f"-D{define}" for define in defines]
    includes = sorted({f"-I{Path(source).resolve().parent}" for source in sources})
    call([iverilog, "-g2012", *flags, *includes, "-o", str(binary), *map(str, sources)], folder, f"{name}_compile")
    return call([vvp, "-n", str(binary)], folder, name)


def unknown_outputs(text, checks):
    """Output bits that are x or z at any of the named checks of a trace.

    Each trace line reads 'check WHEN NAME BITS'. Every check must list the
    same outputs with the same widths, and the trace must end with 'done'.
    """
    seen = {}
    for line in text.splitlines():
        match = CHECK.match(line)
        if not match:
            if line.startswith("check"):
                raise MeasureError(f"garbled check line: {line!r}")
            continue
        when, name, bits = match.groups()
        if not re.fullmatch(r"[01xzXZ]+", bits):
            raise MeasureError(f"garbled value {bits!r} of {name} at {when}")
        seen.setdefault(when, {})[name] = bits.lower()
    if not re.search(r"^done\s*$", text, re.M):
        raise MeasureError("the testbench did not finish")
    missing = [when for when in checks if when not in seen]
    if missing:
        raise MeasureError(f"no check at {', '.join(missing)}")
    extra = [when for when in seen if when not in checks]
    if extra:
        raise MeasureError(f"unexpected check at {', '.join(extra)}")
    first = seen[checks[0]]
    if not first:
        raise MeasureError("the checks list no outputs")
    unknown = set()
    for when in checks:
        values = seen[when]
        if set(values) != set(first):
            raise MeasureError(f"check {when} lists other outputs than check {checks[0]}")
        for name, bits in values.items():
            if len(bits) != len(first[name]):
                raise MeasureError(f"{name} changes width at {when}")
            unknown.update((name, index) for index, bit in enumerate(reversed(bits)) if bit in "xz")
    return len(unknown)


RESULT = re.compile(r"^case (\S+) checks = (\d+) failures = (\d+)\s*$", re.M)


def case_result(text, case):
    """Checks and failures that a testbench case printed, with its FAIL lines.

    The case must print exactly one result line under its own name, at
    least one check, and finish.
    """
    results = RESULT.findall(text)
    if len(results) != 1:
        raise MeasureError(f"expected one result line, found {len(results)}")
    name, checks, failures = results[0]
    if name != case:
        raise MeasureError(f"result of case {name}, not {case}")
    if not re.search(r"^done\s*$", text, re.M):
        raise MeasureError("the testbench did not finish")
    checks, failures = int(checks), int(failures)
    if checks == 0:
        raise MeasureError(f"case {case} made no checks")
    fails = [line for line in text.splitlines() if line.startswith("FAIL ")]
    if len(fails) != failures:
        raise MeasureError(f"case {case} counts {failures} failures but prints {len(fails)}")
    return checks, failures, fails
