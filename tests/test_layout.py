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
    # trunks 0.8 um past the 5 um fingers, 1 um wide
    assert p.trunks == ((-4.3, -3.3), (3.3, 4.3))
    # body ring 2.3 um beside the fingers and 0.8 um past the trunks, isolation gap 1.5 um,
    # NWell ring 0.4 um past nBuLay
    assert p.body_ring == (-3.32, -5.1, 3.32, 5.1)
    assert p.isolation == (-5.22, -7.0, 5.22, 7.0)
    assert p.isolbox_size == (10.44, 14.0)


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
    # every contact stripe takes Via1 and Via2 along its length; drains run down on Metal2, sources up
    assert "box -1.145um -2.305um -0.895um 2.305um\npaint via1" in text
    assert "box -1.15um -3.4um -0.89um 2.43um\npaint m2" in text
    assert "box -0.64um -2.43um -0.38um 3.4um\npaint m2" in text
    for cut in ("via2", "via3", "via4"):
        assert f"paint {cut}" in text
    for port in ("d", "g", "s", "w", "sub"):
        assert f"label {port} c " in text
    assert text.rstrip().endswith("quit -noprompt")


def test_ports_on_the_edges(design):
    drawing = drawings(design)["isolated_switch_bottom"]
    x1, y1, x2, y2 = drawing.box
    assert drawing.pads["d"].x1 == x1 and drawing.pads["s"].x2 == x2
    assert drawing.pads["g"].y2 == y2 and drawing.pads["w"].y2 == y2
    # gate and well pads apart by more than Metal2 spacing (0.21 um)
    assert drawing.pads["w"].x1 - drawing.pads["g"].x2 > 0.21


def test_stacked_pair_places_both(design):
    text = layout.tcl(drawings(design)["stacked_pair"], "stacked_pair.gds")
    assert "getcell isolated_switch_top child 0 0\nidentify xtop" in text
    assert "getcell isolated_switch_bottom child 0 0\nidentify xbottom" in text
    for port in ("d", "int", "g", "vg_top", "vss"):
        assert f"label {port} c " in text


def test_empty_rectangle_fails():
    with pytest.raises(ValueError, match="empty m2"):
        layout.Rect("m2", 1.0, 0.0, 1.0, 2.0)


def test_source_column_takes_the_farther_of_ring_and_resistor(design):
    # small switch: the resistor's end (10.24 um) lies beyond the isolation ring plus half the gap (5.97 um)
    small = layout.plan(design, design.switches["small"])
    assert small.source_column == small.resistor_end == 10.24
    # bottom switch: the ring's half width is 4.2 um plus 0.255 um a finger (0.51 um pitch), 45.0 um at 160
    # fingers, and with half the gap (0.75 um) it lies beyond the resistor's end
    bottom = layout.plan(design, design.switches["bottom"])
    assert design.switches["bottom"].fingers == 160, "the hand calculation below is for 160 fingers"
    assert bottom.source_column == round(bottom.isolation[2] + 0.75, 3) == 45.75
