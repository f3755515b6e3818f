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
