"""Tests of the reference spur measurements."""

import math

import numpy as np
import pytest

from girdclk.measure import MeasureError
from girdclk.spur import harmonic_amplitudes, kvco, spur_dbc, worst_spur

PERIOD = 800e-12


def record(tones, cycles=10, step=3e-12, start=0.0, drift=0.0, offset=0.6):
    """Time and value of a sum of (frequency, amplitude, phase) tones on a drifting level."""
    t = np.arange(start, start + cycles * PERIOD + step / 2, step)
    v = offset + drift * (t - start)
    for frequency, amplitude, phase in tones:
        v = v + amplitude * np.cos(2 * np.pi * frequency * t + phase)
    return t, v


def test_harmonics_read_their_peak_amplitude():
    print("3 mV at the reference and 1 mV at its fourth harmonic read as peak volts")
    t, v = record([(1.25e9, 3e-3, 0.3), (5e9, 1e-3, -1.1)])
    found = harmonic_amplitudes(t, v, PERIOD, 2 * PERIOD, 6, 10e9)
    assert sorted(found) == list(range(1, 9))
    assert found[1] == pytest.approx(3e-3, rel=2e-3)
    assert found[4] == pytest.approx(1e-3, rel=5e-3)
    for k in (2, 3, 5, 6, 7, 8):
        assert found[k] < 2e-6


def test_tenth_gigahertz_is_the_last_harmonic():
    print("a tone at 10 GHz is harmonic 8 and reads its amplitude")
    t, v = record([(10e9, 2e-3, 0.0)], step=1e-12)
    found = harmonic_amplitudes(t, v, PERIOD, PERIOD, 8, 10e9)
    assert max(found) == 8
    assert found[8] == pytest.approx(2e-3, rel=1e-2)


def test_a_window_that_is_not_aligned_to_the_record_still_spans_whole_cycles():
    print("the window starts between samples and the record runs past its end")
    t, v = record([(1.25e9, 5e-3, 1.0)], cycles=12, step=2.7e-12)
    found = harmonic_amplitudes(t, v, PERIOD, 1.37 * PERIOD, 8, 10e9)
    assert found[1] == pytest.approx(5e-3, rel=2e-3)


def test_a_drift_of_c1_is_taken_out():
    print("a 2 mV/ns ramp under a 1 mV tone leaves the tone's amplitude")
    t, v = record([(2.5e9, 1e-3, 0.7)], drift=2e6)
    found = harmonic_amplitudes(t, v, PERIOD, PERIOD, 8, 10e9)
    assert found[2] == pytest.approx(1e-3, rel=5e-3)
    assert found[1] < 5e-6


def test_a_settling_drift_is_taken_out():
    print("10 mV settling with a time constant of four periods under a 0.2 mV tone")
    t, v = record([(1.25e9, 0.2e-3, 0.4)], cycles=14)
    v = v + 10e-3 * np.exp(-t / (4 * PERIOD))
    found = harmonic_amplitudes(t, v, PERIOD, 4 * PERIOD, 8, 10e9)
    assert found[1] == pytest.approx(0.2e-3, rel=0.05)
    assert found[2] < 5e-6


def test_an_off_bin_tone_is_no_harmonic():
    print("a tone halfway between the second and third harmonics reads on neither")
    t, v = record([(2.5 * 1.25e9, 4e-3, 0.2), (1.25e9, 1e-3, 0.0)])
    found = harmonic_amplitudes(t, v, PERIOD, PERIOD, 8, 10e9)
    assert found[2] < 1e-5
    assert found[3] < 1e-5
    assert found[1] == pytest.approx(1e-3, rel=5e-3)


def test_spectrum_fails_on_a_short_or_garbled_record():
    print("a record shorter than the window, a NaN, a backwards time and unequal arrays")
    t, v = record([(1.25e9, 1e-3, 0.0)], cycles=4)
    with pytest.raises(MeasureError):
        harmonic_amplitudes(t, v, PERIOD, PERIOD, 4, 10e9)
    broken = v.copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError):
        harmonic_amplitudes(t, broken, PERIOD, 0.0, 3, 10e9)
    with pytest.raises(MeasureError):
        harmonic_amplitudes(t[::-1], v, PERIOD, 0.0, 3, 10e9)
    with pytest.raises(MeasureError):
        harmonic_amplitudes(t, v[:-1], PERIOD, 0.0, 3, 10e9)
    with pytest.raises(MeasureError):
        harmonic_amplitudes([], [], PERIOD, 0.0, 3, 10e9)
    with pytest.raises(MeasureError):
        harmonic_amplitudes(t, v, PERIOD, 0.0, 2, 10e9)


def test_spectrum_fails_on_a_record_too_coarse_for_the_harmonics():
    print("one sample every 200 ps cannot give harmonics up to 10 GHz")
    t, v = record([(1.25e9, 1e-3, 0.0)], step=200e-12)
    with pytest.raises(MeasureError):
        harmonic_amplitudes(t, v, PERIOD, 0.0, 8, 10e9)


def test_spur_of_a_known_ripple():
    print("300 MHz/V and 10 mV at 1.25 GHz give -58.42 dBc, and the same at 2.5 GHz 6.02 dB less")
    assert spur_dbc(300e6, 10e-3, 1, 1.25e9) == pytest.approx(20 * math.log10(1.2e-3), abs=1e-9)
    assert spur_dbc(300e6, 10e-3, 1, 1.25e9) == pytest.approx(-58.416, abs=1e-3)
    assert spur_dbc(300e6, 10e-3, 2, 1.25e9) == pytest.approx(-64.437, abs=1e-3)
    assert spur_dbc(300e6, 20e-3, 1, 1.25e9) == pytest.approx(-52.396, abs=1e-3)
    assert spur_dbc(600e6, 10e-3, 1, 1.25e9) == pytest.approx(-52.396, abs=1e-3)


def test_spur_fails_on_bad_figures():
    print("no ripple, a falling gain, a harmonic of zero and a NaN")
    for args in ((300e6, 0.0, 1, 1.25e9), (-300e6, 1e-3, 1, 1.25e9), (300e6, 1e-3, 0, 1.25e9),
                 (300e6, math.nan, 1, 1.25e9), (300e6, 1e-3, 1.5, 1.25e9)):
        with pytest.raises(MeasureError):
            spur_dbc(*args)


def test_worst_spur_in_both_orders():
    print("the highest spur wins whichever harmonic it sits on")
    assert worst_spur({1: -60.0, 2: -48.5, 3: -70.0}) == (2, -48.5)
    assert worst_spur({1: -48.5, 2: -60.0, 3: -70.0}) == (1, -48.5)
    assert worst_spur({1: -70.0, 2: -60.0, 3: -48.5}) == (3, -48.5)
    with pytest.raises(MeasureError):
        worst_spur({})
    with pytest.raises(MeasureError):
        worst_spur({1: -60.0, 2: math.nan})


def test_worst_spur_from_unequal_ripple_in_both_orders():
    print("2 mV at 1.25 GHz against 3 mV at 2.5 GHz: the first is higher, and swapped the second")
    low = {k: spur_dbc(300e6, volts, k, 1.25e9) for k, volts in {1: 2e-3, 2: 3e-3}.items()}
    assert worst_spur(low)[0] == 1
    high = {k: spur_dbc(300e6, volts, k, 1.25e9) for k, volts in {1: 3e-3, 2: 2e-3}.items()}
    assert worst_spur(high)[0] == 1
    steep = {k: spur_dbc(300e6, volts, k, 1.25e9) for k, volts in {1: 2e-3, 2: 5e-3}.items()}
    assert worst_spur(steep)[0] == 2


def test_kvco_from_two_points():
    print("27 MHz over 90 mV is 300 MHz/V, and a falling or garbled pair fails")
    assert kvco(9.9865e9, 10.0135e9, 0.58, 0.67) == pytest.approx(300e6, rel=1e-9)
    with pytest.raises(MeasureError):
        kvco(10.0135e9, 9.9865e9, 0.58, 0.67)
    with pytest.raises(MeasureError):
        kvco(9.9865e9, 10.0135e9, 0.67, 0.58)
    with pytest.raises(MeasureError):
        kvco(math.nan, 10.0135e9, 0.58, 0.67)
