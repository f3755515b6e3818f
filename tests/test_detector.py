"""Tests of the detector chain figures."""

import math

import numpy as np
import pytest

from girdclk import detector
from girdclk.measure import MeasureError

PERIOD = 800e-12
OMEGA = 2 * math.pi / PERIOD


def test_ideal_slope_of_the_reference():
    print("300 mV peak at 1.25 GHz")
    assert detector.ideal_slope_mv_per_ps(0.3) == pytest.approx(2.356, abs=1e-3)


def test_window_mean_of_a_ramp():
    print("mean of a ramp over a window that cuts between samples")
    t = np.linspace(0, 10e-9, 1001)
    v = t / 10e-9
    assert detector.window_mean(t, v, 2.05e-9, 6.05e-9) == pytest.approx(0.405, abs=1e-6)


def test_window_mean_refuses_a_window_outside_the_run():
    print("refusing empty and out-of-range windows")
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        detector.window_mean(t, t, 9e-9, 11e-9)
    with pytest.raises(MeasureError):
        detector.window_mean(t, t, 5e-9, 5e-9)


def test_phase_keeps_its_sign_near_half_a_period():
    print("phi0 390 ps late and 390 ps early")
    rises = np.arange(10) * PERIOD
    late = detector.nearest_phase(rises, rises + 390e-12, 0, 5e-9, 390e-12)
    early = detector.nearest_phase(rises, rises - 390e-12, 0, 5e-9, -390e-12)
    assert late == pytest.approx(390e-12)
    assert early == pytest.approx(-390e-12)


def test_phase_far_from_its_expected_value_fails():
    print("refusing a phase 300 ps from the schedule")
    rises = np.arange(10) * PERIOD
    with pytest.raises(MeasureError):
        detector.nearest_phase(rises, rises + 300e-12, 0, 5e-9, 0.0)
    with pytest.raises(MeasureError):
        detector.nearest_phase(rises, rises, 20e-9, 30e-9, 0.0)


def test_local_slope_of_a_sine():
    print("slope of a 300 mV sine at its crossing from 25 ps points")
    x = np.arange(-400, 401, 25) + 3.0
    y = 300 * np.sin(2 * math.pi * x / 800)
    assert detector.local_slope(x, y, 55) == pytest.approx(2.356, rel=1e-3)



def test_local_slope_away_from_zero():
    print("slope of a bent curve at 12 ps and of a sine at 100 ps")
    x = np.arange(-400, 401, 25) + 3.0
    bent = 2.0 * x + 0.02 * x ** 2
    assert detector.local_slope(x, bent, 80, 12.0) == pytest.approx(2.48, rel=1e-6)
    sine = 300 * np.sin(2 * math.pi * x / 800)
    expected = 2 * math.pi * 300 / 800 * math.cos(2 * math.pi * 100 / 800)
    assert detector.local_slope(x, sine, 55, 100.0) == pytest.approx(expected, rel=2e-3)

def test_local_slope_needs_points_on_both_sides():
    print("refusing a slope from one side or too few points")
    x = np.arange(0, 200, 25.0)
    with pytest.raises(MeasureError):
        detector.local_slope(x, x, 60)
    with pytest.raises(MeasureError):
        detector.local_slope(np.array([-25.0, 0.0, 25.0]), np.zeros(3), 60)


def test_sine_fit_returns_offset_amplitude_and_phase():
    print("fit of a 0.55 V + 0.2 V sine leading by 30 degrees")
    phase = np.arange(-400, 400, 50) * 1e-12
    values = 0.55 + 0.2 * np.sin(OMEGA * phase + math.radians(30))
    offset, amplitude, angle = detector.sine_fit(phase, values)
    assert offset == pytest.approx(0.55)
    assert amplitude == pytest.approx(0.2)
    assert math.degrees(angle) == pytest.approx(30)


def test_sine_fit_needs_half_a_period():
    print("refusing a fit over 150 ps")
    phase = np.arange(0, 200, 50) * 1e-12
    with pytest.raises(MeasureError):
        detector.sine_fit(phase, np.sin(OMEGA * phase))


def test_settling_counts_cycles_to_five_percent():
    print("held values that close 80 % and 50 % of the gap each cycle")
    fast = 1 - 0.2 ** np.arange(1, 9)
    slow = 1 - 0.5 ** np.arange(1, 9)
    assert detector.settling_cycles(0.0, fast) == 2
    assert detector.settling_cycles(0.0, slow) == 5
    assert detector.settling_cycles(0.0, -fast) == 2


def test_settling_refuses_a_small_or_unfinished_step():
    print("refusing a 0.5 mV step and a step still moving at the end")
    with pytest.raises(MeasureError):
        detector.settling_cycles(0.0, np.full(6, 0.5e-3))
    with pytest.raises(MeasureError):
        detector.settling_cycles(0.0, np.linspace(0.1, 0.6, 6))


def test_zero_crossing_picks_the_rising_one_nearest():
    print("a sine crosses upwards at 20 ps and downwards at 420 ps")
    x = np.arange(-400, 401, 25) * 1e-12
    y = np.sin(OMEGA * (x - 20e-12))
    assert detector.zero_crossing(x, y) == pytest.approx(20e-12, abs=0.3e-12)
    assert detector.zero_crossing(x[::-1], y[::-1]) == pytest.approx(20e-12, abs=0.3e-12)
    with pytest.raises(MeasureError):
        detector.zero_crossing(x, np.abs(y) + 0.1)


def test_periodic_resample_wraps_round_the_period():
    print("resampling a sine measured at shifted points")
    x = (np.arange(-400, 400, 50) + 7) * 1e-12
    y = np.sin(OMEGA * x)
    grid = np.arange(-400, 401, 50) * 1e-12
    assert np.allclose(detector.periodic_resample(x, y, grid), np.sin(OMEGA * grid), atol=0.03)
    with pytest.raises(MeasureError):
        detector.periodic_resample(x[:8], y[:8], grid)


def test_largest_each_way_in_either_order():
    print("largest sourced and sunk currents wherever they sit")
    currents = np.array([10e-6, 95e-6, -40e-6, -110e-6, 3e-6])
    assert detector.largest_each_way(currents) == (pytest.approx(95e-6), pytest.approx(110e-6))
    assert detector.largest_each_way(currents[::-1]) == (pytest.approx(95e-6), pytest.approx(110e-6))
    with pytest.raises(MeasureError):
        detector.largest_each_way(np.abs(currents))


def test_flatness_is_the_largest_departure():
    print("currents 8 % low at one end and 3 % high at the other")
    assert detector.flatness([92e-6, 100e-6, 103e-6], 100e-6) == pytest.approx(0.08)
    assert detector.flatness([103e-6, 100e-6, 92e-6], 100e-6) == pytest.approx(0.08)
    with pytest.raises(MeasureError):
        detector.flatness([1e-6], 0.0)


def gates(track_open, hold_close, hold_open, track_close, cycles=6):
    """Switch gates of one sampler, as 1.2 V squares with 10 ps edges."""
    t = np.arange(0, cycles * PERIOD, 1e-12)
    phase = np.mod(t, PERIOD)

    def square(on, off):
        return np.where((phase >= on) & (phase < off) if on < off else (phase >= on) | (phase < off), 1.2, 0.0)

    tn = square(track_close, track_open)
    hn = square(hold_close, hold_open)
    return t, tn, 1.2 - tn, hn, 1.2 - hn


def test_gaps_between_track_and_hold():
    print("track opens at 100 ps, hold closes at 140, opens at 500, track closes at 560")
    t, tn, tp, hn, hp = gates(100e-12, 140e-12, 500e-12, 560e-12)
    track_open = detector.switch_edges(t, tn, tp, 0.6, False)
    track_close = detector.switch_edges(t, tn, tp, 0.6, True)
    hold_open = detector.switch_edges(t, hn, hp, 0.6, False)
    hold_close = detector.switch_edges(t, hn, hp, 0.6, True)
    assert detector.smallest_gap(track_open, hold_close) == pytest.approx(40e-12, abs=1.5e-12)
    assert detector.smallest_gap(hold_open, track_close) == pytest.approx(60e-12, abs=1.5e-12)


def test_overlap_gives_a_negative_gap():
    print("hold closing 20 ps before the track opens")
    t, tn, tp, hn, hp = gates(100e-12, 80e-12, 500e-12, 560e-12)
    track_open = detector.switch_edges(t, tn, tp, 0.6, False)
    hold_close = detector.switch_edges(t, hn, hp, 0.6, True)
    assert detector.smallest_gap(track_open, hold_close) == pytest.approx(-20e-12, abs=1.5e-12)


def test_a_gate_that_never_toggles_fails():
    print("refusing a stuck gate")
    t = np.arange(0, 4 * PERIOD, 1e-12)
    with pytest.raises(MeasureError):
        detector.switch_edges(t, np.zeros_like(t), np.zeros_like(t), 0.6, True)


def test_saturated_rows_in_either_order():
    print("largest sourced and sunk rows, the turn read forward and backward")
    currents = [10e-6, 95e-6, 40e-6, -20e-6, -87e-6, -5e-6]
    assert detector.saturated_rows(currents) == (1, 4)
    assert detector.saturated_rows(currents[::-1]) == (4, 1)


def test_saturated_rows_refuse_one_sign():
    print("refusing a turn that never sinks")
    with pytest.raises(MeasureError):
        detector.saturated_rows([1e-6, 5e-6, 3e-6])


def output_sweep():
    """A sourced current of 100 uA at 0.625 V that falls 400 uA/V above 0.9 V, and a
    sunk one of 80 uA that falls 400 uA/V below 0.3 V."""
    vout = np.arange(0.0, 1.2001, 0.005)
    sourced = 100e-6 - 400e-6 * np.clip(vout - 0.9, 0, None)
    sunk = -80e-6 + 400e-6 * np.clip(0.3 - vout, 0, None)
    return vout, sourced, sunk


def test_clip_above_and_below():
    print("10% of 100 uA lost 25 mV above 0.9 V, 10% of 80 uA lost 20 mV below 0.3 V")
    vout, sourced, sunk = output_sweep()
    assert detector.clip_voltage(vout, sourced, 0.625, upward=True) == pytest.approx(0.925, abs=1e-6)
    assert detector.clip_voltage(vout, sunk, 0.625, upward=False) == pytest.approx(0.280, abs=1e-6)


def test_clip_at_half_the_current():
    print("half of 100 uA is lost 125 mV above 0.9 V")
    vout, sourced, _ = output_sweep()
    assert detector.clip_voltage(vout, sourced, 0.625, upward=True, share=0.5) == pytest.approx(1.025, abs=1e-6)


def test_clip_refuses_a_swapped_sign_or_no_clip():
    print("refusing a sunk current searched upward, and a sweep that never clips")
    vout, sourced, sunk = output_sweep()
    with pytest.raises(MeasureError):
        detector.clip_voltage(vout, sunk, 0.625, upward=True)
    with pytest.raises(MeasureError):
        detector.clip_voltage(vout, sourced, 0.625, upward=False)
    flat = vout < 0.85
    with pytest.raises(MeasureError):
        detector.clip_voltage(vout[flat], sourced[flat], 0.625, upward=True)


def test_clip_refuses_a_garbled_sweep():
    print("refusing a nan, a falling sweep, mismatched shapes and mid-range outside the sweep")
    vout, sourced, _ = output_sweep()
    broken = sourced.copy()
    broken[10] = math.nan
    with pytest.raises(MeasureError):
        detector.clip_voltage(vout, broken, 0.625, upward=True)
    with pytest.raises(MeasureError):
        detector.clip_voltage(vout[::-1], sourced[::-1], 0.625, upward=True)
    with pytest.raises(MeasureError):
        detector.clip_voltage(vout, sourced[:-1], 0.625, upward=True)
    with pytest.raises(MeasureError):
        detector.clip_voltage(vout[vout > 0.7], sourced[vout > 0.7], 0.625, upward=True)


def test_resistance_from_a_known_current():
    print("0.25 V across 2.4 kOhm")
    assert detector.resistance(0.75, 0.5, 0.25 / 2400) == pytest.approx(2400)


def test_resistance_refuses_a_reversed_or_missing_current():
    print("refusing a reversed voltage, a zero current and a nan")
    with pytest.raises(MeasureError):
        detector.resistance(0.5, 0.75, 1e-4)
    with pytest.raises(MeasureError):
        detector.resistance(0.75, 0.5, 0.0)
    with pytest.raises(MeasureError):
        detector.resistance(0.75, 0.5, math.nan)


def test_room_at_each_end():
    print("clips at 0.95 and 0.25 V, window 0.58 to 0.67 V, jumps of 0.24 and 0.20 V")
    above, below = detector.clip_room(0.95, 0.25, 0.67, 0.58, 0.24, 0.20)
    assert above == pytest.approx(0.04)
    assert below == pytest.approx(0.13)


def test_room_refuses_swapped_edges_or_a_negative_jump():
    print("refusing swapped window edges, a negative jump and a nan")
    with pytest.raises(MeasureError):
        detector.clip_room(0.95, 0.25, 0.58, 0.67, 0.24, 0.20)
    with pytest.raises(MeasureError):
        detector.clip_room(0.95, 0.25, 0.67, 0.58, -0.24, 0.20)
    with pytest.raises(MeasureError):
        detector.clip_room(math.nan, 0.25, 0.67, 0.58, 0.24, 0.20)


def test_smaller_room_in_either_order():
    print("the end with less room, above then below")
    assert detector.smaller_room(0.03, 0.12) == ("above", 0.03)
    assert detector.smaller_room(0.12, 0.03) == ("below", 0.03)
    assert detector.smaller_room(-0.01, 0.05) == ("above", -0.01)
    with pytest.raises(MeasureError):
        detector.smaller_room(math.nan, 0.05)
