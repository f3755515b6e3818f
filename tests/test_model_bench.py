"""Tests of the model bench's recalibration figures."""

import importlib.util
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
SPEC = importlib.util.spec_from_file_location("model_bench", BENCHES / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def figures(track_error, held=True):
    return {"closed_s": 20e-6, "band": 20, "band_error": 0, "track": 64 + track_error,
            "track_error": track_error, "lock_s": 23e-6, "vctrl_v": 0.63, "held": held}


def printed_figures(capsys):
    lines = capsys.readouterr().out.splitlines()
    return dict(line.split(" = ") for line in lines if " = " in line)


@pytest.mark.parametrize("errors, worst", [((2, -3), 3), ((-3, 2), 3), ((0, 1), 1)])
def test_recalibration_rows_are_printed(capsys, errors, worst):
    print(f"tracking errors {errors}")
    bench.recalibration_figures({"name": "typ"}, figures(errors[0]), figures(errors[1], held=False), 60.0)
    found = printed_figures(capsys)
    assert found["powerup_lock"] == "1"
    assert found["recal_lock"] == "0"
    assert found["track_error_max_codes"] == str(worst)
    assert found["recal_track_error"] == str(errors[1])


def test_no_recalibration_prints_no_recal_rows(capsys):
    bench.recalibration_figures({"name": "slow"}, figures(0), None, 60.0)
    found = printed_figures(capsys)
    assert found["powerup_lock"] == "1"
    assert "recal_lock" not in found and "track_error_max_codes" not in found

