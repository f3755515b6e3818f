"""Tests of the helper bench's own measurements."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from girdclk.measure import MeasureError

BENCH = Path(__file__).resolve().parent.parent / "benches" / "helper.py"
SPEC = importlib.util.spec_from_file_location("helper_bench", BENCH)
helper = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(helper)

PERIOD = 3.2e-9


def test_nearest_delays_keep_sign_and_size():
    print("pairing edges 30 ps late and 45 ps early")
    first = np.arange(5) * PERIOD
    second = first + np.array([30e-12, -45e-12, 30e-12, -45e-12, 30e-12])
    kept, delays = helper.nearest_delays(first, second, PERIOD / 2)
    assert kept.size == 5
    assert np.allclose(delays, [30e-12, -45e-12, 30e-12, -45e-12, 30e-12], atol=1e-15)


def test_nearest_delays_drop_lonely_edges():
    print("dropping edges with no partner in the window")
    first = np.array([0.0, PERIOD, 2 * PERIOD])
    second = np.array([20e-12, 2 * PERIOD - 10e-12])
    kept, delays = helper.nearest_delays(first, second, 100e-12)
    assert np.allclose(kept, [0.0, 2 * PERIOD])
    assert np.allclose(delays, [20e-12, -10e-12], atol=1e-15)


def test_nearest_delays_fail_without_edges():
    print("refusing empty edge lists")
    with pytest.raises(MeasureError):
        helper.nearest_delays([], [1e-9], PERIOD)
    with pytest.raises(MeasureError):
        helper.nearest_delays([0.0], [5e-9], 100e-12)


def test_pulsed_looks_only_inside_the_window():
    print("finding pulses after each edge")
    edges = np.array([0.0, PERIOD, 2 * PERIOD])
    pulses = np.array([150e-12, 2 * PERIOD - 50e-12, 2 * PERIOD + 2e-9])
    assert list(helper.pulsed(edges, pulses, 0.0, 1e-9)) == [True, False, False]
    with pytest.raises(MeasureError):
        helper.pulsed([], pulses, 0.0, 1e-9)


def test_dead_zone_is_the_smallest_pulsing_skew():
    print("dead zone from a ramp that fires above 100 ps")
    skews = np.arange(50e-12, 200e-12, 5e-12)
    fired = skews > 102e-12
    assert helper.dead_zone(skews, fired) == pytest.approx(105e-12)
    assert helper.dead_zone(-skews, fired) == pytest.approx(105e-12)
    # the order of the ramp does not matter
    assert helper.dead_zone(skews[::-1], fired[::-1]) == pytest.approx(105e-12)


def test_dead_zone_needs_a_silent_start():
    print("refusing a sweep whose smallest skew already fired")
    skews = np.arange(50e-12, 200e-12, 5e-12)
    with pytest.raises(MeasureError):
        helper.dead_zone(skews, skews > 30e-12)
    with pytest.raises(MeasureError):
        helper.dead_zone(skews[::-1], np.ones(skews.size, dtype=bool))
    with pytest.raises(MeasureError):
        helper.dead_zone(np.append(skews, np.nan), np.append(skews > 102e-12, True))


def test_margins_pick_the_right_side_in_either_order():
    print("dead-zone and capture margins from unequal sides")
    assert helper.deadzone_margin(80.0, 110.0, 10.0) == pytest.approx(70.0)
    assert helper.deadzone_margin(110.0, 80.0, -10.0) == pytest.approx(70.0)
    assert helper.capture_margin(80.0, 110.0, 10.0) == pytest.approx(80.0)
    assert helper.capture_margin(110.0, 80.0, -10.0) == pytest.approx(80.0)
    assert helper.deadzone_margin(40.0, 60.0, 55.0) == pytest.approx(-15.0)


@pytest.mark.parametrize("pick", ["deadzone_margin", "capture_margin"])
def test_margins_refuse_missing_input(pick):
    print(f"{pick} with a missing or not-a-number side")
    for values in [(np.nan, 80.0, 0.0), (80.0, None, 0.0), (80.0, 90.0, np.inf), (80.0, 90.0, None)]:
        with pytest.raises(MeasureError):
            getattr(helper, pick)(*values)


def test_largest_error_keeps_the_magnitude():
    print("largest restart error over tank phases of both signs")
    assert helper.largest_error([-120e-12, 90e-12, 10e-12]) == pytest.approx(120e-12)
    assert helper.largest_error([90e-12, -20e-12, 130e-12]) == pytest.approx(130e-12)
    with pytest.raises(MeasureError):
        helper.largest_error([])
    with pytest.raises(MeasureError):
        helper.largest_error([10e-12, np.nan])
    with pytest.raises(MeasureError):
        helper.largest_error([10e-12, None])


def test_wrapped_folds_into_one_period():
    print("folding delays into -400 to 400 ps")
    assert helper.wrapped(700e-12) == pytest.approx(-100e-12)
    assert helper.wrapped(-500e-12) == pytest.approx(300e-12)
    assert helper.wrapped(1650e-12) == pytest.approx(50e-12)


def test_dead_zone_fails_without_pulses_or_with_garbled_input():
    print("refusing a sweep with no pulses and mismatched arrays")
    skews = np.arange(50e-12, 200e-12, 5e-12)
    with pytest.raises(MeasureError):
        helper.dead_zone(skews, np.zeros(skews.size, dtype=bool))
    with pytest.raises(MeasureError):
        helper.dead_zone(skews, np.ones(3, dtype=bool))


def test_compares_subtract_the_phi0_offset():
    print("skew and offset at each ref/4 edge of a synthetic run")
    crossings = np.arange(40) * 800e-12
    phi0 = crossings + 12e-12
    ref4 = crossings[2::4] + 500e-12
    osc32 = ref4 - 20e-12 + 12e-12
    found = {"ref": crossings, "phi0": phi0, "ref4": ref4, "osc32": osc32}
    edges, skew, offset = helper.compares(found)
    assert edges.size == ref4.size
    assert np.allclose(skew, -8e-12, atol=1e-15)
    assert np.allclose(offset, 12e-12, atol=1e-15)
    assert np.allclose(skew - offset, -20e-12, atol=1e-15)
