"""Tests of the standby bench's deck handling and figures."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "standby.py"
SPEC = importlib.util.spec_from_file_location("standby_bench", BENCH)
standby = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(standby)

SMALL = """* small standby
.include "header.spice"
.include "../spice/bias.sp"
.include "../spice/johnson_counter.sp"
.include "../spice/phase_array.sp"
.include "../spice/girdclk_analog.sp"
vvdd vdd 0 {vdd}
.control
tran 5p 9.6n 0 10p
meas tran vdd_current avg i(vvdd) from=3.2n to=9.6n
meas tran vcc_current avg i(vvcc) from=3.2n to=9.6n
.endc
.end
"""


def test_deck_keeps_only_its_parents():
    print("splitting a deck with a header, one leaf cell and three parents")
    body, parents = standby.split_deck(SMALL)
    assert parents == ["johnson_counter", "phase_array", "girdclk_analog"]
    assert ".include" not in body
    assert body.startswith("vvdd vdd 0 {vdd}")
    assert body.rstrip().endswith(".endc")


@pytest.mark.parametrize("change", [
    ('.include "header.spice"\n', ""),
    ('.include "header.spice"\n', '.include "header.spice"\n.include "header.spice"\n'),
    ('.include "../spice/phase_array.sp"\n', ""),
    ('.include "../spice/bias.sp"', '.include "/tmp/models.lib"'),
    ("* small standby\n", ""),
])
def test_broken_decks_fail(change):
    print(f"deck with {change[0].strip()!r} made {change[1].strip()!r}")
    with pytest.raises(standby.MeasureError):
        standby.split_deck(SMALL.replace(*change, 1))


def test_window_of_a_worked_deck():
    print("averages from 3.2 to 9.6 ns")
    body, _ = standby.split_deck(SMALL)
    start, end, sources = standby.measuring_window(body)
    assert (start, end) == (pytest.approx(3.2e-9), pytest.approx(9.6e-9))
    assert sources == {"vdd_current": "vvdd", "vcc_current": "vvcc"}


@pytest.mark.parametrize("old, new", [("from=3.2n to=9.6n\n.endc", "from=6.4n to=9.6n\n.endc"),
                                      ("meas tran vcc_current", "* meas tran vcc_current"),
                                      ("from=3.2n to=9.6n\n.endc", "from=9.6n to=3.2n\n.endc")])
def test_unequal_or_missing_windows_fail(old, new):
    print(f"window changed from {old!r} to {new!r}")
    body, _ = standby.split_deck(SMALL.replace(old, new))
    with pytest.raises(standby.MeasureError):
        standby.measuring_window(body)


def test_the_real_deck_reads():
    print("reading benches/standby.sp")
    body, parents = standby.split_deck(standby.DECK.read_text())
    start, end, _ = standby.measuring_window(body)
    assert parents == list(standby.PARENTS)
    assert 0 < start < end
    for enable in ("osc_on", "clock_on", "run_req", "loop_on", "preset_on", "window_on", "helper_on",
                   "driver_on", "freeze"):
        assert f"r{enable} {enable}_source {enable} 200" in body


def test_probes_in_groups():
    print("250 nets in files of 100")
    body, _ = standby.split_deck(SMALL)
    nets = [f"xchip.n{k}" for k in range(250)]
    probed, files = standby.with_probes(body, nets)
    assert files == ["oxide0.txt", "oxide1.txt", "oxide2.txt"]
    lines = probed.splitlines()
    control = lines.index(".control")
    assert lines[control + 1] == "save i(vvdd) i(vvcc) v(vdd) v(vcc)"
    assert lines[control + 2].split()[1:3] == ["v(xchip.n0)", "v(xchip.n1)"]
    assert len(lines[control + 4].split()) == 1 + 50
    assert lines.index("tran 5p 9.6n 0 10p") > control + 4
    written = [line for line in lines if line.startswith("wrdata")]
    assert [line.split()[1] for line in written] == files
    assert written[2].split()[-1] == "v(xchip.n249)"
    assert lines[-1] == ".endc"


LOG = """vdd_current         =  -4.512000e-04 from=  1.600000e-08 to=  2.880000e-08
vcc_current         =  -1.280000e-03 from=  1.600000e-08 to=  2.880000e-08
vdd_ma = 4.512000e-01
vcc_ma = 1.280000e+00
power_mw = {power}
"""


def test_supply_figures_of_a_worked_log():
    print("0.4512 mA at 1.2 V and 1.28 mA at 2.5 V")
    # 0.4512 * 1.2 + 1.28 * 2.5 = 0.54144 + 3.2 = 3.74144 mW
    figures = standby.supply_figures(LOG.format(power="3.741440e+00"), 1.2, 2.5)
    assert figures["vdd_ma"] == pytest.approx(0.4512)
    assert figures["vcc_ma"] == pytest.approx(1.28)
    assert figures["power_mw"] == pytest.approx(3.74144, rel=1e-9)


@pytest.mark.parametrize("log", [
    # supplies swapped in the deck's arithmetic: 0.4512 * 2.5 + 1.28 * 1.2
    LOG.format(power="2.664000e+00"),
    LOG.format(power="nan"),
    LOG.format(power="3.741440e+00").replace("vcc_ma = 1.280000e+00\n", ""),
    "",
])
def test_garbled_or_missing_supply_figures_fail(log):
    with pytest.raises(standby.MeasureError):
        standby.supply_figures(log, 1.2, 2.5)


def write(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.6e}" for v in row) for row in rows) + "\n")


def test_probe_files_share_one_time_axis(tmp_path):
    print("two probe files, then one on another time axis")
    first, second, third = tmp_path / "a.txt", tmp_path / "b.txt", tmp_path / "c.txt"
    write(first, ["time", "v(n1)", "v(n2)"], [[0, 1.0, 0.2], [1e-9, 1.1, 0.3]])
    write(second, ["time", "v(n3)"], [[0, 0.5], [1e-9, 0.6]])
    write(third, ["time", "v(n3)"], [[0, 0.5], [2e-9, 0.6]])
    t, voltages = standby.read_probes([first, second], ["n1", "n2", "n3"])
    assert np.allclose(t, [0, 1e-9])
    assert np.allclose(voltages["n3"], [0.5, 0.6])
    with pytest.raises(standby.MeasureError):
        standby.read_probes([first, third], ["n1", "n2", "n3"])
    with pytest.raises(standby.MeasureError):
        standby.read_probes([first], ["n1", "n2", "n3"])
