"""Tests of the netlist reader."""

import pytest

from girdclk.netlist import NetlistError, drop, hbt_terminals, subcircuits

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
