import json

import pytest

from girdclk import ctrl_vectors, logic, model

NAMES = ["lock", "band0", "band1", "freeze", "loop_on", "run_req", "osc_on"]


def table_text(rows, names=NAMES):
    header = "\n".join(names)
    body = "\n".join(f"{when:.9e}    " + "    ".join(f"{level}s" for level in levels) for when, levels in rows)
    return f"\n**** Results Data ****\n\nTime or Step\n{header}\n\n\n{body}\n\n\n\n**** Messages ****\n"


# standby entered at 100, 113, 126 and 139 ns, woken at 300, 326, 339 and 352 ns
ROWS = [
    (0.0, "0000111"),
    (50e-9, "1010111"),
    (100e-9, "1011111"),
    (113e-9, "1011011"),
    (126e-9, "1011001"),
    (139e-9, "1011000"),
    (300e-9, "1011001"),
    (326e-9, "1011011"),
    (339e-9, "1011111"),
    (352e-9, "1010111"),
]


@pytest.fixture
def table(tmp_path):
    path = tmp_path / "events.txt"
    path.write_text(table_text(ROWS))
    return logic.read_event_table(path, NAMES)


def test_levels_and_codes_are_read(table):
    assert logic.level_at(table, "lock", 49e-9) == 0
    assert logic.level_at(table, "lock", 50e-9) == 1
    assert logic.code_at(table, "band", 2, 10e-9) == 0
    assert logic.code_at(table, "band", 2, 60e-9) == 2


def test_codes_list_each_change_in_order(table):
    assert [value for _, value in logic.codes(table, "band", 2)] == [0, 2]


def test_edges_are_found(table):
    assert logic.edges(table, "freeze", 1) == pytest.approx([100e-9])
    assert logic.first_edge(table, "freeze", 0, 200e-9) == pytest.approx(352e-9)
    with pytest.raises(logic.LogicError):
        logic.first_edge(table, "freeze", 1, 200e-9)


def test_standby_and_wake_steps(table):
    assert logic.standby_steps(table, 60e-9) == pytest.approx((13e-9, 13e-9, 13e-9))
    assert logic.wake_steps(table, 200e-9) == pytest.approx((26e-9, 13e-9, 13e-9))


def test_swapped_standby_order_reads_negative(tmp_path):
    rows = [(when, levels[:3] + levels[4] + levels[3] + levels[5:]) for when, levels in ROWS]
    path = tmp_path / "events.txt"
    path.write_text(table_text(rows))
    swapped = logic.read_event_table(path, NAMES)
    assert min(logic.standby_steps(swapped, 60e-9)) < 0


def test_unknown_bit_fails_a_code(tmp_path):
    path = tmp_path / "events.txt"
    path.write_text(table_text([(0.0, "0U00111")]))
    table = logic.read_event_table(path, NAMES)
    assert logic.level_at(table, "band0", 1e-9) == -1
    with pytest.raises(logic.LogicError, match="unknown"):
        logic.code_at(table, "band", 2, 1e-9)


def test_status_bits_are_read(tmp_path):
    names = [f"reg_rdata{i}" for i in range(8)]
    path = tmp_path / "events.txt"
    path.write_text(table_text([(0.0, "00000000"), (1e-6, "10001000")], names))
    table = logic.read_event_table(path, names)
    status = logic.status_at(table, 2e-6)
    assert status["lock"] == 1 and status["reference_lost"] == 1
    assert sum(status.values()) == 2


def test_other_nodes_fail(tmp_path):
    path = tmp_path / "events.txt"
    path.write_text(table_text(ROWS))
    with pytest.raises(logic.LogicError, match="not the logic"):
        logic.read_event_table(path, list(reversed(NAMES)))


def test_garbled_row_fails(tmp_path):
    path = tmp_path / "events.txt"
    path.write_text(table_text(ROWS).replace("0s", "Os", 3))
    with pytest.raises(logic.LogicError, match="garbled"):
        logic.read_event_table(path, NAMES)


def test_short_row_fails(tmp_path):
    path = tmp_path / "events.txt"
    path.write_text(table_text(ROWS).replace("    1s\n", "\n", 1))
    with pytest.raises(logic.LogicError, match="garbled"):
        logic.read_event_table(path, NAMES)


def test_missing_or_empty_table_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="missing"):
        logic.read_event_table(tmp_path / "none.txt", NAMES)
    path = tmp_path / "events.txt"
    path.write_text(table_text([]))
    with pytest.raises(logic.LogicError, match="no events"):
        logic.read_event_table(path, NAMES)


def test_host_levels_release_reset_and_hold_standby():
    levels = logic.host_levels("pump_off", standby=[(200e-9, 300e-9)])
    assert levels["rst_n"] == [(0.0, 0), (logic.RESET_S, 1)]
    assert levels["standby"] == [(0.0, 0), (200e-9, 1), (300e-9, 0)]
    assert [levels[f"host_case{bit}"][0][1] for bit in range(3)] == [0, 1, 0]


def test_host_levels_refuse_a_backward_standby():
    with pytest.raises(logic.LogicError):
        logic.host_levels("status", standby=[(300e-9, 200e-9)])


@pytest.fixture
def params():
    return dict(json.loads((logic.ROOT / "tests" / "cases" / "model_typical.json").read_text()),
                vdd_v=1.2, vcc_v=2.5)


def test_deck_takes_the_library(params):
    case = model.Case(stop_s=1e-6, logic=True)
    text = logic.deck(params, case, "/some/short.so")
    line = next(line for line in text.splitlines() if line.startswith("actrl ["))
    inputs, outputs = [part.split("]")[0].split() for part in line.split("[")[1:]]
    pins = dict(zip(ctrl_vectors.pins(ctrl_vectors.INPUTS), inputs))
    assert pins["flag_up"] == "flag_up" and pins["ref16"] == "ref16"
    assert outputs == logic.event_nodes()
    assert 'simulation="/some/short.so"' in text
    assert str(model.BUILD / "girdclk_ctrl_cosim.so") not in text


def test_deck_without_the_logic_fails(params):
    with pytest.raises(logic.LogicError, match="library"):
        logic.deck(params, model.Case(stop_s=1e-6), "/some/short.so")


def test_first_code_is_found(table):
    assert logic.first_code(table, "band", 2, 2) == pytest.approx(50e-9)
    with pytest.raises(logic.LogicError, match="never shows 3"):
        logic.first_code(table, "band", 2, 3)
