import math

import numpy
import pytest

from aquastack.design import stack as layer_stack
from aquastack.design import winding
from aquastack.design.stack import StackError
from aquastack.design.winding import Winding, WindingError

MU0 = 4e-7 * math.pi
EPSILON0 = 8.8541878128e-12
UM = 1e-6
SIDE = math.sqrt(2) - 1


@pytest.fixture(scope="module")
def stack():
    return layer_stack.load()


def choke():
    return Winding(10 * UM, 2.1 * UM, 185.8 * UM, 2, "TopMetal2")


def intermediary(bridges=0, bridge_length=0.0):
    return Winding(10 * UM, 2.1 * UM, 210 * UM, 1, "TopMetal1", bridges, bridge_length)


# Layer stack

def test_stack_heights(stack):
    # Dielectrics from the substrate up: Trench 0.4, fox 0.4, nitride 0.04, dummyOx 0.64, ox1 0.92,
    # ox2 to ox4 1.03 each, ox5 1.34, so TopMetal1 sits at 6.83 um and TopMetal2 at 6.83 + 4.8 = 11.63 um
    assert stack.conductor("TopMetal1").bottom == pytest.approx(6.83 * UM)
    assert stack.conductor("TopMetal2").bottom == pytest.approx(11.63 * UM)
    assert stack.conductor("Metal5").bottom == pytest.approx(5.49 * UM)
    assert stack.conductor("TopMetal2").bottom - stack.conductor("TopMetal1").top == pytest.approx(2.8 * UM)
    assert stack.conductor("TopMetal2").sheet_resistance == 0.011
    assert stack.dielectrics[0].name == "Trench" and stack.dielectrics[0].bottom == 0.0
    assert stack.dielectrics[-1].name == "air"


def test_stack_vias(stack):
    via = stack.via("TopVia1")
    assert (via.lower, via.upper, via.resistance) == ("Metal5", "TopMetal1", 2.2)
    assert via.area == pytest.approx(0.42 * 0.42 * 1e-12, rel=1e-9, abs=0)


@pytest.fixture
def itf_text():
    return layer_stack.itf_path().read_text()


def write(tmp_path, text):
    path = tmp_path / "stack.itf"
    path.write_text(text)
    return path


def test_missing_stack_file_fails(tmp_path):
    with pytest.raises(StackError, match="no such layer stack file"):
        layer_stack.load(tmp_path / "none.itf")


def test_garbled_stack_line_fails(tmp_path, itf_text):
    text = itf_text.replace("CONDUCTOR TopMetal1         {THICKNESS=2.0", "CONDUCTOR TopMetal1         {THICKNESS=2.0}}")
    with pytest.raises(StackError, match=r"stack\.itf:\d+: cannot read"):
        layer_stack.load(write(tmp_path, text))


@pytest.mark.parametrize("old, new, words", [
    ("THICKNESS=0.490  WMIN=0.2 SMIN=0.21 RPSQ=0.088 }\nDIELECTRIC ox4", "THICKNESS=-0.49 RPSQ=0.088 }\nDIELECTRIC ox4",
     "THICKNESS=-0.49 must be positive"),
    ("RPSQ=0.018", "RPSQ=low", "RPSQ=low is not a number"),
    ("RPSQ=0.018", "", "TopMetal1 has no RPSQ"),
    ("TO=TopMetal1  AREA=0.1764", "TO=TopMetal9  AREA=0.1764", "names no conductor 'TopMetal9'"),
])
def test_bad_stack_value_fails(tmp_path, itf_text, old, new, words):
    assert old in itf_text
    with pytest.raises(StackError, match=words):
        layer_stack.load(write(tmp_path, itf_text.replace(old, new, 1)))


def test_missing_layer_fails(tmp_path, itf_text):
    text = "\n".join(line for line in itf_text.splitlines()
                     if not line.startswith(("CONDUCTOR Metal5", "VIA Via4", "VIA TopVia1")))
    with pytest.raises(StackError, match="no conductor 'Metal5'"):
        layer_stack.load(write(tmp_path, text))


def test_capacitance_between_heights_edges(stack):
    assert stack.capacitance_per_area(0.0, 1 * UM) > 0
    with pytest.raises(StackError, match="no dielectric between"):
        stack.capacitance_per_area(1 * UM, 1 * UM)
    with pytest.raises(StackError, match="leave the dielectrics"):
        stack.capacitance_per_area(0.0, 30 * UM)


# Inductance and geometry

def test_outer_diameter_follows_pcell():
    # d + 2 n w + 2 (n - 1) s = 185.8 + 40 + 4.2 um
    assert choke().outer_diameter == pytest.approx(230 * UM)
    assert intermediary().outer_diameter == pytest.approx(230 * UM)


def test_inductance_against_hand_calculation():
    # Octagon, n = 2: davg = (230 + 185.8) / 2 = 207.9 um, rho = 44.2 / 415.8 = 0.10630
    rho = 44.2 / 415.8
    hand = MU0 * 4 * 207.9 * UM * 1.07 / 2 * (math.log(2.29 / rho) + 0.19 * rho ** 2)
    assert winding.inductance(choke()) == pytest.approx(hand, rel=1e-9, abs=0)
    assert 1.6e-9 < hand < 1.8e-9


def test_bridges_leave_inductance_alone():
    assert winding.inductance(intermediary(3, 30 * UM)) == winding.inductance(intermediary())


def test_rings_are_the_turn_centre_lines(stack):
    rings = winding.rings(choke(), stack)
    assert len(rings) == 2
    for ring, diameter in zip(rings, (195.8 * UM, 220 * UM)):
        assert ring.shape == (8, 3)
        assert ring[:, 0].max() == pytest.approx(diameter / 2)
        assert ring[:, 1].max() == pytest.approx(diameter / 2)
        perimeter = numpy.linalg.norm(numpy.roll(ring, -1, axis=0) - ring, axis=1).sum()
        assert perimeter == pytest.approx(8 * SIDE * diameter)
        assert numpy.all(ring[:, 2] == pytest.approx(13.13 * UM))


# Resistance

def test_resistance_against_hand_calculation(stack):
    # Centre lines of 195.8 and 220 um across, 8 (sqrt2 - 1) (195.8 + 220) / 10 = 137.78 squares of 11 mohm;
    # rho = 0.011 * 3 um, delta = sqrt(rho / (pi 2.4 GHz mu0)) = 1.8663 um, t / delta = 1.6075,
    # skin factor 1.6075 / (1 - exp(-1.6075)) = 2.0103
    squares = 8 * SIDE * 415.8 / 10
    hand = 0.011 * squares * 1.6075 / (1 - math.exp(-1.6075))
    assert squares == pytest.approx(137.78, rel=1e-4)
    assert winding.resistance(choke(), 2.4e9, stack) == pytest.approx(hand, rel=0.01)
    assert winding.resistance(choke(), 0.0, stack) == pytest.approx(0.011 * squares, rel=1e-9)


def skin(sheet, thickness):
    depth = math.sqrt(sheet * thickness / (math.pi * 2.4e9 * MU0))
    return thickness / depth / (1 - math.exp(-thickness / depth))


def test_bridge_resistance_against_hand_calculation(stack):
    # The ring's centre line is 8 (sqrt2 - 1) 220 = 729.0 um long. Three bridges
    # of 30 um move 90 um onto Metal5 (88 mohm, 0.49 um, skin factor 1.12 at 2.4 GHz), and each has two
    # TopVia1 arrays of 11 x 11 cuts: (10 - 2 * 0.42 + 0.42) / (0.42 + 0.42) = 11.4.
    assert skin(0.088, 0.49 * UM) == pytest.approx(1.12, abs=0.01)
    ring_length = 8 * SIDE * 220
    hand = (0.018 * skin(0.018, 2 * UM) * (ring_length - 90) / 10 + 0.088 * skin(0.088, 0.49 * UM) * 90 / 10
            + 6 * 2.2 / 121)
    assert winding.via_cuts(10 * UM) == 121
    assert winding.resistance(intermediary(3, 30 * UM), 2.4e9, stack) == pytest.approx(hand, rel=0.01)
    assert winding.resistance(intermediary(3, 30 * UM), 2.4e9, stack) > winding.resistance(intermediary(), 2.4e9, stack)


def narrow(bridge_width=0.0, bridge_cuts=0):
    return Winding(1.64 * UM, 1.64 * UM, 125.8 * UM, 1, "TopMetal1", 2, 28.66 * UM, bridge_width, bridge_cuts)


def test_wide_bridge_resistance_against_hand_calculation(stack):
    # A 1.64 um ring of 8 (sqrt2 - 1) 127.44 um with two 28.66 um bridges of 5 um on Metal5, each landing
    # on 12 cuts at both ends
    ring_length = 8 * SIDE * 127.44
    for frequency, metal1, metal5 in ((0.0, 1.0, 1.0), (2.4e9, skin(0.018, 2 * UM), skin(0.088, 0.49 * UM))):
        hand = (0.018 * metal1 * (ring_length - 57.32) / 1.64 + 0.088 * metal5 * 57.32 / 5 + 4 * 2.2 / 12)
        assert winding.resistance(narrow(5 * UM, 12), frequency, stack) == pytest.approx(hand, rel=1e-9, abs=0)
    assert narrow(5 * UM, 12).bridge_metal_width == 5 * UM and narrow(5 * UM, 12).landing_cuts == 12


def test_bridge_defaults_keep_todays_values(stack):
    explicit = narrow(1.64 * UM, winding.via_cuts(1.64 * UM))
    assert (narrow().bridge_metal_width, narrow().landing_cuts) == (1.64 * UM, 1)
    for frequency in (0.0, 2.4e9):
        assert winding.resistance(narrow(), frequency, stack) == winding.resistance(explicit, frequency, stack)
    assert winding.substrate_capacitance(narrow(), stack) == winding.substrate_capacitance(explicit, stack)
    assert "wbridge" not in narrow().instance() and "nvias" not in narrow().instance()


def test_wide_bridges_add_substrate_capacitance(stack):
    assert winding.substrate_capacitance(narrow(5 * UM), stack) > winding.substrate_capacitance(narrow(), stack)


def test_via_cuts_at_narrow_widths():
    # 1.64 um holds one cut, 2.1 um two per side; below 1.26 um no cut fits inside the TV1.d enclosure
    assert winding.via_cuts(1.64 * UM) == 1
    assert winding.via_cuts(2.1 * UM) == 4
    with pytest.raises(WindingError, match="holds no TopVia1 cut"):
        winding.via_cuts(1.2 * UM)


def test_q_is_reactance_over_resistance(stack):
    figures = winding.report(choke(), 2.4e9, stack)
    assert figures["q"] == pytest.approx(2 * math.pi * 2.4e9 * figures["inductance"] / figures["resistance"])
    assert 7 < figures["q"] < 12


# Capacitance

def test_substrate_capacitance_against_hand_calculation(stack):
    # Trace area 137.78 squares of 10 um = 13778 um2 over the dielectrics below 11.63 um:
    # sum of t / er = (4.8 + 1.34 + 3 * 1.03 + 0.92 + 0.64) / 4.1 + 0.04 / 6.5 + 0.4 / 3.95 + 0.4 / 8.85 um
    series = (4.8 + 1.34 + 3 * 1.03 + 0.92 + 0.64) / 4.1 + 0.04 / 6.5 + 0.4 / 3.95 + 0.4 / 8.85
    hand = EPSILON0 * 13778.4e-12 / (series * UM)
    assert winding.substrate_capacitance(choke(), stack) == pytest.approx(hand, rel=1e-4, abs=0)
    assert hand == pytest.approx(43.8e-15, rel=0.01, abs=0)


def test_bridges_add_substrate_capacitance(stack):
    assert winding.substrate_capacitance(intermediary(3, 30 * UM), stack) > winding.substrate_capacitance(intermediary(), stack)


def test_overlap_capacitance_against_hand_calculation(stack):
    # The 10 um ring lies exactly under the choke's outer turn: 2 (sqrt2 - 1) (230^2 - 210^2) um2 of 2.8 um oxide
    area = 2 * SIDE * (230 ** 2 - 210 ** 2) * 1e-12
    hand = EPSILON0 * 4.1 * area / (2.8 * UM)
    assert winding.overlap_capacitance(choke(), intermediary(), stack) == pytest.approx(hand, rel=1e-9, abs=0)
    assert hand == pytest.approx(94.5e-15, rel=0.01, abs=0)


def test_overlap_of_narrow_ring_is_its_own_band(stack):
    narrow = Winding(3 * UM, 2.1 * UM, 217 * UM, 1, "TopMetal1")
    area = 2 * SIDE * (223 ** 2 - 217 ** 2) * 1e-12
    expected = EPSILON0 * 4.1 * area / (2.8 * UM)
    assert winding.overlap_capacitance(choke(), narrow, stack) == pytest.approx(expected, rel=1e-9, abs=0)


def test_overlap_with_bridges_is_smaller(stack):
    plain = winding.overlap_capacitance(choke(), intermediary(), stack)
    assert winding.overlap_capacitance(choke(), intermediary(3, 30 * UM), stack) < plain


def test_overlap_needs_the_upper_winding_first(stack):
    with pytest.raises(WindingError, match="upper: TopMetal1 does not lie above"):
        winding.overlap_capacitance(intermediary(), choke(), stack)


def test_report_overlap_is_the_same_both_ways(stack):
    one = winding.report(choke(), 2.4e9, stack, other=intermediary())["overlap_capacitance"]
    two = winding.report(intermediary(), 2.4e9, stack, other=choke())["overlap_capacitance"]
    assert one == two > 0
    assert winding.report(choke(), 2.4e9, stack)["overlap_capacitance"] is None
    with pytest.raises(WindingError, match="other: on TopMetal2"):
        winding.report(choke(), 2.4e9, stack, other=choke())


# Inputs

@pytest.mark.parametrize("layer, width, spacing, good", [
    ("TopMetal2", 2.0, 2.1, True), ("TopMetal2", 1.99, 2.1, False), ("TopMetal2", 2.0, 2.09, False),
    ("TopMetal1", 1.64, 1.64, True), ("TopMetal1", 1.63, 1.64, False), ("TopMetal1", 1.64, 1.63, False),
])
def test_minimum_width_and_spacing(layer, width, spacing, good):
    def make():
        return Winding(width * UM, spacing * UM, 100 * UM, 2, layer)
    if good:
        make()
    else:
        with pytest.raises(WindingError, match=f"(width|spacing): .* under the {layer} minimum"):
            make()


@pytest.mark.parametrize("field, value, words", [
    ("width", -10 * UM, "must be positive"),
    ("width", "10u", "expected a length"),
    ("spacing", float("nan"), "not a finite length"),
    ("inner_diameter", 0.0, "must be positive"),
    ("inner_diameter", None, "expected a length"),
    ("turns", 0, "below 1"),
    ("turns", 1.5, "whole number"),
    ("turns", "2", "whole number"),
    ("turns", True, "whole number"),
    ("layer", "Metal5", "not one of"),
    ("layer", ["TopMetal1"], "not one of"),
    ("bridges", -1, "below 0"),
    ("bridge_length", -1 * UM, "must be positive"),
    ("bridge_width", -5 * UM, "must be positive"),
    ("bridge_width", "5u", "expected a length"),
    ("bridge_width", 12 * UM, "given without bridges"),
    ("bridge_cuts", -1, "below 0"),
    ("bridge_cuts", 2.5, "whole number"),
    ("bridge_cuts", 4, "4 given without bridges"),
])
def test_bad_winding_input_fails(field, value, words):
    values = dict(width=10 * UM, spacing=2.1 * UM, inner_diameter=210 * UM, turns=1, layer="TopMetal1")
    values[field] = value
    with pytest.raises(WindingError, match=f"^{field}: .*{words}"):
        Winding(**values)


def test_one_turn_is_enough():
    assert Winding(10 * UM, 2.1 * UM, 210 * UM, 1, "TopMetal1").turns == 1


def test_bridge_edges():
    intermediary(1, 0.1 * UM)
    with pytest.raises(WindingError, match="bridges: only a TopMetal1 winding"):
        Winding(10 * UM, 2.1 * UM, 185.8 * UM, 2, "TopMetal2", 1, 30 * UM)
    with pytest.raises(WindingError, match="bridge_length: must be positive with 2 bridges"):
        intermediary(2, 0.0)
    with pytest.raises(WindingError, match="bridge_length: .* given without bridges"):
        intermediary(0, 30 * UM)
    ring_length = winding.length(intermediary())
    intermediary(2, ring_length / 2 * 0.999)
    with pytest.raises(WindingError, match="longer than the winding"):
        intermediary(2, ring_length / 2 * 1.001)
    with pytest.raises(WindingError, match="^bridge_width: 1.000 um is narrower than the winding's 1.640 um"):
        narrow(1 * UM)


@pytest.mark.parametrize("frequency", [-1.0, "2.4G", None, float("inf")])
def test_bad_frequency_fails(frequency, stack):
    with pytest.raises(WindingError, match="^frequency: "):
        winding.resistance(choke(), frequency, stack)


def test_rule_values_in_metres():
    assert layer_stack.rule("TV1_a") == pytest.approx(0.42 * UM)
    assert layer_stack.rule("TM1_b") == pytest.approx(1.64 * UM)


@pytest.mark.parametrize("text, words", [
    (None, "no such DRC rule file"),
    ("{ drc_rules: ", "cannot read"),
    ('{"rules": {}}', "no drc_rules table"),
    ('{"drc_rules": {"TV1_b": 0.42}}', "no rule TV1_a"),
    ('{"drc_rules": {"TV1_a": "wide"}}', "TV1_a = 'wide' is not a number"),
])
def test_bad_rule_file_fails(tmp_path, text, words):
    path = tmp_path / "rules.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(StackError, match=words):
        layer_stack.rule("TV1_a", path)


@pytest.mark.parametrize("call, name", [
    (lambda stack: winding.inductance({"w": 1e-5}), "winding"),
    (lambda stack: winding.resistance(None, 2.4e9, stack), "winding"),
    (lambda stack: winding.substrate_capacitance("choke", stack), "winding"),
    (lambda stack: winding.overlap_capacitance(choke(), 3, stack), "lower"),
    (lambda stack: winding.rings([], stack), "winding"),
    (lambda stack: winding.report(choke(), 2.4e9, stack, other="ring"), "other"),
])
def test_functions_need_a_winding(stack, call, name):
    with pytest.raises(WindingError, match=f"^{name}: expected a Winding"):
        call(stack)
