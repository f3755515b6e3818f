"""Tests of the clock bench's measurements."""

import importlib.util
import math
import re
from pathlib import Path

import numpy as np
import pytest

from girdclk.clock import (centre, delays, driver_supply, falling_edges, fold, headroom, largest_magnitude,
                           largest_ripple, largest_settling, mean_delay, movement, period_means, rejection_db,
                           ripple_pp, sensitivity, sine_ripples_pp, switch_openings)
from girdclk.measure import MeasureError

BENCH = Path(__file__).resolve().parent.parent / "benches" / "clock.py"
SPEC = importlib.util.spec_from_file_location("clock_bench", BENCH)
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

TANK = 100e-12

CELLS = """* test cells
.subckt chain ck tn vclk vdd vss
xn tn ck vss vss sg13_lv_nmos w=1u l=0.13u
xp tn ck mid vclk sg13_lv_pmos w=2u l=0.13u
xq mid hold vclk vclk sg13_lv_pmos w=2u l=0.13u
.ends chain
.subckt resistive ck tn vclk vdd vss
xn tn ck vss vss sg13_lv_nmos w=1u l=0.13u
xp tn ck top vdd sg13_lv_pmos w=2u l=0.13u
xr vdd top vss rppd w=1u l=3u
.ends resistive
.subckt both ck tn vclk vdd vss
xp tn ck vclk vclk sg13_lv_pmos w=2u l=0.13u
xq tn ck vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends both
.subckt floating ck tn vclk vdd vss
xn tn ck vss vss sg13_lv_nmos w=1u l=0.13u
.ends floating
"""


def square(t, falls, width, low=0.0, high=1.2, edge=10e-12):
    """High pulses of the given width that end at falls, with linear edges."""
    v = np.full_like(t, low)
    for fall in falls:
        start = fall - width
        rise = np.clip((t - (start - edge / 2)) / edge, 0, 1)
        drop = np.clip(((fall + edge / 2) - t) / edge, 0, 1)
        v = np.maximum(v, low + (high - low) * np.minimum(rise, drop))
    return v


def test_driver_supply_follows_pmos_chains_and_resistors():
    print("finding the pull-up supply of tn through a PMOS stack and through rppd")
    assert driver_supply(CELLS, "chain", "tn") == "vclk"
    assert driver_supply(CELLS, "resistive", "tn") == "vdd"


def test_driver_supply_refuses_two_supplies_none_or_no_cell():
    print("refusing a net pulled up from both supplies, from none, or in a missing cell")
    with pytest.raises(MeasureError):
        driver_supply(CELLS, "both", "tn")
    with pytest.raises(MeasureError):
        driver_supply(CELLS, "floating", "tn")
    with pytest.raises(MeasureError):
        driver_supply(CELLS, "missing", "tn")


def test_falling_edges_at_half_the_supply_beside_them():
    print("timing falling edges against half of a supply that differs from the signal's own swing")
    t = np.linspace(0, 4e-9, 40001)
    falls = np.array([0.9e-9, 1.7e-9, 2.5e-9])
    signal = square(t, falls, 0.4e-9, high=1.0, edge=20e-12)
    # half of 1.2 V is 0.6 V, 60 % up the 1 V swing, so the crossing comes 2 ps early
    found = falling_edges(t, signal, np.full_like(t, 1.2))
    assert np.allclose(found, falls - 2e-12, atol=0.05e-12)
    # the supply's own sample counts, not a fixed level
    found = falling_edges(t, signal, np.full_like(t, 0.8))
    assert np.allclose(found, falls + 2e-12, atol=0.05e-12)


def test_falling_edges_skip_rising_edges_and_keep_the_window():
    t = np.linspace(0, 4e-9, 40001)
    falls = np.array([0.9e-9, 1.7e-9, 2.5e-9])
    signal = square(t, falls, 0.4e-9)
    found = falling_edges(t, signal, np.full_like(t, 1.2), 1.0e-9, 2.0e-9)
    assert np.allclose(found, [1.7e-9], atol=0.05e-12)
    with pytest.raises(MeasureError):
        falling_edges(t, signal[:-1], np.full_like(t, 1.2))


def test_delays_from_the_latest_reference_crossing():
    print("delays of 30 ps after each tank crossing, and an edge that comes too early")
    reference = np.arange(10) * TANK
    edges = reference[[2, 5, 7]] + 30e-12
    assert np.allclose(delays(edges, reference), 30e-12)
    with pytest.raises(MeasureError):
        delays(np.array([-5e-12]), reference)
    with pytest.raises(MeasureError):
        delays(np.array([]), reference)
    with pytest.raises(MeasureError):
        delays(edges, np.array([]))


def test_wrapped_delays_average_across_the_wrap():
    print("averaging delays of 99 ps and 1 ps, which sit 2 ps apart across the wrap")
    values = np.array([99e-12, 1e-12, 99e-12, 1e-12])
    assert abs(fold(values, TANK, 0.0)).max() < 1.1e-12
    assert abs(centre(values, TANK) % TANK) < 1e-15 or abs(centre(values, TANK) - TANK) < 1e-15
    middle = mean_delay(values, TANK)
    assert abs(middle) < 1e-15 or abs(middle - TANK) < 1e-15
    assert abs(mean_delay(np.array([40e-12, 42e-12]), TANK) - 41e-12) < 1e-16
    with pytest.raises(MeasureError):
        mean_delay(np.array([]), TANK)


def test_sensitivity_known_answer_and_sign():
    print("2 ps over a 50 mV span is 40 ps/V, later at the higher supply is positive")
    assert sensitivity(12e-12, 10e-12, 0.025, TANK) == pytest.approx(40e-12 / 1.0, rel=1e-9)
    assert sensitivity(10e-12, 12e-12, 0.025, TANK) == pytest.approx(-40e-12, rel=1e-9)
    # a change across the wrap point is still small
    assert sensitivity(1e-12, 99e-12, 0.025, TANK) == pytest.approx(40e-12, rel=1e-6)
    with pytest.raises(MeasureError):
        sensitivity(1e-12, 0.0, 0.0, TANK)


def test_ripple_spread_and_fitted_sine():
    print("a 3 ps peak-to-peak sine at 20 MHz, lagging 60 degrees, over half its period")
    hz = 20e6
    times = np.arange(2e-9, 2e-9 + 0.5 / hz, 0.8e-9)
    values = 50e-12 + 1.5e-12 * np.cos(2 * np.pi * hz * (times - 2e-9) - math.radians(60))
    assert sine_ripples_pp(times, values, [hz], TANK)[0] == pytest.approx(3e-12, rel=0.01)
    assert ripple_pp(values, TANK) < 3e-12
    assert ripple_pp(np.array([99.5e-12, 0.5e-12, 99e-12]), TANK) == pytest.approx(1.5e-12, rel=1e-6)
    with pytest.raises(MeasureError):
        sine_ripples_pp(times[:3], values[:3], [hz], TANK)
    with pytest.raises(MeasureError):
        sine_ripples_pp(times[:8], values[:8], [hz], TANK)
    with pytest.raises(MeasureError):
        ripple_pp(np.array([1e-12]), TANK)


def test_two_ripples_in_one_run_are_told_apart():
    print("1 ps at 20 MHz and 4 ps at 200 MHz in one run, in both orders")
    times = np.arange(2e-9, 27e-9, 0.8e-9)
    values = (40e-12 + 0.5e-12 * np.sin(2 * np.pi * 20e6 * times + 0.3)
              + 2e-12 * np.cos(2 * np.pi * 200e6 * times + 1.1))
    slow, fast = sine_ripples_pp(times, values, [20e6, 200e6], TANK)
    assert slow == pytest.approx(1e-12, rel=0.02)
    assert fast == pytest.approx(4e-12, rel=0.02)
    fast, slow = sine_ripples_pp(times, values, [200e6, 20e6], TANK)
    assert slow == pytest.approx(1e-12, rel=0.02)
    assert fast == pytest.approx(4e-12, rel=0.02)
    with pytest.raises(MeasureError):
        sine_ripples_pp(times, values, [], TANK)


def test_largest_magnitude_in_both_orders():
    print("the largest magnitude wins, negative or not, in either order")
    assert largest_magnitude({0: 5.0, 1: -12.0, 3: 7.0}) == (1, 12.0)
    assert largest_magnitude({3: 7.0, 1: -12.0, 0: 5.0}) == (1, 12.0)
    assert largest_magnitude({0: 12.5, 1: -12.0}) == (0, 12.5)
    with pytest.raises(MeasureError):
        largest_magnitude({})
    with pytest.raises(MeasureError):
        largest_magnitude({0: float("nan")})


def test_rejection_in_db_picks_the_worst():
    print("a gain of 0.1 is 20 dB, and the larger gain is the worst rejection")
    assert rejection_db([("a", 0.1)]) == (pytest.approx(20.0), "a")
    assert rejection_db([("a", 0.01), ("b", 0.05)]) == (pytest.approx(26.0206, abs=1e-3), "b")
    assert rejection_db([("b", 0.05), ("a", 0.01)]) == (pytest.approx(26.0206, abs=1e-3), "b")
    for bad in (0.0, -0.1, float("nan")):
        with pytest.raises(MeasureError):
            rejection_db([("a", bad)])
    with pytest.raises(MeasureError):
        rejection_db([])


def test_headroom_is_the_smaller_margin():
    print("follower 0.4 V against source 0.2 V, then the other way round")
    assert headroom(2.375, 1.975, 0.45, 0.25) == pytest.approx(0.2)
    assert headroom(2.375, 2.175, 0.65, 0.25) == pytest.approx(0.2)
    assert headroom(2.375, 2.275, 0.65, 0.25) == pytest.approx(0.1)
    with pytest.raises(MeasureError):
        headroom(2.375, float("nan"), 0.45, 0.25)
    with pytest.raises(MeasureError):
        headroom(2.375, 1.975, -0.45, 0.25)


def test_supply_ripple_peaks_at_the_window_start():
    print("the SIN source's phase puts its peak at the start of the window")
    text = bench.supply_source(2.5, 20e6, 2e-9)
    level, amplitude, hz, _, _, phase = (float(x) for x in re.match(r"sin\((.*)\)", text).group(1).split())
    value = level + amplitude * math.sin(2 * math.pi * hz * 2e-9 + math.radians(phase))
    assert value == pytest.approx(2.5 + bench.RIPPLE_VPP / 2, abs=1e-9)
    assert bench.supply_source(1.2) == "1.200000"


def test_printed_values_with_brackets():
    log = "v(vclk) = 1.2034e+00\n@n.xregulator.xps.nsg13_hv_pmos[vdss] = 2.1e-01\nnote = text\n"
    found = bench.printed(log)
    assert found["v(vclk)"] == pytest.approx(1.2034)
    assert found["@n.xregulator.xps.nsg13_hv_pmos[vdss]"] == pytest.approx(0.21)
    assert "note" not in found


def test_instant_delays_on_a_known_waveform():
    print("an instant that falls 35 ps after the tank's rising crossing, measured through the bench")
    t = np.linspace(0, 4e-9, 80001)
    tank = 0.4 * np.sin(2 * np.pi * t / TANK)
    falls = np.arange(1.0e-9, 3.9e-9, 0.8e-9) + 35e-12
    data = {"time": t, "v(tank_p)": 2.5 + tank / 2, "v(tank_n)": 2.5 - tank / 2,
            "v(tn)": square(t, falls, 0.3e-9), "v(vclk)": np.full_like(t, 1.2)}
    found = bench.instant_delays(data, {0: ("tn", "vclk")}, 0.5e-9, 4e-9)
    edges, values = found[0]
    assert np.allclose(values, 35e-12, atol=0.05e-12)
    assert np.allclose(edges, falls, atol=0.05e-12)
    with pytest.raises(MeasureError):
        bench.instant_delays({"time": t, "v(tank_p)": tank}, {0: ("tn", "vclk")}, 0.5e-9, 4e-9)


def test_switch_opens_when_the_later_half_turns_off():
    print("NMOS gate falls through in + 0.5 V at 0.958 ns, PMOS gate rises through in - 0.4 V at 0.987 ns")
    t = np.linspace(0, 2e-9, 20001)
    signal = np.full_like(t, 0.6)
    gate_n = np.interp(t, [0, 0.95e-9, 1.05e-9, 2e-9], [1.2, 1.2, 0.0, 0.0])
    gate_p = np.interp(t, [0, 0.97e-9, 1.07e-9, 2e-9], [0.0, 0.0, 1.2, 1.2])
    opens = switch_openings(t, gate_n, gate_p, signal, 0.5, 0.4)
    n_off = 0.95e-9 + 0.1e-9 * (1.2 - 1.1) / 1.2
    p_off = 0.97e-9 + 0.1e-9 * 0.2 / 1.2
    assert opens == pytest.approx([max(n_off, p_off)], abs=0.02e-12)
    print("with the halves swapped in time, the NMOS turn-off is the later one")
    late_n = np.interp(t, [0, 1.05e-9, 1.15e-9, 2e-9], [1.2, 1.2, 0.0, 0.0])
    opens = switch_openings(t, late_n, gate_p, signal, 0.5, 0.4)
    assert opens == pytest.approx([1.05e-9 + 0.1e-9 * 0.1 / 1.2], abs=0.02e-12)
    print("a signal 50 mV higher turns the NMOS half off 4.2 ps earlier")
    early = switch_openings(t, late_n, gate_p, signal + 0.05, 0.5, 0.4)
    assert opens[0] - early[0] == pytest.approx(0.1e-9 * 0.05 / 1.2, abs=0.02e-12)
    print("with the signal too high for the NMOS half, the PMOS half alone opens the switch")
    high = np.full_like(t, 0.9)
    alone = switch_openings(t, gate_n, gate_p, high, 0.5, 0.4)
    assert alone == pytest.approx([0.97e-9 + 0.1e-9 * 0.5 / 1.2], abs=0.02e-12)


def test_switch_openings_refuse_bad_input():
    t = np.linspace(0, 2e-9, 2001)
    flat = np.full_like(t, 0.6)
    ramp = np.interp(t, [0, 1e-9, 1.1e-9, 2e-9], [1.2, 1.2, 0.0, 0.0])
    with pytest.raises(MeasureError):
        switch_openings(t, flat, flat, flat, 0.5, 0.4)
    with pytest.raises(MeasureError):
        switch_openings(t, ramp, 1.2 - ramp, flat, float("nan"), 0.4)
    with pytest.raises(MeasureError):
        switch_openings(t, ramp, 1.2 - ramp, flat, 0.5, -0.4)
    with pytest.raises(MeasureError):
        switch_openings(t, ramp[:-1], 1.2 - ramp, flat, 0.5, 0.4)


def test_largest_ripple_in_both_orders():
    print("the largest ripple wins in either order")
    assert largest_ripple({1: 2.5, 4: 7.25, 7: 3.0}) == (4, 7.25)
    assert largest_ripple({7: 3.0, 4: 7.25, 1: 2.5}) == (4, 7.25)
    assert largest_ripple({0: 7.5, 1: 7.25}) == (0, 7.5)
    assert largest_ripple({1: 7.25, 0: 7.5}) == (0, 7.5)
    for bad in ({}, {0: 1.0, 1: float("nan")}, {0: None, 1: 2.0}, {0: -1.0, 1: 2.0}):
        with pytest.raises(MeasureError):
            largest_ripple(bad)


def test_largest_settling_in_both_orders():
    print("a 6 ps spread in one run beats a 2 ps spread in the other, in either order")
    wide = TANK * 0.3 + np.array([0.0, 6e-12, 3e-12])
    narrow = TANK * 0.3 + np.array([0.0, 2e-12, 1e-12])
    run, k, value = largest_settling({"up": {0: narrow, 1: narrow}, "down": {0: narrow, 1: wide}}, TANK)
    assert (run, k) == ("down", 1) and value == pytest.approx(6e-12)
    run, k, value = largest_settling({"down": {1: wide, 0: narrow}, "up": {1: narrow, 0: narrow}}, TANK)
    assert (run, k) == ("down", 1) and value == pytest.approx(6e-12)
    print("a spread across the wrap is still 6 ps")
    wrapped = np.array([TANK - 3e-12, 3e-12])
    assert largest_settling({"up": {0: wrapped}}, TANK)[2] == pytest.approx(6e-12)
    for bad in ({}, {"up": {}}, {"up": {0: None}}, {"up": {0: np.array([1e-12, np.nan])}}):
        with pytest.raises(MeasureError):
            largest_settling(bad, TANK)


def test_movement_sign_and_wrap():
    print("an instant 0.8 ps later at 300 ns reads +0.8 ps, and earlier reads negative")
    early = np.full(5, 40e-12)
    assert movement(early, early + 0.8e-12, TANK) == pytest.approx(0.8e-12)
    assert movement(early + 0.8e-12, early, TANK) == pytest.approx(-0.8e-12)
    assert movement(np.full(3, TANK - 0.5e-12), np.full(3, 0.5e-12), TANK) == pytest.approx(1e-12)
    for bad in (np.array([]), np.array([np.nan, 40e-12])):
        with pytest.raises(MeasureError):
            movement(early, bad, TANK)
        with pytest.raises(MeasureError):
            movement(bad, early, TANK)


def test_period_means_of_a_ramp_and_a_ripple():
    print("a 1.25 GHz ripple averages out, and a ramp averages to its mid-period value")
    period = 0.8e-9
    t = np.linspace(0, 10e-9, 100001)
    ripple = 1.2 + 0.05 * np.sin(2 * np.pi * t / period) + 1e6 * t
    means = period_means(t, ripple, period, 1e-9, 5e-9)
    assert means.size == 5
    expected = 1.2 + 1e6 * (1e-9 + period * (np.arange(5) + 0.5))
    assert np.allclose(means, expected, atol=1e-6)
    with pytest.raises(MeasureError):
        period_means(t, ripple, period, 9.5e-9, 12e-9)
    with pytest.raises(MeasureError):
        period_means(t, ripple[:-1], period, 1e-9, 5e-9)


def test_switch_openings_keep_the_last_of_a_close_pair():
    print("an overdrive that touches zero 150 ps before the real opening counts once, at the opening")
    t = np.linspace(0, 2e-9, 20001)
    signal = np.full_like(t, 0.6)
    gate_n = np.interp(t, [0, 0.8e-9, 0.85e-9, 0.9e-9, 0.95e-9, 1.0e-9, 1.1e-9, 2e-9],
                       [1.2, 1.2, 1.0, 1.0, 1.2, 1.2, 0.0, 0.0])
    gate_p = np.zeros_like(t) + 1.2
    both = switch_openings(t, gate_n, gate_p, signal, 0.5, 0.4)
    assert both.size == 2
    last = switch_openings(t, gate_n, gate_p, signal, 0.5, 0.4, min_gap=0.4e-9)
    assert last == pytest.approx([1.0e-9 + 0.1e-9 * 0.1 / 1.2], abs=0.02e-12)
