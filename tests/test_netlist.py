"""Tests of the netlist reader."""

import pytest

from girdclk.netlist import NetlistError, drop, hbt_models, hbt_terminals, subcircuits, thin_oxide_terminals

CORE = """* test core
.subckt core a b vcc vss
xq1 a b tail vss npn13G2 Nx=1
xq2 b
+ a tail vss npn13G2v Nx=2
xr tail vss rppd w=1u l=2u
.ends core
.subckt top out_p out_n vcc vss
xcore out_p inner vcc vss core
.ends top
"""


def test_ports_and_instances():
    print("reading a two-level netlist")
    circuits = subcircuits(CORE)
    assert circuits["core"]["ports"] == ["a", "b", "vcc", "vss"]
    assert [i[2] for i in circuits["core"]["instances"]] == ["npn13g2", "npn13g2v", "rppd"]


def test_hbt_nets_map_through_ports():
    found = hbt_terminals(CORE, "top", "xchip")
    assert found == [
        ("xchip.xcore.xq1", "out_p", "xchip.xcore.tail"),
        ("xchip.xcore.xq2", "xchip.inner", "xchip.xcore.tail"),
    ]


def test_drop_removes_only_the_named_subcircuit():
    text = drop(CORE, ["core"])
    assert "npn13G2" not in text
    assert ".subckt top" in text


def test_broken_netlists_fail():
    with pytest.raises(NetlistError):
        subcircuits(".subckt a x\nxq x y npn13G2\n")
    with pytest.raises(NetlistError):
        hbt_terminals(CORE, "missing", "x")
    with pytest.raises(NetlistError):
        hbt_terminals(CORE.replace("xcore out_p inner vcc vss core", "xcore out_p inner core"), "top", "x")


SWITCH = """* test switch
.subckt switch in out gate vdd vss
xn out gate in vss sg13_lv_nmos w=1u l=0.13u
xp out gate in vdd sg13_lv_pmos w=2u l=0.13u
xh out gate in vss sg13_hv_nmos w=1u l=0.45u
.ends switch
.subckt top a b vdd vss
xs a b clock vdd vss switch
.ends top
"""


def test_thin_oxide_nets_map_through_ports():
    print("finding the thin-oxide devices of a switch")
    found = thin_oxide_terminals(SWITCH, "top", "xchip")
    assert found == [
        ("xchip.xs.xn", "b", "xchip.clock", "a", "vss"),
        ("xchip.xs.xp", "b", "xchip.clock", "a", "vdd"),
    ]


def test_hbt_models_by_device():
    print("models of the two HBTs of the core")
    assert hbt_models(CORE, "top", "xchip") == {"xchip.xcore.xq1": "npn13g2", "xchip.xcore.xq2": "npn13g2v"}
