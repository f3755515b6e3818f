"""Tests of the sampler bench figures."""

import math

import numpy as np
import pytest

from girdclk import sampler
from girdclk.measure import MeasureError, largest_magnitude


def test_cosine_weights_of_the_six_phases():
    print("weights of phases 0, 1, 3, 4, 5 and 7")
    weights = [sampler.cosine_weight(k) for k in sampler.PHASES]
    assert weights == pytest.approx([1, 0.7071, -0.7071, -1, -0.7071, 0.7071], abs=1e-4)


def test_cosine_weight_refuses_an_empty_phase():
    print("phases 2 and 6 have no sampler")
    for phase in (2, 6, 8):
        with pytest.raises(MeasureError):
            sampler.cosine_weight(phase)


def test_printed_value_reads_one_line():
    print("reading a value that ngspice printed")
    log = "first_fall = 1.2e-09\nref_delay_ns = -3.456000e-01\n"
    assert sampler.printed_value(log, "ref_delay_ns") == pytest.approx(-0.3456)


def test_printed_value_refuses_missing_repeated_and_garbled_lines():
    print("refusing a missing, a repeated and a garbled value")
    with pytest.raises(MeasureError):
        sampler.printed_value("first_fall = 1e-9\n", "ref_delay_ns")
    with pytest.raises(MeasureError):
        sampler.printed_value("ref_delay_ns = 1\nref_delay_ns = 2\n", "ref_delay_ns")
    with pytest.raises(MeasureError):
        sampler.printed_value("ref_delay_ns = 1.2.3\n", "ref_delay_ns")
    with pytest.raises(MeasureError):
        sampler.printed_value("ref_delay_ns = nan\n", "ref_delay_ns")


def test_static_phase_of_a_known_line():
    print("pump current 0.4 uA/ps through the pivot path, zero at -12 ps")
    gain = 0.4e-6 / 1e-12
    phase = 3e-12
    neutral = gain * (phase + 12e-12)
    zeroed = neutral + 1.5e-6
    stepped = zeroed + gain * 20e-12
    found, measured_gain = sampler.static_phase(phase, neutral, zeroed, stepped, 20e-12)
    assert found == pytest.approx(-12e-12, abs=1e-15)
    assert measured_gain == pytest.approx(gain)


def test_static_phase_sign_follows_the_current():
    print("a current above zero puts the lock point earlier, one below zero later")
    early, _ = sampler.static_phase(0.0, 2e-6, 0.0, 4e-6, 10e-12)
    late, _ = sampler.static_phase(0.0, -2e-6, 0.0, 4e-6, 10e-12)
    assert early == pytest.approx(-5e-12)
    assert late == pytest.approx(5e-12)


def test_static_phase_refuses_a_flat_or_reversed_gain():
    print("refusing a zero step, a flat gain, a reversed gain and a nan")
    with pytest.raises(MeasureError):
        sampler.static_phase(0.0, 1e-6, 0.0, 1e-6, 0.0)
    with pytest.raises(MeasureError):
        sampler.static_phase(0.0, 1e-6, 2e-6, 2e-6, 20e-12)
    with pytest.raises(MeasureError):
        sampler.static_phase(0.0, 1e-6, 2e-6, 1e-6, 20e-12)
    with pytest.raises(MeasureError):
        sampler.static_phase(0.0, math.nan, 0.0, 1e-6, 20e-12)


def test_transconductance_of_a_line():
    print("0.17 uA/mV with an offset")
    sweep = np.linspace(0.55, 0.57, 5)
    current = 0.17e-3 * (sweep - 0.56) + 3e-6
    assert sampler.transconductance(sweep, current) == pytest.approx(0.17e-3)
    assert sampler.transconductance(sweep, -current) == pytest.approx(-0.17e-3)


def test_transconductance_refuses_short_or_still_sweeps():
    print("refusing two points, a still input and mismatched shapes")
    with pytest.raises(MeasureError):
        sampler.transconductance([0.5, 0.6], [1e-6, 2e-6])
    with pytest.raises(MeasureError):
        sampler.transconductance([0.5, 0.5, 0.5], [1e-6, 2e-6, 3e-6])
    with pytest.raises(MeasureError):
        sampler.transconductance([0.5, 0.55, 0.6], [1e-6, 2e-6])
    with pytest.raises(MeasureError):
        sampler.transconductance([0.5, 0.55, 0.6], [1e-6, math.inf, 2e-6])


def ideal_gains(pivot=0.4):
    return {k: pivot * sampler.cosine_weight(k) ** 2 for k in sampler.PHASES}


def test_weights_of_ideal_gains():
    print("ideal gains give the cosine weights and no error")
    weights, errors, _, worst = sampler.weight_errors(ideal_gains())
    for k in sampler.PHASES:
        assert weights[k] == pytest.approx(sampler.cosine_weight(k))
        assert errors[k] == pytest.approx(0, abs=1e-9)
    assert worst == pytest.approx(0, abs=1e-9)


def test_weight_error_of_a_doubled_and_a_halved_gain():
    print("phase 3 at twice its gain, then phase 5 at half")
    gains = ideal_gains()
    gains[3] *= 2
    _, errors, phase, worst = sampler.weight_errors(gains)
    assert (phase, worst) == (3, pytest.approx(100))
    gains = ideal_gains()
    gains[5] *= 0.5
    _, errors, phase, worst = sampler.weight_errors(gains)
    assert (phase, worst) == (5, pytest.approx(-50))


def test_weight_error_picks_the_worst_in_both_orders():
    print("the larger error wins whichever phase comes first")
    gains = ideal_gains()
    gains[1] *= 1.10
    gains[7] *= 0.80
    assert sampler.weight_errors(gains)[2] == 7
    gains = ideal_gains()
    gains[1] *= 0.80
    gains[7] *= 1.10
    assert sampler.weight_errors(gains)[2] == 1


def test_weight_error_catches_a_wrong_sign():
    print("a path pushing the wrong way is 200% off")
    gains = ideal_gains()
    gains[4] = -gains[4]
    _, errors, phase, worst = sampler.weight_errors(gains)
    assert phase == 4
    assert worst == pytest.approx(-200)


def test_weight_errors_refuse_a_missing_or_dead_pivot():
    print("refusing a missing pivot, a zero pivot and a nan gain")
    gains = ideal_gains()
    del gains[0]
    with pytest.raises(MeasureError):
        sampler.weight_errors(gains)
    gains = ideal_gains()
    gains[0] = 0.0
    with pytest.raises(MeasureError):
        sampler.weight_errors(gains)
    gains = ideal_gains()
    gains[1] = math.nan
    with pytest.raises(MeasureError):
        sampler.weight_errors(gains)


def test_drift_of_a_ramp():
    print("1.5 mV/us over 1 us, and a falling ramp")
    t = np.linspace(0, 2e-6, 2001)
    assert sampler.drift(t, 0.6 + 1.5e3 * t, 0.2e-6, 1e-6) == pytest.approx(1.5e-3)
    assert sampler.drift(t, 0.6 - 1.5e3 * t, 0.2e-6, 1e-6) == pytest.approx(-1.5e-3)


def test_drift_refuses_a_span_outside_the_run():
    print("refusing a span past the end, a negative span and a garbled waveform")
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        sampler.drift(t, t, 0.5e-6, 1e-6)
    with pytest.raises(MeasureError):
        sampler.drift(t, t, 0.5e-6, -1e-7)
    with pytest.raises(MeasureError):
        sampler.drift(t, t[:-1], 0.0, 0.5e-6)
    v = np.zeros_like(t)
    v[3] = math.nan
    with pytest.raises(MeasureError):
        sampler.drift(t, v, 0.0, 0.5e-6)


def test_largest_picks_the_magnitude_in_both_orders():
    print("a negative drift can be the largest")
    assert largest_magnitude({0: 1e-3, 4: -3e-3}) == (4, pytest.approx(3e-3))
    assert largest_magnitude({4: -3e-3, 0: 1e-3}) == (4, pytest.approx(3e-3))
    assert largest_magnitude({1: -1e-3, 7: 2e-3}) == (7, pytest.approx(2e-3))


def test_largest_refuses_nothing_and_nan():
    print("refusing an empty mapping and a nan")
    with pytest.raises(MeasureError):
        largest_magnitude({})
    with pytest.raises(MeasureError):
        largest_magnitude({0: math.nan, 1: 1e-3})


def test_step_grid_puts_a_corner_every_step():
    line = sampler.step_grid(1e-9, 0.25e-9)
    source, load = line.split("\n")
    assert load == "rgrid grid 0 1g"
    values = source[source.index("(") + 1:-1].split()
    times = [float(v[:-1]) for v in values[0::2]]
    assert times == pytest.approx([0.0, 0.25, 0.5, 0.75, 1.0])
    assert [float(v) for v in values[1::2]] == [0, 1e-3, 0, 1e-3, 0]


def test_step_grid_refuses_a_zero_a_negative_or_a_huge_grid():
    for until, step in ((0, 1e-12), (1e-9, 0), (-1e-9, 1e-12), (1e-6, 1e-12)):
        with pytest.raises(MeasureError):
            sampler.step_grid(until, step)
