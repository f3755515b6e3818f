from concurrent.futures import ThreadPoolExecutor

import pytest

from girdclk import spice
from girdclk.spice import first_error

RECOVERED = """Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
Warning: singular matrix:  check node n.xbench.xdriver.xrpp.nr1#i1
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
No. of Data Rows : 2501
"""

STOPPED = """Warning: singular matrix:  check node xchip.tail
doAnalyses: TRAN:  Timestep too small; trouble with xq1
"""


def test_recovered_singular_matrix_passes():
    assert first_error(RECOVERED) is None


def test_stopped_analysis_fails():
    assert first_error(STOPPED).startswith("doAnalyses: TRAN")


def test_error_line_fails():
    log = RECOVERED + "Error: no such vector v(tank_n)\n"
    assert first_error(log) == "Error: no such vector v(tank_n)"


def test_pause_at_a_stop_passes():
    for reason in ("pause requested", "Too many iterations without convergence"):
        log = (RECOVERED + "114: condition met: stop  when time > 1.5e-08\n\n"
               f"doAnalyses: {reason}\n\ntran simulation interrupted\n")
        assert first_error(log) is None


def test_failure_without_a_stop_fails():
    log = RECOVERED + "doAnalyses: Too many iterations without convergence\n"
    assert first_error(log).startswith("doAnalyses: Too many")


def fake_runs(monkeypatch, tmp_path, logs):
    """spice.run replaced by one that writes each given log in turn and fails on an error line."""
    monkeypatch.setattr(spice, "corner", lambda: {"dir": tmp_path})
    methods = []

    def run(text, name, timeout_s=1800):
        methods.append(text)
        folder = tmp_path / name
        folder.mkdir(exist_ok=True)
        log = logs[len(methods) - 1]
        (folder / f"{name}.log").write_text(log)
        if spice.first_error(log):
            raise spice.SimulationError(f"{name}: ngspice exited 1")
        return log
    monkeypatch.setattr(spice, "run", run)
    return methods


def test_trap_that_works_is_kept(monkeypatch, tmp_path):
    methods = fake_runs(monkeypatch, tmp_path, ["x = 1\n"])
    assert spice.run_trap_then_gear(lambda m: m, "deck") == ("x = 1\n", "trap")
    assert methods == ["trap"]


def test_a_step_too_small_runs_again_with_gear(monkeypatch, tmp_path):
    stop = "doAnalyses: TRAN:  Timestep too small; time = 3.1e-11, timestep = 1.5e-23: trouble with q1\n"
    methods = fake_runs(monkeypatch, tmp_path, [stop, "x = 2\n"])
    assert spice.run_trap_then_gear(lambda m: m, "deck") == ("x = 2\n", "gear")
    assert methods == ["trap", "gear"]


def test_other_failures_and_a_failing_gear_run_are_raised(monkeypatch, tmp_path):
    stop = "doAnalyses: TRAN:  Timestep too small; time = 3.1e-11, timestep = 1.5e-23: trouble with q1\n"
    methods = fake_runs(monkeypatch, tmp_path, ["Error: no such vector v(x)\n"])
    with pytest.raises(spice.SimulationError):
        spice.run_trap_then_gear(lambda m: m, "deck")
    assert methods == ["trap"]
    methods = fake_runs(monkeypatch, tmp_path, [stop, stop])
    with pytest.raises(spice.SimulationError):
        spice.run_trap_then_gear(lambda m: m, "deck")
    assert methods == ["trap", "gear"]


@pytest.mark.parametrize("log, failed", [
    ("Note: Transient op started\nError: Transient op failed, timestep too small\n", True),
    ("doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with q1\n", True),
    ("doAnalyses: TRAN:  Timestep too small; time = 3.1e-11, timestep = 1.5e-23: trouble with q1\n", False),
    ("Note: Transient op finished successfully\nNo. of Data Rows : 2501\n", False),
])
def test_a_stop_at_the_operating_point_is_told_apart(tmp_path, log, failed):
    path = tmp_path / "loop.log"
    path.write_text(log)
    assert spice.operating_point_failed(path) is failed


def test_a_missing_log_is_no_operating_point_failure(tmp_path):
    assert spice.operating_point_failed(tmp_path / "loop.log") is False


def test_run_folder_holds_for_its_own_thread_alone(monkeypatch, tmp_path):
    print("a side thread's runs go to their own folder")
    for name, value in (("CORNER", "typ"), ("VDD", "1.2"), ("VCC", "2.5"), ("TEMP", "27"),
                        ("HEADER", "h.sp"), ("NETLIST", "n.sp"), ("DIR", str(tmp_path))):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    seen = {}

    def side():
        with spice.run_folder(tmp_path / "static_phase"):
            seen["inside"] = spice.corner()["dir"]
            seen["main_meanwhile"] = main_thread.submit(lambda: spice.corner()["dir"]).result()
        seen["after"] = spice.corner()["dir"]

    with ThreadPoolExecutor(max_workers=1) as main_thread, ThreadPoolExecutor(max_workers=1) as pool:
        pool.submit(side).result()
    assert seen == {"inside": tmp_path / "static_phase", "main_meanwhile": tmp_path, "after": tmp_path}
    assert spice.corner()["dir"] == tmp_path
