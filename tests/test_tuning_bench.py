"""Tests of the tuning bench's measurements."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from girdclk.measure import MeasureError

BENCH = Path(__file__).resolve().parent.parent / "benches" / "tuning.py"
SPEC = importlib.util.spec_from_file_location("tuning_bench", BENCH)
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def comparator(sweep, edge, rising):
    """A comparator output that switches at edge, high below it unless rising."""
    high = sweep > edge if rising else sweep < edge
    return np.where(high, 1.2, 0.0)


def test_window_edges_are_found_in_place():
    print("below falls at 0.52 V and above rises at 0.73 V")
    sweep = np.linspace(0.35, 0.9, 1101)
    low, high = bench.window_edges(sweep, comparator(sweep, 0.52, False), comparator(sweep, 0.73, True), 1.2)
    assert low == pytest.approx(0.52, abs=0.5e-3)
    assert high == pytest.approx(0.73, abs=0.5e-3)


def test_swapped_window_outputs_fail():
    print("below and above swapped")
    sweep = np.linspace(0.35, 0.9, 1101)
    with pytest.raises(MeasureError):
        bench.window_edges(sweep, comparator(sweep, 0.73, True), comparator(sweep, 0.52, False), 1.2)


def test_a_chattering_comparator_fails():
    print("an output that switches twice")
    sweep = np.linspace(0.35, 0.9, 1101)
    below = comparator(sweep, 0.52, False)
    below[(sweep > 0.6) & (sweep < 0.61)] = 1.2
    with pytest.raises(MeasureError):
        bench.window_edges(sweep, below, comparator(sweep, 0.73, True), 1.2)


def test_a_comparator_that_never_switches_fails():
    print("above stuck low")
    sweep = np.linspace(0.35, 0.9, 1101)
    with pytest.raises(MeasureError):
        bench.window_edges(sweep, comparator(sweep, 0.52, False), np.zeros_like(sweep), 1.2)


def test_largest_error_takes_the_worst_in_both_orders():
    print("errors of +3 and -7 mV, in both orders")
    assert bench.largest_error([(0.528, 0.525), (0.718, 0.725)]) == pytest.approx(0.007)
    assert bench.largest_error([(0.718, 0.725), (0.528, 0.525)]) == pytest.approx(0.007)
    with pytest.raises(MeasureError):
        bench.largest_error([])


def test_largest_error_refuses_nan_in_either_place():
    print("a level that is not a number, first and then last")
    with pytest.raises(MeasureError):
        bench.largest_error([(float("nan"), 0.525), (0.718, 0.725)])
    with pytest.raises(MeasureError):
        bench.largest_error([(0.718, 0.725), (float("nan"), 0.525)])
    with pytest.raises(MeasureError):
        bench.largest_error([(0.718, 0.725), (0.528, float("nan"))])


def test_steps_and_dnl_of_a_known_curve():
    print("a 128-code curve with one step 1.4 times the others")
    lsb = 0.8 / 127
    steps = np.full(127, lsb)
    steps[40] *= 1.4
    steps[41:] *= (0.8 - 1.4 * lsb - 40 * lsb) / (86 * lsb)
    levels = 0.2 + np.concatenate([[0], np.cumsum(steps)])
    mean, dnl = bench.steps_and_dnl(levels)
    assert mean == pytest.approx(lsb)
    assert dnl == pytest.approx(0.4, abs=1e-9)
    reversed_mean, reversed_dnl = bench.steps_and_dnl(levels[::-1] * -1)
    assert reversed_mean == pytest.approx(lsb)
    assert reversed_dnl == pytest.approx(dnl)


def test_a_missing_code_shows_as_a_double_step():
    print("code 64 skipped")
    levels = 0.2 + np.arange(128) * 0.8 / 127
    levels[64:] += 0.8 / 127
    _, dnl = bench.steps_and_dnl(levels)
    assert dnl > 0.9


def test_a_falling_or_short_dac_curve_fails():
    print("a falling curve, two codes and a garbled value")
    with pytest.raises(MeasureError):
        bench.steps_and_dnl(np.linspace(1.0, 0.2, 128))
    with pytest.raises(MeasureError):
        bench.steps_and_dnl([0.2, 1.0])
    with pytest.raises(MeasureError):
        bench.steps_and_dnl([0.2, np.nan, 1.0])


def test_sensitivity_sign_and_scale():
    print("a level 2 mV higher at vdd + 50 mV than at vdd - 50 mV")
    assert bench.sensitivity(0.500, 0.502, 0.05) == pytest.approx(0.02)
    assert bench.sensitivity(0.502, 0.500, 0.05) == pytest.approx(-0.02)
    with pytest.raises(MeasureError):
        bench.sensitivity(0.5, 0.5, 0.0)


def exponential(tau, start, final, begin, stop=2e-6, points=4001):
    t = np.linspace(0, stop, points)
    wave = np.where(t < begin, start, final + (start - final) * np.exp(-(t - begin) / tau))
    return t, wave


def test_settling_time_of_an_exponential():
    print("a 300 mV step with a 100 ns time constant settles to 1 mV in 570 ns")
    t, wave = exponential(100e-9, 0.925, 0.625, 100e-9)
    expected = 100e-9 * np.log(0.3 / 1e-3)
    assert bench.settling_time(t, wave, 0.625, 1e-3, 100e-9) == pytest.approx(expected, rel=0.01)
    t, wave = exponential(200e-9, 0.925, 0.625, 100e-9)
    assert bench.settling_time(t, wave, 0.625, 1e-3, 100e-9) == pytest.approx(2 * expected, rel=0.01)


def test_settling_counts_a_late_excursion():
    print("a settled wave that leaves the band once more at 1.5 us")
    t, wave = exponential(50e-9, 0.3, 0.625, 100e-9)
    wave[(t > 1.5e-6) & (t < 1.52e-6)] += 2e-3
    assert bench.settling_time(t, wave, 0.625, 1e-3, 100e-9) == pytest.approx(1.42e-6, abs=2e-9)


def test_settling_fails_when_the_run_ends_outside():
    print("a wave still 5 mV away at the end")
    t, wave = exponential(1e-6, 0.3, 0.625, 100e-9, stop=1e-6)
    with pytest.raises(MeasureError):
        bench.settling_time(t, wave, 0.625, 1e-3, 100e-9)
    with pytest.raises(MeasureError):
        bench.settling_time(t, wave[:-1], 0.625, 1e-3, 100e-9)


def test_settled_value_refuses_a_moving_tail():
    print("a flat tail gives its mean, a ramping one fails")
    assert bench.settled_value(np.arange(10), np.full(200, 0.625), 100, 0.2e-3) == pytest.approx(0.625)
    with pytest.raises(MeasureError):
        bench.settled_value(np.arange(10), np.linspace(0.6, 0.61, 200), 100, 0.2e-3)
    with pytest.raises(MeasureError):
        bench.settled_value(np.arange(10), np.full(50, 0.625), 100, 0.2e-3)


def test_disturbance_removes_the_ramp_and_keeps_the_kick():
    print("a 50 uV kick on a ramp whose slope differs from the reference's")
    t = np.linspace(0, 2.6e-6, 1301)
    reference = 0.4 + 187.5e3 * t
    wave = 0.4 + 180e3 * t + 1e-3
    wave[(t > 1.0e-6) & (t < 1.01e-6)] += 50e-6
    kick = bench.disturbance_pp(t, wave, t, reference, 0.2e-6)
    assert kick == pytest.approx(50e-6, rel=0.05)
    doubled = wave.copy()
    doubled[(t > 1.0e-6) & (t < 1.01e-6)] += 50e-6
    assert bench.disturbance_pp(t, doubled, t, reference, 0.2e-6) == pytest.approx(2 * kick, rel=0.05)
    dip = 0.4 + 180e3 * t
    dip[(t > 1.0e-6) & (t < 1.01e-6)] -= 50e-6
    assert bench.disturbance_pp(t, dip, t, reference, 0.2e-6) == pytest.approx(kick, rel=0.05)


def test_disturbance_on_unequal_time_grids():
    print("reference on a coarser grid")
    t = np.linspace(0, 2.6e-6, 2601)
    coarse = np.linspace(0, 2.6e-6, 651)
    wave = 0.4 + 187.5e3 * t
    assert bench.disturbance_pp(t, wave, coarse, 0.4 + 187.5e3 * coarse, 0.2e-6) < 1e-9


def test_disturbance_fails_on_short_or_mismatched_input():
    print("nothing after the start, and unequal lengths")
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        bench.disturbance_pp(t, t, t, t, 2e-6)
    with pytest.raises(MeasureError):
        bench.disturbance_pp(t, t[:-1], t, t, 0.0)


def test_first_edge_after_a_stop():
    print("present falls 240 ns after a stop at 500 ns")
    t = np.linspace(0, 1.2e-6, 12001)
    present = np.where(t < 740e-9, 1.2, 0.0)
    assert bench.first_edge_after(t, present, 0.6, "fall", 500e-9) == pytest.approx(240e-9, abs=0.2e-9)
    with pytest.raises(MeasureError):
        bench.first_edge_after(t, present, 0.6, "rise", 500e-9)
    with pytest.raises(MeasureError):
        bench.first_edge_after(t, present, 0.6, "fall", 800e-9)


def test_held_tells_high_from_low():
    print("a wave high from 100 to 300 ns and low after")
    t = np.linspace(0, 600e-9, 601)
    wave = np.where((t > 100e-9) & (t < 300e-9), 1.2, 0.0)
    assert bench.held(t, wave, 0.6, 110e-9, 290e-9, True)
    assert not bench.held(t, wave, 0.6, 110e-9, 400e-9, True)
    assert bench.held(t, wave, 0.6, 310e-9, 600e-9, False)
    with pytest.raises(MeasureError):
        bench.held(t, wave, 0.6, 700e-9, 800e-9, False)


def test_stop_time_follows_the_next_edge():
    print("edges at 1, 2 and 3 ns, stop after 1.5 ns")
    assert bench.stop_time([1e-9, 2e-9, 3e-9], 1.5e-9, 0.2e-9) == pytest.approx(2.2e-9)
    with pytest.raises(MeasureError):
        bench.stop_time([1e-9, 2e-9], 2.5e-9, 0.2e-9)


def test_worst_in_both_orders():
    print("the worse of 180 and 260 ns, either way round")
    assert bench.worst(180e-9, 260e-9) == 260e-9
    assert bench.worst(260e-9, 180e-9) == 260e-9
    with pytest.raises(MeasureError):
        bench.worst()


def test_worst_refuses_nan_in_either_place():
    print("a time that is not a number, first and then last")
    with pytest.raises(MeasureError):
        bench.worst(float("nan"), 180e-9)
    with pytest.raises(MeasureError):
        bench.worst(180e-9, float("nan"))


def test_require_fails_on_missing_or_garbled_figures():
    print("a missing name and a value that is not finite")
    assert bench.require({"a": 1.0, "b": 2.0}, ["b", "a"], "run") == [2.0, 1.0]
    with pytest.raises(MeasureError):
        bench.require({"a": 1.0}, ["a", "b"], "run")
    with pytest.raises(MeasureError):
        bench.require({"a": float("nan")}, ["a"], "run")


def test_code_lines_set_every_bit():
    print("code 5 sets bits 0 and 2")
    lines = bench.code_lines(5, 1.2)
    assert len(lines) == 7
    assert lines[0] == "alter vb0 dc = 1.2" and lines[1] == "alter vb1 dc = 0"
    assert lines[2] == "alter vb2 dc = 1.2" and lines[6] == "alter vb6 dc = 0"


def curve():
    return 0.2 + np.arange(128) * 0.8 / 127


def test_a_settled_curve_has_no_suspects():
    print("a rising curve with loop errors of 0.9 mV")
    assert bench.suspect_codes(curve(), np.full(128, 0.9e-3), 10e-3) == []


def test_a_loop_error_names_its_code():
    print("code 100 with a 30 mV loop error, of either sign")
    errors = np.full(128, 0.9e-3)
    errors[100] = 30e-3
    assert bench.suspect_codes(curve(), errors, 10e-3) == [100]
    errors[100] = -30e-3
    assert bench.suspect_codes(curve(), errors, 10e-3) == [100]


def test_a_stray_level_names_both_sides_of_the_fall():
    print("code 99 twice its step too high, and code 64 below code 63")
    levels = curve()
    levels[99] += 2 * 0.8 / 127
    assert bench.suspect_codes(levels, np.zeros(128), 10e-3) == [99, 100]
    levels = curve()
    levels[64:] -= 1.5 * 0.8 / 127
    assert bench.suspect_codes(levels, np.zeros(128), 10e-3) == [63, 64]


def test_suspects_fail_on_garbled_input():
    print("unequal lengths and a value that is not finite")
    with pytest.raises(MeasureError):
        bench.suspect_codes(curve(), np.zeros(127), 10e-3)
    levels = curve()
    levels[3] = np.nan
    with pytest.raises(MeasureError):
        bench.suspect_codes(levels, np.zeros(128), 10e-3)


def test_a_rerun_is_kept_and_compared():
    print("a rerun 0.1 mV from the first level agrees, one 3 mV away replaces it")
    lsb = 0.8 / 127
    assert bench.judge_rerun(0.6000, 0.6001, 0.9e-3, 10e-3, lsb, 0.05) == (0.6001, True)
    assert bench.judge_rerun(0.6030, 0.6000, -0.9e-3, 10e-3, lsb, 0.05) == (0.6000, False)
    assert bench.judge_rerun(0.6000, 0.6030, 0.9e-3, 10e-3, lsb, 0.05) == (0.6030, False)


def test_an_unsettled_rerun_fails():
    print("a fresh point with a 20 mV loop error, and a rerun that is not finite")
    with pytest.raises(MeasureError):
        bench.judge_rerun(0.6, 0.61, 20e-3, 10e-3, 0.8 / 127, 0.05)
    with pytest.raises(MeasureError):
        bench.judge_rerun(0.6, 0.61, -20e-3, 10e-3, 0.8 / 127, 0.05)
    with pytest.raises(MeasureError):
        bench.judge_rerun(0.6, np.nan, 0.0, 10e-3, 0.8 / 127, 0.05)


def test_read_point_takes_the_largest_settling_error():
    print("code 64 with the offset loop worse, either sign, then an unsettled low-pass")
    found = {"nom_064_out": 0.604, "nom_064_ref_mv": 0.9, "nom_064_offset_mv": -5.0, "nom_064_lowpass_mv": 0.01}
    assert bench.read_point(found, 64, "nom", "run") == (0.604, pytest.approx(5e-3))
    found["nom_064_offset_mv"] = 0.5
    assert bench.read_point(found, 64, "nom", "run") == (0.604, pytest.approx(0.9e-3))
    found["nom_064_lowpass_mv"] = 526.0
    assert bench.read_point(found, 64, "nom", "run") == (0.604, pytest.approx(0.526))
    found["nom_064_lowpass_mv"] = -20.0
    assert bench.read_point(found, 64, "nom", "run") == (0.604, pytest.approx(20e-3))
    with pytest.raises(MeasureError):
        bench.read_point(found, 63, "nom", "run")
    with pytest.raises(MeasureError):
        bench.read_point({"nom_064_out": 0.604, "nom_064_ref_mv": 0.9, "nom_064_offset_mv": 0.5}, 64, "nom", "run")
    with pytest.raises(MeasureError):
        bench.read_point({"nom_064_out": 0.604, "nom_064_ref_mv": float("nan"), "nom_064_offset_mv": 0.5,
                          "nom_064_lowpass_mv": 0.0}, 64, "nom", "run")


def test_point_lines_set_code_and_supply():
    print("code 63 at vdd less one step")
    lines = bench.point_lines(63, "low", 1.2)
    assert lines[:9] == bench.code_lines(63, 1.2) + ["alter vvdd dc = 1.1500", "op"]
    assert bench.point_lines(63, "high", 1.2)[7] == "alter vvdd dc = 1.2500"
    assert lines[-1] == "print low_063_out low_063_ref_mv low_063_offset_mv low_063_lowpass_mv"


def test_sweep_columns():
    print("the first column is the sweep, a wave first fails")
    data = {"v-sweep": np.arange(3.0), "v(below)": np.zeros(3)}
    assert list(bench.sweep_scale(data, "run")) == [0.0, 1.0, 2.0]
    with pytest.raises(MeasureError):
        bench.sweep_scale({"v(below)": np.zeros(3)}, "run")
    with pytest.raises(MeasureError):
        bench.column(data, "v(above)", "run")


def test_dnl_of_a_binary_dac_with_a_heavy_msb():
    print("bit 6 1 % heavy gives its excess at the 63 to 64 carry")
    for excess in (0.01, 0.02):
        weights = 2.0 ** np.arange(7)
        weights[6] *= 1 + excess
        levels = np.array([sum(w for bit, w in enumerate(weights) if code >> bit & 1) for code in range(128)])
        mean, dnl = bench.steps_and_dnl(0.2 + levels * 0.8 / 127)
        expected = (1 + 64 * excess) / ((127 + 64 * excess) / 127) - 1
        assert dnl == pytest.approx(expected, rel=1e-9)
        assert mean == pytest.approx((127 + 64 * excess) / 127 * 0.8 / 127)


def step_wave(tau, first, last, begin, slew=None, stop=1.5e-6, points=3001):
    """A first-order step from first to last at begin, slew limited if slew is given (V/s)."""
    t = np.linspace(0, stop, points)
    wave = np.full_like(t, first)
    if slew is None:
        after = t >= begin
        wave[after] = last + (first - last) * np.exp(-(t[after] - begin) / tau)
        return t, wave
    # ramp until the error is slew * tau, then the exponential
    size = abs(last - first)
    sign = np.sign(last - first)
    ramp = max(size - slew * tau, 0) / slew
    for i, time in enumerate(t):
        if time < begin:
            continue
        if time < begin + ramp:
            wave[i] = first + sign * slew * (time - begin)
        else:
            wave[i] = last - sign * min(size, slew * tau) * np.exp(-(time - begin - ramp) / tau)
    return t, wave


def test_window_level_weights_by_time():
    print("a ramp sampled densely in its first half has the mean of its middle")
    t = np.concatenate([np.linspace(0, 1e-6, 901), np.linspace(1.01e-6, 2e-6, 100)])
    wave = 0.6 + 1e-3 * t / 2e-6
    assert bench.window_level(t, wave, 0, 2e-6, 2e-3) == pytest.approx(0.6005, abs=2e-6)
    assert bench.window_level(t, wave, 1e-6, 2e-6, 2e-3) == pytest.approx(0.60075, abs=2e-6)


def test_window_level_refuses_a_moving_or_empty_span():
    print("a wave that moves 2 mV against 1 mV, a span with no samples and a garbled sample")
    t = np.linspace(0, 1e-6, 101)
    wave = 0.6 + 2e-3 * t / 1e-6
    with pytest.raises(MeasureError):
        bench.window_level(t, wave, 0, 1e-6, 1e-3)
    with pytest.raises(MeasureError):
        bench.window_level(t, wave, 2e-6, 3e-6, 1e-3)
    wave = np.full_like(t, 0.6)
    wave[50] = np.nan
    with pytest.raises(MeasureError):
        bench.window_level(t, wave, 0, 1e-6, 1e-3)
    with pytest.raises(MeasureError):
        bench.window_level(t, wave[:-1], 0, 1e-6, 1e-3)


def test_settle_within_a_window():
    print("a 200 mV step with a 40 ns time constant settles to 1.6 mV in 193 ns, twice that at 80 ns")
    t, wave = step_wave(40e-9, 0.6, 0.8, 0.2e-6)
    expected = 40e-9 * np.log(0.2 / 1.6e-3)
    assert bench.settle_within(t, wave, 0.8, 1.6e-3, 0.2e-6, 1.0e-6) == pytest.approx(expected, rel=0.02)
    t, wave = step_wave(80e-9, 0.8, 0.6, 0.2e-6)
    assert bench.settle_within(t, wave, 0.6, 1.6e-3, 0.2e-6, 1.0e-6) == pytest.approx(2 * expected, rel=0.02)


def test_settle_within_ignores_what_follows_the_window():
    print("the next step at 1.2 us lies outside the window that ends at 1.0 us")
    t, wave = step_wave(40e-9, 0.6, 0.8, 0.2e-6)
    wave[t > 1.2e-6] = 0.6
    assert bench.settle_within(t, wave, 0.8, 1.6e-3, 0.2e-6, 1.0e-6) < 0.3e-6
    with pytest.raises(MeasureError):
        bench.settle_within(t, wave, 0.8, 1.6e-3, 0.2e-6, 1.4e-6)


def test_settle_within_fails_when_the_window_ends_outside():
    print("a 1 us time constant is still 20 mV away at the end of the window")
    t, wave = step_wave(1e-6, 0.6, 0.8, 0.2e-6)
    with pytest.raises(MeasureError):
        bench.settle_within(t, wave, 0.8, 1.6e-3, 0.2e-6, 1.0e-6)


def test_time_constant_of_plain_steps():
    print("tails of 50 and 100 ns, rising and falling")
    for tau in (50e-9, 100e-9):
        t, wave = step_wave(tau, 0.6, 0.8, 0.2e-6)
        assert bench.time_constant(t, wave, 0.2e-6, 1.5e-6, 0.8) == pytest.approx(tau, rel=0.02)
        t, wave = step_wave(tau, 0.8, 0.6, 0.2e-6)
        assert bench.time_constant(t, wave, 0.2e-6, 1.5e-6, 0.6) == pytest.approx(tau, rel=0.02)


def test_time_constant_after_a_slew():
    print("a 2 V/us ramp into a 40 ns tail gives the tail's time constant")
    t, wave = step_wave(40e-9, 0.6, 0.8, 0.2e-6, slew=2e6)
    assert bench.time_constant(t, wave, 0.2e-6, 1.5e-6, 0.8) == pytest.approx(40e-9, rel=0.03)


def test_time_constant_refuses_a_flat_or_growing_wave():
    print("a wave already at its level, and one whose error grows")
    t = np.linspace(0, 1.5e-6, 3001)
    with pytest.raises(MeasureError):
        bench.time_constant(t, np.full_like(t, 0.8), 0.2e-6, 1.5e-6, 0.8)
    t, wave = step_wave(40e-9, 0.6, 0.8, 0.2e-6)
    with pytest.raises(MeasureError):
        bench.time_constant(t, wave, 0.2e-6, 1.5e-6, 0.6)
    with pytest.raises(MeasureError):
        bench.time_constant(t, wave, 0.2e-6, 1.5e-6, 0.9)


def test_peak_slope_reads_the_slew():
    print("ramps of 2 and 4 V/us, up and down")
    for slew in (2e6, 4e6):
        t, wave = step_wave(40e-9, 0.6, 0.8, 0.2e-6, slew=slew)
        assert bench.peak_slope(t, wave, 0.2e-6, 1.5e-6, 10e-9, 1) == pytest.approx(slew, rel=0.02)
        t, wave = step_wave(40e-9, 0.8, 0.6, 0.2e-6, slew=slew)
        assert bench.peak_slope(t, wave, 0.2e-6, 1.5e-6, 10e-9, -1) == pytest.approx(slew, rel=0.02)


def test_peak_slope_of_an_exponential_is_its_first_slope():
    print("a 200 mV step with a 50 ns time constant starts at 4 V/us")
    t, wave = step_wave(50e-9, 0.6, 0.8, 0.2e-6, points=15001)
    assert bench.peak_slope(t, wave, 0.2e-6, 1.5e-6, 2e-9, 1) == pytest.approx(4e6, rel=0.03)


def test_peak_slope_refuses_the_wrong_direction():
    print("a rising step read as a fall, and a direction that is not a sign")
    t, wave = step_wave(40e-9, 0.6, 0.8, 0.2e-6)
    with pytest.raises(MeasureError):
        bench.peak_slope(t, wave, 0.2e-6, 1.5e-6, 10e-9, -1)
    with pytest.raises(MeasureError):
        bench.peak_slope(t, wave, 0.2e-6, 1.5e-6, 10e-9, 0)
    with pytest.raises(MeasureError):
        bench.peak_slope(t, wave, 0.2e-6, 1.5e-6, 2e-6, 1)


def test_code_step_from_three_codes():
    print("codes 0, 64 and 127 at 0.2, 0.6 and 1.0 V, in either order")
    assert bench.code_step({0: 0.2, 64: 0.6, 127: 1.0}) == pytest.approx(0.8 / 127)
    assert bench.code_step({127: 1.0, 0: 0.2}) == pytest.approx(0.8 / 127)
    with pytest.raises(MeasureError):
        bench.code_step({0: 1.0, 127: 0.2})
    with pytest.raises(MeasureError):
        bench.code_step({64: 0.6})
    with pytest.raises(MeasureError):
        bench.code_step({0: 0.2, 127: np.nan})


def test_offset_lsb_keeps_its_sign():
    print("vtrack 1.5 steps above and then below the DAC's level")
    lsb = 0.8 / 127
    assert bench.offset_lsb(0.6 + 1.5 * lsb, 0.6, lsb) == pytest.approx(1.5)
    assert bench.offset_lsb(0.6 - 1.5 * lsb, 0.6, lsb) == pytest.approx(-1.5)
    with pytest.raises(MeasureError):
        bench.offset_lsb(0.6, 0.6, 0.0)
    with pytest.raises(MeasureError):
        bench.offset_lsb(np.nan, 0.6, lsb)


def test_worst_release_magnitude_in_both_orders():
    print("release offsets of -0.4 and +0.3 steps, either way round")
    assert bench.worst(*np.abs([-0.4, 0.3])) == pytest.approx(0.4)
    assert bench.worst(*np.abs([0.3, -0.4])) == pytest.approx(0.4)


def test_pwl_holds_each_level_until_it_changes():
    print("a level held, raised at 1 us and lowered at 2 us")
    text = bench.pwl([(0.0, 0), (0.5e-6, 0), (1e-6, 1.2), (2e-6, 0)], 50e-12)
    assert text == "pwl(0 0 1.00000e-06 0 1.00005e-06 1.2 2.00000e-06 1.2 2.00005e-06 0)"
    with pytest.raises(MeasureError):
        bench.pwl([(1e-9, 0)], 50e-12)
    with pytest.raises(MeasureError):
        bench.pwl([(0.0, 0), (1e-6, 1.2), (1.00001e-6, 0)], 50e-12)


def test_fast_schedule_steps_and_releases():
    print("preset_on rises at code 64, the code steps by 32 both ways, and preset_on falls at 0, 64 and 127")
    schedule = bench.fast_schedule()
    events = schedule["events"]
    times = [time for time, _, _ in events]
    assert times == sorted(times) and times[0] == 0
    assert events[0] == (0.0, 64, False)
    assert events[1] == (schedule["powerup"], 64, True)
    steps = schedule["steps"]
    assert [abs(last - first) for _, first, last in steps] == [32] * len(steps)
    assert any(last > first for _, first, last in steps) and any(last < first for _, first, last in steps)
    assert all(later - earlier >= bench.FAST_WINDOW - 1e-12
               for (earlier, _, _), (later, _, _) in zip(steps, steps[1:]))
    assert sorted(code for _, code in schedule["releases"]) == [0, 64, 127]
    for fall, code in schedule["releases"]:
        assert (fall, code, False) in events
        before = [event for event in events if event[0] < fall][-1]
        assert before[1] == code and before[2] and fall - before[0] >= bench.FAST_WINDOW - 1e-12
    assert schedule["stop"] >= schedule["releases"][-1][0] + bench.FAST_WATCH


def test_fast_sources_set_each_bit():
    print("code 96 sets bits 5 and 6 at the first step")
    schedule = bench.fast_schedule()
    text = bench.fast_sources(schedule["events"], 1.2)
    first_step = schedule["steps"][0][0]
    lines = dict(line.split(" ", 1) for line in text.splitlines())
    for bit in range(7):
        high = (96 >> bit) & 1
        was = (64 >> bit) & 1
        changed = f"{first_step:.5e} {1.2 if was else 0} " in lines[f"vb{bit}"]
        assert changed == (high != was)
    assert lines["vpreset_on"].startswith("preset_on_source 0 pwl(0 0 2.00000e-07 0 ")


def test_fast_off_lines_name_every_supply_device():
    print("each vcc device of the fast path is printed")
    text = bench.fast_off_lines()
    for name in bench.FAST_SUPPLY:
        assert f"@n.xdac.{name}.nsg13_hv_pmos[ids]" in text
    assert text.splitlines()[-1].startswith("print off_xbdiode_na")
