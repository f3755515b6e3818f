"""Oscillator bench arithmetic, point measurement and worker count"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import dco  # noqa: E402
from girdclk import measure  # noqa: E402
from girdclk.measure import MeasureError  # noqa: E402
from girdclk.spice import SimulationError  # noqa: E402


def test_overlaps_of_known_bands():
    print("three bands with overlaps of 30 and 10 MHz")
    low = [9000.0, 9050.0, 9120.0]
    high = [9080.0, 9130.0, 9200.0]
    assert np.allclose(dco.band_overlaps(low, high), [30.0, 10.0])


def test_overlap_picks_the_gap_in_either_order():
    print("a gap between bands gives a negative overlap wherever it sits")
    first = dco.band_overlaps([9000.0, 9100.0, 9150.0], [9080.0, 9200.0, 9250.0])
    second = dco.band_overlaps([9000.0, 9050.0, 9150.0], [9080.0, 9130.0, 9250.0])
    assert np.min(first) == pytest.approx(-20.0)
    assert np.min(second) == pytest.approx(-20.0)
    assert np.argmin(first) == 0 and np.argmin(second) == 1


def test_overlap_refuses_a_falling_band_code():
    print("frequency falling with the band code must fail")
    with pytest.raises(MeasureError):
        dco.band_overlaps([9100.0, 9000.0], [9200.0, 9100.0])


def test_overlap_refuses_swapped_ends():
    print("a band whose top sits below its bottom must fail")
    with pytest.raises(MeasureError):
        dco.band_overlaps([9080.0, 9130.0], [9000.0, 9050.0])


def test_overlap_refuses_missing_or_garbled_input():
    print("empty, unequal or non-finite band lists must fail")
    with pytest.raises(MeasureError):
        dco.band_overlaps([], [])
    with pytest.raises(MeasureError):
        dco.band_overlaps([9000.0, 9050.0], [9080.0])
    with pytest.raises(MeasureError):
        dco.band_overlaps([9000.0, float("nan")], [9080.0, 9130.0])


def test_kvco_of_a_straight_line():
    print("a straight line of 145 MHz/V has no spread")
    vctrl = np.array(dco.KVCO_VCTRL)
    mean, spread = dco.kvco_profile(vctrl, 9900.0 + 145.0 * (vctrl - 0.3))
    assert mean == pytest.approx(145.0)
    assert spread == pytest.approx(0.0, abs=1e-9)


def test_kvco_spread_of_a_bent_line():
    print("segments of 100 and 200 MHz/V give 150 MHz/V and 33 percent")
    mean, spread = dco.kvco_profile([0.3, 0.6, 0.9], [9000.0, 9030.0, 9090.0])
    assert mean == pytest.approx(150.0)
    assert spread == pytest.approx(100.0 / 3.0)


def test_kvco_refuses_a_falling_frequency():
    print("frequency falling with vctrl must fail")
    with pytest.raises(MeasureError):
        dco.kvco_profile([0.3, 0.6, 0.9], [9090.0, 9030.0, 9000.0])


def test_kvco_refuses_missing_or_garbled_input():
    print("too few, unsorted or unequal points must fail")
    with pytest.raises(MeasureError):
        dco.kvco_profile([0.3, 0.9], [9000.0, 9090.0])
    with pytest.raises(MeasureError):
        dco.kvco_profile([0.9, 0.6, 0.3], [9000.0, 9030.0, 9090.0])
    with pytest.raises(MeasureError):
        dco.kvco_profile([0.3, 0.6, 0.9], [9000.0, 9030.0])


def write_point(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows)


def tank_point(path, amplitude=0.5, frequency=9.9e9, early_frequency=12e9, drop_current=False):
    """A tank that settles to one frequency at SETTLE, with one HBT on it."""
    t = np.arange(0.0, dco.STOP, dco.STEP / 4)
    phase = np.where(t < dco.SETTLE, early_frequency * t,
                     early_frequency * dco.SETTLE + frequency * (t - dco.SETTLE))
    swing = amplitude * np.sin(2 * np.pi * phase)
    columns = {
        "time": t,
        "v(tank_p)": 2.5 + swing,
        "v(tank_n)": 2.5 - swing,
        "v(tail)": 1.0 + 0.1 * np.cos(4 * np.pi * phase),
        "i(vdco)": np.full_like(t, 3.5e-3),
    }
    if drop_current:
        del columns["i(vdco)"]
    write_point(path, columns)


DEVICES = [("xq_p", "tank_p", "tail"), ("xq_n", "tank_n", "tail")]


def test_point_of_a_known_tank(tmp_path):
    print("9.9 GHz after SETTLE, 2 Vpp across the tank, Vce peaks at 2.1 V")
    tank_point(tmp_path / "point0.txt")
    found = dco.measure_point(tmp_path / "point0.txt", DEVICES)
    assert found["frequency"] == pytest.approx(9.9e9, rel=2e-5)
    assert found["swing"] == pytest.approx(2.0, rel=1e-3)
    assert found["vce"] == pytest.approx(2.1, abs=1e-3)
    assert found["current"] == pytest.approx(3.5e-3)


def test_point_ignores_the_start_up(tmp_path):
    print("a faster start before SETTLE must not move the frequency")
    tank_point(tmp_path / "slow_start.txt", early_frequency=8e9)
    tank_point(tmp_path / "fast_start.txt", early_frequency=12e9)
    slow = dco.measure_point(tmp_path / "slow_start.txt", DEVICES)["frequency"]
    fast = dco.measure_point(tmp_path / "fast_start.txt", DEVICES)["frequency"]
    assert slow == pytest.approx(9.9e9, rel=2e-5)
    assert fast == pytest.approx(9.9e9, rel=2e-5)


def test_point_refuses_a_dead_tank(tmp_path):
    print("a tank that never started must fail")
    tank_point(tmp_path / "point0.txt", amplitude=0.01)
    with pytest.raises(MeasureError, match="did not start"):
        dco.measure_point(tmp_path / "point0.txt", DEVICES)


def test_point_refuses_missing_or_garbled_input(tmp_path):
    print("a missing file, a missing current or a garbled row must fail")
    with pytest.raises(SimulationError):
        dco.measure_point(tmp_path / "absent.txt", DEVICES)
    tank_point(tmp_path / "no_current.txt", drop_current=True)
    with pytest.raises(MeasureError):
        dco.measure_point(tmp_path / "no_current.txt", DEVICES)
    tank_point(tmp_path / "garbled.txt")
    with open(tmp_path / "garbled.txt", "a") as handle:
        handle.write("1e-9 2.5 nan\n")
    with pytest.raises(SimulationError):
        dco.measure_point(tmp_path / "garbled.txt", DEVICES)


def test_track_codes_span_the_dac():
    print("code 0 is 0.2 V, code 127 is 1.0 V, code 64 sits 64 steps up")
    assert dco.track_volts(0) == pytest.approx(0.2)
    assert dco.track_volts(127) == pytest.approx(1.0)
    assert dco.track_volts(64) == pytest.approx(0.2 + 64 * 0.8 / 127)
    with pytest.raises(ValueError):
        dco.track_volts(128)
    with pytest.raises(ValueError):
        dco.track_volts(-1)


def test_header_temperature_is_replaced_once():
    print("the .temp line is rewritten and nothing else")
    header = "* typ\n.lib models.lib mos_tt\n.temp 27\n.param vcc=2.5\n"
    text = dco.header_at(header, -40)
    assert ".temp -40\n" in text and ".temp 27" not in text
    assert ".param vcc=2.5" in text
    with pytest.raises(MeasureError):
        dco.header_at("* no temperature\n", 105)
    with pytest.raises(MeasureError):
        dco.header_at(".temp 27\n.temp 105\n", 105)


def test_pushing_of_known_steps():
    print("10 MHz apart over plus and minus 50 mV is 100 MHz/V, sign kept")
    assert dco.pushing(10005.0, 9995.0, 0.05) == pytest.approx(100.0)
    assert dco.pushing(9995.0, 10005.0, 0.05) == pytest.approx(-100.0)
    with pytest.raises(MeasureError):
        dco.pushing(10005.0, float("nan"), 0.05)
    with pytest.raises(MeasureError):
        dco.pushing(10005.0, 9995.0, 0.0)


def test_worst_magnitude_in_either_order():
    print("the largest magnitude wins whatever its sign or place")
    assert dco.worst_magnitude([12.0, -35.0, 20.0]) == pytest.approx(-35.0)
    assert dco.worst_magnitude([20.0, 12.0, -35.0]) == pytest.approx(-35.0)
    assert dco.worst_magnitude([-5.0, 30.0]) == pytest.approx(30.0)
    with pytest.raises(MeasureError):
        dco.worst_magnitude([])
    with pytest.raises(MeasureError):
        dco.worst_magnitude([1.0, float("nan")])


def sweep(gains):
    """Tracking frequencies for piecewise gains in MHz/V over the sweep codes."""
    volts = [dco.track_volts(code) for code in dco.TRACK_SWEEP]
    freqs = [9900.0]
    for gain, step in zip(gains, np.diff(volts)):
        freqs.append(freqs[-1] + gain * step)
    return volts, freqs


def test_tracking_of_a_straight_line():
    print("300 MHz/V over 0.2 to 1.0 V gives the range each side and 1.89 MHz a code")
    volts, freqs = sweep([300.0] * 8)
    mid = dco.track_volts(dco.TRACK_MID)
    down, up, step, slopes = dco.tracking(volts, freqs, mid, dco.TRACK_STEP)
    assert down == pytest.approx(300.0 * (mid - 0.2))
    assert up == pytest.approx(300.0 * (1.0 - mid))
    assert step == pytest.approx(300.0 * 0.8 / 127)
    assert np.allclose(slopes, 300.0)


def test_tracking_step_picks_the_steepest_segment_anywhere():
    print("a 600 MHz/V segment sets the step whether it sits low or high")
    low = dco.tracking(*sweep([600.0] + [300.0] * 7), dco.track_volts(64), dco.TRACK_STEP)
    high = dco.tracking(*sweep([300.0] * 7 + [600.0]), dco.track_volts(64), dco.TRACK_STEP)
    assert low[2] == pytest.approx(600.0 * dco.TRACK_STEP)
    assert high[2] == pytest.approx(600.0 * dco.TRACK_STEP)
    assert low[0] > high[0] and high[1] > low[1]


def test_tracking_refuses_missing_or_garbled_input():
    print("a falling curve, no mid point, unsorted or short input must fail")
    volts, freqs = sweep([300.0] * 8)
    mid = dco.track_volts(64)
    with pytest.raises(MeasureError):
        dco.tracking(volts, freqs[::-1], mid, dco.TRACK_STEP)
    with pytest.raises(MeasureError):
        dco.tracking(volts, freqs, mid + 0.01, dco.TRACK_STEP)
    with pytest.raises(MeasureError):
        dco.tracking(volts[::-1], freqs, mid, dco.TRACK_STEP)
    with pytest.raises(MeasureError):
        dco.tracking(volts[:2], freqs[:2], mid, dco.TRACK_STEP)
    with pytest.raises(MeasureError):
        dco.tracking(volts, freqs[:-1] + [float("nan")], mid, dco.TRACK_STEP)


def test_closest_band_and_its_bracket():
    print("the band nearest 10 GHz is picked, and an edge answer is not bracketed")
    assert dco.closest_band({15: 9950.0, 16: 9990.0, 17: 10040.0}, 10000.0) == (16, True)
    assert dco.closest_band({15: 9900.0, 16: 9950.0, 17: 9990.0}, 10000.0) == (17, False)
    assert dco.closest_band({15: 10020.0, 16: 10070.0, 17: 10120.0}, 10000.0) == (15, False)
    assert dco.closest_band({30: 9900.0, 31: 9950.0}, 10000.0) == (31, True)
    with pytest.raises(MeasureError):
        dco.closest_band({}, 10000.0)
    with pytest.raises(MeasureError):
        dco.closest_band({15: 10040.0, 16: 9990.0}, 10000.0)


def test_reach_margin_in_either_direction():
    print("10 GHz 40 MHz from the top of the reach gives 40, outside gives a negative margin")
    assert dco.reach_margin(9850.0, 10040.0, 10000.0) == pytest.approx(40.0)
    assert dco.reach_margin(9960.0, 10200.0, 10000.0) == pytest.approx(40.0)
    assert dco.reach_margin(10030.0, 10200.0, 10000.0) == pytest.approx(-30.0)
    with pytest.raises(MeasureError):
        dco.reach_margin(10040.0, 9850.0, 10000.0)
    with pytest.raises(MeasureError):
        dco.reach_margin(float("nan"), 10040.0, 10000.0)


def growing_tank(t_on=1e-9, tau=1e-9, amplitude=0.9, stop=14e-9, frequency=10e9):
    t = np.arange(0.0, stop, 2e-12)
    envelope = np.where(t > t_on, amplitude * (1 - np.exp(-(t - t_on) / tau)), 0.0)
    return t, envelope * np.sin(2 * np.pi * frequency * t)


def test_startup_of_a_known_envelope():
    print("1 - exp(-t/1 ns) reaches 90% after 2.3 ns, read within one window")
    t, v = growing_tank(tau=1e-9)
    delay, settled = dco.startup_time(t, v, 1e-9, 3e-9)
    assert settled == pytest.approx(1.8, rel=0.01)
    assert delay == pytest.approx(np.log(10) * 1e-9, abs=dco.START_WINDOW)
    slower, _ = dco.startup_time(*growing_tank(tau=2e-9, stop=25e-9), 1e-9, 3e-9)
    assert slower == pytest.approx(2 * np.log(10) * 1e-9, abs=dco.START_WINDOW)


def test_startup_refuses_a_dead_or_early_tank():
    print("a tank that never swings, or swings before the enable, must fail")
    t, v = growing_tank(amplitude=0.01)
    with pytest.raises(MeasureError, match="did not start"):
        dco.startup_time(t, v, 1e-9, 3e-9)
    t, v = growing_tank(t_on=0.0)
    with pytest.raises(MeasureError, match="before the enable"):
        dco.startup_time(t, v + 0.9 * np.sin(2 * np.pi * 10e9 * t) * (t < 1e-9), 1e-9, 3e-9)
    with pytest.raises(MeasureError):
        dco.startup_time(t, v, 1e-9, 20e-9)
    with pytest.raises(MeasureError):
        dco.startup_time(t[:-1], v, 1e-9, 3e-9)


def test_startup_file_of_a_known_tank(tmp_path):
    print("a written start-up run gives its delay and the stress of its thin-oxide device")
    t, v = growing_tank(t_on=1.025e-9, tau=1e-9)
    enable = np.where(t > 1e-9, 1.2, 0.0)
    write_point(tmp_path / "startup.txt", {
        "time": t, "v(tank_p)": 2.5 + v / 2, "v(tank_n)": 2.5 - v / 2,
        "v(osc_on)": enable, "v(gate)": np.full_like(t, 1.4)})
    oxide = [("xmsw", "tank_n", "gate", "vss", "vss")]
    found = dco.measure_startup(tmp_path, oxide)
    assert found["delay"] == pytest.approx(np.log(10) * 1e-9 + 0.025e-9, abs=dco.START_WINDOW)
    assert found["oxide"] == pytest.approx(2.5 + 0.45, abs=0.01)
    with pytest.raises(SimulationError):
        dco.measure_startup(tmp_path / "absent", oxide)


def test_point_reports_the_oxide_stress(tmp_path):
    print("a gate on the tail, 1.0 V with 0.1 V of ripple, is stressed by 1.1 V")
    tank_point(tmp_path / "point0.txt")
    found = dco.measure_point(tmp_path / "point0.txt", DEVICES, [("xmv", "vss", "tail", "vss", "vss")])
    assert found["oxide"] == pytest.approx(1.1, abs=1e-3)
    assert found["oxide_device"] == "xmv"
    with pytest.raises(MeasureError):
        dco.measure_point(tmp_path / "point0.txt", DEVICES, [("xmv", "vss", "absent", "vss", "vss")])


def test_points_of_one_deck_share_a_temperature():
    print("a deck cannot mix temperatures")
    points = [dco.Point(16, 0.625, 2.5, 1.2, temp=-40.0), dco.Point(16, 0.625, 2.5, 1.2, temp=105.0)]
    with pytest.raises(ValueError):
        dco.deck_text(points, ["tank_p"], "mixed")


VCC_GAINS = [-360.0, 40.0, 25.0, -12.0]
VDD_GAINS = [0.5, -3.0, 8.0, 1.5]


def modulated_tank(gains, phases=None, sign=1, sets=None, drift=0.0, tau=40e-9, square=0.0,
                   stop=None, step=2e-12, carrier=10e9, t_start=1.5e-9):
    """A tank whose frequency follows each supply's tones with known gains in MHz/V and phases in degrees.

    sign inverts every tone, drift settles the frequency with time constant tau,
    and square adds square times the square of the vcc ripple, an even-order term
    that lands on sums and harmonics of the vcc tones.
    """
    sets = sets or dco.RIPPLE
    phases = phases or {}
    window = 1 / min(min(tones) for tones, _ in sets.values())
    stop = stop or t_start + window
    t = np.arange(0.0, stop + step / 2, step)
    since = np.clip(t - t_start, 0.0, None)
    frequency = carrier + drift * (1 - np.exp(-since / tau)) * (t >= t_start)
    for supply, (tones, amplitude) in sets.items():
        shifts = phases.get(supply, [0.0] * len(tones))
        ripple = sum(sign * amplitude * np.sin(2 * np.pi * tone * since) * (t >= t_start) for tone in tones)
        for tone, gain, shift in zip(tones, gains.get(supply, [0.0] * len(tones)), shifts):
            frequency = frequency + sign * gain * 1e6 * amplitude * np.sin(
                2 * np.pi * tone * since + np.radians(shift)) * (t >= t_start)
        if supply == "vcc":
            frequency = frequency + square * ripple ** 2
    phase = np.concatenate(([0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * np.diff(t))))
    return t, 0.9 * np.sin(2 * np.pi * phase)


def known_pair(**options):
    gains = {"vcc": VCC_GAINS, "vdd": VDD_GAINS}
    return (modulated_tank(gains, sign=1, **options), modulated_tank(gains, sign=-1, **options))


def test_ripple_gains_of_both_supplies_at_once():
    print("different known gains on the vcc and vdd tones of one run come back with their signs")
    upright, inverted = known_pair(drift=4e6)
    found = dco.ripple_gains(*upright, 1.5e-9, dco.RIPPLE, inverted=inverted)
    for supply, gains in (("vcc", VCC_GAINS), ("vdd", VDD_GAINS)):
        tones = dco.RIPPLE[supply][0]
        for tone, gain in zip(tones, gains):
            assert found[supply][tone][0] == pytest.approx(gain, rel=0.03, abs=0.05), (supply, tone)
    assert abs(found["vcc"][5e6][1]) == pytest.approx(180.0, abs=3.0)
    assert found["vcc"][20e6][1] == pytest.approx(0.0, abs=3.0)


@pytest.mark.parametrize("disturbance, supply, tone, expected, alone_off, tolerance", [
    # a 4 MHz settling over 40 ns swamps the 5 MHz vcc tone alone
    ({"drift": 4e6}, "vcc", 5e6, VCC_GAINS[0], 20.0, 0.01 * VCC_GAINS[0]),
    # the square of the vcc ripple lands on the 10 MHz vdd tone
    ({"square": 5e9}, "vdd", 10e6, VDD_GAINS[0], 0.5, 0.05),
])
def test_ripple_inverted_run_removes_the_disturbance(disturbance, supply, tone, expected, alone_off, tolerance):
    print(f"{disturbance} moves the {tone / 1e6:g} MHz {supply} tone alone, and the inverted run removes it")
    upright, inverted = known_pair(**disturbance)
    alone = dco.ripple_gains(*upright, 1.5e-9, dco.RIPPLE)
    assert abs(alone[supply][tone][0] - expected) > alone_off
    found = dco.ripple_gains(*upright, 1.5e-9, dco.RIPPLE, inverted=inverted)
    assert found[supply][tone][0] == pytest.approx(expected, abs=abs(tolerance))


def test_ripple_runs_in_either_order():
    print("swapping the upright and inverted runs flips every sign, and the listing order of the supplies does not matter")
    upright, inverted = known_pair(drift=4e6)
    found = dco.ripple_gains(*upright, 1.5e-9, dco.RIPPLE, inverted=inverted)
    swapped = dco.ripple_gains(*inverted, 1.5e-9, dco.RIPPLE, inverted=upright)
    reordered = dco.ripple_gains(*upright, 1.5e-9, {"vdd": dco.RIPPLE["vdd"], "vcc": dco.RIPPLE["vcc"]},
                                 inverted=inverted)
    for supply in dco.RIPPLE:
        for tone, (value, _) in found[supply].items():
            assert swapped[supply][tone][0] == pytest.approx(-value, rel=1e-3, abs=1e-3)
            assert reordered[supply][tone][0] == pytest.approx(value, rel=1e-9, abs=1e-9)


def test_ripple_gains_keep_the_phase_and_the_amplitude():
    print("a lag of 60 degrees reads as such, and half the amplitude doubles the gain")
    gains = {"vcc": [80.0, 0.0, 0.0, 0.0]}
    t, v = modulated_tank(gains, phases={"vcc": [-60.0, 0.0, 0.0, 0.0]})
    found = dco.ripple_gains(t, v, 1.5e-9, dco.RIPPLE)
    assert found["vcc"][5e6][0] == pytest.approx(80.0, rel=0.03)
    assert found["vcc"][5e6][1] == pytest.approx(-60.0, abs=3.0)
    assert abs(found["vcc"][200e6][0]) < 1.0
    tones, amplitude = dco.RIPPLE["vcc"]
    halved = dco.ripple_gains(t, v, 1.5e-9, {"vcc": (tones, amplitude / 2), "vdd": dco.RIPPLE["vdd"]})
    assert halved["vcc"][5e6][0] == pytest.approx(160.0, rel=0.03)


def test_tone_sets_that_cannot_be_told_apart_fail():
    print("a shared tone, a tone off the 5 MHz grid or on a sum of the other supply's tones must fail")
    vcc = dco.RIPPLE["vcc"]
    assert dco.check_tone_sets(dco.RIPPLE) == pytest.approx(200e-9)
    for vdd in ((10e6, 50e6, 110e6), (10e6, 37.5e6, 110e6), (10e6, 12e6), (10e6, 25e6), (10e6, 150e6),
                (10e6, 10e6), (), (0.0, 10e6), (float("nan"), 10e6)):
        with pytest.raises(MeasureError):
            dco.check_tone_sets({"vcc": vcc, "vdd": (vdd, 0.01)})
    with pytest.raises(MeasureError):
        dco.check_tone_sets({"vcc": vcc, "vdd": ((10e6,), 0.0)})
    with pytest.raises(MeasureError):
        dco.check_tone_sets({})
    with pytest.raises(MeasureError):
        dco.ripple_gains(*modulated_tank({}), 1.5e-9, {"vcc": vcc, "vdd": ((5e6, 35e6), 0.01)})


def test_ripple_gains_refuse_missing_or_garbled_input():
    print("a short record, a dead tank or NaN samples must fail")
    t, v = modulated_tank({"vcc": [100.0, 0.0, 0.0, 0.0]})
    with pytest.raises(MeasureError, match="before a whole ripple period"):
        dco.ripple_gains(t[: t.size // 2], v[: t.size // 2], 1.5e-9, dco.RIPPLE)
    with pytest.raises(MeasureError):
        dco.ripple_gains(t, np.zeros_like(v), 1.5e-9, dco.RIPPLE)
    garbled = v.copy()
    garbled[1000] = np.nan
    with pytest.raises(MeasureError):
        dco.ripple_gains(t, garbled, 1.5e-9, dco.RIPPLE)


def test_ripple_refuses_an_inverted_run_of_another_tank():
    print("an inverted run 2% off in frequency, or too short, must fail")
    t, v = modulated_tank({"vcc": [100.0, 0.0, 0.0, 0.0]})
    t_other, v_other = modulated_tank({}, carrier=10.2e9)
    with pytest.raises(MeasureError, match="inverted"):
        dco.ripple_gains(t, v, 1.5e-9, dco.RIPPLE, inverted=(t_other, v_other))
    with pytest.raises(MeasureError):
        dco.ripple_gains(t, v, 1.5e-9, dco.RIPPLE, inverted=(t[:1000], v[:1000]))


def test_ripple_file_of_a_known_tank(tmp_path):
    print("written upright and inverted runs give the gains, and a missing column or file fails")
    (t, v), (t_inverted, v_inverted) = known_pair(drift=4e6)
    write_point(tmp_path / "upright.txt", {"time": t, "v(tank_p)": 2.5 + v / 2, "v(tank_n)": 2.5 - v / 2})
    write_point(tmp_path / "inverted.txt", {"time": t_inverted, "v(tank_p)": 2.5 + v_inverted / 2,
                                            "v(tank_n)": 2.5 - v_inverted / 2})
    found = dco.measure_ripple(tmp_path / "upright.txt", tmp_path / "inverted.txt")
    assert found["vcc"][5e6][0] == pytest.approx(VCC_GAINS[0], rel=0.03)
    assert found["vdd"][110e6][0] == pytest.approx(VDD_GAINS[2], rel=0.03)
    write_point(tmp_path / "no_tank.txt", {"time": t, "v(tank_p)": 2.5 + v / 2})
    with pytest.raises(MeasureError):
        dco.measure_ripple(tmp_path / "no_tank.txt", tmp_path / "inverted.txt")
    with pytest.raises(SimulationError):
        dco.measure_ripple(tmp_path / "upright.txt", tmp_path / "absent.txt")


def test_supply_chain_stacks_one_source_a_tone():
    print("a rippled supply has its dc source and one series sine a tone, ending at ground, inverted on request")
    assert dco.supply_chain("vcc", "vcc", 2.5) == "vvcc vcc 0 dc 2.5"
    tones, amplitude = dco.RIPPLE["vdd"]
    for sign in (1, -1):
        lines = dco.supply_chain("vdd", "vdd", 1.2, tones, amplitude, sign).splitlines()
        assert len(lines) == 1 + len(tones)
        assert lines[0].startswith("vvdd vdd vdd_tone0 dc 1.2")
        assert lines[-1].split()[2] == "0"
        for line, tone in zip(lines[1:], tones):
            assert f"sin(0 {sign * amplitude:g} {tone:g} " in line
    with pytest.raises(ValueError):
        dco.ripple_deck(16, 0.625, 2.5, 1.2, 0)


def test_cubic_crossings_of_a_coarse_sine():
    print("the zeros of a 9.97 GHz sine sampled every 4 ps land within 0.1 fs, where straight lines miss by 4 fs")
    t = np.arange(0.0, 2e-9, 4e-12)
    v = np.sin(2 * np.pi * 9.97e9 * t + 0.3)
    true = (np.arange(1, 20) - 0.3 / (2 * np.pi)) / 9.97e9
    found = dco.rising_zeros(t, v)
    assert found.size == true.size
    assert np.max(np.abs(found - true)) < 1e-16
    straight = measure.crossings(t, v, 0.0, "rise")
    assert np.max(np.abs(straight - true)) > 2e-15


def test_modulated_tank_helper_gives_its_carrier():
    print("the unmodulated test tank runs at its 10 GHz carrier")
    t, v = modulated_tank({})
    middle, instant = dco.instant_frequency(t, v, 1.5e-9, 51.5e-9)
    assert np.median(instant) == pytest.approx(10e9, rel=1e-6)


def test_largest_and_smallest_in_either_order():
    print("the largest oxide stress and the smallest drift margin win wherever they sit")
    first, second = {"oxide": 1.29, "name": "a"}, {"oxide": 1.34, "name": "b"}
    assert dco.largest_of([first, second], "oxide")["name"] == "b"
    assert dco.largest_of([second, first], "oxide")["name"] == "b"
    cold, hot = {"margin": 117.4}, {"margin": -3.0}
    assert dco.smallest_of([cold, hot], "margin")["margin"] == pytest.approx(-3.0)
    assert dco.smallest_of([hot, cold], "margin")["margin"] == pytest.approx(-3.0)


def test_picks_refuse_missing_or_garbled_input():
    print("NaN in either place, a missing key or no records must fail")
    for records in ([{"oxide": float("nan")}, {"oxide": 1.3}], [{"oxide": 1.3}, {"oxide": float("nan")}]):
        with pytest.raises(MeasureError):
            dco.largest_of(records, "oxide")
        with pytest.raises(MeasureError):
            dco.smallest_of(records, "oxide")
    with pytest.raises(MeasureError):
        dco.largest_of([{"oxide": 1.3}, {"vce": 1.6}], "oxide")
    with pytest.raises(MeasureError):
        dco.smallest_of([], "margin")


def test_kvco_refuses_a_falling_segment():
    print("a segment that falls while the ends rise must fail, not read as a spread")
    with pytest.raises(MeasureError, match="falls"):
        dco.kvco_profile([0.3, 0.5, 0.7, 0.9], [9000.0, 9100.0, 9050.0, 9200.0])


def test_kvco_refuses_nan_inside():
    print("a NaN between finite ends must fail, not give a NaN spread")
    with pytest.raises(MeasureError):
        dco.kvco_profile([0.3, 0.6, 0.9], [9000.0, float("nan"), 9090.0])
