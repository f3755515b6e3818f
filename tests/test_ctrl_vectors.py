import re
import subprocess

import numpy as np
import pytest

from girdclk import ctrl_vectors as cv
from girdclk import rtl

WRAPPER = rtl.ROOT / "model" / "girdclk_ctrl_cosim.sv"


def test_input_bits_cover_the_vector():
    assert sorted(cv.INPUTS.values()) == list(range(cv.INPUT_WIDTH))


def test_output_bits_cover_the_vector():
    assert sorted(cv.OUTPUTS.values()) == list(range(cv.OUTPUT_WIDTH))


def test_widths_match_the_wrapper():
    text = WRAPPER.read_text()
    assert f"input  logic [{cv.INPUT_WIDTH - 1}:0] inputs" in text
    assert f"output logic [{cv.OUTPUT_WIDTH - 1}:0] outputs" in text


def packing(text, target):
    match = re.search(rf"assign\s+(\{{[^}}]*\}})\s*=\s*{target};", text) or \
        re.search(rf"assign\s+{target}\s*=\s*(\{{[^}}]*\}});", text)
    return [name.strip() for name in match.group(1).strip("{}").split(",")]


def expand(names, widths):
    pins = []
    for name in names:
        width = widths.get(name, 1)
        pins += [f"{name}{index}" for index in range(width - 1, -1, -1)] if width > 1 else [name]
    return pins


def test_wrapper_packing_matches_the_map():
    text = WRAPPER.read_text()
    widths = {"pin_addr": 3, "host_case": 3, "pin_wdata": 8, "reg_rdata": 8, "band": 5, "track": 7}
    renames = {"pin_en": "reg_en", "pin_we": "reg_we"}
    inputs = [renames.get(name, name) for name in expand(packing(text, "inputs"), widths)]
    inputs = [name.replace("pin_addr", "reg_addr").replace("pin_wdata", "reg_wdata") for name in inputs]
    assert inputs == cv.pins(cv.INPUTS)
    assert expand(packing(text, "outputs"), widths) == cv.pins(cv.OUTPUTS)


def test_pins_run_from_the_top_bit():
    assert cv.pins({"a": 0, "b": 2, "c": 1}) == ["b", "c", "a"]


def test_pins_refuse_a_gap():
    with pytest.raises(ValueError):
        cv.pins({"a": 0, "b": 2})


DECK = """* girdclk_ctrl d_cosim load check
vref16 ref16 0 pulse(0 1.2 0 0.1n 0.1n 6.3n 12.8n)
vregclk regclk 0 pulse(0 1.2 1n 0.1n 0.1n 4.9n 10n)
vrst rst 0 pwl(0 0 50n 0 50.1n 1.2)
vhigh high 0 1.2
vup up 0 pulse(0 1.2 0 0.1n 0.1n 30n 60n)
aadc [ref16 rst regclk high up] [d_ref16 d_rst d_regclk d_high d_up] adc
.model adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
azero d_zero pulldown
.model pulldown d_pulldown(load=0)
actrl [{inputs}] [{outputs}] ctrl
.model ctrl d_cosim simulation="{library}"
adac [osc_on run preset_on flag_clear] [a_osc a_run a_preset a_clear] dac
.model dac dac_bridge(out_low=0 out_high=1.2 t_rise=10p t_fall=10p)
.control
tran 1n 3u
wrdata {table} v(a_osc) v(a_run) v(a_preset) v(a_clear)
.endc
.end
"""


def test_library_loads_and_clocks(tmp_path):
    build = subprocess.run(["make", "cosim"], cwd=rtl.ROOT, capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    drive = {name: "d_zero" for name in cv.INPUTS}
    drive.update(ref16="d_ref16", rst_n="d_rst", reg_clk="d_regclk", ref_present="d_high",
                 flag_up="d_up", host_case0="d_high")
    table = tmp_path / "out.txt"
    deck = DECK.format(inputs=" ".join(drive[name] for name in cv.pins(cv.INPUTS)),
                       outputs=" ".join(cv.pins(cv.OUTPUTS)),
                       library=rtl.ROOT / "build" / "model" / "girdclk_ctrl_cosim.so", table=table)
    (tmp_path / "check.cir").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "check.cir"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=300)
    assert result.returncode == 0 and "rror" not in result.stdout, result.stdout
    data = np.loadtxt(table)
    time = data[:, 0]

    def edges(column):
        high = data[:, column] > 0.6
        return time[1:][np.diff(high.astype(int)) != 0]

    # oscillator and preset on after reset, the first window's restart after the 1 us preset
    assert 60e-9 < edges(1)[0] < 120e-9
    assert 60e-9 < edges(5)[0] < 120e-9
    assert 1.05e-6 < edges(3)[0] < 1.15e-6
    # one flag_clear pulse per loop-clock cycle
    assert abs(len(edges(7)) - 2 * (3e-6 - 80e-9) / 12.8e-9) < 4
