"""Tests of the detector fit's measurements."""

import math

import numpy as np
import pytest

from girdclk import detector_fit as fit
from girdclk.measure import MeasureError
from girdclk.sampler import PHASES

PERIOD = 800e-12


def test_central_slope_and_its_order():
    print("held samples 10 mV apart across 50 ps")
    slope = fit.central_slope(0.50, 0.505, 0.51, (-25e-12, 0.0, 25e-12))
    assert slope == pytest.approx(0.01 / 50e-12)
    with pytest.raises(MeasureError):
        fit.central_slope(0.50, 0.505, 0.51, (25e-12, 0.0, -25e-12))
    with pytest.raises(MeasureError):
        fit.central_slope(0.50, float("nan"), 0.51, (-25e-12, 0.0, 25e-12))


def test_path_gain_keeps_the_pump_sign():
    print("path 4 with its drains unswapped reads negative")
    slopes = {k: 1e9 for k in PHASES}
    gm = {k: 1e-4 for k in PHASES}
    gm[4] = -1e-4
    gains = fit.path_gains(slopes, gm)
    assert gains[0] == pytest.approx(1e5)
    assert gains[4] == pytest.approx(-1e5)
    del gm[7]
    with pytest.raises(MeasureError):
        fit.path_gains(slopes, gm)


def test_pivot_gain_from_the_zeroed_step():
    print("5.4 uA over 20 ps is 0.27 uA/ps")
    assert fit.pivot_gain(1e-6, 6.4e-6, 25e-12, 45e-12) == pytest.approx(0.27e6)
    assert fit.pivot_gain(6.4e-6, 1e-6, 25e-12, 45e-12) == pytest.approx(-0.27e6)
    with pytest.raises(MeasureError):
        fit.pivot_gain(1e-6, 6.4e-6, 45e-12, 25e-12)


def synthetic_step(delay, tau, size=5e-6, ripple=8e-6):
    """Pump current with a kick every cycle and a delayed lag after the sampling instant at 4 ns."""
    t = np.arange(0, 8e-9, 2e-12)
    instants = np.arange(0.4e-9, 8e-9, PERIOD)
    since = t - instants[np.maximum(np.searchsorted(instants, t, side="right") - 1, 0)]
    kick = ripple * np.exp(-since / 60e-12) * (t >= instants[0])
    step_at = instants[4]
    lag = size * fit.delayed_lag(t - step_at, delay, tau)
    return t, 3e-6 + kick + lag, instants, step_at


def test_delay_and_lag_of_a_known_step():
    print("0.6 ns delay and 0.5 ns lag under a kick every cycle")
    t, current, instants, step_at = synthetic_step(0.6e-9, 0.5e-9)
    times, response = fit.step_response(t, current, instants, step_at, t[-1])
    delay, tau = fit.delay_and_lag(times, response)
    assert delay == pytest.approx(0.6e-9, rel=0.05)
    assert tau == pytest.approx(0.5e-9, rel=0.1)


def test_delay_and_lag_tell_a_factor_of_two():
    print("the lag doubled to 1 ns, the delay halved to 0.3 ns")
    t, current, instants, step_at = synthetic_step(0.3e-9, 1e-9)
    times, response = fit.step_response(t, current, instants, step_at, t[-1])
    delay, tau = fit.delay_and_lag(times, response)
    assert delay == pytest.approx(0.3e-9, rel=0.1)
    assert tau == pytest.approx(1e-9, rel=0.1)


def test_step_response_refuses_a_flat_current():
    print("no step in the current")
    t, current, instants, step_at = synthetic_step(0.6e-9, 0.5e-9, size=0.0)
    with pytest.raises(MeasureError):
        fit.step_response(t, current, instants, step_at, t[-1])
    with pytest.raises(MeasureError):
        fit.step_response(t, current, instants[instants > step_at], step_at, t[-1])


def test_delay_and_lag_refuses_noise():
    print("a response that never rises")
    t = np.linspace(0, 3e-9, 200)
    with pytest.raises(MeasureError):
        fit.delay_and_lag(t, np.zeros_like(t))
    with pytest.raises(MeasureError):
        fit.delay_and_lag(t[:5], t[:5])


def ideal_paths(sign=1.0):
    omega = 2 * math.pi / PERIOD
    gm = {k: sign * 1e-4 * math.cos(k * math.pi / 4) for k in PHASES}
    gains = {k: gm[k] * 0.3 * omega * math.cos(k * math.pi / 4) for k in PHASES}
    return gm, gains


def test_sine_states_pick_both_extremes_in_both_orders():
    print("ideal cosine weights, then every path gain inverted")
    inputs = {k: 0.6 for k in PHASES}
    gm, gains = ideal_paths()
    states, extremes = fit.sine_states(inputs, gains, gm)
    assert extremes["up"] > 0 > extremes["down"]
    assert extremes["up"] == pytest.approx(-extremes["down"], abs=3e-12)
    assert states["up"][0] > 0.6 > states["down"][0]
    assert states["up"][4] < 0.6 < states["down"][4]
    states, swapped = fit.sine_states(inputs, {k: -gain for k, gain in gains.items()}, gm)
    assert swapped["up"] == pytest.approx(extremes["down"], abs=3e-12)
    assert swapped["down"] == pytest.approx(extremes["up"], abs=3e-12)


def test_filter_values_of_a_known_filter():
    print("2.9 kOhm with 30 pF, beside 0.4 pF, and C1 doubled")
    admittance = fit.filter_admittance(fit.FILTER_HZ, 2900.0, 30e-12, 0.4e-12)
    assert fit.filter_values(fit.FILTER_HZ, admittance) == pytest.approx((2900.0, 30e-12, 0.4e-12), rel=1e-3)
    admittance = fit.filter_admittance(fit.FILTER_HZ, 2900.0, 60e-12, 0.4e-12)
    assert fit.filter_values(fit.FILTER_HZ, admittance)[1] == pytest.approx(60e-12, rel=1e-3)


def test_filter_values_refuse_a_bare_capacitor():
    print("a lone capacitor and a garbled point")
    s = 2j * math.pi * np.array(fit.FILTER_HZ)
    with pytest.raises(MeasureError):
        fit.filter_values(fit.FILTER_HZ, s * 1e-12)
    admittance = fit.filter_admittance(fit.FILTER_HZ, 2900.0, 30e-12, 0.4e-12)
    admittance[2] = np.nan
    with pytest.raises(MeasureError):
        fit.filter_values(fit.FILTER_HZ, admittance)


def test_corner_of_a_known_high_pass():
    print("a 50 kHz high-pass that passes 0.95")
    f = np.geomspace(100, 1e9, 300)
    gain = 0.95 * np.abs(1j * f / 50e3 / (1 + 1j * f / 50e3))
    assert fit.corner_frequency(f, gain) == pytest.approx(50e3, rel=0.02)
    assert fit.corner_frequency(f, 0.95 * np.abs(1j * f / 100e3 / (1 + 1j * f / 100e3))) == \
        pytest.approx(100e3, rel=0.02)
    with pytest.raises(MeasureError):
        fit.corner_frequency(f, np.full_like(f, 0.95))


def test_worst_instant_in_both_orders():
    print("the largest magnitude, signed, wherever it lies")
    figures = {k: 1e-12 for k in PHASES}
    figures[1] = -5e-12
    assert fit.worst_instant(figures) == pytest.approx(-5e-12)
    figures[1], figures[7] = 1e-12, 5e-12
    assert fit.worst_instant(figures) == pytest.approx(5e-12)
    del figures[3]
    with pytest.raises(MeasureError):
        fit.worst_instant(figures)


def test_kick_sensitivity_and_its_supply_transfer():
    print("-400 ps/V of vclk, then through a transfer of 0.1 at 90 degrees")
    levels = 1.2 - np.array([0.0, 0.0, 0.01, 0.02, 0.015, 0.008])
    delays = 50e-12 - 400e-12 * (levels - 1.2)
    assert fit.kick_sensitivity(delays, levels) == pytest.approx(-400e-12)
    with pytest.raises(MeasureError):
        fit.kick_sensitivity(delays, np.full_like(levels, 1.2))
    assert fit.supply_transfer(30e-12, -400e-12, 0.1j) == pytest.approx(50e-12)
    assert fit.supply_transfer(30e-12, -400e-12, 0.0) == pytest.approx(30e-12)


def test_spectrum_squares_the_density():
    print("a noise density of 1 nV/sqrt(Hz)")
    f, density = fit.spectrum({"frequency": np.array([1e3, 1e4, 1e5]), "onoise_spectrum": np.full(3, 1e-9)},
                              "onoise_spectrum")
    assert density == pytest.approx(np.full(3, 1e-18))
    with pytest.raises(MeasureError):
        fit.spectrum({"frequency": np.array([1e3, 1e4, 1e5])}, "onoise_spectrum")


def test_probe_subcircuit_brings_out_a_node():
    print("the hold node of a small cell")
    text = ".subckt cell in out vss\nr1 in hold 1k\nc1 hold out 1p\n.ends cell\n"
    probe = fit.probe_subcircuit(text, "cell", "hold")
    assert probe.splitlines()[0].split() == [".subckt", "cell_probe", "in", "out", "vss", "hold"]
    assert "r1 in hold 1k" in probe and probe.rstrip().endswith(".ends cell_probe")
    with pytest.raises(MeasureError):
        fit.probe_subcircuit(text, "cell", "track")
    with pytest.raises(MeasureError):
        fit.probe_subcircuit(text, "nokit", "hold")


def test_crossing_slew_of_a_known_wave():
    print("a 0.3 V peak square wave with 30 ps edges, then twice its size")
    t = np.arange(0, 4e-9, 1e-12)
    phase = np.mod(t, PERIOD)
    v = np.interp(phase, [0, 100e-12, 130e-12, 500e-12, 530e-12, PERIOD], [-0.3, -0.3, 0.3, 0.3, -0.3, -0.3])
    assert fit.crossing_slew(t, v) == pytest.approx(0.6 / 30e-12, rel=0.01)
    assert fit.crossing_slew(t, 2 * v) == pytest.approx(1.2 / 30e-12, rel=0.01)
    with pytest.raises(MeasureError):
        fit.crossing_slew(t, np.full_like(t, 0.3))


def test_instant_density_of_white_noise():
    print("1 nV^2/Hz to 10 GHz at the output, a gain of 10 and 2 V/ns, folded at 1.25 GHz")
    f = np.geomspace(1e3, 10e9, 400)
    density = np.full_like(f, 1e-18)
    _, jitter = fit.instant_density(f, density, 10.0, 2e9)
    own = 1e-18 / (10 * 2e9) ** 2
    folded = 1e-18 * (10e9 - 1e3) / (10 * 2e9) ** 2 / 625e6
    assert jitter == pytest.approx(np.full_like(f, own + folded), rel=1e-3)
    _, faster = fit.instant_density(f, density, 10.0, 4e9)
    assert faster == pytest.approx(jitter / 4, rel=1e-6)
    _, louder = fit.instant_density(f, density, 5.0, 2e9)
    assert louder == pytest.approx(jitter * 4, rel=1e-6)
    with pytest.raises(MeasureError):
        fit.instant_density(f, density, 10.0, 0.0)
    with pytest.raises(MeasureError):
        fit.instant_density(f[::-1], density, 10.0, 2e9)


def test_drift_rate_of_a_known_leak():
    print("a held node losing 1 mV/us, read after 50 ns")
    t = np.linspace(0, 1e-6, 101)
    state = 0.6 - 1e3 * t
    state[0] = 0.62
    assert fit.drift_rate(t, state, 50e-9, 1e-6) == pytest.approx(-1e3)
    assert fit.drift_rate(t, 2 * state, 50e-9, 1e-6) == pytest.approx(-2e3)
    with pytest.raises(MeasureError):
        fit.drift_rate(t, state, 50e-9, 2e-6)


def test_lock_state_from_the_zeroed_segment():
    print("vcm, the pivot's held sample and each output's operating point")
    t = np.linspace(0, 4e-9, 401)
    data = {"time": t, "v(vcm)": np.full_like(t, 0.566)}
    for k in PHASES[1:]:
        data[f"v(s{k})"] = np.where(t > 0, 0.55 + 0.001 * k, 0.5666)
    zeroed = {"end": 3e-9, "samples": {0: [0.58, 0.593]}, "holds": {k: [0.7, 0.3 + 0.01 * k] for k in PHASES}}
    state = fit.lock_state(data, zeroed)
    assert state["vcm"] == pytest.approx(0.566)
    assert state["inputs"][0] == pytest.approx(0.593)
    assert state["inputs"][4] == pytest.approx(0.5666)
    assert state["holds"][5] == pytest.approx(0.35) and state["holds"][0] == pytest.approx(0.593)
    zeroed["samples"][0][-1] = float("nan")
    with pytest.raises(MeasureError):
        fit.lock_state(data, zeroed)
