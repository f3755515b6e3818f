"""Tests of the driver bench's own measurements."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from girdclk.measure import MeasureError

BENCH = Path(__file__).resolve().parent.parent / "benches" / "driver.py"
spec = importlib.util.spec_from_file_location("driver_bench", BENCH)
driver = importlib.util.module_from_spec(spec)
spec.loader.exec_module(driver)


def sine(amplitude=0.2, offset=2.2, frequency_hz=10e9, cycles=20, points=20001):
    t = np.linspace(0, cycles / frequency_hz, points)
    return t, offset + amplitude * np.sin(2 * np.pi * frequency_hz * t)


def test_peak_to_peak_of_a_sine():
    print("checking peak-to-peak of a 0.2 V sine")
    t, v = sine()
    assert driver.peak_to_peak(t, v, 0.0) == pytest.approx(0.4, rel=1e-4)


def test_peak_to_peak_ignores_what_comes_before_the_window():
    t, v = sine()
    v[t < 0.5e-9] += 1.0
    assert driver.peak_to_peak(t, v, 0.6e-9) == pytest.approx(0.4, rel=1e-4)
    assert driver.peak_to_peak(t, v, 0.0) > 1.0


def test_mean_value_weights_by_time():
    print("checking the time average of an unevenly sampled 30% pulse")
    t = np.concatenate([np.linspace(0, 0.3, 4), np.linspace(0.3001, 1.0, 400)])
    v = np.where(t <= 0.3, 1.0, 0.0)
    assert driver.mean_value(t, v, 0.0) == pytest.approx(0.3, abs=2e-3)


def test_mean_value_of_a_sine_is_its_offset():
    t, v = sine(offset=-7e-3)
    assert driver.mean_value(t, v, 0.0) == pytest.approx(-7e-3, abs=1e-6)


@pytest.mark.parametrize("measure", [driver.peak_to_peak, driver.mean_value])
def test_garbled_or_empty_input_fails(measure):
    t, v = sine()
    broken = v.copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError):
        measure(t, broken, 0.0)
    with pytest.raises(MeasureError):
        measure(t[:-1], v, 0.0)
    with pytest.raises(MeasureError):
        measure(t, v, t[-1] + 1e-12)
