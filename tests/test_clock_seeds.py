"""Tests of the clock bench's seeded operating point and the wake's settling check."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from girdclk.clock import settled_spread
from girdclk.measure import MeasureError

BENCH = Path(__file__).resolve().parent.parent / "benches" / "clock.py"
SPEC = importlib.util.spec_from_file_location("clock_bench_seeds", BENCH)
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

CELLS = """* cells
.subckt clock_regulator vclk en ibias vcc vss
xq vcc base vclk vss vss npn13G2_5t Nx=8
.ends clock_regulator
"""
OP_FAILURE_LOG = """Warning: source stepping failed
Error: Transient op failed, timestep too small
Error: The operating point could not be simulated successfully.
"""


@pytest.fixture
def corner(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* typ\n.temp 27\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS)
    for key, value in (("CORNER", "typ"), ("VDD", "1.2"), ("VCC", "2.5"), ("TEMP", "27"),
                       ("HEADER", str(header)), ("NETLIST", str(netlist)), ("DIR", str(tmp_path))):
        monkeypatch.setenv(f"SIGNOFF_{key}", value)
    return bench.spice.corner()


def fake_runs(monkeypatch, folder, outcomes):
    """spice.run stand-in that plays each named run's outcomes in turn."""
    decks = []

    def run(text, name, timeout_s):
        decks.append((name, text))
        outcome = outcomes[name].pop(0)
        (folder / name).mkdir(exist_ok=True)
        if outcome == "no op":
            (folder / name / f"{name}.log").write_text(OP_FAILURE_LOG)
            raise bench.spice.SimulationError(f"{name}: Error: Transient op failed")
        if outcome == "time-out":
            raise bench.spice.SimulationError(f"{name}: time-out after 1800 s")
        if outcome == "voltages":
            return "\n".join(f"xbias.n{k} = {0.5 + k * 1e-3:.6e}" for k in range(120))
        rows = "\n".join(f"{k * 1e-12:.6e} {0.1 * k:.6e}" for k in range(5))
        (folder / name / f"{name}_0.txt").write_text(" time v(a)\n" + rows + "\n")
        return ""

    monkeypatch.setattr(bench.spice, "run", run)
    return decks


def test_failed_operating_point_is_seeded_from_a_held_vclk(monkeypatch, tmp_path, corner):
    print("plain transient without an operating point, then the held-vclk seeds")
    decks = fake_runs(monkeypatch, tmp_path, {
        "vdd_down": ["no op", "waves"], "vdd_down_op_held_room": ["voltages"], "vdd_down_op_seeded": ["voltages"]})
    data = bench.transient(corner, "vdd_down", 1.175, 2.5, 1e-9, ["v(a)"], 5e-3)
    assert [name for name, _ in decks] == ["vdd_down", "vdd_down_op_held_room", "vdd_down_op_seeded", "vdd_down"]
    assert data["v(a)"][-1] == pytest.approx(0.4)
    assert ".nodeset" not in decks[0][1]
    assert "vheld vclk vss 1.2" in decks[1][1] and "npn13G2_5t" not in decks[1][1]
    assert "vheld vclk vss 1.2" not in decks[2][1] and ".nodeset v(xbias.n3)=0.503" in decks[2][1]
    assert ".nodeset v(xbias.n3)=0.503" in decks[3][1]
    assert "tran " in decks[3][1] and "\nop\n" not in decks[3][1]



def test_a_seeded_run_without_an_operating_point_is_solved_with_the_seed_aid(monkeypatch, tmp_path, corner):
    print("seeded transient still without an operating point, then gmin 1e-11")
    decks = fake_runs(monkeypatch, tmp_path, {
        "vcc_down": ["no op", "no op", "waves"], "vcc_down_op_held_room": ["voltages"],
        "vcc_down_op_seeded": ["voltages"]})
    data = bench.transient(corner, "vcc_down", 1.2, 2.475, 1e-9, ["v(a)"], 5e-3)
    assert [name for name, _ in decks] == ["vcc_down", "vcc_down_op_held_room", "vcc_down_op_seeded",
                                           "vcc_down", "vcc_down"]
    assert data["v(a)"][-1] == pytest.approx(0.4)
    assert "gmin" not in decks[0][1] and "gmin" not in decks[3][1]
    assert ".option method=trap rshunt=1e10 gmin=1e-11" in decks[4][1]
    assert ".nodeset v(xbias.n3)=0.503" in decks[4][1]


def test_a_seeded_run_that_fails_otherwise_is_not_retried(monkeypatch, tmp_path, corner):
    print("seeded transient that times out is raised as it is")
    decks = fake_runs(monkeypatch, tmp_path, {
        "vcc_down": ["no op", "time-out"], "vcc_down_op_held_room": ["voltages"],
        "vcc_down_op_seeded": ["voltages"]})
    (tmp_path / "vcc_down").mkdir(exist_ok=True)
    with pytest.raises(bench.spice.SimulationError, match="time-out"):
        bench.transient(corner, "vcc_down", 1.2, 2.475, 1e-9, ["v(a)"], 5e-3)
    assert [name for name, _ in decks][-1] == "vcc_down" and len(decks) == 4

def test_other_failures_are_not_seeded(monkeypatch, tmp_path, corner):
    print("a time-out is raised as it is")
    decks = fake_runs(monkeypatch, tmp_path, {"vdd_up": ["time-out"]})
    with pytest.raises(bench.spice.SimulationError):
        bench.transient(corner, "vdd_up", 1.225, 2.5, 1e-9, ["v(a)"], 5e-3)
    assert [name for name, _ in decks] == ["vdd_up"]


def test_no_seeds_fails(monkeypatch, tmp_path, corner):
    print("every operating-point aid fails")
    outcomes = {"vcc_up": ["no op"]}
    names = ["vcc_up_op_held_room", "vcc_up_op_held"] + [f"vcc_up_op{k}" for k in range(len(bench.spice.OP_AIDS))]
    outcomes.update({name: ["no op"] for name in names})
    decks = fake_runs(monkeypatch, tmp_path, outcomes)
    with pytest.raises(MeasureError):
        bench.transient(corner, "vcc_up", 1.2, 2.525, 1e-9, ["v(a)"], 5e-3)
    assert [name for name, _ in decks] == ["vcc_up"] + names


def test_settled_spread_of_a_ramp():
    print("a 2 mV/us ramp over ten 1 ns periods")
    t = np.linspace(0, 30e-9, 3001)
    signal = 1.2 + 2e3 * t
    assert settled_spread(t, signal, 1e-9, 10e-9, 20e-9, 20e-6) == pytest.approx(18e-6, rel=1e-3)
    assert settled_spread(t, -signal, 1e-9, 10e-9, 20e-9, 20e-6) == pytest.approx(18e-6, rel=1e-3)
    with pytest.raises(MeasureError):
        settled_spread(t, signal, 1e-9, 10e-9, 20e-9, 10e-6)


def test_settled_spread_refuses_bad_input():
    print("one period, NaN, a window past the run")
    t = np.linspace(0, 30e-9, 3001)
    flat = np.full_like(t, 1.2)
    with pytest.raises(MeasureError):
        settled_spread(t, flat, 1e-9, 10e-9, 11e-9, 20e-6)
    with pytest.raises(MeasureError):
        settled_spread(t, np.where(t > 15e-9, np.nan, flat), 1e-9, 10e-9, 20e-9, 20e-6)
    with pytest.raises(MeasureError):
        settled_spread(t, flat, 1e-9, 20e-9, 40e-9, 20e-6)


def test_a_reseeded_operating_point_carries_its_seeds(corner, monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, tmp_path, {"operating_point_final": ["voltages"]})
    body = "vvdd vdd 0 1.2\n.control\ntran 1p 1n\n.endc"
    voltages = bench.spice.reseeded_operating_point(
        "operating_point_final", corner, CELLS, body, [("xbias.n1", 0.7), ("vclk", 1.2)])
    assert voltages["xbias.n3"] == pytest.approx(0.503)
    (name, text), = decks
    assert ".nodeset v(xbias.n1)=0.7\n.nodeset v(vclk)=1.2\n" in text
    assert "\nop\nprint all\n" in text and "tran" not in text


def test_a_reseeded_operating_point_that_fails_raises(corner, monkeypatch, tmp_path):
    fake_runs(monkeypatch, tmp_path, {"operating_point_final": ["no op"]})
    with pytest.raises(MeasureError):
        bench.spice.reseeded_operating_point("operating_point_final", corner, CELLS,
                                             "x\n.control\nop\n.endc", [("vclk", 1.2)])
