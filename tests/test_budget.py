"""Tests of the jitter and supply budgets."""

import copy
import math

import numpy as np
import pytest

from girdclk import budget
from girdclk.measure import MeasureError

F_HZ = np.geomspace(1e3, 1e9, 601)
BAND = budget.JITTER_STOP_HZ - budget.JITTER_START_HZ
KELVIN = 300.0


def second_order(f_hz, bandwidth_hz=20e6, damping=0.7):
    s = 2j * math.pi * np.asarray(f_hz)
    natural = 2 * math.pi * bandwidth_hz
    return (2 * damping * natural * s + natural ** 2) / (s ** 2 + 2 * damping * natural * s + natural ** 2)


def params():
    flat = {"1000000": 0.0, "20000000": 0.0, "200000000": 0.0}
    return {
        "temp_c": KELVIN - 273.15,
        "kvco_hz_per_v": 280e6,
        "path_a_per_s": {"0": 1e6, "1": 0.5e6, "3": 0.3e6, "4": 0.7e6, "5": 0.3e6, "7": 0.2e6},
        "osc_phase_noise": [[1e3, -300.0], [1e9, -300.0]],
        "pump_noise_a2_per_hz": [[1e3, 0.0], [1e9, 0.0]],
        "r_ohm": 2400.0,
        "c1_f": 30e-12,
        "c2_f": 0.4e-12,
        "push_vdd_hz_per_v": {"1000000": 0.0, "200000000": 0.0},
        "push_vcc_hz_per_v": {"1000000": 0.0, "200000000": 0.0},
        "clock_s_per_v": {"vdd": dict(flat, **{"0": 0.0}), "vcc": dict(flat, **{"0": 0.0})},
        "pump_a_per_v": {"vdd": 0.0, "vcc": 0.0},
    }


def test_white_phase_noise_integrates_to_known_rms():
    print("oscillator at -110 dBc/Hz, flat, with the loop open")
    chosen = params()
    chosen["osc_phase_noise"] = [[1e3, -110.0], [1e9, -110.0]]
    _, shares = budget.jitter_ps(chosen, F_HZ, np.zeros_like(F_HZ))
    expected = math.sqrt(2e-11 * BAND) / (2 * math.pi * 10e9) * 1e12
    assert shares["oscillator"] == pytest.approx(expected, rel=1e-3)


def test_closed_loop_removes_the_oscillator_and_passes_the_pump():
    print("pump at 1e-22 A^2/Hz through H = 1 with Kpd 3 uA/ps")
    chosen = params()
    chosen["osc_phase_noise"] = [[1e3, -110.0], [1e9, -110.0]]
    chosen["pump_noise_a2_per_hz"] = [[1e3, 1e-22], [1e9, 1e-22]]
    total, shares = budget.jitter_ps(chosen, F_HZ, np.ones_like(F_HZ))
    expected = math.sqrt(1e-22 * BAND) / 3e6 * 1e12
    assert shares["oscillator"] == pytest.approx(0.0, abs=1e-9)
    assert shares["pump"] == pytest.approx(expected, rel=1e-3)
    assert total == pytest.approx(math.sqrt(sum(v ** 2 for v in shares.values())))


def test_half_the_detector_gain_doubles_the_pump_jitter():
    print("path gains halved")
    chosen = params()
    chosen["pump_noise_a2_per_hz"] = [[1e3, 1e-22], [1e9, 1e-22]]
    _, full = budget.jitter_ps(chosen, F_HZ, np.ones_like(F_HZ))
    chosen["path_a_per_s"] = {k: v / 2 for k, v in chosen["path_a_per_s"].items()}
    _, half = budget.jitter_ps(chosen, F_HZ, np.ones_like(F_HZ))
    assert half["pump"] == pytest.approx(2 * full["pump"], rel=1e-6)


def test_reference_source_at_the_crossing_slope():
    print("50 ohm source noise at 2.36 mV/ps, H = 1")
    _, shares = budget.jitter_ps(params(), F_HZ, np.ones_like(F_HZ))
    expected = math.sqrt(budget.BOLTZMANN * KELVIN * 50 * BAND) / 2.36e9 * 1e12
    assert shares["reference_source"] == pytest.approx(expected, rel=1e-3)


def test_filter_resistor_is_silent_inside_a_perfect_loop_and_grows_with_r():
    print("filter resistor with H = 1, then open with R doubled")
    _, closed = budget.jitter_ps(params(), F_HZ, np.ones_like(F_HZ))
    assert closed["filter_resistor"] == pytest.approx(0.0, abs=1e-12)
    chosen = params()
    _, single = budget.jitter_ps(chosen, F_HZ, np.zeros_like(F_HZ))
    chosen["r_ohm"] *= 2
    _, double = budget.jitter_ps(chosen, F_HZ, np.zeros_like(F_HZ))
    assert double["filter_resistor"] > 1.2 * single["filter_resistor"]


def test_instants_counted_only_when_given():
    print("instant noise absent, then 1e-26 s^2/Hz flat")
    _, shares = budget.jitter_ps(params(), F_HZ, np.ones_like(F_HZ))
    assert "instants" not in shares
    assert budget.missing_sources(shares) == ["instants"]
    with pytest.raises(MeasureError):
        budget.missing_sources(dict(shares, counter=0.1))
    chosen = params()
    chosen["instant_noise_s2_per_hz"] = [[1e3, 1e-26], [1e9, 1e-26]]
    _, shares = budget.jitter_ps(chosen, F_HZ, np.ones_like(F_HZ))
    assert shares["instants"] == pytest.approx(math.sqrt(1e-26 * BAND) * 1e12, rel=1e-3)
    assert budget.missing_sources(shares) == []


def test_single_instant_path_gives_known_peak_to_peak():
    print("30 ps/V on vcc through H = 1 gives 0.6 ps for 20 mVpp")
    chosen = params()
    chosen["clock_s_per_v"]["vcc"] = {"0": 30e-12, "1000000": 30e-12, "20000000": 30e-12, "200000000": 30e-12}
    pp, _, shares = budget.supply_pj_ps(chosen, F_HZ, np.ones_like(F_HZ), "vcc")
    assert pp == pytest.approx(0.6, rel=1e-6)
    assert shares["instants"] == pytest.approx(0.6, rel=1e-6)
    assert shares["pushing"] == pytest.approx(0.0, abs=1e-12)
    pp, _, _ = budget.supply_pj_ps(chosen, F_HZ, np.ones_like(F_HZ), "vdd")
    assert pp == pytest.approx(0.0, abs=1e-12)


def test_worst_frequency_in_both_orders():
    print("instants larger at 1 MHz, then larger at 200 MHz")
    chosen = params()
    chosen["clock_s_per_v"]["vdd"] = {"1000000": 60e-12, "20000000": 40e-12, "200000000": 30e-12}
    pp, worst, _ = budget.supply_pj_ps(chosen, F_HZ, np.ones_like(F_HZ), "vdd")
    assert worst == pytest.approx(1e6, rel=1e-6)
    assert pp == pytest.approx(1.2, rel=1e-6)
    chosen["clock_s_per_v"]["vdd"] = {"1000000": 30e-12, "20000000": 40e-12, "200000000": 60e-12}
    pp, worst, _ = budget.supply_pj_ps(chosen, F_HZ, np.ones_like(F_HZ), "vdd")
    assert worst == pytest.approx(200e6, rel=1e-6)
    assert pp == pytest.approx(1.2, rel=1e-6)


def test_pushing_through_a_second_order_loop():
    print("40 MHz/V of vcc pushing through a 20 MHz second-order loop")
    chosen = params()
    chosen["push_vcc_hz_per_v"] = {"1000000": 40e6, "200000000": 40e6}
    pp, worst, shares = budget.supply_pj_ps(chosen, F_HZ, second_order(F_HZ), "vcc")
    grid = np.geomspace(1e6, 200e6, budget.RIPPLE_POINTS)
    expected = 2 * 40e6 * 0.01 / (2 * math.pi * grid * 10e9) * np.abs(1 - second_order(grid)) * 1e12
    assert pp == pytest.approx(expected.max(), rel=2e-3)
    assert worst == pytest.approx(grid[np.argmax(expected)], rel=0.05)
    assert shares["pushing"] == pytest.approx(pp)


def test_pump_supply_path_over_the_detector_gain():
    print("20 uA/V of vdd over Kpd 3 uA/ps, H = 1")
    chosen = params()
    chosen["pump_a_per_v"]["vdd"] = 20e-6
    pp, _, shares = budget.supply_pj_ps(chosen, F_HZ, np.ones_like(F_HZ), "vdd")
    assert shares["pump"] == pytest.approx(2 * 20e-6 * 0.01 / 3e6 * 1e12, rel=1e-6)
    chosen["path_a_per_s"] = {k: 2 * v for k, v in chosen["path_a_per_s"].items()}
    _, _, doubled = budget.supply_pj_ps(chosen, F_HZ, np.ones_like(F_HZ), "vdd")
    assert doubled["pump"] == pytest.approx(shares["pump"] / 2, rel=1e-6)


def jitter(chosen):
    return budget.jitter_ps(chosen, F_HZ, np.ones_like(F_HZ))


def supply(chosen):
    return budget.supply_pj_ps(chosen, F_HZ, np.ones_like(F_HZ), "vcc")


@pytest.mark.parametrize("run, change", [
    (jitter, lambda p: p.pop("osc_phase_noise")),
    (supply, lambda p: p.pop("clock_s_per_v")),
    (supply, lambda p: p["clock_s_per_v"].pop("vcc")),
    (supply, lambda p: p.update(pump_a_per_v={"vdd": 1e-6, "vcc": "none"})),
    (jitter, lambda p: p.update(osc_phase_noise=[[1e3, "loud"], [1e9, -110.0]])),
    (jitter, lambda p: p.update(pump_noise_a2_per_hz=[[1e3, float("nan")], [1e9, 1e-22]])),
    (jitter, lambda p: p.update(osc_phase_noise=[[1e9, -110.0], [1e3, -110.0]])),
    (jitter, lambda p: p.update(osc_phase_noise=[[1e5, -110.0], [1e9, -110.0]])),
    (supply, lambda p: p.update(push_vcc_hz_per_v={"5000000": "loud", "200000000": 1e6})),
    (jitter, lambda p: p.update(path_a_per_s={"0": 1e6, "4": -2e6})),
    (supply, lambda p: p.update(path_a_per_s={"0": 1e6, "4": -2e6})),
    (jitter, lambda p: p.update(r_ohm=0.0)),
])
def test_garbled_or_missing_input_fails(run, change):
    print("a missing, garbled or impossible parameter")
    chosen = copy.deepcopy(params())
    change(chosen)
    with pytest.raises(MeasureError):
        run(chosen)


def test_response_held_below_its_first_frequency():
    print("a second-order loop from 1 MHz up, then from 2 MHz up")
    chosen = params()
    chosen["pump_noise_a2_per_hz"] = [[1e3, 1e-22], [1e9, 1e-22]]
    _, whole = budget.jitter_ps(chosen, F_HZ, second_order(F_HZ))
    high = F_HZ[F_HZ >= 0.99e6]
    _, held = budget.jitter_ps(chosen, high, second_order(high))
    assert held["pump"] == pytest.approx(whole["pump"], rel=0.01)
    higher = F_HZ[F_HZ >= 2e6]
    with pytest.raises(MeasureError):
        budget.jitter_ps(chosen, higher, second_order(higher))


def test_response_must_cover_the_band():
    print("a response that stops at 50 MHz, one with NaN, one of the wrong length")
    short = F_HZ[F_HZ <= 50e6]
    with pytest.raises(MeasureError):
        budget.jitter_ps(params(), short, np.ones_like(short))
    bad = np.ones_like(F_HZ, dtype=complex)
    bad[10] = np.nan
    with pytest.raises(MeasureError):
        budget.supply_pj_ps(params(), F_HZ, bad, "vdd")
    with pytest.raises(MeasureError):
        budget.supply_pj_ps(params(), F_HZ, np.ones(5), "vdd")
    with pytest.raises(MeasureError):
        budget.supply_pj_ps(params(), F_HZ, np.ones_like(F_HZ), "vee")


def test_pump_supply_path_by_frequency_in_both_orders():
    print("pump current per volt rising, then falling, with frequency")
    chosen = params()
    chosen["pump_a_per_v_by_hz"] = {"vdd": {"1000000": 5e-6, "200000000": 100e-6}, "vcc": {"1000000": 0.0,
                                                                                         "200000000": 0.0}}
    pp, worst, shares = budget.supply_pj_ps(chosen, F_HZ, np.ones_like(F_HZ), "vdd")
    assert worst == pytest.approx(200e6, rel=1e-6)
    assert pp == pytest.approx(2 * 100e-6 * 0.01 / 3e6 * 1e12, rel=1e-6)
    chosen["pump_a_per_v_by_hz"]["vdd"] = {"1000000": 100e-6, "200000000": 5e-6}
    pp, worst, _ = budget.supply_pj_ps(chosen, F_HZ, np.ones_like(F_HZ), "vdd")
    assert worst == pytest.approx(1e6, rel=1e-6)
    assert pp == pytest.approx(2 * 100e-6 * 0.01 / 3e6 * 1e12, rel=1e-6)
    chosen["pump_a_per_v_by_hz"] = {"vcc": {"1000000": 0.0, "200000000": 0.0}}
    with pytest.raises(MeasureError):
        budget.supply_pj_ps(chosen, F_HZ, np.ones_like(F_HZ), "vdd")


def test_pushing_held_outside_its_tones():
    print("pushing measured from 10 to 50 MHz only is held at its end tones over 1 to 200 MHz")
    chosen = params()
    chosen["push_vcc_hz_per_v"] = {"10000000": 30e6, "50000000": 60e6}
    pp, worst, shares = budget.supply_pj_ps(chosen, F_HZ, second_order(F_HZ), "vcc")
    grid = np.geomspace(1e6, 200e6, budget.RIPPLE_POINTS)
    held = np.where(grid < 10e6, 30e6, np.where(grid > 50e6, 60e6,
                    np.exp(np.interp(np.log(grid), np.log([10e6, 50e6]), np.log([30e6, 60e6])))))
    expected = 2 * held * 0.01 / (2 * math.pi * grid * 10e9) * np.abs(1 - second_order(grid)) * 1e12
    assert pp == pytest.approx(expected.max(), rel=2e-3)
    assert shares["pushing"] == pytest.approx(pp)
