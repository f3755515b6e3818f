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


def synthetic_run(late_s, cycles=40, lag_s=17e-12, extra=None):
    """Waveforms and phase 0's events of an oscillator late_s behind the reference."""
    t = np.arange(0, cycles * PERIOD, 100e-12)
    data = {"time": t, "v(osc_cycles)": (t - late_s) * 1e10, "v(ref_cycles)": t * 1.25e9}
    falls = np.arange(1, cycles - 1) * PERIOD + late_s + lag_s + model.PHI0_EVENT_DELAY_S
    if extra is not None:
        falls = np.sort(np.append(falls, extra))
    rises = falls + 400e-12
    times = np.concatenate(([0.0], np.ravel(np.column_stack((falls, rises)))))
    levels = np.array(["1"] + ["0", "1"] * falls.size)
    return {"data": data, "events": (times, levels)}


@pytest.mark.parametrize("late_ps", [37.0, -55.0, 0.0])
def test_phase_errors_put_each_fall_back_on_its_crossing(late_ps):
    print(f"phase 0 {late_ps} ps late, events 17 ps after the crossing")
    _, errors = model.phase_errors(synthetic_run(late_ps * 1e-12))
    assert np.all(np.abs(errors * 1e12 - late_ps) < 1e-3)


def test_phase_errors_refuse_two_falls_in_a_cycle():
    with pytest.raises(MeasureError):
        model.phase_errors(synthetic_run(10e-12, extra=[20 * PERIOD + 300e-12]))


def test_event_listing_garbled_or_missing_fails(tmp_path):
    path = tmp_path / "events.txt"
    path.write_text("no events here\n1.0e-9 xx\n")
    with pytest.raises(MeasureError):
        model.read_events(path)
    with pytest.raises(MeasureError):
        model.read_events(tmp_path / "absent.txt")
    with pytest.raises(MeasureError):
        model.read_event_table(path, ("lock", "run"))


def test_event_table_levels_and_codes(tmp_path):
    path = tmp_path / "logic.txt"
    path.write_text("Time lock band0 band1\n\n0.0 0s 1s 0s\n2.0e-9 1s 1s 1s\n")
    table = model.read_event_table(path, ("lock", "band0", "band1"))
    assert model.level_at(table, "lock", 1e-9) == 0
    assert model.level_at(table, "lock", 3e-9) == 1
    assert model.code_at(table, "band", 2, 1e-9) == 1
    assert model.code_at(table, "band", 2, 3e-9) == 3
    assert model.first_rise(table, "lock") == pytest.approx(2e-9)


def ac_zero_table(*levels):
    """An event table of ac_zero from [(time, level), ...]."""
    times = np.array([when for when, _ in levels])
    return {"time": times, "ac_zero": np.array([level for _, level in levels])}


def test_zero_release_reads_the_fall_after_the_wake():
    table = ac_zero_table((0.0, 0), (1.05e-6, 1), (1.53e-6, 0), (3.0e-6, 1), (3.2e-6, 0))
    print("ac_zero raised 50 ns and released 530 ns after a wake at 1 us")
    assert model.zero_release(table, 1.0e-6, 2.0e-6) == pytest.approx(1.53e-6)
    assert model.zero_release(table, 2.5e-6, 3.6e-6) == pytest.approx(3.2e-6)


def test_zero_release_without_ac_zero_is_none():
    table = ac_zero_table((0.0, 0), (1.5e-6, 1), (1.6e-6, 0))
    assert model.zero_release(table, 2.0e-6, 3.0e-6) is None


@pytest.mark.parametrize("levels", [
    ((0.0, 0), (1.05e-6, 1), (1.8e-6, 0)),
    ((0.0, 0), (1.05e-6, 1)),
])
def test_zero_release_too_late_or_never_fails(levels):
    with pytest.raises(MeasureError):
        model.zero_release(ac_zero_table(*levels), 1.0e-6, 2.0e-6)


def test_long_standby_keeps_its_leakage_and_stays_long():
    pin, scale, _, chosen, wakes, _ = model.wake_schedule((0, 2), (1e-6, 20e-6, 10e-3))
    assert [state for _, state in chosen[1:]] == [0, 0, 0, 2, 2, 2]
    times = np.array([when for when, _ in scale])
    levels = np.array([level for _, level in scale])
    for state, real, woke in wakes:
        length = model.simulated_standby(real)
        # the logic counts 156 loop-clock cycles as long
        assert (length >= 156 / 78.125e6) == (real >= 2e-6)
        grid = np.linspace(woke - length, woke, 200001)
        leaked = np.trapezoid(np.interp(grid, times, levels), grid)
        print(f"standby of {real:g} s simulated as {length * 1e6:.2f} us leaks as {leaked:.4g} s")
        assert leaked == pytest.approx(real, rel=2e-3)
    assert len(wakes) == 6 and len(pin) == 13


def test_restart_lands_where_the_transistors_do():
    params = typical()
    delays = model.restart_delays(params)
    for (delay, cycles), error in zip(delays, params["restart_error_s"]):
        # release half a period before the crossing one reference cycle on
        assert delay + 50e-12 - PERIOD == pytest.approx(error, abs=1e-15)
        assert cycles == 0
        assert model.osc32_reset_state(delay) == model.osc32_reset_state(delays[0][0])
    late = model.restart_delays(params, 300e-12)
    assert late[1][0] - delays[1][0] == pytest.approx(300e-12)
    early = model.restart_delays(params, -900e-12)
    assert all(cycles == 1 and delay > 0 for delay, cycles in early)


def test_three_restart_errors_serve_four_states():
    params = typical()
    params["restart_error_s"] = params["restart_error_s"][:3]
    assert [model.restart_index(params, s) for s in range(4)] == [0, 1, 2, 0]
    assert model.wake_phase(params, 3) == model.wake_phase(params, 0)


def test_wake_phase_puts_a_crossing_on_the_restart_error():
    params = typical()
    for state, error in enumerate(params["restart_error_s"]):
        start = model.wake_phase(params, state) * 1e-12
        # crossings at whole periods less the time error
        assert (-start - error) / 100e-12 == pytest.approx(round((-start - error) / 100e-12), abs=1e-9)


@pytest.mark.parametrize("errors", [[], [1e-12, 2e-12, float("nan"), 0.0], [500e-12] * 4, "garbled"])
def test_garbled_restart_errors_fail(errors):
    params = typical()
    params["restart_error_s"] = errors
    with pytest.raises(MeasureError):
        model.restart_delays(params)


def test_osc32_rises_with_ref4_after_a_restart():
    # the output rises at the (5 - c)th clock after a release c cycles before the first fall
    rises_at = {1: 1, 0: 2, 3: 3, 2: 4}
    for restart, cycles in ((1e-12, 0), (700e-12, 1), (1.5e-9, 2), (2.3e-9, 3)):
        state = model.osc32_reset_state(restart)
        assert (rises_at[state] - 1 + cycles) % 4 == 0


def test_register_write_strobes_one_clock_edge(tmp_path):
    case = model.Case(stop_s=1e-6, logic=True, writes=[(333e-9, 4, 0x45)])
    path = tmp_path / "stimulus.txt"
    model.write_stimulus(path, case)
    names = model.stimulus_names(case)
    rows = [line.split() for line in path.read_text().splitlines()]
    times = np.array([float(row[0]) for row in rows])
    enable = np.array([row[1 + names.index("reg_en")] == "1s" for row in rows])
    start, end = times[np.nonzero(enable)[0][0]], times[np.nonzero(~enable & (times > 333e-9))[0][0]]
    half = model.REG_CLOCK_PERIOD_S / 2
    edges = half + np.arange(100) * model.REG_CLOCK_PERIOD_S
    assert np.count_nonzero((edges > start) & (edges < end)) == 1
    row = rows[np.nonzero(enable)[0][0]]
    data = sum((row[1 + names.index(f"reg_wdata{i}")] == "1s") << i for i in range(8))
    address = sum((row[1 + names.index(f"reg_addr{i}")] == "1s") << i for i in range(3))
    assert (address, data) == (4, 0x45)


@pytest.mark.parametrize("state", [0, 3])
def test_restart_from_a_stopped_tank_lands_on_the_measured_error(built, tmp_path, state):
    print(f"restart after the tank starts, restart error {state}")
    params = typical()
    on = [(0.0, 1)]
    controls = {"osc_on": [(0.0, 0), (1e-9, 1)], "clock_on": on,
                "run_req": [(0.0, 0), (4e-9, 1)]}
    case = model.Case(stop_s=30e-9, controls=controls, start_error_s=0.0, label="restart",
                      restart_states=[(0.0, state)], phase_start=[(0.0, model.wake_phase(params, state))])
    result = model.run_case(params, case, tmp_path)
    _, errors = model.phase_errors(result, 10e-9)
    print(f"phase 0 lands {errors[0] * 1e12:.2f} ps from its crossing")
    assert errors[0] == pytest.approx(params["restart_error_s"][state], abs=0.5e-12)


def event_table(edges, stop):
    """An event table of digital nodes from {name: [(time, level), ...]}, every node low at 0."""
    times = sorted({0.0, stop} | {when for points in edges.values() for when, _ in points})
    table = {"time": np.array(times)}
    for name, points in edges.items():
        table[name] = np.array([model.controls_at(points, when) for when in times])
    return table


def divider_run(late_s, osc32_fall):
    """A synthetic run whose osc/32 rises at every fourth fall of phase 0, from fall osc32_fall on."""
    run = synthetic_run(late_s, cycles=60)
    times, levels = run["events"]
    falls = times[1:][levels[1:] == "0"]
    crossings = np.arange(60) * PERIOD
    ref4 = [(when + 12e-12, 1) for when in crossings[::4]] + [(when + 1.6e-9, 0) for when in crossings[::4]]
    osc32 = [(when + 2e-12, 1) for when in falls[osc32_fall::4]] + [(when + 1.6e-9, 0) for when in falls[osc32_fall::4]]
    run["watched"] = event_table({"ref4": sorted(ref4), "osc32": sorted(osc32)}, 60 * PERIOD)
    return run


@pytest.mark.parametrize("late_ps, osc32_fall, expected_ps", [
    (25.0, 0, 825.0), (-30.0, 0, 770.0), (25.0, 3, 25.0), (-30.0, 2, -830.0)])
def test_osc32_offset_counts_whole_reference_cycles(late_ps, osc32_fall, expected_ps):
    # the first fall comes one reference cycle after the first ref/4 rise
    print(f"phase 0 {late_ps} ps late, osc/32 on fall {osc32_fall} of each four")
    _, offsets = model.osc32_offsets(divider_run(late_ps * 1e-12, osc32_fall), 5e-9)
    assert offsets.size > 8
    assert np.all(np.abs(offsets * 1e12 - expected_ps) < 1e-3)


def test_osc32_offset_without_its_events_fails():
    run = divider_run(0.0, 0)
    with pytest.raises(MeasureError):
        model.osc32_offsets(dict(run, watched=None))
    with pytest.raises(MeasureError):
        model.osc32_offsets(run, 60 * PERIOD)
    no_ref4 = dict(run["watched"], ref4=np.zeros_like(run["watched"]["ref4"]))
    with pytest.raises(MeasureError):
        model.osc32_offsets(dict(run, watched=no_ref4))


LOOP_PERIOD = 12.8e-9


def loop_clock(cycles):
    """ref16 rising 1 ns after each whole loop-clock period."""
    rises = [(1e-9 + k * LOOP_PERIOD, 1) for k in range(cycles + 1)]
    return sorted(rises + [(when + LOOP_PERIOD / 2, 0) for when, _ in rises])


def flag_run(up_cycles, dn_cycles, cycles=6):
    """Each flag set 3 ns into the listed loop-clock cycles and cleared 8 ns later."""
    edges = {"ref16": loop_clock(cycles)}
    for name, chosen in (("flag_up", up_cycles), ("flag_dn", dn_cycles)):
        starts = [1e-9 + k * LOOP_PERIOD + 3e-9 for k in chosen]
        edges[name] = sorted([(when, 1) for when in starts] + [(when + 8e-9, 0) for when in starts])
    return event_table(edges, (cycles + 1) * LOOP_PERIOD + 2e-9)


def test_flagged_cycles_counts_each_flag_and_either():
    print("up flagged in cycles 0, 1 and 4, down in 1 and 3, of five")
    counts = model.flagged_cycles(flag_run((0, 1, 4), (1, 3)), 0.0, 1e-9 + 5 * LOOP_PERIOD)
    assert counts == {"cycles": 5, "flag_up": 3, "flag_dn": 2, "flagged": 4}
    counts = model.flagged_cycles(flag_run((), (2,)), 0.0, 1e-9 + 5 * LOOP_PERIOD)
    assert counts == {"cycles": 5, "flag_up": 0, "flag_dn": 1, "flagged": 1}


def test_flag_held_across_an_edge_counts_in_the_next_cycle():
    flags = {"flag_up": [(11e-9, 1), (15e-9, 0)], "flag_dn": [(0.0, 0)]}
    table = event_table(dict(flags, ref16=loop_clock(4)), 5 * LOOP_PERIOD)
    assert model.flagged_cycles(table, 0.0, 1e-9 + 3 * LOOP_PERIOD)["flag_up"] == 2


def test_flagged_cycles_without_loop_clock_fails():
    with pytest.raises(MeasureError):
        model.flagged_cycles(flag_run((0,), ()), 20e-9, 24e-9)


def test_unknown_false_zero_variant_fails(tmp_path):
    with pytest.raises(MeasureError, match="variant"):
        model.false_zero_case(typical(), tmp_path, "sideways", tmp_path / "none.so")


@pytest.mark.parametrize("late", [False, True])
def test_late_restart_moves_osc32_a_reference_cycle(built, tmp_path, late):
    print(f"restart {'one reference cycle late' if late else 'on time'}")
    params = typical()
    on = [(0.0, 1)]
    controls = {"osc_on": [(0.0, 0), (1e-9, 1)], "clock_on": on, "run_req": [(0.0, 0), (4e-9, 1)]}
    case = model.Case(stop_s=40e-9, controls=controls, start_error_s=0.0, label="late_restart",
                      phase_start=[(0.0, model.wake_phase(params, 0))], late_restarts=[(0.0, int(late))],
                      watched=("ref4", "osc32"))
    result = model.run_case(params, case, tmp_path)
    _, errors = model.phase_errors(result, 15e-9)
    _, offsets = model.osc32_offsets(result, 15e-9)
    print(f"phase 0 {errors[0] * 1e12:.2f} ps from its crossing, osc/32 {offsets[0] * 1e12:.1f} ps after ref/4")
    assert errors[0] == pytest.approx(params["restart_error_s"][0], abs=0.5e-12)
    assert offsets == pytest.approx(errors[0] + (PERIOD if late else 0.0), abs=1e-12)
def vtrack_run(tmp_path, codes, preset_on, stop_s, start=64.0):
    """vtrack, in codes, of the model's own lines for a code stepping as codes [(time, code), ...]."""
    text = "\n".join([
        "* vtrack",
        f"vcode track_code 0 {model.pwl(codes)}",
        f"vpreset preset_on_a 0 {model.pwl(preset_on)}",
        *model.vtrack_lines(),
        f".ic v(track)={start}",
        ".control",
        model.spice.WRDATA_SETUP,
        f"tran 2n {stop_s} 0 2n",
        "wrdata vtrack.txt v(track)",
        ".endc",
        ".end",
    ])
    model.spice.run(text, "vtrack", folder=tmp_path)
    data = model.spice.read_wrdata(tmp_path / "vtrack.txt")
    return lambda when: float(np.interp(when, data["time"], data["v(track)"]))


def test_vtrack_moves_through_the_low_pass_with_the_preset_off(tmp_path):
    print("a 32-code step with preset_on low")
    vtrack = vtrack_run(tmp_path, [(0.0, 64), (10e-9, 64), (11e-9, 96)], [(0.0, 0)], 2.01e-6)
    moved = vtrack(2.01e-6) - 64
    print(f"vtrack moved {moved:.3f} codes in 2 us")
    assert moved == pytest.approx(32 * (1 - math.exp(-2e-6 * 2 * math.pi * model.VTRACK_CORNER_HZ)), rel=0.02)


def test_vtrack_follows_the_preset_buffer(tmp_path):
    print("a 96-code step with preset_on high, then preset_on low")
    vtrack = vtrack_run(tmp_path, [(0.0, 0), (10e-9, 0), (11e-9, 96)], [(0.0, 1), (2.01e-6, 1), (2.02e-6, 0)],
                        4e-6, start=0.5)
    slew = model.VTRACK_BUFFER_SLEW_V_PER_S / model.VTRACK_LSB_V
    tau = model.VTRACK_BUFFER_TAU_S
    knee = slew * tau
    offset = model.VTRACK_RELEASE_OFFSET_LSB
    # slew-limited first, then first-order from the knee
    moved = vtrack(60e-9) - 0.5
    print(f"moved {moved:.2f} codes in 50 ns, {vtrack(411e-9):.3f} codes 0.4 us after the step")
    assert moved == pytest.approx(slew * 50e-9, rel=0.05)
    knee_at = 11e-9 + (96 + offset - 0.5 - knee) / slew
    assert 96 + offset - vtrack(knee_at + 2 * tau) == pytest.approx(knee * math.exp(-2), rel=0.05)
    assert abs(96 + offset - vtrack(knee_at + 5 * tau)) < 0.35
    # the offset is left at the release and decays through the low-pass
    assert vtrack(2.01e-6) == pytest.approx(96 + offset, abs=0.01)
    assert vtrack(4e-6) - 96 == pytest.approx(offset * math.exp(-1.98e-6 * 2 * math.pi * model.VTRACK_CORNER_HZ),
                                              abs=0.01)


def test_vtrack_reaches_the_mid_code_from_zero_volts_within_1_us(tmp_path):
    vtrack = vtrack_run(tmp_path, [(0.0, 64)], [(0.0, 1)], 1.2e-6, start=model.VTRACK_POWER_UP)
    print(f"vtrack {vtrack(0.1e-6):.2f} codes at 0.1 us and {vtrack(1e-6):.3f} at 1 us")
    slew = model.VTRACK_BUFFER_SLEW_V_PER_S / model.VTRACK_LSB_V
    assert vtrack(0.1e-6) == pytest.approx(model.VTRACK_POWER_UP + slew * 0.1e-6, abs=1)
    assert abs(vtrack(1e-6) - 64 - model.VTRACK_RELEASE_OFFSET_LSB) < 0.25


def test_power_up_starts_vtrack_at_zero_volts():
    assert model.VTRACK_POWER_UP == pytest.approx(-32.1, abs=0.1)
    params = typical()
    case = model.Case(stop_s=1e-6, vtrack_start=model.VTRACK_POWER_UP)
    text, _, _ = model.deck_text(params, case, "stimulus.txt")
    assert "v(track)=-32.12" in text
    text, _, _ = model.deck_text(params, model.Case(stop_s=1e-6, track=57), "stimulus.txt")
    assert "v(track)=57 " in text


def row_table(rows, names=("lock", "loop_on", "preset_on")):
    rows = np.array(rows, dtype=float)
    return {"time": rows[:, 0], **{name: rows[:, i + 1].astype(int) for i, name in enumerate(names)}}


def test_calibration_closes_skip_a_relock():
    table = row_table([(0, 0, 0, 1), (1e-6, 0, 1, 1), (1.1e-6, 0, 1, 0), (2e-6, 0, 0, 0),
                         (3e-6, 0, 1, 0), (4e-6, 0, 0, 1), (5e-6, 0, 1, 1)])
    assert model.calibration_closes(table) == [1e-6, 5e-6]


@pytest.mark.parametrize("garble", ["no_preset", "backwards", "one_row"])
def test_calibration_closes_garbled_fail(garble):
    table = row_table([(0, 0, 0, 1), (1e-6, 0, 1, 1), (2e-6, 0, 0, 0)])
    if garble == "no_preset":
        del table["preset_on"]
    elif garble == "backwards":
        table["time"] = table["time"][::-1].copy()
    else:
        table = {name: values[:1] for name, values in table.items()}
    with pytest.raises(MeasureError):
        model.calibration_closes(table)


LOCK_ROWS = {
    "held": ([(0, 0), (2e-6, 1)], True, 2e-6),
    "dropped": ([(0, 0), (2e-6, 1), (3e-6, 0), (4e-6, 1)], False, 2e-6),
    "never": ([(0, 0), (9e-6, 0)], False, None),
    "too_late": ([(0, 0), (11e-6, 1)], False, None),
    "before_close": ([(0, 0), (0.5e-6, 1), (0.8e-6, 0), (2e-6, 1)], True, 2e-6),
    "high_at_close": ([(0, 0), (0.5e-6, 1)], True, 1e-6),
}


@pytest.mark.parametrize("name", sorted(LOCK_ROWS))
def test_lock_held_from_its_first_rise(name):
    rows, held, rose = LOCK_ROWS[name]
    table = row_table(rows, names=("lock",))
    assert model.lock_held(table, 1e-6, 10e-6) == (held, rose)


def test_lock_judged_backwards_or_without_lock_fails():
    table = row_table([(0, 0), (2e-6, 1)], names=("lock",))
    with pytest.raises(MeasureError):
        model.lock_held(table, 5e-6, 1e-6)
    with pytest.raises(MeasureError):
        model.lock_held({"time": table["time"]}, 1e-6, 5e-6)


def test_mid_range_code_counts_down_for_a_fast_band():
    params = typical()
    band = model.nearest_band(params)
    gain = params["track_hz_per_code"]
    params["band_hz"][band] = 10e9 + 3 * gain
    assert model.mid_range_codes(params, band) == (band, 61)
    params["band_hz"][band] = 10e9 - 5 * gain
    assert model.mid_range_codes(params, band)[1] == 69
    params["band_hz"][band] = 10e9 + 70 * gain
    assert model.mid_range_codes(params, band)[1] == -6


@pytest.mark.parametrize("errors, worst", [([2, -3], -3), ([-3, 2], -3), ([3, -2], 3), ([-2, 3], 3), ([0], 0)])
def test_worst_code_error_keeps_its_sign(errors, worst):
    assert model.worst_code_error(errors) == worst


@pytest.mark.parametrize("errors", [[], [1.5], [None, 2]])
def test_garbled_code_errors_fail(errors):
    with pytest.raises(MeasureError):
        model.worst_code_error(errors)
