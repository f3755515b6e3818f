"""Tests of the crossings script's choice of benches and its reading of signoff's summary."""

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "crossings.py"
SPEC = importlib.util.spec_from_file_location("crossings", SCRIPT)
crossings = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossings)


def config(benches, cells=("a", "b", "c")):
    return {"cell": [{"name": name} for name in cells],
            "bench": [{"name": name, "cell": listed, "minutes": minutes} for name, listed, minutes in benches]}


def test_each_cell_gets_its_shortest_bench():
    print("a short bench for a, a long one for everything, and a middle one for c")
    chosen = crossings.shortest_benches(config([("long", ["a", "b", "c"], 90), ("short", ["a"], 5),
                                                ("middle", ["c"], 20)]))
    assert chosen == {"long": ["b"], "short": ["a"], "middle": ["c"]}


def test_every_bench_of_a_tie_runs_in_either_order():
    print("two benches of 30 minutes both list b and c")
    chosen = crossings.shortest_benches(config([("first", ["a", "b", "c"], 30), ("second", ["b", "c"], 30)]))
    assert chosen == {"first": ["a", "b", "c"], "second": ["b", "c"]}
    chosen = crossings.shortest_benches(config([("second", ["b", "c"], 30), ("first", ["a", "b", "c"], 30)]))
    assert list(chosen) == ["second", "first"]


def test_a_cell_without_a_bench_fails():
    print("no bench lists c")
    with pytest.raises(SystemExit):
        crossings.shortest_benches(config([("only", ["a", "b"], 10)]))
    with pytest.raises(SystemExit):
        crossings.shortest_benches({"cell": [], "bench": []})


def test_signoff_row_lines_are_read():
    print("a met and a failed row among other lines")
    summary = ["spur slow: band=20, ref_spur_dbc=-90.1",
               "row reference_spur, met on the schematic: -90.1 dBc (at most -45) at slow",
               "row output_swing, FAILED on the schematic: 280 mV (at least 300) at fast",
               "Not a sign-off."]
    assert crossings.verdicts(summary) == [
        ("reference_spur", "met on the schematic", "-90.1 dBc (at most -45) at slow"),
        ("output_swing", "FAILED on the schematic", "280 mV (at least 300) at fast")]
    assert crossings.verdicts(["spur slow: 1 of 1 runs failed: exit 1"]) == []


def test_figure_loses_the_conditions_it_repeats():
    print("the corner and conditions after the limit go, other text stays")
    text = "29.2885 mV (at most 5) at fast temp=105.0 vcc=2.375 vdd=1.14"
    assert crossings.figure_text(text, "fast") == "29.2885 mV (at most 5)"
    assert crossings.figure_text(text, "slow") == text


def test_a_stopped_run_gives_its_cause_and_log():
    print("signoff's line for a bench whose ngspice run stopped")
    line = (f"clock_wake fast temp=105.0: the command of bench clock_wake exited with 1: clock bench failed: "
            f"wake_gear: ngspice exited 1; see {crossings.ROOT}/build/run/wake_gear.log; see build/run/command.log")
    result = {"summary": ["header", line]}
    assert crossings.failure_line(result) == ("clock bench failed: wake_gear: ngspice exited 1, "
                                              "see build/run/wake_gear.log")
    assert crossings.failure_line({"summary": []}) == "no output"
