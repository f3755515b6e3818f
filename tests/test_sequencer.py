import shutil
import subprocess

import pytest

from girdclk import rtl
from girdclk.measure import MeasureError

TESTBENCH = rtl.ROOT / "tests" / "cases" / "girdclk_ctrl_sequence_tb.sv"
FAULT = rtl.ROOT / "tests" / "faults" / "search_reads_flag_up_only.patch"

CASES = ["cold_start", "recalibrate", "cal_fail_high", "cal_fail_dead", "reference_locked", "reference_power_up",
         "standby_short", "standby_long", "standby_reference", "pump_off", "band_set", "temperature_ramp",
         "false_zero"]

# targets across a whole band step around band 15 and 16, restarts from both sides
SWEEP = [(target, restart) for target in (9.974e9, 9.987e9, 10.0e9, 10.013e9, 10.026e9, 10.039e9)
         for restart in (-300, 300)]


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sequence")
    iverilog, _ = rtl.require("iverilog", "vvp")
    rtl.call([iverilog, "-g2012", f"-I{TESTBENCH.parent}", "-o", str(folder / "sequence.vvp"), str(rtl.RTL), str(TESTBENCH)],
             folder, "sequence_compile")
    return folder


def run_case(folder, case, *plusargs):
    (vvp,) = rtl.require("vvp")
    text = rtl.call([vvp, "-n", str(folder / "sequence.vvp"), f"+case={case}", *plusargs], folder, case)
    return rtl.case_result(text, case)


@pytest.mark.parametrize("case", CASES)
def test_sequencer_case_passes(compiled, case):
    checks, failures, lines = run_case(compiled, case)
    assert failures == 0, "\n".join(lines)


@pytest.mark.parametrize("target, restart", SWEEP)
def test_search_across_a_band_step(compiled, target, restart):
    _, failures, lines = run_case(compiled, "target_sweep", f"+target_hz={target}", f"+restart_ps={restart}")
    assert failures == 0, "\n".join(lines)


def test_fault_is_caught_by_late_restarts(tmp_path):
    shutil.copytree(rtl.ROOT / "rtl", tmp_path / "rtl")
    applied = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    iverilog, _ = rtl.require("iverilog", "vvp")
    rtl.call([iverilog, "-g2012", f"-I{TESTBENCH.parent}", "-o", str(tmp_path / "sequence.vvp"), str(tmp_path / "rtl" / "girdclk_ctrl.sv"),
              str(TESTBENCH)], tmp_path, "sequence_compile")
    _, early, _ = run_case(tmp_path, "target_sweep", "+target_hz=10.0e9", "+restart_ps=-300")
    _, late, _ = run_case(tmp_path, "target_sweep", "+target_hz=10.0e9", "+restart_ps=300")
    assert early == 0
    assert late > 0


def test_result_is_read():
    text = "FAIL x at 1 ns: lock\ncase x checks = 4 failures = 1\ndone\n"
    assert rtl.case_result(text, "x") == (4, 1, ["FAIL x at 1 ns: lock"])


def test_missing_result_fails():
    with pytest.raises(MeasureError, match="one result line"):
        rtl.case_result("done\n", "x")


def test_other_case_fails():
    with pytest.raises(MeasureError, match="not x"):
        rtl.case_result("case y checks = 4 failures = 0\ndone\n", "x")


def test_unfinished_case_fails():
    with pytest.raises(MeasureError, match="did not finish"):
        rtl.case_result("case x checks = 4 failures = 0\n", "x")


def test_case_without_checks_fails():
    with pytest.raises(MeasureError, match="no checks"):
        rtl.case_result("case x checks = 0 failures = 0\ndone\n", "x")


def test_uncounted_failure_fails():
    with pytest.raises(MeasureError, match="prints 1"):
        rtl.case_result("FAIL x at 1 ns: lock\ncase x checks = 4 failures = 0\ndone\n", "x")
