"""Netlist reading"""

import pytest

from model import spice

CELLS = """* two levels
.subckt pair a b vdd vss
xi1 a m vdd vss inv
xi2 m
+ b vdd vss inv
.ends pair
.subckt inv in out vdd vss
xp out in vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xn out in vss vss sg13_lv_nmos w=0.15u l=0.13u
cw out vss 1f
.ends inv
"""


def test_subcircuit_joins_continuations():
    ports, elements = spice.subcircuit(CELLS, "pair")
    assert ports == ["a", "b", "vdd", "vss"]
    assert elements == [["xi1", "a", "m", "vdd", "vss", "inv"], ["xi2", "m", "b", "vdd", "vss", "inv"]]


def test_missing_or_unclosed_subcircuit_fails():
    with pytest.raises(spice.SimulationError):
        spice.subcircuit(CELLS, "nand")
    with pytest.raises(spice.SimulationError):
        spice.subcircuit(CELLS.replace(".ends pair", ""), "pair")
    with pytest.raises(spice.SimulationError):
        spice.subcircuit(CELLS + CELLS, "inv")
    with pytest.raises(spice.SimulationError):
        spice.subcircuit("+ a b\n" + CELLS, "inv")


def test_element_nodes_and_instances():
    assert spice.element_nodes(["xp", "out", "in", "vdd", "vdd", "sg13_lv_pmos", "w=1u"]) == ["out", "in", "vdd", "vdd"]
    assert spice.instance_of(["xp", "out", "in", "vdd", "vdd", "sg13_lv_pmos", "w=1u"]) == "sg13_lv_pmos"
    assert spice.instance_of(["cw", "out", "vss", "1f"]) is None
    with pytest.raises(spice.SimulationError):
        spice.element_nodes(["q1", "c", "b", "e", "npn"])


def test_flatten_names_nets_as_ngspice_does():
    definitions = {name: spice.subcircuit(CELLS, name) for name in ("pair", "inv")}
    devices = spice.flatten(definitions, [["xp1", "in", "out", "vdd", "0", "pair"], ["cl", "out", "0", "2f"]],
                            "xcore", {"in": "in", "out": "out", "vdd": "vdd"})
    assert len(devices) == 7
    first, last = devices[0], devices[-1]
    assert (first["path"], first["cell"], first["element"][0]) == ("xcore.xp1.xi1", "inv", "xp")
    assert first["nets"] == ["out", "in", "vdd", "vdd"]
    assert first["flat"] == ["xcore.xp1.m", "in", "vdd", "vdd"]
    assert devices[5]["flat"] == ["out", "0"]
    assert (last["path"], last["cell"], last["flat"]) == ("xcore", "", ["out", "0"])


def test_flatten_with_a_wrong_port_count_fails():
    definitions = {name: spice.subcircuit(CELLS, name) for name in ("pair", "inv")}
    with pytest.raises(spice.SimulationError):
        spice.flatten(definitions, [["xp1", "in", "out", "vdd", "pair"]], "", {})
