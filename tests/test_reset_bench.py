import pytest

from girdclk import rtl
from girdclk.measure import MeasureError

CHECKS = ("reset", "read")


def trace(reset_band="10000", read_rdata="00000001", done=True):
    lines = [
        "VCD info: nothing dumped",
        f"check reset band {reset_band}",
        "check reset reg_rdata 00000000",
        "check read band 10000",
        f"check read reg_rdata {read_rdata}",
    ]
    if done:
        lines.append("done")
    return "\n".join(lines) + "\n"


def test_known_outputs_count_zero():
    assert rtl.unknown_outputs(trace(), CHECKS) == 0


def test_each_unknown_bit_counts_once():
    assert rtl.unknown_outputs(trace(reset_band="1x0z0", read_rdata="x000000z"), CHECKS) == 4


def test_bit_unknown_at_two_checks_counts_once():
    text = trace(reset_band="x0000").replace("check read band 10000", "check read band x0000")
    assert rtl.unknown_outputs(text, CHECKS) == 1


def test_upper_case_unknowns_count():
    assert rtl.unknown_outputs(trace(read_rdata="XZ000000"), CHECKS) == 2


def test_missing_check_fails():
    with pytest.raises(MeasureError, match="no check at released"):
        rtl.unknown_outputs(trace(), ("reset", "read", "released"))


def test_unfinished_run_fails():
    with pytest.raises(MeasureError, match="did not finish"):
        rtl.unknown_outputs(trace(done=False), CHECKS)


def test_garbled_value_fails():
    with pytest.raises(MeasureError, match="garbled"):
        rtl.unknown_outputs(trace(read_rdata="0000o001"), CHECKS)


def test_garbled_line_fails():
    with pytest.raises(MeasureError, match="garbled"):
        rtl.unknown_outputs(trace() + "check read\n", CHECKS)


def test_dropped_output_fails():
    text = trace().replace("check read band 10000\n", "")
    with pytest.raises(MeasureError, match="other outputs"):
        rtl.unknown_outputs(text, CHECKS)


def test_width_change_fails():
    with pytest.raises(MeasureError, match="width"):
        rtl.unknown_outputs(trace(read_rdata="0001"), CHECKS)


def test_empty_trace_fails():
    with pytest.raises(MeasureError):
        rtl.unknown_outputs("", CHECKS)


def test_missing_tool_fails():
    with pytest.raises(rtl.ToolError, match="nosuchtool is not installed"):
        rtl.require("nosuchtool")


def test_compile_error_fails(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken; wire a = ; endmodule\n")
    with pytest.raises(rtl.ToolError, match="broken_compile failed"):
        rtl.simulate(tmp_path, [source], "broken")


def test_synthesis_error_fails(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken(input logic a, output logic b); assign b = c; endmodule\n")
    with pytest.raises(rtl.ToolError):
        rtl.synthesize(tmp_path, [source], "broken")


def test_reset_testbench_runs_clean(tmp_path):
    text = rtl.simulate(tmp_path, [rtl.RTL, rtl.ROOT / "tests" / "cases" / "girdclk_ctrl_reset_tb.sv"], "reset")
    assert rtl.unknown_outputs(text, ("reset", "reset_clocked", "released", "read")) == 0
