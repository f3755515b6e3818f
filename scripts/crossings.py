#!/usr/bin/env python3
"""Shortest benches at the crossings of process, temperature and supply."""

import argparse
import json
import os
import re
import resource
import subprocess
import textwrap
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/girdclk.toml"
LIMITS = "signoff/girdclk.limits.toml"
OUT = ROOT / "build" / "crossings"
DOC = ROOT / "doc" / "crossings.rst"
ROW = re.compile(r"^row (\S+), ([^:]+): (.*)$")
STOPPED = re.compile(r"exited with \d+: (.*?); see ([^;\s]+)")

# name, corner whose process and passives it takes, then temperature and supplies
CROSSINGS = (
    ("slow_cold", "slow", {"temp": -40, "vdd": 1.14, "vcc": 2.375}),
    ("fast_hot", "fast", {"temp": 105, "vdd": 1.14, "vcc": 2.375}),
)


def load(path):
    with open(ROOT / path, "rb") as handle:
        return tomllib.load(handle)


def shortest_benches(config):
    """Every bench that is, for some cell, the one with the fewest minutes among those listing it.

    Benches tied for a cell all run, so each cell is seen by every shortest bench.
    Returns the benches in the configuration's order, each with the cells it is shortest for.
    """
    benches = config.get("bench", [])
    cells = [cell["name"] for cell in config.get("cell", [])]
    if not benches or not cells:
        raise SystemExit("the configuration lists no benches or no cells")
    chosen = {}
    for cell in cells:
        listing = [bench for bench in benches if cell in bench.get("cell", [])]
        if not listing:
            raise SystemExit(f"no bench lists the cell {cell}")
        least = min(bench["minutes"] for bench in listing)
        for bench in listing:
            if bench["minutes"] == least:
                chosen.setdefault(bench["name"], []).append(cell)
    return {bench["name"]: chosen[bench["name"]] for bench in benches if bench["name"] in chosen}


def verdicts(summary):
    """signoff's own line for each row it judged, as (row, status, figure and limit)."""
    return [match.groups() for match in map(ROW.match, summary) if match]


def stretch_rows():
    """Names of the rows that are printed and gate nothing."""
    rows = load(LIMITS).get("spec", []) + load(CONFIG).get("spec", [])
    return {row["name"] for row in rows if row.get("stretch")}


def figure_text(text, corner):
    """signoff's figure and limit without the conditions it repeats at the end."""
    figure, at, conditions = text.rpartition(" at ")
    return figure if at and conditions.startswith(corner) else text


def local(text):
    return text.replace(f"{ROOT}/", "")


def failure_line(result):
    """Why a run failed, from the line of signoff's summary that says so, with its log."""
    for line in result["summary"]:
        if "failed" in line or "error" in line.lower():
            cause = STOPPED.search(line)
            return f"{cause.group(1)}, see {local(cause.group(2))}" if cause else local(line)
    return result["summary"][-1] if result["summary"] else "no output"


def run(crossing, corner, conditions, bench):
    """One signoff sim of one bench at one crossing, with its CPU time and signoff's summary."""
    folder = OUT / crossing / bench
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", str(folder)]
    for name, value in conditions.items():
        command += ["--at", f"{name}={value}"]
    print(f"{crossing}: {' '.join(command)}", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.time()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "GIRDCLK_WORKERS": "1"})
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / 60
    summary = done.stdout.strip().splitlines()
    if done.returncode != 0 and not verdicts(summary):
        summary += done.stderr.strip().splitlines()[-5:]
    result = {"crossing": crossing, "bench": bench, "exit": done.returncode, "cpu_min": round(cpu, 2),
              "wall_min": round((time.time() - started) / 60, 2), "summary": summary}
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "crossing.json").write_text(json.dumps(result, indent=1))
    for line in summary:
        print(f"  {line}", flush=True)
    print(f"{crossing} {bench}: exit {done.returncode}, {cpu:.2f} CPU min", flush=True)
    return result


def table(rows):
    """An RST simple table from a header row and body rows."""
    widths = [max(len(str(row[i])) for row in rows) for i in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(rows[0], widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows[1:]]
    return lines + [rule]


def write_doc(benches, results):
    intro = ("The corners move process, supplies and temperature together, but the specification's ranges "
             "also allow the two crossings below. Each block's shortest bench (the one with the fewest "
             "minutes in signoff/girdclk.toml among the benches that list the block, every bench of a tie "
             "included) is run once at each crossing, outside CI, by ``signoff sim`` with the crossing's "
             "``--at`` conditions on the corner's process and passives. Every figure is from the schematic, "
             "and every verdict is signoff's own. The design failures give the cause of each miss. You can run "
             "them again with ``make crossings``, one ngspice run at a time.")
    lines = [".. Generated by scripts/crossings.py (make crossings) from its runs in build/crossings.",
             ".. Do not edit: run make crossings again.", "", "Crossings", "=========", ""]
    lines += textwrap.wrap(intro, 100) + [""]
    stretch = stretch_rows()
    heading = [["Crossing", "Process and passives", "Temperature (C)", "vdd (V)", "vcc (V)"]]
    heading += [[name, f"{corner} corner", conditions["temp"], conditions["vdd"], conditions["vcc"]]
                for name, corner, conditions in CROSSINGS]
    lines += table(heading) + [""]
    lines += table([["Bench", "Shortest bench for"]] + [[bench, ", ".join(cells)] for bench, cells in benches.items()])
    lines += [""]

    for name, corner, conditions in CROSSINGS:
        title = (f"{corner.capitalize()} process at {conditions['temp']} C, vdd {conditions['vdd']} V, "
                 f"vcc {conditions['vcc']} V ({name})")
        lines += [title, "-" * len(title), ""]
        body = [["Bench", "Row", "Verdict", "Figure and limit"]]
        notes, misses = [], []
        for bench in benches:
            result = results.get((name, bench))
            if result is None:
                notes.append(f"The {bench} bench was not run at this crossing.")
                continue
            rows = verdicts(result["summary"])
            if result["exit"] != 0 and not all(status.startswith("met") for _, status, _ in rows):
                if not rows or any(status.startswith("not measured") for _, status, _ in rows):
                    notes.append(f"The {bench} bench stopped ({failure_line(result)}).")
            for row, status, figure in rows:
                label = f"{row} (stretch)" if row in stretch else row
                measured = not status.startswith("not measured")
                body.append([bench, label, status, figure_text(figure, corner) if measured else "none"])
                if not measured:
                    misses.append(f"{row}, which was not measured")
                elif not status.startswith("met"):
                    kind = ", a stretch row that gates nothing" if row in stretch else ""
                    misses.append(f"{row} at {figure_text(figure, corner)}{kind}")
        summary = ("Every row is met." if not misses
                   else "Every row is met except " + "; ".join(misses[:-1])
                   + ("; and " if len(misses) > 1 else "") + misses[-1] + ".")
        lines += textwrap.wrap(summary, 100) + [""]
        if len(body) > 1:
            lines += table(body) + [""]
        for note in notes:
            lines += textwrap.wrap(note, 100, break_long_words=False, break_on_hyphens=False) + [""]
        cpu = [["Bench", "Exit", "CPU (min)", "Wall (min)"]]
        cpu += [[bench, results[(name, bench)]["exit"], f"{results[(name, bench)]['cpu_min']:.2f}",
                 f"{results[(name, bench)]['wall_min']:.2f}"] for bench in benches if (name, bench) in results]
        lines += table(cpu) + [""]
    DOC.write_text("\n".join(lines).rstrip() + "\n")
    print(f"wrote {DOC.relative_to(ROOT)}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--report", action="store_true", help="write the document from the runs already made")
    args = parser.parse_args()
    benches = shortest_benches(load(CONFIG))
    print("shortest benches: " + ", ".join(f"{bench} ({len(cells)} cells)" for bench, cells in benches.items()),
          flush=True)

    # run each bench once at each crossing
    results = {}
    for name, corner, conditions in CROSSINGS:
        for bench in benches:
            saved = OUT / name / bench / "crossing.json"
            if not args.report:
                results[(name, bench)] = run(name, corner, conditions, bench)
            elif saved.exists():
                results[(name, bench)] = json.loads(saved.read_text())

    write_doc(benches, results)
    failed = [key for key, result in results.items() if result["exit"] != 0]
    if failed:
        print("exited non-zero (a failed run or a missed row): "
              + ", ".join(f"{bench} at {name}" for name, bench in failed), flush=True)


if __name__ == "__main__":
    main()
