"""Oscillator bench arithmetic, point measurement and worker count"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import dco  # noqa: E402
from girdclk.measure import MeasureError  # noqa: E402
from girdclk.spice import SimulationError  # noqa: E402


def test_overlaps_of_known_bands():
    print("three bands with overlaps of 30 and 10 MHz")
    low = [9000.0, 9050.0, 9120.0]
    high = [9080.0, 9130.0, 9200.0]
    assert np.allclose(dco.band_overlaps(low, high), [30.0, 10.0])


def test_overlap_picks_the_gap_in_either_order():
    print("a gap between bands gives a negative overlap wherever it sits")
    first = dco.band_overlaps([9000.0, 9100.0, 9150.0], [9080.0, 9200.0, 9250.0])
    second = dco.band_overlaps([9000.0, 9050.0, 9150.0], [9080.0, 9130.0, 9250.0])
    assert np.min(first) == pytest.approx(-20.0)
    assert np.min(second) == pytest.approx(-20.0)
    assert np.argmin(first) == 0 and np.argmin(second) == 1


def test_overlap_refuses_a_falling_band_code():
    print("frequency falling with the band code must fail")
    with pytest.raises(MeasureError):
        dco.band_overlaps([9100.0, 9000.0], [9200.0, 9100.0])


def test_overlap_refuses_swapped_ends():
    print("a band whose top sits below its bottom must fail")
    with pytest.raises(MeasureError):
        dco.band_overlaps([9080.0, 9130.0], [9000.0, 9050.0])


def test_overlap_refuses_missing_or_garbled_input():
    print("empty, unequal or non-finite band lists must fail")
    with pytest.raises(MeasureError):
        dco.band_overlaps([], [])
    with pytest.raises(MeasureError):
        dco.band_overlaps([9000.0, 9050.0], [9080.0])
    with pytest.raises(MeasureError):
        dco.band_overlaps([9000.0, float("nan")], [9080.0, 9130.0])


def test_kvco_of_a_straight_line():
    print("a straight line of 145 MHz/V has no spread")
    vctrl = np.array(dco.KVCO_VCTRL)
    mean, spread = dco.kvco_profile(vctrl, 9900.0 + 145.0 * (vctrl - 0.3))
    assert mean == pytest.approx(145.0)
    assert spread == pytest.approx(0.0, abs=1e-9)


def test_kvco_spread_of_a_bent_line():
    print("segments of 100 and 200 MHz/V give 150 MHz/V and 33 percent")
    mean, spread = dco.kvco_profile([0.3, 0.6, 0.9], [9000.0, 9030.0, 9090.0])
    assert mean == pytest.approx(150.0)
    assert spread == pytest.approx(100.0 / 3.0)


def test_kvco_refuses_a_falling_frequency():
    print("frequency falling with vctrl must fail")
    with pytest.raises(MeasureError):
        dco.kvco_profile([0.3, 0.6, 0.9], [9090.0, 9030.0, 9000.0])


def test_kvco_refuses_missing_or_garbled_input():
    print("too few, unsorted or unequal points must fail")
    with pytest.raises(MeasureError):
        dco.kvco_profile([0.3, 0.9], [9000.0, 9090.0])
    with pytest.raises(MeasureError):
        dco.kvco_profile([0.9, 0.6, 0.3], [9000.0, 9030.0, 9090.0])
    with pytest.raises(MeasureError):
        dco.kvco_profile([0.3, 0.6, 0.9], [9000.0, 9030.0])


def write_point(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows)


def tank_point(path, amplitude=0.5, frequency=9.9e9, early_frequency=12e9, drop_current=False):
    """A tank that settles to one frequency at SETTLE, with one HBT on it."""
    t = np.arange(0.0, dco.STOP, dco.STEP / 4)
    phase = np.where(t < dco.SETTLE, early_frequency * t,
                     early_frequency * dco.SETTLE + frequency * (t - dco.SETTLE))
    swing = amplitude * np.sin(2 * np.pi * phase)
    columns = {
        "time": t,
        "v(tank_p)": 2.5 + swing,
        "v(tank_n)": 2.5 - swing,
        "v(tail)": 1.0 + 0.1 * np.cos(4 * np.pi * phase),
        "i(vdco)": np.full_like(t, 3.5e-3),
    }
    if drop_current:
        del columns["i(vdco)"]
    write_point(path, columns)


DEVICES = [("xq_p", "tank_p", "tail"), ("xq_n", "tank_n", "tail")]


def test_point_of_a_known_tank(tmp_path):
    print("9.9 GHz after SETTLE, 2 Vpp across the tank, Vce peaks at 2.1 V")
    tank_point(tmp_path / "point0.txt")
    found = dco.measure_point(tmp_path / "point0.txt", DEVICES)
    assert found["frequency"] == pytest.approx(9.9e9, rel=2e-5)
    assert found["swing"] == pytest.approx(2.0, rel=1e-3)
    assert found["vce"] == pytest.approx(2.1, abs=1e-3)
    assert found["current"] == pytest.approx(3.5e-3)


def test_point_ignores_the_start_up(tmp_path):
    print("a faster start before SETTLE must not move the frequency")
    tank_point(tmp_path / "slow_start.txt", early_frequency=8e9)
    tank_point(tmp_path / "fast_start.txt", early_frequency=12e9)
    slow = dco.measure_point(tmp_path / "slow_start.txt", DEVICES)["frequency"]
    fast = dco.measure_point(tmp_path / "fast_start.txt", DEVICES)["frequency"]
    assert slow == pytest.approx(9.9e9, rel=2e-5)
    assert fast == pytest.approx(9.9e9, rel=2e-5)


def test_point_refuses_a_dead_tank(tmp_path):
    print("a tank that never started must fail")
    tank_point(tmp_path / "point0.txt", amplitude=0.01)
    with pytest.raises(MeasureError, match="did not start"):
        dco.measure_point(tmp_path / "point0.txt", DEVICES)


def test_point_refuses_missing_or_garbled_input(tmp_path):
    print("a missing file, a missing current or a garbled row must fail")
    with pytest.raises(SimulationError):
        dco.measure_point(tmp_path / "absent.txt", DEVICES)
    tank_point(tmp_path / "no_current.txt", drop_current=True)
    with pytest.raises(MeasureError):
        dco.measure_point(tmp_path / "no_current.txt", DEVICES)
    tank_point(tmp_path / "garbled.txt")
    with open(tmp_path / "garbled.txt", "a") as handle:
        handle.write("1e-9 2.5 nan\n")
    with pytest.raises(SimulationError):
        dco.measure_point(tmp_path / "garbled.txt", DEVICES)
