"""Tests of the closed-loop figures."""

import numpy as np
import pytest

from girdclk.measure import MeasureError
from girdclk.phase import drift, largest_oxide_stress, largest_vce, mean_power, phase_errors, start_error

PERIOD = 800e-12


def waves(delays, points_per_cycle=1600):
    """A reference sine and a phi0 square wave whose falling edges lag by delays."""
    cycles = len(delays)
    t = np.linspace(0, cycles * PERIOD, cycles * points_per_cycle + 1)
    ref = 0.6 + 0.3 * np.sin(2 * np.pi * t / PERIOD)
    # switch delays at the falling zero crossing, away from the edges judged
    cycle = np.minimum(((t + PERIOD / 2) // PERIOD).astype(int), cycles - 1)
    shifted = t - np.asarray(delays)[cycle]
    phi0 = 0.6 + 0.6 * np.clip(-20 * np.sin(2 * np.pi * shifted / PERIOD), -1, 1)
    return t, ref, np.full_like(t, 0.6), phi0


def test_known_delay_within_a_tenth_of_a_picosecond():
    print("measuring a 37 ps lag")
    t, ref, vcm, phi0 = waves([37e-12] * 12)
    _, errors = phase_errors(t, ref, vcm, phi0, 0.6)
    assert np.max(np.abs(errors - 37e-12)) < 0.1e-12


def test_early_phases_give_a_negative_error():
    t, ref, vcm, phi0 = waves([-55e-12] * 12)
    _, errors = phase_errors(t, ref, vcm, phi0, 0.6)
    assert np.max(np.abs(errors + 55e-12)) < 0.1e-12


def test_falling_edge_is_the_sampling_instant():
    # the rising edge of phi0 lies 400 ps away, so a swapped edge is caught
    t, ref, vcm, phi0 = waves([10e-12] * 12)
    _, errors = phase_errors(t, ref, vcm, 1.2 - phi0, 0.6)
    assert np.all(np.abs(np.abs(errors) - 390e-12) < 1e-12)


def test_drift_and_start_error():
    delays = list(np.linspace(80e-12, 4e-12, 10)) + [4e-12] * 19 + [5.5e-12]
    t, ref, vcm, phi0 = waves(delays)
    _, errors = phase_errors(t, ref, vcm, phi0, 0.6)
    assert drift(errors) * 1e12 == pytest.approx(1.5, abs=0.1)
    assert start_error(errors) * 1e12 == pytest.approx(80 - 4.075, abs=0.1)


def test_mean_power_of_two_supplies():
    t = np.linspace(0, 10e-9, 101)
    power = mean_power(t, [(np.full_like(t, -10e-3), 1.2), (np.full_like(t, -8e-3), 2.5)], 0, 10e-9)
    assert power == pytest.approx(32e-3)


def test_largest_vce_in_either_order():
    t = np.linspace(0, 1, 5)
    volts = {"c1": np.full(5, 2.4), "e1": np.full(5, 1.0), "c2": np.full(5, 2.5), "e2": np.full(5, 0.7)}
    first = [("q1", "c1", "e1"), ("q2", "c2", "e2")]
    assert largest_vce(t, first, volts) == (pytest.approx(1.8), "q2")
    assert largest_vce(t, first[::-1], volts) == (pytest.approx(1.8), "q2")


def test_missing_inputs_fail():
    t, ref, vcm, phi0 = waves([0.0] * 3)
    with pytest.raises(MeasureError):
        phase_errors(t, ref, vcm, np.zeros_like(t), 0.6)
    with pytest.raises(MeasureError):
        drift([1e-12] * 5)
    with pytest.raises(MeasureError):
        largest_vce(t, [("q1", "c1", "e1")], {})
    with pytest.raises(MeasureError):
        mean_power(t, [], 5, 4)
    with pytest.raises(MeasureError):
        largest_oxide_stress(t, [("m1", "d", "g", "s", "b")], {"d": t, "g": t, "s": t})
    with pytest.raises(MeasureError):
        largest_oxide_stress(t, [], {})


def test_largest_oxide_stress_in_either_order():
    print("judging the gate-bulk and drain-source stress of two devices")
    t = np.linspace(0, 1, 5)
    volts = {"d1": np.full(5, 1.2), "g1": np.array([0, 0, 1.7, 0, 0]), "s1": np.zeros(5), "b1": np.zeros(5),
             "d2": np.full(5, 1.4), "g2": np.full(5, 0.6), "s2": np.full(5, -0.2), "b2": np.zeros(5)}
    first = [("m1", "d1", "g1", "s1", "b1"), ("m2", "d2", "g2", "s2", "b2")]
    assert largest_oxide_stress(t, first, volts) == (pytest.approx(1.7), "m1")
    assert largest_oxide_stress(t, first[::-1], volts) == (pytest.approx(1.7), "m1")
    assert largest_oxide_stress(t, first, volts, t_from=0.6)[0] == pytest.approx(1.6)
