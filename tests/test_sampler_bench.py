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
    weights, errors = sampler.weight_errors(ideal_gains())
    for k in sampler.PHASES:
        assert weights[k] == pytest.approx(sampler.cosine_weight(k))
        assert errors[k] == pytest.approx(0, abs=1e-9)
    assert sampler.worst_weight_error(errors)[1] == pytest.approx(0, abs=1e-9)


def test_weight_error_of_a_doubled_and_a_halved_gain():
    print("phase 3 at twice its gain, then phase 5 at half")
    gains = ideal_gains()
    gains[3] *= 2
    _, errors = sampler.weight_errors(gains)
    assert errors[3] == pytest.approx(100)
    assert sampler.worst_weight_error(errors) == (3, pytest.approx(100))
    gains = ideal_gains()
    gains[5] *= 0.5
    _, errors = sampler.weight_errors(gains)
    assert errors[5] == pytest.approx(-50)
    assert sampler.worst_weight_error(errors) == (5, pytest.approx(50))


def test_weight_error_picks_the_worst_in_both_orders():
    print("the larger error wins whichever phase comes first")
    gains = ideal_gains()
    gains[1] *= 1.10
    gains[7] *= 0.80
    assert sampler.worst_weight_error(sampler.weight_errors(gains)[1])[0] == 7
    gains = ideal_gains()
    gains[1] *= 0.80
    gains[7] *= 1.10
    assert sampler.worst_weight_error(sampler.weight_errors(gains)[1])[0] == 1


def test_weight_error_catches_a_wrong_sign():
    print("a path pushing the wrong way is 200% off")
    gains = ideal_gains()
    gains[4] = -gains[4]
    _, errors = sampler.weight_errors(gains)
    assert errors[4] == pytest.approx(-200)
    assert sampler.worst_weight_error(errors) == (4, pytest.approx(200))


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


def test_held_change_of_a_ramp():
    print("1.5 mV/us between windows 1 us apart, rising and falling")
    t = np.linspace(0, 2e-6, 2001)
    before, after = (0.1e-6, 0.2e-6), (1.1e-6, 1.2e-6)
    assert sampler.held_change(t, 0.6 + 1.5e3 * t, before, after) == pytest.approx(1.5e-3)
    assert sampler.held_change(t, 0.6 - 1.5e3 * t, before, after) == pytest.approx(-1.5e-3)


def test_held_change_ignores_a_move_that_returns():
    print("a 45 mV bump between the windows reads no change, a ripple averages out")
    t = np.linspace(0, 2e-6, 20001)
    bump = 0.045 * np.exp(-(((t - 0.8e-6) / 0.2e-6) ** 2))
    ripple = 0.005 * np.sin(2 * np.pi * t / 0.1e-6)
    change = sampler.held_change(t, 0.6 + bump + ripple, (0.0, 0.1e-6), (1.6e-6, 1.7e-6))
    assert change == pytest.approx(0.0, abs=2e-6)


def test_held_change_refuses_bad_windows_and_samples():
    print("refusing reversed, overlapping and outside windows and a garbled waveform")
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        sampler.held_change(t, t, (0.5e-6, 0.6e-6), (0.1e-6, 0.2e-6))
    with pytest.raises(MeasureError):
        sampler.held_change(t, t, (0.1e-6, 0.3e-6), (0.2e-6, 0.4e-6))
    with pytest.raises(MeasureError):
        sampler.held_change(t, t, (0.1e-6, 0.2e-6), (0.9e-6, 1.1e-6))
    with pytest.raises(MeasureError):
        sampler.held_change(t, t, (0.2e-6, 0.1e-6), (0.5e-6, 0.6e-6))
    with pytest.raises(MeasureError):
        sampler.held_change(t, t[:-1], (0.1e-6, 0.2e-6), (0.5e-6, 0.6e-6))
    v = np.zeros_like(t)
    v[3] = math.nan
    with pytest.raises(MeasureError):
        sampler.held_change(t, v, (0.1e-6, 0.2e-6), (0.5e-6, 0.6e-6))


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


def test_worst_weight_error_picks_the_magnitude_in_both_orders():
    print("a -12 % error outweighs a +8 % one whichever comes first")
    assert sampler.worst_weight_error({1: 8.0, 3: -12.0}) == (3, pytest.approx(12.0))
    assert sampler.worst_weight_error({3: -12.0, 1: 8.0}) == (3, pytest.approx(12.0))
    assert sampler.worst_weight_error({5: 14.0, 7: -3.0}) == (5, pytest.approx(14.0))
    assert sampler.worst_weight_error({7: -3.0, 5: 14.0}) == (5, pytest.approx(14.0))


def test_worst_weight_error_refuses_nothing_and_nan():
    print("refusing no errors and a nan error")
    with pytest.raises(MeasureError):
        sampler.worst_weight_error({})
    with pytest.raises(MeasureError):
        sampler.worst_weight_error({1: 3.0, 3: math.nan})


def test_worst_settling_picks_the_slowest_in_both_orders():
    print("phase 4 settles in 3 cycles and phase 0 in 1, in either order")
    assert sampler.worst_settling({0: 1, 4: 3}) == (4, 3)
    assert sampler.worst_settling({4: 3, 0: 1}) == (4, 3)
    assert sampler.worst_settling({1: 5, 7: 2}) == (1, 5)
    assert sampler.worst_settling({7: 2, 1: 5}) == (1, 5)


def test_worst_settling_refuses_nothing_and_nan():
    print("refusing no counts and a nan count")
    with pytest.raises(MeasureError):
        sampler.worst_settling({})
    with pytest.raises(MeasureError):
        sampler.worst_settling({0: 2, 1: math.nan})


def test_most_edges_picks_the_busiest_state_in_both_orders():
    print("state 5 saw 7 edges and state 2 none, in either order")
    assert sampler.most_edges({2: 0, 5: 7}) == (5, 7)
    assert sampler.most_edges({5: 7, 2: 0}) == (5, 7)
    assert sampler.most_edges({0: 0, 1: 0}) == (0, 0)


def test_most_edges_refuses_nothing_nan_and_negative_counts():
    print("refusing no counts, a nan and a negative count")
    with pytest.raises(MeasureError):
        sampler.most_edges({})
    with pytest.raises(MeasureError):
        sampler.most_edges({0: math.nan})
    with pytest.raises(MeasureError):
        sampler.most_edges({0: -1})


def test_edge_count_of_a_square_wave():
    print("a 1.2 ns square wave over 6 ns, its rests and its edges")
    t = np.linspace(0, 6e-9, 6001)
    v = np.where(np.mod(t, 1.2e-9) < 0.6e-9, 0.3, -0.3)
    assert sampler.edge_count(t, v, -0.1, 0.1, 0.0, 5.9e-9) == 9
    assert sampler.edge_count(t, v, -0.1, 0.1, 0.1e-9, 1.1e-9) == 1
    assert sampler.edge_count(t, v, -0.1, 0.1, 0.7e-9, 1.1e-9) == 0


def test_edge_count_ignores_noise_inside_the_levels():
    print("a node resting at zero with 50 mV of noise counts no edges")
    t = np.linspace(0, 1e-6, 2001)
    v = 0.05 * np.sin(2 * math.pi * t / 3e-9)
    assert sampler.edge_count(t, v, -0.1, 0.1, 0.0, 1e-6) == 0
    v[1000] = 0.2
    v[1500] = -0.2
    assert sampler.edge_count(t, v, -0.1, 0.1, 0.0, 1e-6) == 1


def test_edge_count_refuses_bad_levels_spans_and_samples():
    print("refusing swapped levels, a span past the end and a nan")
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        sampler.edge_count(t, t, 0.1, -0.1, 0.0, 1e-9)
    with pytest.raises(MeasureError):
        sampler.edge_count(t, t, -0.1, 0.1, 0.0, 2e-9)
    v = np.zeros_like(t)
    v[4] = math.nan
    with pytest.raises(MeasureError):
        sampler.edge_count(t, v, -0.1, 0.1, 0.0, 1e-9)


def grid_times(line):
    source, load = line.split("\n")
    assert load == "rgrid grid 0 1g"
    values = source[source.index("(") + 1:-1].split()
    return [float(v[:-1]) for v in values[0::2]], [float(v) for v in values[1::2]]


def test_step_grid_puts_a_corner_every_step():
    print("corners every 0.25 ns up to 1 ns")
    times, values = grid_times(sampler.step_grid([(0.0, 1e-9)], 0.25e-9))
    assert times == pytest.approx([0.0, 0.25, 0.5, 0.75, 1.0])
    assert values == [0, 1e-3, 0, 1e-3, 0]


def test_step_grid_covers_two_spans_and_skips_the_gap():
    print("corners through 0 to 0.5 ns and 10 to 10.5 ns, none between")
    times, _ = grid_times(sampler.step_grid([(0.0, 0.5e-9), (10e-9, 10.5e-9)], 0.25e-9))
    assert times == pytest.approx([0.0, 0.25, 0.5, 10.0, 10.25, 10.5])


def test_step_grid_refuses_empty_reversed_overlapping_or_huge_grids():
    print("refusing no spans, a zero step, a reversed span, overlapping spans and 1e6 corners")
    for spans, step in (([], 1e-12), ([(0, 1e-9)], 0), ([(1e-9, 0)], 1e-12),
                        ([(0, 1e-9), (0.5e-9, 2e-9)], 0.25e-9), ([(0, 1e-6)], 1e-12)):
        with pytest.raises(MeasureError):
            sampler.step_grid(spans, step)
