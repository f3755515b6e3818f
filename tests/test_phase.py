"""Tests of the closed-loop figures."""

import numpy as np
import pytest

from girdclk.measure import MeasureError
from girdclk.phase import (correction_signs, drift, falls_per_cycle, largest_oxide_stress, largest_vce,
                           largest_vce_by_family, lock_point, lock_point_difference, fitted_slope,
                           mean_level, mean_power, phase_errors, response_difference_pct, start_error)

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


@pytest.mark.parametrize("where, size_ps", [(10, 2.5), (10, -2.5), (0, 3.0), (0, -3.0), (19, 1.0)])
def test_drift_catches_an_excursion_anywhere_in_the_window(where, size_ps):
    print(f"a {size_ps} ps excursion in cycle {where} of the last 20")
    # first and last cycles equal, so last minus first would read nothing
    errors = [30.0] * 10 + [4.0] * 20
    errors[10 + where] += size_ps
    errors = np.array(errors) * 1e-12
    assert drift(errors) * 1e12 == pytest.approx(abs(size_ps), abs=1e-9)
    # an excursion just before the window is not counted
    errors[9] = 100e-12
    assert drift(errors) * 1e12 == pytest.approx(abs(size_ps), abs=1e-9)


def test_drift_of_a_ramp_through_the_window():
    print("a ramp of -0.25 ps a cycle, with a 3 ps dip in the middle")
    errors = 10e-12 - 0.25e-12 * np.arange(30)
    errors[20] -= 3e-12
    # from 7.5 ps in the window's first cycle, past 2.75 ps at its end, to the dip at 5 - 3 ps
    assert drift(errors) * 1e12 == pytest.approx(7.5 - 2.0, abs=1e-9)


def stopped(delays, cycles_left):
    """Waves whose phi0 stands still for the last cycles_left reference cycles."""
    t, ref, vcm, phi0 = waves(delays)
    stop = (len(delays) - cycles_left) * PERIOD - PERIOD / 2
    phi0 = np.where(t > stop, 1.2, phi0)
    return t, ref, vcm, phi0


def test_counter_that_stops_before_the_end_fails():
    print("phi0 stops 15 cycles before the end of 40")
    t, ref, vcm, phi0 = stopped([12e-12] * 40, 15)
    with pytest.raises(MeasureError):
        phase_errors(t, ref, vcm, phi0, 0.6)
    # the same waves judged only up to the stop still give 12 ps
    keep = t <= 24.5 * PERIOD
    _, errors = phase_errors(t[keep], ref[keep], vcm[keep], phi0[keep], 0.6)
    assert errors.size == 25
    assert np.max(np.abs(errors - 12e-12)) < 0.1e-12


def test_counter_that_skips_a_cycle_fails():
    print("phi0 misses one fall in the middle of the run")
    t, ref, vcm, phi0 = waves([12e-12] * 20)
    # held high from its rise before the tenth fall to its next rise
    gap = (t > 9.6 * PERIOD) & (t < 10.55 * PERIOD)
    phi0 = np.where(gap, 1.2, phi0)
    with pytest.raises(MeasureError):
        phase_errors(t, ref, vcm, phi0, 0.6)


def test_extra_falls_of_phi0_fail():
    print("phi0 falls twice in one cycle")
    t, ref, vcm, phi0 = waves([12e-12] * 20)
    # a 50 ps glitch 300 ps after the tenth fall
    glitch = (t > 10 * PERIOD + 312e-12) & (t < 10 * PERIOD + 362e-12)
    phi0 = np.where(glitch, 1.2, phi0)
    with pytest.raises(MeasureError):
        phase_errors(t, ref, vcm, phi0, 0.6)


def test_last_crossing_may_lose_its_fall_past_the_record():
    print("phi0 120 ps late, record ending 60 ps after the last crossing")
    t, ref, vcm, phi0 = waves([120e-12] * 12)
    keep = t <= 11 * PERIOD + 60e-12
    times, errors = phase_errors(t[keep], ref[keep], vcm[keep], phi0[keep], 0.6)
    assert errors.size == 11
    assert times[-1] == pytest.approx(10 * PERIOD, abs=1e-13)
    assert np.max(np.abs(errors - 120e-12)) < 0.1e-12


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


def test_largest_vce_from_a_time_on():
    print("a 2.1 V spike before the window and 1.4 V inside it")
    t = np.linspace(0, 4e-9, 5)
    volts = {"c": np.array([2.1, 1.4, 1.2, 1.3, 1.0]), "e": np.zeros(5)}
    assert largest_vce(t, [("q1", "c", "e")], volts) == (pytest.approx(2.1), "q1")
    assert largest_vce(t, [("q1", "c", "e")], volts, t_from=1e-9) == (pytest.approx(1.4), "q1")
    assert largest_vce(t, [("q1", "c", "e")], volts, t_from=2e-9)[0] == pytest.approx(1.3)


@pytest.mark.parametrize("t_from, volts", [
    (5e-9, {"c": np.ones(5), "e": np.zeros(5)}),
    (None, {"c": np.ones(4), "e": np.zeros(5)}),
    (None, {"c": np.array([1, 1, np.nan, 1, 1]), "e": np.zeros(5)}),
])
def test_largest_vce_refuses_an_empty_window_or_a_garbled_wave(t_from, volts):
    print(f"window from {t_from}, {volts['c'].size} collector samples")
    t = np.linspace(0, 4e-9, 5)
    with pytest.raises(MeasureError):
        largest_vce(t, [("q1", "c", "e")], volts, t_from=t_from)


def test_each_hbt_family_against_its_own_rating():
    print("npn13G2 at 1.7 V and npn13G2v at 1.9 V")
    t = np.linspace(0, 1, 5)
    volts = {"c1": np.full(5, 2.4), "e1": np.full(5, 0.7), "c2": np.full(5, 2.5), "e2": np.full(5, 0.6),
             "c3": np.full(5, 2.5), "e3": np.full(5, 1.2)}
    hbts = [("q1", "c1", "e1"), ("q2", "c2", "e2"), ("q3", "c3", "e3")]
    models = {"q1": "npn13g2_5t", "q2": "npn13g2v_5t", "q3": "npn13g2"}
    for order in (hbts, hbts[::-1]):
        found = largest_vce_by_family(t, order, models, volts)
        assert found["npn13g2"] == (pytest.approx(1.7), "q1", 1.6)
        assert found["npn13g2v"] == (pytest.approx(1.9), "q2", 2.2)
    with pytest.raises(MeasureError):
        largest_vce_by_family(t, hbts, {"q1": "npn13g2_5t", "q2": "npn13g2v_5t"}, volts)
    with pytest.raises(MeasureError):
        largest_vce_by_family(t, hbts, dict(models, q3="pnpmpa"), volts)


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


def test_lock_point_is_the_mean_of_the_last_cycles():
    print("lock point of a settled tail after a 95 ps step")
    errors = np.concatenate([np.full(30, 95e-12), np.full(20, -7e-12)])
    errors[-1] = -9e-12
    assert lock_point(errors) == pytest.approx(-7.1e-12, abs=1e-16)
    assert lock_point(errors, 10) == pytest.approx(-7.2e-12, abs=1e-16)


@pytest.mark.parametrize("errors", [np.full(19, 1e-12), np.array([1e-12] * 19 + [np.nan]),
                                    np.zeros((20, 2))])
def test_lock_point_refuses_short_or_garbled_errors(errors):
    print("lock point of too few cycles or a garbled record")
    with pytest.raises(MeasureError):
        lock_point(errors)


@pytest.mark.parametrize("lock, static, expected", [(-7.23e-12, -14.81e-12, 7.58e-12),
                                                    (-14.81e-12, -7.23e-12, -7.58e-12)])
def test_lock_point_difference_keeps_its_sign(lock, static, expected):
    print(f"lock point {lock * 1e12} ps against static phase {static * 1e12} ps")
    assert lock_point_difference(lock, static) == pytest.approx(expected, abs=1e-16)


@pytest.mark.parametrize("lock, static", [(None, -1e-11), (-1e-11, None), (float("nan"), 0.0),
                                          (0.0, float("inf"))])
def test_lock_point_difference_without_a_figure_fails(lock, static):
    print(f"comparing {lock} with {static}")
    with pytest.raises(MeasureError):
        lock_point_difference(lock, static)


def test_fitted_slope_of_a_ramp_in_its_window_alone():
    print("a vctrl falling 84 mV/us from 100 ns after a step")
    t = np.linspace(0, 120e-9, 12001)
    vctrl = np.where(t < 100e-9, 0.7, 0.62 - 84e3 * (t - 100e-9))
    vctrl += 1e-4 * np.sin(2 * np.pi * 10e9 * t)
    assert fitted_slope(t, vctrl, 100e-9, 120e-9) == pytest.approx(-84e3, rel=0.01)
    assert fitted_slope(t, -vctrl, 100e-9, 120e-9) == pytest.approx(84e3, rel=0.01)


@pytest.mark.parametrize("t_from, values", [(130e-9, None), (0.0, "nan"), (0.0, "short")])
def test_fitted_slope_refuses_an_empty_window_or_a_garbled_wave(t_from, values):
    print(f"slope from {t_from} s of a {values or 'good'} wave")
    t = np.linspace(0, 120e-9, 1201)
    wave = 0.6 + 1e3 * t
    if values == "nan":
        wave[600] = np.nan
    elif values == "short":
        wave = wave[:-1]
    with pytest.raises(MeasureError):
        fitted_slope(t, wave, t_from, 140e-9)


def divided(t, delay, per_cycle):
    """phi0 falling per_cycle times a reference period, the first delay after each crossing."""
    return 0.6 + 0.6 * np.clip(-20 * np.sin(2 * np.pi * per_cycle * (t - delay) / PERIOD), -1, 1)


def test_one_fall_in_each_counted_cycle():
    print("twelve cycles, ten counted from the third crossing")
    t, ref, vcm, phi0 = waves([20e-12] * 12)
    times, counts = falls_per_cycle(t, ref, vcm, phi0, 0.6, 1.5 * PERIOD, 10)
    assert counts.tolist() == [1] * 10
    assert times == pytest.approx(PERIOD * np.arange(2, 12), abs=0.1e-12)


@pytest.mark.parametrize("per_cycle, count", [(2, 2), (0.5, None)])
def test_a_counter_at_the_wrong_ratio_is_counted(per_cycle, count):
    print(f"phi0 falls {per_cycle} times a reference cycle")
    t, ref, vcm, _ = waves([0.0] * 12)
    _, counts = falls_per_cycle(t, ref, vcm, divided(t, 20e-12, per_cycle), 0.6, 0.5 * PERIOD, 10)
    if count is not None:
        assert counts.tolist() == [count] * 10
    else:
        # every other cycle loses its fall, in either phase of the slow divider
        assert sorted(set(counts.tolist())) == [0, 1]
        assert counts.sum() == 5


def test_a_counter_that_stops_shows_empty_cycles():
    print("the counter stops after four cycles")
    t, ref, vcm, phi0 = stopped([15e-12] * 12, 4)
    _, counts = falls_per_cycle(t, ref, vcm, phi0, 0.6, 0.5 * PERIOD, 10)
    # crossings 1 to 7 keep their falls, and phi0 stands still from 7.5 periods on
    assert counts.tolist() == [1] * 7 + [0] * 3


@pytest.mark.parametrize("cycles, garble", [(11, None), (10, "nan"), (10, "short")])
def test_falls_refuse_a_short_or_garbled_record(cycles, garble):
    print(f"{cycles} cycles asked, garbled: {garble}")
    t, ref, vcm, phi0 = waves([20e-12] * 12)
    if garble == "nan":
        phi0 = phi0.copy()
        phi0[5000] = np.nan
    if garble == "short":
        phi0 = phi0[:-1]
    with pytest.raises(MeasureError):
        falls_per_cycle(t, ref, vcm, phi0, 0.6, 1.5 * PERIOD, cycles)


def test_mean_level_of_a_ramp_and_a_whole_sine():
    t = np.linspace(0, 10e-9, 10001)
    assert mean_level(t, 0.5 + 1e7 * t, 2e-9, 4e-9) == pytest.approx(0.53, abs=1e-9)
    sine = 0.6 + 0.2 * np.sin(2 * np.pi * t / PERIOD)
    assert mean_level(t, sine, 0.0, 4 * PERIOD) == pytest.approx(0.6, abs=1e-6)


@pytest.mark.parametrize("t_from, values", [(20e-9, None), (0.0, "nan"), (0.0, "short")])
def test_mean_level_refuses_an_empty_window_or_a_garbled_wave(t_from, values):
    t = np.linspace(0, 10e-9, 101)
    wave = {None: np.ones(101), "nan": np.r_[np.ones(100), np.nan], "short": np.ones(100)}[values]
    with pytest.raises(MeasureError):
        mean_level(t, wave, t_from, t_from + 5e-9)


LATE = 30e-12 * np.exp(-np.arange(10) / 8)


@pytest.mark.parametrize("errors, vctrl_change, kvco, expected", [
    # late phase: a faster oscillator, so vctrl rises with a positive Kvco
    (LATE, 0.02, 290e6, (True, True)),
    (LATE, -0.02, 290e6, (True, False)),
    (LATE, -0.02, -290e6, (True, True)),
    # early phase: vctrl falls
    (-LATE, -0.02, 290e6, (True, True)),
    (-LATE, 0.02, 290e6, (True, False)),
    # an error that grows, or overshoots past its start
    (LATE[::-1], 0.02, 290e6, (False, True)),
    (np.r_[30e-12, 10e-12, -31e-12], 0.02, 290e6, (False, True)),
])
def test_correction_signs(errors, vctrl_change, kvco, expected):
    print(f"errors {errors[0] * 1e12:.1f} to {errors[-1] * 1e12:.1f} ps, vctrl {vctrl_change:+} V, "
          f"Kvco {kvco:+.0f}")
    assert correction_signs(errors, vctrl_change, kvco) == expected


@pytest.mark.parametrize("errors, vctrl_change, kvco", [
    ([30e-12], 0.02, 290e6),
    ([30e-12, np.nan, 20e-12], 0.02, 290e6),
    ([[30e-12, 20e-12]], 0.02, 290e6),
    ([0.0, 20e-12], 0.02, 290e6),
    (LATE, None, 290e6),
    (LATE, np.nan, 290e6),
    (LATE, 0.02, 0.0),
])
def test_correction_signs_refuse_garbled_inputs(errors, vctrl_change, kvco):
    with pytest.raises(MeasureError):
        correction_signs(errors, vctrl_change, kvco)


STEP_RESPONSE = 95e-12 * np.exp(-np.arange(40) / 6) * np.cos(np.arange(40) / 9)


def test_identical_responses_differ_by_nothing():
    assert response_difference_pct(STEP_RESPONSE, STEP_RESPONSE.copy(), 95e-12) == 0.0


def test_a_response_ten_percent_larger():
    print("model 10% above the transistors from a 95 ps step")
    # the largest difference lies at the first cycle, 9.5 ps
    assert response_difference_pct(STEP_RESPONSE, 1.1 * STEP_RESPONSE, 95e-12) == pytest.approx(10.0, abs=1e-9)


def test_a_response_of_half_the_size():
    print("model at half the transistors' response")
    assert response_difference_pct(STEP_RESPONSE, STEP_RESPONSE / 2, -95e-12) == pytest.approx(50.0, abs=1e-9)


@pytest.mark.parametrize("where", [0, 17, 39])
def test_largest_difference_anywhere_and_in_either_order(where):
    print(f"one cycle off by 19 ps at cycle {where}, and 4 ps elsewhere")
    model = STEP_RESPONSE + 4e-12
    model[where] = STEP_RESPONSE[where] - 19e-12
    assert response_difference_pct(STEP_RESPONSE, model, 95e-12) == pytest.approx(20.0, abs=1e-9)
    assert response_difference_pct(model, STEP_RESPONSE, 95e-12) == pytest.approx(20.0, abs=1e-9)


def test_unequal_lengths_are_compared_over_the_shorter():
    print("ten transistor cycles against forty of the model, which leaves after cycle ten")
    model = STEP_RESPONSE.copy()
    model[10:] += 50e-12
    model[9] += 7.6e-12
    short = STEP_RESPONSE[:10]
    assert response_difference_pct(short, model, 38e-12) == pytest.approx(20.0, abs=1e-9)
    assert response_difference_pct(model, short, 38e-12) == pytest.approx(20.0, abs=1e-9)


@pytest.mark.parametrize("transistor, model, step", [
    (STEP_RESPONSE, STEP_RESPONSE, 0.0),
    (STEP_RESPONSE, STEP_RESPONSE, np.nan),
    (STEP_RESPONSE, STEP_RESPONSE, None),
    (STEP_RESPONSE, np.r_[STEP_RESPONSE[:5], np.nan], 95e-12),
    (STEP_RESPONSE[:1], STEP_RESPONSE, 95e-12),
    (STEP_RESPONSE, [], 95e-12),
    (STEP_RESPONSE.reshape(4, 10), STEP_RESPONSE, 95e-12),
])
def test_response_difference_refuses_garbled_inputs(transistor, model, step):
    with pytest.raises(MeasureError):
        response_difference_pct(transistor, model, step)
