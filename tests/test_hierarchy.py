import pytest

from aquastack import hierarchy
from aquastack.hierarchy import HierarchyError

CELLS = """
.subckt inner a b
XM1 a g b sub sg13_lv_nmos w=1u l=0.13u
Rg g a 1k
.ends inner
.subckt outer x y
Xone x mid inner
Xtwo mid y inner
XP1 y x 0 y sg13_lv_pmos
+ w=2u l=0.13u
.ends outer
"""


def test_terminals_are_named_as_ngspice_names_nodes():
    found = hierarchy.devices("xdut top out outer", hierarchy.subcircuits(CELLS))
    names = {device["name"]: device for device in found}
    assert set(names) == {"xdut.xone.xm1", "xdut.xtwo.xm1", "xdut.xp1"}
    assert [names["xdut.xone.xm1"][t] for t in "dgsb"] == ["top", "xdut.xone.g", "xdut.mid", "xdut.xone.sub"]
    assert [names["xdut.xtwo.xm1"][t] for t in "dgsb"] == ["xdut.mid", "xdut.xtwo.g", "out", "xdut.xtwo.sub"]
    assert [names["xdut.xp1"][t] for t in "dgsb"] == ["out", "top", "0", "out"]
    assert names["xdut.xp1"]["model"] == "sg13_lv_pmos"


def test_port_count_mismatch_fails():
    with pytest.raises(HierarchyError, match="2 ports"):
        hierarchy.devices("xdut top outer", hierarchy.subcircuits(CELLS))


def test_wrong_terminal_count_fails():
    with pytest.raises(HierarchyError, match="4 nodes"):
        hierarchy.devices("xm a b c sg13_lv_nmos w=1u", {})


def test_a_cell_inside_itself_fails():
    looped = ".subckt loop a\nXagain a loop\n.ends loop\n"
    with pytest.raises(HierarchyError, match="deeper"):
        hierarchy.devices("xdut n loop", hierarchy.subcircuits(looped))


def test_stray_ends_fails():
    with pytest.raises(HierarchyError, match="without"):
        hierarchy.subcircuits(".ends x\n")
