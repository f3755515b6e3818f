"""Tests of the loop filter bench's measurements."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from girdclk.measure import MeasureError

BENCH = Path(__file__).resolve().parent.parent / "benches" / "filter.py"
SPEC = importlib.util.spec_from_file_location("filter_bench", BENCH)
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def leaking(rate, start=1.5e-6, stop=11.5e-3, level=0.625, points=501):
    """C1 flat until start, then moving at rate volts a second."""
    t = np.concatenate([np.linspace(0, start, 51), np.linspace(start, stop, points)[1:]])
    return t, level + rate * np.clip(t - start, 0, None)


def test_drift_of_a_known_leak():
    print("1 nA on 30 pF for 10 ms moves C1 by 0.333 V, either sign")
    rate = 1e-9 / 30e-12
    t, wave = leaking(rate)
    assert bench.drift(t, wave, 1.45e-6, 1.5e-6 + 10e-3) == pytest.approx(0.3333, rel=1e-3)
    t, wave = leaking(-rate / 100)
    assert bench.drift(t, wave, 1.45e-6, 1.5e-6 + 10e-3) == pytest.approx(-3.333e-3, rel=1e-3)
    t, wave = leaking(rate / 50)
    assert bench.drift(t, wave, 1.45e-6, 1.5e-6 + 5e-3) == pytest.approx(0.3333 / 100, rel=1e-3)


def test_drift_fails_outside_the_run_or_backwards():
    print("a hold past the end, and an end before the start")
    t, wave = leaking(1.0, stop=5e-3)
    with pytest.raises(MeasureError):
        bench.drift(t, wave, 1.45e-6, 1.5e-6 + 10e-3)
    with pytest.raises(MeasureError):
        bench.drift(t, wave, 2e-3, 1e-3)


def test_value_at_refuses_garbled_input():
    print("unequal lengths, a NaN and a time that runs back")
    t = np.linspace(0, 1e-3, 11)
    assert bench.value_at(t, 2 * t, 0.55e-3) == pytest.approx(1.1e-3)
    with pytest.raises(MeasureError):
        bench.value_at(t, t[:-1], 0.5e-3)
    wave = t.copy()
    wave[3] = np.nan
    with pytest.raises(MeasureError):
        bench.value_at(t, wave, 0.5e-3)
    with pytest.raises(MeasureError):
        bench.value_at(t[::-1], t, 0.5e-3)


def test_mean_between_weights_by_time():
    print("0.2 uA on a grid that is fine in its first half and coarse in its second")
    t = np.concatenate([np.linspace(0, 1e-3, 1001), np.linspace(1e-3, 2e-3, 11)[1:]])
    wave = np.where(t < 1e-3, 0.1e-6, 0.3e-6)
    assert bench.mean_between(t, wave, 0.0, 2e-3) == pytest.approx(0.2e-6, rel=0.01)
    assert bench.mean_between(t, 2 * wave, 0.0, 2e-3) == pytest.approx(0.4e-6, rel=0.01)
    with pytest.raises(MeasureError):
        bench.mean_between(t, wave, 3e-3, 4e-3)
    with pytest.raises(MeasureError):
        bench.mean_between(t, wave[:-1], 0.0, 2e-3)
