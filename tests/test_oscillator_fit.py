"""Oscillator fit arithmetic"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from girdclk import oscillator_fit as fit  # noqa: E402
from girdclk.measure import MeasureError  # noqa: E402


def test_band_table_is_linear_between_measured_bands():
    print("bands 0, 16 and 31 at 9.2, 10.0 and 10.75 GHz")
    table = fit.band_table({0: 9.2e9, 16: 10.0e9, 31: 10.75e9})
    assert len(table) == 32
    assert table[8] == pytest.approx(9.6e9)
    assert table[16] == pytest.approx(10.0e9)
    assert table[26] == pytest.approx(10.5e9)


def test_band_table_refuses_extrapolation_and_a_falling_code():
    print("a missing end band or a falling frequency must fail")
    with pytest.raises(MeasureError):
        fit.band_table({0: 9.2e9, 16: 10.0e9})
    with pytest.raises(MeasureError):
        fit.band_table({0: 9.2e9, 16: 9.1e9, 31: 10.75e9})
    with pytest.raises(MeasureError):
        fit.band_table({0: 9.2e9, 16: float("nan"), 31: 10.75e9})
    with pytest.raises(MeasureError):
        fit.band_table({})


def test_slope_around_the_centre_uses_the_nearest_points():
    print("segments of 200 and 300 MHz/V either side of a bend at 0.56 V")
    vctrl = [0.3, 0.56, 0.625, 0.69, 0.95]
    f = [9.8e9, 9.852e9, 9.8715e9, 9.891e9, 9.969e9]
    assert fit.slope_around(vctrl, f, 0.625) == pytest.approx(300e6, rel=1e-9)
    assert fit.slope_around(vctrl[::-1], f[::-1], 0.625) == pytest.approx(300e6, rel=1e-9)


def test_slope_keeps_its_sign():
    print("a frequency falling with vctrl reads a negative slope")
    assert fit.slope_around([0.3, 0.625, 0.95], [10.1e9, 10.0e9, 9.9e9], 0.625) == pytest.approx(-200e6 / 0.65)


def test_slope_refuses_one_sided_or_garbled_points():
    print("points on one side only, unequal lists or a NaN must fail")
    with pytest.raises(MeasureError):
        fit.slope_around([0.3, 0.5], [9.8e9, 9.85e9], 0.625)
    with pytest.raises(MeasureError):
        fit.slope_around([0.3, 0.95], [9.8e9], 0.625)
    with pytest.raises(MeasureError):
        fit.slope_around([0.3, 0.95], [9.8e9, float("nan")], 0.625)


def test_drift_of_a_known_slope_in_both_orders():
    print("-480 kHz per degree read from either end")
    assert fit.drift(10.0e9, 9.9904e9, 27.0, 47.0) == pytest.approx(-480e3)
    assert fit.drift(9.9904e9, 10.0e9, 47.0, 27.0) == pytest.approx(-480e3)


def test_drift_refuses_one_temperature():
    with pytest.raises(MeasureError):
        fit.drift(10.0e9, 10.0e9, 27.0, 27.0)
    with pytest.raises(MeasureError):
        fit.drift(10.0e9, float("nan"), 27.0, 47.0)


def test_other_temperature_stays_in_range():
    print("20 C above the corner, or below it at the hot end")
    assert fit.other_temperature(27.0) == 47.0
    assert fit.other_temperature(-40.0) == -20.0
    assert fit.other_temperature(105.0) == 85.0
    with pytest.raises(MeasureError):
        fit.other_temperature(float("nan"))


def test_tone_table_gives_magnitudes_in_hz_per_volt():
    print("a negative pushing reads as its magnitude, in Hz/V")
    table = fit.tone_table({5e6: (-12.5, 170.0), 200e6: (360.0, 10.0)})
    assert table == {"5000000": pytest.approx(12.5e6), "200000000": pytest.approx(360e6)}
    with pytest.raises(MeasureError):
        fit.tone_table({})
    with pytest.raises(MeasureError):
        fit.tone_table({5e6: (float("nan"), 0.0)})


COIL = """* coil
.subckt coil tank_p tank_n ct vss
l_p tank_p wind_p 0.25n
l_n tank_n wind_n 0.25n
r_p wind_p ct 1.0
r_n wind_n ct 1.0
c_winding tank_p tank_n 5f
.ends coil
.subckt dco tank_p tank_n ct vss
xq_p tank_p base_p tail vss vss npn13G2v_5t Nx=4
xq_n tank_n base_n tail vss vss npn13G2v_5t Nx=4
xmtail tail bias vss vss sg13_lv_nmos w=1u l=1u
.ends dco
"""


def kicked_sine(frequency, kicks, shift_of, cycles_after=10, step=1e-12):
    """A sine whose phase steps by shift_of(phase) at each kick, with the phase it lands on."""
    t = np.arange(0, kicks[-1] + cycles_after / frequency, step)
    theta = 2 * np.pi * frequency * t
    phases, shifts = [], []
    for kick in kicks:
        phase = np.mod(2 * np.pi * frequency * kick + sum(shifts), 2 * np.pi)
        phases.append(phase)
        shifts.append(shift_of(phase))
        theta = theta + np.where(t > kick, shifts[-1], 0.0)
    return t, np.sin(theta), np.array(phases), np.array(shifts)


def test_phase_shifts_of_known_kicks():
    print("32 kicks with a shift of 0.01 cos(phase) rad each")
    frequency = 10e9
    kicks, _ = fit.kick_times(1.0e-9, 1 / frequency)
    t, v, phases, shifts = kicked_sine(frequency, kicks, lambda x: 0.01 * np.cos(x))
    found_phases, found_shifts = fit.phase_shifts(t, v, kicks, 0.1e-9)
    assert np.allclose(found_phases, phases, atol=1e-3)
    assert np.allclose(found_shifts, shifts, atol=2e-5)
    assert np.ptp(np.mod(found_phases, 2 * np.pi)) > 1.8 * np.pi


def test_phase_shift_keeps_its_sign():
    print("a kick that delays the crossings reads negative")
    frequency = 10e9
    kicks, _ = fit.kick_times(1.0e-9, 1 / frequency, phases=2)
    t, v, _, _ = kicked_sine(frequency, kicks, lambda x: -0.02)
    _, found = fit.phase_shifts(t, v, kicks, 0.1e-9)
    assert np.allclose(found, -0.02, atol=2e-5)


def test_phase_shifts_refuse_kicks_outside_the_record_or_a_garbled_one():
    frequency = 10e9
    kicks, _ = fit.kick_times(1.0e-9, 1 / frequency, phases=2)
    t, v, _, _ = kicked_sine(frequency, kicks, lambda x: 0.01)
    with pytest.raises(MeasureError):
        fit.phase_shifts(t, v, np.append(kicks, t[-1] + 1e-9), 0.1e-9)
    with pytest.raises(MeasureError):
        fit.phase_shifts(t, v, kicks[::-1], 0.1e-9)
    garbled = v.copy()
    garbled[500] = np.nan
    with pytest.raises(MeasureError):
        fit.phase_shifts(t, garbled, kicks, 0.1e-9)
    with pytest.raises(MeasureError):
        fit.phase_shifts(t, np.zeros_like(v), kicks, 0.1e-9)


def test_kick_pairs_land_together_with_opposite_signs():
    print("16 pairs a sixteenth of a cycle apart, each a positive and a negative kick")
    period = 100e-12
    times, signs = fit.kick_times(1e-9, period)
    assert times.size == 32 and list(signs[:4]) == [1.0, -1.0, 1.0, -1.0]
    cycles = (times - 1e-9) / period
    apart = cycles[1::2] - cycles[0::2]
    assert np.allclose(apart, np.round(apart)) and np.all(apart >= 2)
    assert np.allclose(cycles[0::2] - np.floor(cycles[0::2] + 1e-9), np.arange(16) / 16)


def test_pairs_split_the_kick_from_the_even_part():
    print("a shift of sign 0.01 cos x plus 0.5 mrad splits into both parts")
    base = np.repeat(np.linspace(0, 2 * np.pi, 8, endpoint=False), 2)
    phases = base + np.tile([0.0, 0.01], 8)
    signs = np.tile([1.0, -1.0], 8)
    shifts = signs * 0.01 * np.cos(base) + 0.0005
    middle, odd, even = fit.paired_shifts(phases, shifts, signs)
    assert np.allclose(middle, np.linspace(0, 2 * np.pi, 8, endpoint=False) + 0.005)
    assert np.allclose(odd, 0.01 * np.cos(base[0::2]), atol=1e-9)
    assert np.allclose(even, 0.0005, atol=1e-9)
    with pytest.raises(MeasureError):
        fit.paired_shifts(phases, shifts, -signs)
    with pytest.raises(MeasureError):
        fit.paired_shifts(phases[:-1], shifts[:-1], signs[:-1])
    with pytest.raises(MeasureError):
        fit.paired_shifts(phases + np.tile([0.0, 0.5], 8), shifts, signs)


def test_isf_normalises_by_the_charges():
    print("0.01 rad from 5 fC on a 500 fC tank is an ISF of 1")
    gamma = fit.isf([0.0, 1.0, 2.0, 3.0], [0.01, 0.005, -0.004, -0.01], 5e-15, 500e-15)
    assert np.allclose(gamma, [1.0, 0.5, -0.4, -1.0])
    with pytest.raises(MeasureError):
        fit.isf([0.0, 1.0, 2.0], [0.01, 0.0, -0.01], 5e-15, 500e-15)
    with pytest.raises(MeasureError):
        fit.isf([0.0, 1.0, 2.0, 3.0], [0.01, 0.0, -0.01, 0.0], 0.0, 500e-15)


def noise_case(isf_of, white_of, excess_of, bias_points=64, kicks=48):
    phases = 2 * np.pi * (np.arange(kicks) + 0.5) / kicks
    bias = 2 * np.pi * np.arange(bias_points) / bias_points
    offsets = np.array([1e4, 1e5, 1e6, 1e7, 1e8])
    white = white_of(bias)
    low = white[:, None] + np.outer(np.ones(bias_points), excess_of(offsets))
    return phases, isf_of(phases), bias, white, low, offsets


def test_phase_noise_of_white_noise_on_a_sine_isf():
    print("ISF cos(x) on a 500 fC tank and 1e-22 A^2/Hz: L = S / (4 qmax^2 (2 pi f)^2)")
    charge_max, density = 500e-15, 1e-22
    case = noise_case(lambda x: np.cos(x) / charge_max, lambda x: np.full_like(x, density), lambda f: 0 * f)
    found = fit.phase_noise(*case)
    offsets = case[-1]
    expected = 10 * np.log10(density / (4 * charge_max ** 2 * (2 * np.pi * offsets) ** 2))
    assert np.allclose(found, expected, atol=0.02)
    assert found[2] == pytest.approx(-115.96, abs=0.05)


def test_phase_noise_weights_the_density_over_the_cycle():
    print("a density of S (1 + cos x) under an ISF of 1 + cos x weighs 2.5 S")
    charge_max, density = 500e-15, 1e-22
    case = noise_case(lambda x: (1 + np.cos(x)) / charge_max, lambda x: density * (1.001 + np.cos(x)),
                      lambda f: 0 * f)
    found = fit.phase_noise(*case)
    offsets = case[-1]
    expected = 10 * np.log10(2.5 * density / (2 * charge_max ** 2 * (2 * np.pi * offsets) ** 2))
    assert np.allclose(found, expected, atol=0.05)


def test_phase_noise_upconverts_flicker_through_the_isf_mean():
    print("flicker of S 1 MHz / f under an ISF of 0.2 + cos x adds 0.04 S 1 MHz / f")
    charge_max, density = 500e-15, 1e-22
    case = noise_case(lambda x: (0.2 + np.cos(x)) / charge_max, lambda x: np.full_like(x, density),
                      lambda f: density * 1e6 / f)
    found = fit.phase_noise(*case)
    offsets = case[-1]
    total = 0.54 * density + 0.04 * density * 1e6 / offsets
    expected = 10 * np.log10(total / (2 * charge_max ** 2 * (2 * np.pi * offsets) ** 2))
    assert np.allclose(found, expected, atol=0.05)
    assert found[0] - found[-1] > 85


def test_phase_noise_refuses_garbled_input():
    charge_max, density = 500e-15, 1e-22
    case = list(noise_case(lambda x: np.cos(x) / charge_max, lambda x: np.full_like(x, density), lambda f: 0 * f))
    bad = list(case)
    bad[3] = -bad[3]
    with pytest.raises(MeasureError):
        fit.phase_noise(*bad)
    bad = list(case)
    bad[4] = bad[4][:, :-1]
    with pytest.raises(MeasureError):
        fit.phase_noise(*bad)
    bad = list(case)
    bad[1] = bad[1].copy()
    bad[1][3] = np.nan
    with pytest.raises(MeasureError):
        fit.phase_noise(*bad)
    bad = list(case)
    bad[0] = np.zeros_like(bad[0])
    with pytest.raises(MeasureError):
        fit.phase_noise(*bad)


def test_spice_values_and_the_coil():
    print("0.25n, 1.5meg and 10 read as numbers, and the coil as 0.5 nH")
    assert fit.spice_value("0.25n") == pytest.approx(0.25e-9)
    assert fit.spice_value("1.5meg") == pytest.approx(1.5e6)
    assert fit.spice_value("10") == 10.0
    with pytest.raises(MeasureError):
        fit.spice_value("n0.25")
    assert fit.coil_inductance(COIL) == pytest.approx(0.5e-9)
    with pytest.raises(MeasureError):
        fit.coil_inductance(COIL.replace(".subckt coil ", ".subckt coil2 "))


def test_held_subcircuits_bring_out_the_nodes_and_hold_the_coil():
    print("the held dco lists its inner nodes as ports, the held coil a source beside each inductor")
    inner = fit.dco_nodes(COIL)
    assert inner == ["base_n", "base_p", "bias", "tail"]
    text = fit.held_subcircuits(COIL, inner, [("l_p", 0.05), ("l_n", -0.05)])
    assert ".subckt dco_held tank_p tank_n ct vss base_n base_p bias tail" in text
    assert "l_p tank_p l_p_held 0.25n" in text
    assert "vl_p_held l_p_held wind_p dc 0.05" in text
    assert "vl_n_held l_n_held wind_n dc -0.05" in text
    with pytest.raises(MeasureError):
        fit.held_subcircuits(COIL, inner, [("l_x", 0.05)])


def test_held_bench_swaps_the_dco_and_the_coil():
    text = fit.held_bench(["base_p", "tail"])
    assert ".subckt dco_bench_held" in text and text.count("h_base_p") == 2
    assert "xcoil tank_p tank_n ct vss coil_held" in text
    assert ".ends dco_bench_held" in text


def test_tail_density_is_the_steered_excess_over_the_steering_squared():
    print("an excess of 9 over the top offset's 1, steered by 0.5, is a tail density of 36")
    steering = np.array([0.05, 0.5, -0.4, -0.05])
    low = np.array([[50.0, 3.0, 2.0], [10.0, 2.0, 1.0], [1.0 + 0.16 * 36, 1.0 + 0.16 * 4, 1.0], [50.0, 3.0, 2.0]])
    assert np.allclose(fit.tail_density(steering, low), [36.0, 4.0, 0.0])
    assert np.allclose(fit.tail_density(-steering[::-1], low[::-1]), [36.0, 4.0, 0.0])
    with pytest.raises(MeasureError):
        fit.tail_density(np.zeros(4), low)
    with pytest.raises(MeasureError):
        fit.tail_density(steering[:3], low)
    with pytest.raises(MeasureError):
        fit.tail_density(steering, np.full((4, 3), np.nan))


def test_phase_noise_adds_the_tail_through_its_gain():
    print("50 MHz/mA on 1e-17 A^2/Hz at 1 MHz adds K^2 S / (2 f^2), and its steered excess leaves the ISF")
    charge_max, density = 500e-15, 1e-22
    bias = 2 * np.pi * np.arange(64) / 64
    steering = 0.5 * np.sign(np.sin(bias))
    offsets = np.array([1e4, 1e5, 1e6, 1e7, 1e8])
    tail = 1e-17 * 1e6 / offsets
    case = list(noise_case(lambda x: (0.2 + np.cos(x)) / charge_max, lambda x: np.full_like(x, density),
                           lambda f: 0 * f))
    case[4] = case[4] + steering[:, None] ** 2 * tail[None, :] + 1e-40
    found = fit.phase_noise(*case, tail=(5e10, steering, tail))
    cycle = 0.54 * density / (2 * charge_max ** 2 * (2 * np.pi * offsets) ** 2)
    expected = 10 * np.log10(cycle + 2.5e21 * tail / (2 * offsets ** 2))
    assert np.allclose(found, expected, atol=0.02)
    assert found[2] == pytest.approx(10 * np.log10(1.25e-8 + cycle[2]), abs=0.02)
    assert np.allclose(fit.phase_noise(*case, tail=(-5e10, -steering, tail)), found)
    with pytest.raises(MeasureError):
        fit.phase_noise(*case, tail=(5e10, steering[:-1], tail))
    with pytest.raises(MeasureError):
        fit.phase_noise(*case, tail=(5e10, steering, tail[:-1]))


def test_held_run_retries_only_a_failed_operating_point(tmp_path, monkeypatch):
    print("a held deck whose operating point fails runs again with an aid, any other failure stands")
    monkeypatch.setattr(fit.spice, "corner", lambda: {"dir": tmp_path})
    decks = []

    def run(deck, name, failures):
        decks.append(deck)
        (tmp_path / name).mkdir(exist_ok=True)
        if len(decks) <= failures[0]:
            (tmp_path / name / f"{name}.log").write_text(failures[1])
            raise fit.spice.SimulationError("failed")
        return "steering = 1"

    monkeypatch.setattr(fit.spice, "run", lambda deck, name: run(deck, name, (1, "Error: Transient op failed")))
    assert fit.held_run("* deck\n.control\nop\n.endc\n", "held") == "steering = 1"
    assert ".option rshunt=1e10" in decks[-1] and ".option" not in decks[0]
    decks.clear()
    monkeypatch.setattr(fit.spice, "run", lambda deck, name: run(deck, name, (1, "Error: no such vector")))
    with pytest.raises(fit.spice.SimulationError):
        fit.held_run("* deck\n.control\nop\n.endc\n", "held")
    decks.clear()
    monkeypatch.setattr(fit.spice, "run", lambda deck, name: run(deck, name, (99, "Error: Transient op failed")))
    with pytest.raises(MeasureError):
        fit.held_run("* deck\n.control\nop\n.endc\n", "held")
