"""Tests of the behavioural loop model's measurements and deck."""

import copy
import json
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from girdclk import model
from girdclk.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = ROOT / "tests" / "cases" / "model_typical.json"
PERIOD = 800e-12


def typical():
    params = json.loads(TYPICAL.read_text())
    params.update(vdd_v=1.2, vcc_v=2.5)
    return params


def second_order(bandwidth_hint_hz, damping, step_s=20e-12, cycles=1500, before=10):
    """Step response of a type-II loop, sampled once a reference cycle, and its true figures."""
    wn = 2 * math.pi * bandwidth_hint_hz
    system = signal.lti([2 * damping * wn, wn ** 2], [1, 2 * damping * wn, wn ** 2])
    times = (np.arange(-before, cycles) + 0.5) * PERIOD
    response = np.zeros_like(times)
    after = times >= 0
    # half-cycle grid from the step, so every crossing falls on it
    fine = signal.step(system, T=np.arange(2 * cycles + 2) * PERIOD / 2)[1]
    response[after] = fine[1:2 * cycles + 1:2]
    errors = 3e-12 + step_s * (1 - response) * after
    fine = np.logspace(5, 9, 20000)
    _, h = signal.freqresp(system, w=2 * math.pi * fine)
    magnitude = np.abs(h)
    peak = 20 * math.log10(magnitude.max())
    start = int(np.argmax(magnitude))
    bandwidth = fine[start + np.nonzero(magnitude[start:] < 1 / math.sqrt(2))[0][0]]
    return times, errors, bandwidth, peak


@pytest.mark.parametrize("hint, damping", [(10e6, 0.7), (20e6, 1.2), (8e6, 0.5)])
def test_known_loop_gives_its_bandwidth_and_peaking(hint, damping):
    times, errors, bandwidth, peak = second_order(hint, damping)
    print(f"second-order loop: {bandwidth / 1e6:.2f} MHz, {peak:.2f} dB")
    f, h = model.closed_loop(times, errors, 20e-12)
    measured, peaking = model.bandwidth_peaking(f, h)
    print(f"measured {measured / 1e6:.2f} MHz, {peaking:.2f} dB")
    assert measured == pytest.approx(bandwidth, rel=0.03)
    assert peaking == pytest.approx(peak, abs=0.1)


def test_wider_loop_reads_wider():
    narrow = model.bandwidth_peaking(*model.closed_loop(*second_order(8e6, 0.7)[:2], 20e-12))[0]
    wide = model.bandwidth_peaking(*model.closed_loop(*second_order(16e6, 0.7)[:2], 20e-12))[0]
    assert wide / narrow == pytest.approx(2, rel=0.05)


def test_negative_step_gives_the_same_loop():
    times, errors, bandwidth, _ = second_order(12e6, 0.8, step_s=-30e-12)
    measured, _ = model.bandwidth_peaking(*model.closed_loop(times, errors, -30e-12))
    assert measured == pytest.approx(bandwidth, rel=0.03)


def test_step_of_the_wrong_sign_fails():
    times, errors, _, _ = second_order(12e6, 0.8)
    with pytest.raises(MeasureError):
        model.closed_loop(times, errors, -20e-12)


def test_unsettled_response_fails():
    times, errors, _, _ = second_order(12e6, 0.8, cycles=40)
    with pytest.raises(MeasureError):
        model.closed_loop(times, errors, 20e-12)


@pytest.mark.parametrize("garble", ["nan", "shape", "backwards", "no_step", "no_before"])
def test_garbled_step_response_fails(garble):
    times, errors, _, _ = second_order(12e6, 0.8)
    step = 20e-12
    if garble == "nan":
        errors[100] = np.nan
    elif garble == "shape":
        errors = errors[:-1]
    elif garble == "backwards":
        times = times[::-1].copy()
    elif garble == "no_step":
        step = 0.0
    elif garble == "no_before":
        keep = times >= 0
        times, errors = times[keep], errors[keep]
    with pytest.raises(MeasureError):
        model.closed_loop(times, errors, step)


@pytest.mark.parametrize("garble", ["flat", "nan", "short", "not_unity"])
def test_garbled_transfer_fails(garble):
    f = np.logspace(5, 9, 100)
    h = 1 / (1 + 1j * f / 20e6)
    if garble == "flat":
        h = np.ones_like(h)
    elif garble == "nan":
        h[50] = np.nan
    elif garble == "short":
        f, h = f[:5], h[:5]
    elif garble == "not_unity":
        h = h * 0.5
    with pytest.raises(MeasureError):
        model.bandwidth_peaking(f, h)


def test_first_order_transfer():
    f = np.logspace(5, 9, 400)
    bandwidth, peaking = model.bandwidth_peaking(f, 1 / (1 + 1j * f / 20e6))
    assert bandwidth == pytest.approx(20e6, rel=0.01)
    assert abs(peaking) < 0.01


@pytest.mark.parametrize("key", ["band_hz", "path_a_per_s", "c1_f", "kvco_curve"])
def test_missing_parameter_fails(key):
    params = typical()
    del params[key]
    with pytest.raises(MeasureError):
        model.checked(params)


@pytest.mark.parametrize("garble", ["short_bands", "nan_gain", "negative_c1", "positive_feedback",
                                    "falling_curve_vctrl"])
def test_garbled_parameter_fails(garble):
    params = typical()
    if garble == "short_bands":
        params["band_hz"] = params["band_hz"][:31]
    elif garble == "nan_gain":
        params["pivot_dc_a_per_s"] = float("nan")
    elif garble == "negative_c1":
        params["c1_f"] = -30e-12
    elif garble == "positive_feedback":
        params["path_a_per_s"] = {k: -v for k, v in params["path_a_per_s"].items()}
    elif garble == "falling_curve_vctrl":
        params["kvco_curve"] = params["kvco_curve"][::-1]
    with pytest.raises(MeasureError):
        model.checked(params)


def test_oscillator_formula():
    params = typical()
    band = model.nearest_band(params)
    assert abs(params["band_hz"][band] - 10e9) <= 26e6
    vctrl = model.lock_vctrl(params, band)
    assert model.frequency(params, band, vctrl) == pytest.approx(10e9, abs=1)
    # Kvco at mid-range from the curve, within the curve's own spread
    slope = (model.frequency(params, 16, 0.675) - model.frequency(params, 16, 0.575)) / 0.1
    assert slope == pytest.approx(params["kvco_hz_per_v"], rel=0.05)
    warm = model.frequency(params, band, vctrl, temperature=params["temp_c"] + 10)
    assert warm - 10e9 == pytest.approx(10 * params["drift_hz_per_c"], rel=1e-6)


def test_static_error_cancels_the_offset():
    params = typical()
    error = model.static_error(params)
    pivot = params["pivot_dc_a_per_s"]
    print(f"static error {error * 1e12:.2f} ps")
    assert error * pivot == pytest.approx(-params["pump_offset_a"], rel=0.02)
    params["pump_offset_a"] = -params["pump_offset_a"]
    assert model.static_error(params) == pytest.approx(-error, rel=1e-6)


@pytest.fixture(scope="module")
def built():
    print("building the model's Verilog-A")
    subprocess.run(["make", "-s", "model"], cwd=ROOT, check=True)


def test_step_response_on_the_deck(built, tmp_path):
    print("running a 20 ps step on the typical parameters")
    params = typical()
    times, errors = model.step_response(params, tmp_path, 20e-12, 150e-9)
    before = errors[times < 0]
    static = model.static_error(params)
    assert np.all(np.abs(before - static) < 0.05e-12)
    first = errors[times >= 0][0]
    print(f"first error after the step {first * 1e12:.2f} ps")
    assert 12e-12 < first - static < 20.5e-12
    assert abs(errors[-1] - static) < 1e-12
    late = times > 100e-9
    assert np.ptp(errors[late]) < 0.5e-12
