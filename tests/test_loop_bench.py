"""Tests of the loop bench's band pick and preset."""

import importlib.util
import io
import math
import threading
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "loop.py"
SPEC = importlib.util.spec_from_file_location("loop_bench", BENCH)
loop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop)


def tank(start_ghz, step_mhz, kvco_mhz):
    """A made-up oscillator: linear in band code and vctrl."""
    def frequency_of(band, vctrl, swapped):
        return (start_ghz * 1e9 + band * step_mhz * 1e6 + kvco_mhz * 1e6 * (vctrl - 0.625))
    return frequency_of


@pytest.mark.parametrize("start_ghz, expected", [(9.2, 15), (9.19, 16), (9.215, 15)])
def test_band_nearest_mid_range(monkeypatch, start_ghz, expected):
    print(f"bands 52 MHz apart from {start_ghz} GHz")
    monkeypatch.setattr(loop, "frequency_of", tank(start_ghz, 52, 290))
    band, vctrl, kvco = loop.pick_band(())
    assert band == expected
    assert kvco == pytest.approx(290e6, rel=1e-9)
    # 10 GHz within half a band step of mid-range, on the right side
    f_mid = start_ghz * 1e9 + band * 52e6
    assert vctrl == pytest.approx(0.625 + (10e9 - f_mid) / 290e6, abs=1e-9)
    assert abs(vctrl - 0.625) <= 26e6 / 290e6 + 1e-9


def test_vctrl_clamped_to_its_range(monkeypatch):
    print("a tank whose top band still runs slow")
    monkeypatch.setattr(loop, "frequency_of", tank(8.0, 52, 290))
    band, vctrl, _ = loop.pick_band(())
    assert band == 31
    assert vctrl == loop.VCTRL_HIGH


def deck(errors_mhz):
    """A made-up whole deck: its error from 10 GHz at the preset, by band."""
    calls = []

    def deck_frequency(corner, netlist, band, vctrl, nodesets):
        calls.append(band)
        return 10e9 + errors_mhz[band] * 1e6
    return deck_frequency, calls


def test_deck_band_kept_within_half_a_step(monkeypatch):
    print("the whole deck runs 12 MHz fast on band 16")
    monkeypatch.setattr(loop, "frequency_of", tank(9.2, 52, 290))
    frequency, calls = deck({16: 12.0})
    monkeypatch.setattr(loop, "deck_frequency", frequency)
    band, error = loop.band_from_deck(None, None, 16, [])
    assert (band, calls) == (16, [16])
    assert error == pytest.approx(12e6)


@pytest.mark.parametrize("errors, expected", [
    ({16: 40.0, 15: -12.0}, 15),
    ({16: -40.0, 17: 12.0}, 17),
    ({16: 30.0, 15: -33.0}, 16),
])
def test_deck_band_moves_toward_10_ghz(monkeypatch, errors, expected):
    print(f"deck errors {errors} MHz at the preset")
    monkeypatch.setattr(loop, "frequency_of", tank(9.2, 52, 290))
    frequency, calls = deck(errors)
    monkeypatch.setattr(loop, "deck_frequency", frequency)
    band, error = loop.band_from_deck(None, None, 16, [])
    assert band == expected
    assert calls == [16, next(b for b in errors if b != 16)]
    assert error == pytest.approx(errors[expected] * 1e6)


@pytest.mark.parametrize("low, high", [(0.45, 0.80), (0.625, 0.626)])
def test_step_moves_vctrl_away_from_the_nearer_end(low, high):
    print(f"preset at {low} V and at {high} V")
    # late by 95 ps below mid-range, early by 95 ps above it
    assert loop.step_ps(low) == pytest.approx(95.0)
    assert loop.step_ps(high) == pytest.approx(-95.0)


def reference_shift_ns(body, restart_error_s, first_only=False):
    """The deck's reference shift, worked out from its own let lines in turn."""
    shift = None
    for line in body.splitlines():
        if line.startswith("let reference_shift ="):
            expression = line.split("=", 1)[1].replace("reference_shift", repr(shift))
            shift = eval(expression.replace("restart_error", repr(restart_error_s)), {"__builtins__": {}})
            if first_only:
                break
    return shift


@pytest.mark.parametrize("vctrl, restart_ps, shift_ps, start_ps", [
    # phase 0 fell 109.8 ps early: above mid-range the reference moves 14.8 ps earlier, so
    # phase 0 starts 95 ps early; below it the reference moves 204.8 ps earlier, 95 ps late
    (0.8, -109.8, -14.8, -95.0),
    (0.5, -109.8, -204.8, 95.0),
    (0.5, 240.6, 145.6, 95.0),
])
def test_deck_moves_the_reference_by_the_signed_step(vctrl, restart_ps, shift_ps, start_ps):
    print(f"preset {vctrl} V, restart error {restart_ps} ps")
    corner = {"vdd": 1.2, "vcc": 2.5, "name": "typ"}
    body, _ = loop.deck_text(corner, 16, vctrl, [], [], 30.0, [])
    shift = reference_shift_ns(body, restart_ps * 1e-12) * 1e3
    assert shift == pytest.approx(shift_ps, abs=1e-6)
    # a reference delayed by the shift moves its crossing later by as much
    assert restart_ps - shift == pytest.approx(start_ps, abs=1e-6)


HEADER = "* slow\n.lib models.lib mos_ss\n.temp 105\n.param vdd=1.14\n"


def test_header_at_room_temperature():
    print("slow header moved to 27 C")
    text = loop.spice.header_at(HEADER, 27.0)
    assert ".temp 27\n" in text
    assert ".temp 105" not in text
    assert "mos_ss" in text and "vdd=1.14" in text


@pytest.mark.parametrize("header", ["* no temperature\n.param vdd=1.2\n",
                                    HEADER + ".temp -40\n"])
def test_header_without_one_temperature_fails(header):
    print("header with no or two .temp lines")
    with pytest.raises(loop.MeasureError):
        loop.spice.header_at(header, 27.0)


class Decks(dict):
    """Deck texts by run name, with each run's time-out beside them."""

    def __init__(self):
        super().__init__()
        self.limits = {}


def fake_runs(monkeypatch, tmp_path, outcomes):
    """spice.run stand-in: a named run fails or prints node voltages."""
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    decks = Decks()

    def run(text, name, timeout_s):
        decks[name] = text
        decks.limits[name] = timeout_s
        if not outcomes[name]:
            raise loop.spice.SimulationError(f"{name}: no convergence")
        return "\n".join(f"xchip.n{k} = {outcomes[name] + k * 1e-3:.6e}" for k in range(120))

    monkeypatch.setattr(loop.spice, "run", run)
    monkeypatch.setattr(loop, "deck_text", lambda *args, **kwargs: (".control\nx\n.endc", []))
    return {"header": str(header), "name": "slow", "temp": 105.0}, decks


NETLIST = """* cells
.subckt clock_regulator vclk en ibias vcc vss
xfollower vcc base vclk vss vss npn13G2_5t Nx=8
.ends clock_regulator
.subckt pump out vss
.ends pump
"""


@pytest.mark.parametrize("outcomes, expected, tried, skipped", [
    # held vclk solves at 27 C and at the corner, and seeds the whole deck
    ({"operating_point_held_room": 0.5, "operating_point_held_seeded": 0.45, "operating_point_seeded": 0.7},
     0.7, ["operating_point_held_room", "operating_point_held_seeded", "operating_point_seeded"],
     ["operating_point_held", "operating_point0"]),
    # held vclk solves only at the corner itself
    ({"operating_point_held_room": 0, "operating_point_held": 0.4, "operating_point_seeded": 0.8},
     0.8, ["operating_point_held", "operating_point_seeded"],
     ["operating_point_held_seeded", "operating_point0"]),
    # the seeded deck fails, and the second plain aid solves
    ({"operating_point_held_room": 0.5, "operating_point_held_seeded": 0.45, "operating_point_seeded": 0,
      "operating_point0": 0, "operating_point1": 0.6},
     0.6, ["operating_point0", "operating_point1"], ["operating_point_held"]),
])
def test_operating_point_fallbacks(monkeypatch, tmp_path, outcomes, expected, tried, skipped):
    print(f"attempts: {outcomes}")
    corner, decks = fake_runs(monkeypatch, tmp_path, outcomes)
    voltages = loop.operating_point(corner, NETLIST, 16, 0.6)
    assert voltages["xchip.n0"] == pytest.approx(expected)
    assert all(name in decks for name in tried)
    assert not any(name in decks for name in skipped)
    for name, text in decks.items():
        held = name.startswith("operating_point_held")
        assert ("vheld vclk vss 1.2" in text) == held
        assert ("npn13G2_5t" in text) == (not held)
        assert (".temp 27" in text) == (name == "operating_point_held_room")
    assert ".nodeset v(xchip.n3)=" in decks["operating_point_seeded"]
    if "operating_point_held_seeded" in decks:
        assert ".nodeset v(xchip.n3)=0.503" in decks["operating_point_held_seeded"]
        assert ".temp 105" in decks["operating_point_held_seeded"]
    if "operating_point1" in decks:
        assert ".nodeset" not in decks["operating_point1"]


def test_held_decks_have_a_short_time_out(monkeypatch, tmp_path):
    print("a held deck is cut short, the whole deck keeps its time")
    corner, decks = fake_runs(monkeypatch, tmp_path, {"operating_point_held_room": 0, "operating_point_held": 0.4,
                                                       "operating_point_seeded": 0.8})
    loop.spice.operating_point(corner, NETLIST, ".control\nx\n.endc", timeout_s=600)
    assert decks.limits["operating_point_held_room"] == loop.spice.HELD_TIMEOUT_S < 600
    assert decks.limits["operating_point_held"] == loop.spice.HELD_TIMEOUT_S
    assert decks.limits["operating_point_seeded"] == 600


def test_no_operating_point_fails(monkeypatch, tmp_path):
    print("every attempt fails")
    names = ["operating_point_held", "operating_point_held_room", "operating_point_held_seeded",
             "operating_point_seeded"]
    names += [f"operating_point{k}" for k in range(len(loop.spice.OP_AIDS))]
    corner, decks = fake_runs(monkeypatch, tmp_path, {name: 0 for name in names})
    with pytest.raises(loop.MeasureError):
        loop.operating_point(corner, NETLIST, 16, 0.6)
    assert "operating_point_seeded" not in decks


def test_room_temperature_corner_skips_the_second_held_deck(monkeypatch, tmp_path):
    print("typical corner at 27 C")
    outcomes = {"operating_point_held_room": 0.5, "operating_point_seeded": 0.7}
    corner, decks = fake_runs(monkeypatch, tmp_path, outcomes)
    corner["temp"] = 27.0
    voltages = loop.operating_point(corner, NETLIST, 16, 0.6)
    assert voltages["xchip.n0"] == pytest.approx(0.7)
    assert sorted(decks) == ["operating_point_held_room", "operating_point_seeded"]


@pytest.mark.parametrize("error_mhz, gain_mhz, code, left_mhz", [
    (-17.09, 2.47, 71, 0.20),
    (17.09, 2.47, 57, -0.20),
    (-17.09, -2.47, 57, 0.20),
    (3.0, 2.5, 63, 0.5),
])
def test_tracking_code_cancels_the_error(error_mhz, gain_mhz, code, left_mhz):
    print(f"{error_mhz} MHz at the mid code, {gain_mhz} MHz a code")
    found, left = loop.tracking_code(error_mhz * 1e6, gain_mhz * 1e6)
    assert found == code
    assert left / 1e6 == pytest.approx(left_mhz, abs=0.01)


@pytest.mark.parametrize("error_mhz, gain_mhz, code, predicted_mhz", [
    # 7 codes up from -17.12 MHz at 2.47 MHz a code leaves +0.17 MHz
    (-17.12, 2.47, 71, 0.17),
    (-17.12, 2.47, 60, -27.00),
    (8.19, 2.20, 60, -0.61),
    (8.19, -2.20, 60, 16.99),
])
def test_predicted_error_at_a_given_code(error_mhz, gain_mhz, code, predicted_mhz):
    print(f"{error_mhz} MHz at the mid code, {gain_mhz} MHz a code, code {code}")
    assert loop.predicted_error(error_mhz * 1e6, gain_mhz * 1e6, code) / 1e6 == pytest.approx(
        predicted_mhz, abs=1e-6)


@pytest.mark.parametrize("code", [-1, 128])
def test_prediction_outside_the_dac_fails(code):
    with pytest.raises(loop.MeasureError):
        loop.predicted_error(1e6, 2.5e6, code)


def test_tracking_code_stays_in_range():
    print("an error far beyond the tracking range")
    assert loop.tracking_code(-500e6, 2.5e6)[0] == 127
    assert loop.tracking_code(500e6, 2.5e6)[0] == 0
    assert loop.tracking_code(-500e6, 2.5e6)[1] == pytest.approx(-500e6 + 63 * 2.5e6)


@pytest.mark.parametrize("error, gain", [(1e6, 0.0), (float("nan"), 2.5e6), (1e6, float("inf"))])
def test_tracking_code_refuses_a_dead_or_garbled_gain(error, gain):
    with pytest.raises(loop.MeasureError):
        loop.tracking_code(error, gain)


def track_levels(body):
    levels = []
    for i in range(7):
        line = next(x for x in body.splitlines() if x.startswith(f"vtrack{i} "))
        levels.append(line.split()[-1].rstrip(")"))
    return levels


def test_deck_sets_the_tracking_bits():
    print("deck text at tracking code 71")
    corner = {"vdd": 1.2, "vcc": 2.5, "name": "typ"}
    body, _ = loop.deck_text(corner, 16, 0.625, [], [], 30.0, [], track=71)
    # 71 is 1000111 in binary, so bits 0, 1, 2 and 6 sit at vdd
    assert track_levels(body) == ["1.2", "1.2", "1.2", "0", "0", "0", "1.2"]


class Stop(Exception):
    pass


def behavioural_main(monkeypatch, capsys, argv):
    """Run the bench's main on the behavioural deck up to its loop run, and return its deck."""
    decks = Decks()

    def run(text, name, timeout_s):
        decks[name] = text
        decks.limits[name] = timeout_s
        raise Stop

    corner = {"name": "typ", "vdd": 1.2, "vcc": 2.5, "temp": 27.0, "header": "h", "netlist": "n",
              "dir": Path("unused")}
    monkeypatch.setattr(loop.spice, "corner", lambda: corner)
    monkeypatch.setattr(loop.spice, "run", run)
    monkeypatch.setattr(loop, "netlist_for", lambda corner, swapped: ".subckt girdclk_analog a\n.ends\n")
    monkeypatch.setattr(loop.sys, "argv", ["loop.py", "--behavioural", "all"] + argv)
    with pytest.raises(Stop):
        loop.main()
    return decks["loop"], capsys.readouterr().out


def test_behavioural_oscillator_prints_no_kvco(monkeypatch, capsys):
    print("behavioural loop with the band search")
    deck, out = behavioural_main(monkeypatch, capsys, [])
    assert "kvco" not in out.lower()
    # 9.98 GHz at band 15 lies nearer 10 GHz than 10.032 GHz at band 16
    assert "band 15: 10 GHz at 0.763 V" in out
    # mid code 64 is 1000000
    assert track_levels(deck) == ["0"] * 6 + ["1.2"]


def test_track_alone_is_used(monkeypatch, capsys):
    print("--track 71 with no --band")
    deck, out = behavioural_main(monkeypatch, capsys, ["--track", "71"])
    assert "tracking code 71" in out
    assert track_levels(deck) == ["1.2", "1.2", "1.2", "0", "0", "0", "1.2"]


@pytest.mark.parametrize("argv", [["--track", "128"], ["--track", "-1"], ["--band", "16"]])
def test_bad_arguments_fail_loudly(monkeypatch, argv):
    print(f"arguments {argv}")
    monkeypatch.setattr(loop.sys, "argv", ["loop.py"] + argv)
    with pytest.raises(SystemExit):
        loop.main()


def test_static_phase_runs_in_its_own_folder(monkeypatch, tmp_path):
    print("the sampler bench's prerun and static run under static_phase")
    for name, value in (("CORNER", "typ"), ("VDD", "1.2"), ("VCC", "2.5"), ("TEMP", "27"),
                        ("HEADER", "h.sp"), ("NETLIST", "n.sp"), ("DIR", str(tmp_path))):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    folders = []

    def prerun(corner):
        folders.append((corner["dir"], loop.spice.corner()["dir"]))
        return {"ref_delay": 1e-10}

    def static_run(corner, lock):
        folders.append((corner["dir"], loop.spice.corner()["dir"]))
        assert lock == {"ref_delay": 1e-10}
        return -14.81e-12

    monkeypatch.setattr(loop.sampler_bench, "prerun", prerun)
    monkeypatch.setattr(loop.sampler_bench, "static_run", static_run)
    assert loop.static_phase(loop.spice.corner()) == -14.81e-12
    assert folders == [(tmp_path / "static_phase", tmp_path / "static_phase")] * 2
    assert loop.spice.corner()["dir"] == tmp_path


def transistor_main(monkeypatch, tmp_path, static_phase, runs):
    """Run the bench's main on a stand-in transistor deck whose loop run returns an empty log."""
    started = threading.Event()

    def run(text, name, timeout_s):
        runs.append(name)
        started.wait(10)
        return ""

    def static(corner):
        try:
            return static_phase(corner)
        finally:
            started.set()

    corner = {"name": "typ", "vdd": 1.2, "vcc": 2.5, "temp": 27.0, "header": "h", "netlist": "n",
              "dir": tmp_path}
    monkeypatch.setattr(loop.spice, "corner", lambda: corner)
    monkeypatch.setattr(loop.spice, "run", run)
    monkeypatch.setattr(loop, "netlist_for", lambda corner, swapped: ".subckt girdclk_analog a\n.ends\n")
    monkeypatch.setattr(loop, "pick_band", lambda swapped: (16, 0.6, 290e6))
    monkeypatch.setattr(loop, "operating_point", lambda corner, netlist, band, vctrl: {"xchip.vctrl": 0.6})
    monkeypatch.setattr(loop, "band_from_deck", lambda corner, netlist, band, nodesets: (16, 1e6))
    monkeypatch.setattr(loop, "tracking_gain", lambda band: 3e6)
    monkeypatch.setattr(loop, "sampler_lock_values", lambda corner, netlist, reuse, lock_ps: [])
    monkeypatch.setattr(loop, "static_phase", static)
    monkeypatch.setattr(loop.sys, "argv", ["loop.py"])
    loop.main()


def test_a_failed_static_run_fails_the_bench(monkeypatch, tmp_path):
    print("the static run fails while the loop runs")

    def failing(corner):
        raise loop.MeasureError("phi0 fell fewer than three times in the short run")

    with pytest.raises(loop.MeasureError, match="phi0 fell fewer"):
        transistor_main(monkeypatch, tmp_path, failing, [])


def test_a_good_static_run_leaves_the_loop_to_be_read(monkeypatch, tmp_path):
    print("the static run gives a figure, and the empty loop log is then refused")
    runs = []
    with pytest.raises(loop.MeasureError, match="no restart error"):
        transistor_main(monkeypatch, tmp_path, lambda corner: -14.81e-12, runs)
    assert runs == ["loop"]


def test_whole_lines_from_two_threads():
    print("two threads print figures at once")
    stream = io.StringIO()
    lines = loop.WholeLines(stream)

    def report(name):
        for k in range(200):
            print(f"{name}_{k} =", k, file=lines)

    workers = [threading.Thread(target=report, args=(name,)) for name in ("loop", "static")]
    for worker in workers:
        worker.start()
    for worker in workers:
        worker.join()
    written = stream.getvalue().splitlines()
    assert sorted(written) == sorted(f"{name}_{k} = {k}" for name in ("loop", "static") for k in range(200))


def test_whole_lines_hold_a_partial_line():
    print("a line written in parts")
    stream = io.StringIO()
    lines = loop.WholeLines(stream)
    lines.write("lock_point_ps")
    assert stream.getvalue() == ""
    lines.write(" = -7.23\nstatic")
    assert stream.getvalue() == "lock_point_ps = -7.23\n"


def parsed(argv):
    return loop.arguments().parse_args(argv)


@pytest.mark.parametrize("name, argv, expected", [
    ("typ", [], "settling"),
    ("slow", [], "ten_cycle"),
    ("fast", [], "ten_cycle"),
    ("slow", ["--loop-ns", "40"], "settling"),
    ("typ", ["--run", "ten_cycle"], "ten_cycle"),
])
def test_closed_loop_run_by_corner(name, argv, expected):
    print(f"{name} with {argv}")
    assert loop.run_kind({"name": name}, parsed(argv)) == expected


def test_ten_cycle_run_with_a_length_fails_loudly(monkeypatch):
    monkeypatch.setattr(loop.sys, "argv", ["loop.py", "--run", "ten_cycle", "--loop-ns", "40"])
    with pytest.raises(SystemExit):
        loop.main()
    with pytest.raises(ValueError):
        loop.transistor_loop({"name": "slow"}, parsed(["--run", "ten_cycle", "--loop-ns", "40"]))


@pytest.mark.parametrize("vctrl, lock_ps, start_ps", [(0.6, 0.0, 30.0), (0.7, 0.0, -30.0), (0.6, -35.2, -5.2)])
def test_ten_cycle_deck_restarts_earlier_with_a_small_step(vctrl, lock_ps, start_ps):
    print(f"ten-cycle deck at a {vctrl} V estimate, lock point {lock_ps} ps")
    corner = {"vdd": 1.2, "vcc": 2.5, "name": "slow"}
    body, _ = loop.deck_text(corner, 16, vctrl, [], [], 24.8, [], sequence=loop.TEN_CYCLE,
                             step=loop.TEN_CYCLE_STEP_PS, lock_ps=lock_ps)
    assert "vrun_req run_req_source 0 pwl(0 0 4.0n 0.0 4.05n 1.2)" in body
    assert "vpreset_on preset_on_source 0 pwl(0 1.2 16.0n 1.2 16.05n 0.0)" in body
    # phase 0 sits on its lock point from 9 ns, and moves by the step as the preset lets go at 16 ns
    lines = body.splitlines()
    first, second = lines.index("stop when time > 9.0n"), lines.index("stop when time > 16.0n")
    assert first < second < lines.index("resume")
    restart_ps = -109.8
    aligned = reference_shift_ns(body, restart_ps * 1e-12, first_only=True) * 1e3
    assert restart_ps - aligned == pytest.approx(lock_ps, abs=1e-6)
    shift = reference_shift_ns(body, restart_ps * 1e-12) * 1e3
    assert restart_ps - shift == pytest.approx(start_ps, abs=1e-6)


SLOW = {"name": "slow", "vdd": 1.14, "vcc": 2.375, "temp": 105.0, "header": "h", "netlist": "n"}
CROSSING = 0.3e-9


def ten_cycle_waves(path, errors_ps, vctrl_move, skip=None):
    """loop.txt of a made-up ten-cycle run: phi0 falls errors_ps after each crossing from the close."""
    period = 1 / loop.REFERENCE_HZ
    t = np.arange(0, 24.8e-9 + 0.25e-12, 0.5e-12)
    cycle = np.floor((t - CROSSING + period / 2) / period).astype(int)
    closed = int(np.ceil((loop.TEN_CYCLE.close * 1e-9 - CROSSING) / period))
    delays = np.full(cycle.max() + 1, errors_ps[0] * 1e-12)
    delays[closed:closed + len(errors_ps)] = np.asarray(errors_ps) * 1e-12
    delays[closed + len(errors_ps):] = errors_ps[-1] * 1e-12
    shifted = t - CROSSING - delays[cycle]
    phi0 = 0.57 + 0.57 * np.clip(-20 * np.sin(2 * np.pi * shifted / period), -1, 1)
    if skip is not None:
        # phi0 stays high through one reference cycle after the close, from a quarter
        # period before its crossing, where it is high anyway
        quiet = CROSSING + (closed + skip - 0.25) * period
        phi0 = np.where((t > quiet) & (t < quiet + period), 1.14, phi0)
    after = np.clip(t - loop.TEN_CYCLE.close * 1e-9, 0, None)
    columns = {
        "time": t,
        "v(ref)": 0.6 + 0.3 * np.sin(2 * np.pi * (t - CROSSING) / period),
        "v(xchip.vcm)": np.full_like(t, 0.6),
        "v(xchip.phi0)": phi0,
        "v(xchip.vctrl)": 0.625 + vctrl_move * after / 8e-9,
        "i(vvdd)": np.full_like(t, -0.02),
        "i(vvcc)": np.full_like(t, -0.01),
        "v(xchip.up)": np.zeros_like(t),
        "v(xchip.dn)": np.zeros_like(t),
    }
    path.mkdir(parents=True, exist_ok=True)
    np.savetxt(path / "loop.txt", np.column_stack(list(columns.values())), header=" ".join(columns),
               comments="")


def ten_cycle_main(monkeypatch, tmp_path, errors_ps, vctrl_move, skip=None):
    """transistor_loop at slow on a stand-in deck whose loop run leaves made-up waves."""
    threads = []

    def run(text, name, timeout_s):
        assert name == "loop"
        assert "stop when time > 16.0n" in text
        ten_cycle_waves(tmp_path / "loop", errors_ps, vctrl_move, skip)
        return "restart_error = -1.098e-10\nTotal analysis time (seconds) = 420.0\n"

    def prerun(corner, netlist, reuse, lock_ps):
        threads.append(threading.current_thread())
        assert lock_ps == pytest.approx(LOCK_PS)
        return []

    def static(corner):
        threads.append(threading.current_thread())
        return LOCK_PS * 1e-12

    monkeypatch.setattr(loop.spice, "run", run)
    monkeypatch.setattr(loop, "netlist_for", lambda corner, swapped: ".subckt girdclk_analog a\n.ends\n")
    monkeypatch.setattr(loop, "pick_band", lambda swapped: (26, 0.62, 300e6))
    monkeypatch.setattr(loop, "operating_point", lambda corner, netlist, band, vctrl: {"xchip.vctrl": 0.62})
    monkeypatch.setattr(loop, "band_from_deck", lambda corner, netlist, band, nodesets: (26, 6.9e6))
    monkeypatch.setattr(loop, "tracking_gain", lambda band: 2.2e6)
    monkeypatch.setattr(loop, "sampler_lock_values", prerun)
    monkeypatch.setattr(loop, "static_phase", static)
    result = loop.transistor_loop(dict(SLOW, dir=tmp_path))
    # the static run first, then the prerun at its phase, each in turn on the bench's own thread
    assert threads == [threading.main_thread()] * 2
    return result


LOCK_PS = -5.0
SHRINKING = [LOCK_PS + 30 * math.exp(-k / 8) for k in range(10)]


def test_ten_cycle_run_prints_its_count_and_sign(monkeypatch, tmp_path, capsys):
    print("ten cycles from 30 ps late, vctrl rising")
    result = ten_cycle_main(monkeypatch, tmp_path, SHRINKING, 0.02)
    out = capsys.readouterr().out
    printed = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert printed["ten_cycle_falls"] == "10"
    assert printed["ten_cycle_miscounted_cycles"] == "0"
    assert printed["ten_cycle_sign_right"] == "1"
    assert "phi0 falls per reference cycle: " + " ".join(["1"] * 10) in out
    # the lock rows at slow read the model's settling run
    for name in ("lock_drift_ps", "start_error_ps", "power_mw", "model_error_pct"):
        assert name not in printed
    assert float(printed["ten_cycle_power_mw"]) == pytest.approx(0.02 * 1.14e3 + 0.01 * 2.375e3, abs=0.01)
    assert float(printed["ten_cycle_first_error_ps"]) == pytest.approx(25.0, abs=0.1)
    assert float(printed["ten_cycle_lock_point_ps"]) == pytest.approx(LOCK_PS)
    assert float(printed["ten_cycle_vctrl_change_mv"]) > 15
    assert result["run"] == "ten_cycle"
    assert result["errors"] * 1e12 == pytest.approx(SHRINKING, abs=0.1)
    assert result["step"] == pytest.approx(30e-12)
    assert (result["step_time"], result["close_time"]) == pytest.approx((16e-9, 16e-9))
    assert result["lock_point"] == pytest.approx(-5e-12)
    assert result["start_error"] == pytest.approx(30e-12, abs=0.1e-12)
    assert result["figures"]["ten_cycle_falls"] == 10


@pytest.mark.parametrize("errors_ps, vctrl_move, shrinks, right", [
    (SHRINKING, -0.02, 1, 0),
    (SHRINKING[::-1], 0.02, 0, 1),
])
def test_ten_cycle_run_catches_a_wrong_sign(monkeypatch, tmp_path, capsys, errors_ps, vctrl_move, shrinks, right):
    print(f"errors {errors_ps[0]:.1f} to {errors_ps[-1]:.1f} ps, vctrl moving {vctrl_move:+} V")
    ten_cycle_main(monkeypatch, tmp_path, errors_ps, vctrl_move)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert printed["ten_cycle_error_shrinks"] == str(shrinks)
    assert printed["ten_cycle_vctrl_right"] == str(right)
    assert printed["ten_cycle_sign_right"] == "0"


def test_ten_cycle_run_fails_on_a_miscount(monkeypatch, tmp_path, capsys):
    print("phi0 misses its fall in the fourth cycle after the close")
    with pytest.raises(loop.MeasureError, match="9 times"):
        ten_cycle_main(monkeypatch, tmp_path, SHRINKING, 0.02, skip=3)
    out = capsys.readouterr().out
    assert "ten_cycle_falls = 9" in out
    assert "ten_cycle_miscounted_cycles = 1" in out
    assert "ten_cycle_sign_right" not in out
