"""Tests of the waveform measurements."""

import numpy as np
import pytest

from girdclk.measure import MeasureError, crossings, duty, edge_delays, frequency, sweep_points


def sine(frequency_hz=1.25e9, delay=0.0, cycles=8, points=4000):
    t = np.linspace(0, cycles / frequency_hz, points)
    return t, np.sin(2 * np.pi * frequency_hz * (t - delay))


def test_rising_crossings_of_a_delayed_sine():
    print("checking rising crossings of a delayed sine")
    t, v = sine(delay=37e-12)
    times = crossings(t, v, 0.0, "rise")
    expected = 37e-12 + np.arange(times.size) * 800e-12
    assert np.max(np.abs(times - expected)) < 0.1e-12


def test_falling_crossings_sit_half_a_period_later():
    t, v = sine(delay=37e-12)
    falls = crossings(t, v, 0.0, "fall")
    assert abs(falls[0] - (37e-12 + 400e-12)) < 0.1e-12


def test_frequency_of_a_sine():
    t, v = sine(frequency_hz=10e9, cycles=40, points=20000)
    assert frequency(t, v) == pytest.approx(10e9, rel=1e-5)


def test_duty_of_a_shifted_sine():
    t, v = sine(cycles=10)
    # a level of sin(pi/10) leaves 40% of each period above it
    assert duty(t, v, np.sin(np.pi / 10)) == pytest.approx(0.4, abs=1e-3)


def test_edge_delays_keep_their_sign_and_order():
    t, a = sine(delay=0.0)
    _, b = sine(delay=25e-12)
    forward = edge_delays(t, a, 0.0, "rise", b, 0.0, "rise")
    assert np.allclose(forward, 25e-12, atol=0.1e-12)
    backward = edge_delays(t, b, 0.0, "rise", a, 0.0, "rise")
    assert np.allclose(backward, 800e-12 - 25e-12, atol=0.1e-12)


def test_too_few_crossings_fail():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasureError):
        frequency(t, np.zeros_like(t))


def test_garbled_input_fails():
    t, v = sine()
    v[10] = np.nan
    with pytest.raises(MeasureError):
        crossings(t, v)
    with pytest.raises(MeasureError):
        crossings(t[:-1], v)
    with pytest.raises(MeasureError):
        crossings(t, v * 0, 0.0, "sideways")


def test_sweep_points_pass_a_matching_sweep():
    sweep, values = sweep_points([0.1, 0.2, 0.3], [3, 2, 1], "a clip")
    assert sweep.tolist() == [0.1, 0.2, 0.3]
    assert values.tolist() == [3.0, 2.0, 1.0]


@pytest.mark.parametrize("sweep, values, message", [
    ([0.1, 0.2], [1, 2], "a clip needs three"),
    ([0.1, 0.2, 0.3], [1, 2], "a clip needs three"),
    ([0.1, float("nan"), 0.3], [1, 2, 3], "not finite"),
    ([0.1, 0.2, 0.3], [1, float("inf"), 3], "not finite"),
])
def test_sweep_points_refuse_short_or_garbled_input(sweep, values, message):
    with pytest.raises(MeasureError, match=message):
        sweep_points(sweep, values, "a clip")
