import pytest

from aquastack import description, layout
from aquastack.build import drawings
from conftest import DESIGN


@pytest.fixture(scope="module")
def design():
    return description.load(DESIGN)


def test_plan_of_small_switch(design):
    p = layout.plan(design, design.switches["small"])
    assert p.pitch == 0.51
    assert p.contact_x == [-1.02, -0.51, 0.0, 0.51, 1.02]
    # body ring 1 um out, isolation gap 1.5 um, NWell ring 0.4 um past nBuLay
    assert p.body_ring == (-2.02, -3.5, 2.02, 3.9)
    assert p.isolation == (-3.92, -5.4, 3.92, 5.8)
    assert p.isolbox_size == (7.84, 11.2)


def test_tcl_of_small_switch(design):
    drawing = drawings(design)["isolated_switch_small"]
    text = layout.tcl(drawing, "isolated_switch_small.gds")
    assert text.splitlines()[0] == "# Written by aquastack.layout; do not edit"
    assert ("magic::gencell_makecell sg13g2::sg13_lv_nmos w 5.0 l 0.13 nf 4 guard 0 conn_gates 1 "
            "viasrc 0 viadrn 0 viagate 0 doports 0") in text
    assert "magic::gencell_makecell sg13g2::rhigh w 0.5 l 20.0 bar 0 guard 0 doports 0" in text
    assert text.count("sg13g2::guard_ring_draw psc psd") == 2
    assert text.count("sg13g2::guard_ring_draw nsc nsd") == 1
    assert "paint dnwell" in text
    # drains take their vias low, sources high
    assert "box -1.145um -2.19um -0.895um -0.31um\npaint via1" in text
    assert "box -0.635um 0.31um -0.385um 2.19um\npaint via1" in text
    for port in ("d", "g", "s", "w", "sub"):
        assert f"label {port} c " in text
    assert text.rstrip().endswith("quit -noprompt")


def test_ports_on_the_edges(design):
    drawing = drawings(design)["isolated_switch_pa"]
    x1, y1, x2, y2 = drawing.box
    assert drawing.pads["d"].x1 == x1 and drawing.pads["s"].x2 == x2
    assert drawing.pads["g"].y2 == y2 and drawing.pads["w"].y2 == y2
    # gate and well pads apart by more than Metal2 spacing (0.21 um)
    assert drawing.pads["w"].x1 - drawing.pads["g"].x2 > 0.21


def test_stacked_pair_places_both(design):
    text = layout.tcl(drawings(design)["stacked_pair"], "stacked_pair.gds")
    assert "getcell isolated_switch_pa child 0 0\nidentify xtop" in text
    assert "getcell isolated_switch_pa child 0 0\nidentify xbottom" in text
    for port in ("d", "int", "g", "vg_top", "vss"):
        assert f"label {port} c " in text


def test_empty_rectangle_fails():
    with pytest.raises(ValueError, match="empty m2"):
        layout.Rect("m2", 1.0, 0.0, 1.0, 2.0)


def test_source_column_takes_the_farther_of_ring_and_resistor(design):
    # small switch: the resistor's end (10.24 um) lies beyond the isolation ring plus half the gap (4.67 um)
    small = layout.plan(design, design.switches["small"])
    assert small.source_column == small.resistor_end == 10.24
    # PA switch: the ring plus half the gap (23.3 + 0.75 um) lies beyond the resistor's end
    pa = layout.plan(design, design.switches["pa"])
    assert pa.source_column == round(pa.isolation[2] + 0.75, 3) == 24.05
