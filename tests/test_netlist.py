import jinja2
import pytest

from aquastack import description, netlist
from conftest import DESIGN


def test_isolated_switch_schematic():
    design = description.load(DESIGN)
    text = netlist.render(design, design.cell("isolated_switch_small"))
    lines = text.splitlines()
    assert lines[0].startswith("* isolated_switch_small: written by aquastack")
    assert lines[1] == ".subckt isolated_switch_small d g s w sub"
    assert "XM1 d g s b sg13_lv_nmos w=20.0u l=0.13u ng=4" in lines
    assert "XR1 b s sub rhigh w=0.5u l=20.0u b=0" in lines
    # the isolbox is the NWell ring's outer size: 10.44 um by 14 um for this switch
    assert "XD1 b w sub isolbox l=10.44u w=14.0u" in lines
    assert " m=" not in text


def test_stacked_pair_wells():
    design = description.load(DESIGN)
    lines = netlist.render(design, design.cell("stacked_pair")).splitlines()
    assert "Xbottom int g vss vg_top vss isolated_switch_bottom" in lines
    assert "Xtop d vg_top int int vss isolated_switch_top" in lines


def test_missing_context_fails():
    with pytest.raises(jinja2.UndefinedError):
        netlist.ENVIRONMENT.get_template("stacked_pair.spice.j2").render(name="x", source="y", bottom="z")
