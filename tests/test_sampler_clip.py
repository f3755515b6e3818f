"""Sampler bench's clip figures from a stand-in for ngspice"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import sampler as bench  # noqa: E402
from girdclk.measure import MeasureError  # noqa: E402
from girdclk.spice import SimulationError  # noqa: E402

STATES = {label: {k: 0.56 for k in bench.PHASES} for label in ("up", "down")}


def stand_in(monkeypatch, tmp_path, sourced, sunk, log):
    """Replace the deck and run with files and a log of known figures."""
    corner = {"name": "typ", "vdd": 1.2, "vcc": 2.5, "dir": tmp_path}
    vout = np.arange(0.0, 1.2001, 0.005)

    def run(text, name, timeout_s=0):
        folder = tmp_path / name
        folder.mkdir(parents=True, exist_ok=True)
        for label, current in (("up", sourced), ("down", sunk)):
            if current is not None:
                rows = "\n".join(f"{v:.6e} {i:.6e}" for v, i in zip(vout, current(vout)))
                (folder / f"clip_{label}.txt").write_text(f"v-sweep i(vout)\n{rows}\n")
        return log

    monkeypatch.setattr(bench.spice, "deck", lambda title, body, parents=(): body)
    monkeypatch.setattr(bench.spice, "run", run)
    return corner


def sourced(vout):
    return 100e-6 - 400e-6 * np.clip(vout - 0.9, 0, None)


def sunk(vout):
    return -80e-6 + 400e-6 * np.clip(0.3 - vout, 0, None)


LOG = "offset_current = 9.0e-07\nfilter_current = 1.0e-04\n"


def figures(text):
    return {line.split(" = ")[0]: line.split(" = ")[1] for line in text.splitlines() if " = " in line}


def test_room_of_known_sweeps(monkeypatch, tmp_path, capsys):
    print("100 uA sourced and 80 uA sunk through 2.5 kOhm, clips at 0.925 and 0.28 V")
    corner = stand_in(monkeypatch, tmp_path, sourced, sunk, LOG)
    bench.clip_figures(corner, 0.56, STATES)
    found = figures(capsys.readouterr().out)
    assert float(found["filter_r_measured_ohm"]) == pytest.approx(2500)
    assert float(found["pump_offset_ua"]) == pytest.approx(0.9)
    assert float(found["jump_up_mv"]) == pytest.approx(250.0)
    assert float(found["jump_down_mv"]) == pytest.approx(200.0)
    assert float(found["clip_high_v"]) == pytest.approx(0.925, abs=1e-4)
    assert float(found["clip_low_v"]) == pytest.approx(0.28, abs=1e-4)
    assert float(found["pump_room_up_mv"]) == pytest.approx(5.0, abs=0.1)
    assert float(found["pump_room_down_mv"]) == pytest.approx(100.0, abs=0.1)
    assert found["pump_room_worst_end"] == "above"
    assert float(found["pump_room_min_mv"]) == pytest.approx(5.0, abs=0.1)


def test_room_below_when_the_sink_is_larger(monkeypatch, tmp_path, capsys):
    print("a 150 uA sink leaves less room below than the source above")
    corner = stand_in(monkeypatch, tmp_path, sourced, lambda v: 150e-6 / 80e-6 * sunk(v), LOG)
    bench.clip_figures(corner, 0.56, STATES)
    found = figures(capsys.readouterr().out)
    assert found["pump_room_worst_end"] == "below"
    assert float(found["pump_room_min_mv"]) == pytest.approx(-75.0, abs=0.1)


def test_swapped_states_fail(monkeypatch, tmp_path):
    print("a sunk current in the sourced sweep fails")
    corner = stand_in(monkeypatch, tmp_path, sunk, sourced, LOG)
    with pytest.raises(MeasureError):
        bench.clip_figures(corner, 0.56, STATES)


def test_missing_figures_fail(monkeypatch, tmp_path):
    print("a log without the filter current, and a missing sweep, both fail")
    corner = stand_in(monkeypatch, tmp_path, sourced, sunk, "offset_current = 9.0e-07\n")
    with pytest.raises(MeasureError):
        bench.clip_figures(corner, 0.56, STATES)
    corner = stand_in(monkeypatch, tmp_path / "second", sourced, None, LOG)
    with pytest.raises(SimulationError):
        bench.clip_figures(corner, 0.56, STATES)
