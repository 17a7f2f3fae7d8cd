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


def test_block_schematics_hold_no_ideal_element():
    design = description.load(DESIGN)
    for name in ("driver", "pa_core", "class_e_pa"):
        for line in netlist.render(design, design.cell(name)).splitlines():
            if line and not line.startswith(("*", ".")):
                assert line[0] in "Xx", f"{name}: {line}"
                assert " m=" not in line, f"{name}: {line}"


def test_class_e_pa_wires_the_windings_directly():
    design = description.load(DESIGN)
    lines = netlist.render(design, design.cell("class_e_pa")).splitlines()
    windings = [line.split()[:4] for line in lines if " inductor2 " in line]
    assert windings == [["xchoke_p", "d_p", "vdd_main", "vss"], ["xint_p", "int_p", "mid", "vss"],
                        ["xchoke_n", "d_n", "vdd_main", "vss"], ["xint_n", "int_n", "mid", "vss"]]
    assert "Xcore vdd_main vdd_drv vg_top vss en in_p in_n out_p out_n d_p int_p d_n int_n pa_core" in lines


def test_wiring_must_name_the_core_ports():
    design = description.load(DESIGN)
    data = description.read(DESIGN)
    data["wiring"]["core"]["mid"] = "mid"
    changed = description.parse(data)
    with pytest.raises(description.DescriptionError, match="wiring.core"):
        netlist.render(changed, changed.cell("class_e_pa"))
