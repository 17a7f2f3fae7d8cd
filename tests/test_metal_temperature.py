import math
from dataclasses import replace
from types import SimpleNamespace

import jinja2
import pytest

from aquastack import description, netlist, spice
from aquastack.design import bridge, check, choke, classe, pcell, sizing
from aquastack.design import crowding as crowding_solve
from aquastack.design import stack as layer_stack
from aquastack.design import winding as windings
from aquastack.design.stack import StackError

UM = 1e-6

# 1 + 0.00353 (T - 27), by hand
HOT = 1.34594
COLD = 0.76349

PARASITIC = """* Parasitic R/C models
.subckt Rparasitic 1 2
.param R=0 w=0 l=0 {settings}
R1 1 2 R=r*res_rpara TC1=TC1 TC2=TC2
.ends Rparasitic
"""

# The schematic's xchoke_p line driven by 1 A from la to lb, at a temperature or at ngspice's default
CHOKE_AC = jinja2.Template("""sized choke at temperature
.include {{ model }}
ip 0 la dc 0 ac 1
x{{ line }}
{% if temperature is not none %}
.temp {{ temperature }}
{% endif %}
.ac lin 3 2.4e9 4.8e9
.control
set num_threads=1
run
let r = real(v(la))
set wr_singlescale
set wr_vecnames
wrdata {{ table }} r
.endc
.end
""", trim_blocks=True, undefined=jinja2.StrictUndefined)

# The schematic's choke and winding lines, 1 A each. At 1 Hz the skin branch's inductor shorts it, so the first
# row is the DC resistance and the second the carrier's.
WINDINGS_AC = jinja2.Template("""sized windings at temperature
.include {{ model }}
ichoke 0 c dc 0 ac 1
iring 0 r dc 0 ac 1
x{{ choke }}
x{{ ring }}
.temp {{ temperature }}
.ac lin 3 1 4.8e9
.control
set num_threads=1
run
let rc = real(v(c))
let rr = real(v(r))
set wr_singlescale
set wr_vecnames
wrdata {{ table }} rc rr
.endc
.end
""", trim_blocks=True, undefined=jinja2.StrictUndefined)


@pytest.fixture(scope="module")
def leads(tmp_path_factory):
    return choke.leads(10 * UM, 2.1 * UM, 2, 2.4e9, tmp_path_factory.mktemp("leads"))


# The kit's coefficient

def test_kit_gives_its_interconnect_coefficient():
    assert layer_stack.read_metal_coefficients(layer_stack.resistor_library_path()) == (0.00353, 0.0)
    assert layer_stack.metal_factor(125) == pytest.approx(HOT, rel=1e-9)
    assert layer_stack.metal_factor(-40) == pytest.approx(COLD, rel=1e-9)


def test_library_without_tc1_fails_naming_the_file(tmp_path):
    path = tmp_path / "resistors_mod.lib"
    path.write_text(PARASITIC.format(settings="TC2=0"))
    with pytest.raises(StackError, match=rf"{path}: Rparasitic has no TC1"):
        layer_stack.read_metal_coefficients(path)


def test_garbled_tc1_fails_naming_the_file(tmp_path):
    path = tmp_path / "resistors_mod.lib"
    path.write_text(PARASITIC.format(settings="TC1=0.00x53 TC2=0"))
    with pytest.raises(StackError, match=rf"{path}: Rparasitic TC1=0.00x53 is not a number"):
        layer_stack.read_metal_coefficients(path)


def test_library_without_the_resistor_or_missing_fails(tmp_path):
    path = tmp_path / "resistors_mod.lib"
    path.write_text(".subckt rsil 1 2\n.ends rsil\n")
    with pytest.raises(StackError, match="no subcircuit Rparasitic"):
        layer_stack.read_metal_coefficients(path)
    with pytest.raises(StackError, match="nowhere.lib"):
        layer_stack.read_metal_coefficients(tmp_path / "nowhere.lib")


def test_library_is_read_in_either_case(tmp_path):
    path = tmp_path / "resistors_mod.lib"
    path.write_text(PARASITIC.format(settings="tc1=0.004 tc2=2e-6").replace(".param", ".PARAM"))
    assert layer_stack.read_metal_coefficients(path) == (0.004, 2e-6)


@pytest.mark.parametrize("value", ["0.5", "-0.5", "nan"])
def test_coefficient_out_of_range_fails_naming_the_file(tmp_path, value):
    path = tmp_path / "resistors_mod.lib"
    path.write_text(PARASITIC.format(settings=f"TC1={value} TC2=0"))
    with pytest.raises(StackError, match=rf"{path}: Rparasitic TC1={value} is no temperature coefficient"):
        layer_stack.read_metal_coefficients(path)


def test_second_order_coefficient_against_hand(monkeypatch):
    # 1 + 0.004 (T - 27) + 2e-5 (T - 27)^2, by hand
    monkeypatch.setattr(layer_stack, "metal_coefficients", lambda: (0.004, 2e-5))
    assert layer_stack.metal_factor(125) == pytest.approx(1.58408, rel=1e-9)
    assert layer_stack.metal_factor(-40) == pytest.approx(0.82178, rel=1e-9)


def test_stack_at_a_temperature_heats_every_metal_and_via():
    stack = layer_stack.load()
    hot = stack.at(125)
    assert hot.temperature == 125
    assert hot.conductor("TopMetal2").sheet_resistance == pytest.approx(0.011 * HOT, rel=1e-9)
    assert hot.via("TopVia1").resistance == pytest.approx(stack.via("TopVia1").resistance * HOT, rel=1e-9)
    assert hot.conductor("TopMetal2").thickness == stack.conductor("TopMetal2").thickness
    back = hot.at(27)
    assert back.conductor("Metal5").sheet_resistance == pytest.approx(0.088, rel=1e-12)
    with pytest.raises(StackError, match="temperature"):
        stack.at("125")


@pytest.mark.parametrize("temperature", [True, float("nan"), math.inf])
def test_stack_at_no_temperature_fails(temperature):
    with pytest.raises(StackError, match="temperature: expected degrees Celsius"):
        layer_stack.load().at(temperature)


# Hand values

def test_one_lead_at_125_and_at_minus_40_against_hand(tmp_path):
    drawn = pcell.instance(10 * UM, 2.1 * UM, 91.8 * UM, 2, tmp_path)
    lead = drawn.leads[0]
    assert drawn.lead_layer == "TopMetal1"
    for temperature, factor in ((125, HOT), (-40, COLD)):
        parts = pcell.figures(drawn, 2.4e9, layer_stack.load().at(temperature))
        hand = 0.018 * factor * lead.length / lead.width
        assert parts["lead_resistance_dc"][0] == pytest.approx(hand, rel=0.005)


def test_leads_follow_the_stack_and_come_back(leads):
    hot = choke.leads_at(leads, layer_stack.load().at(125))
    assert hot.temperature == 125
    assert hot.resistance_dc == pytest.approx(HOT * leads.resistance_dc, rel=1e-9)
    # the skin depth grows with the resistivity, so the carrier's resistance grows by less
    assert 1.0 < hot.resistance / leads.resistance < HOT
    back = choke.leads_at(hot, layer_stack.load())
    assert back.resistance == pytest.approx(leads.resistance, rel=1e-12)


def test_leads_on_topmetal2_heat_as_topmetal2(tmp_path):
    one = choke.leads(10 * UM, 2.1 * UM, 1, 2.4e9, tmp_path)
    assert (one.lead_layer, one.crossover_squares, one.via_arrays) == ("TopMetal2", 0.0, ())
    hot = choke.leads_at(one, layer_stack.load().at(125))
    # TopMetal2's 0.011 ohm a square over the leads' squares, by hand
    assert hot.resistance_dc == pytest.approx(0.011 * HOT * one.lead_squares, rel=1e-9)


def test_crowding_eases_as_the_metal_heats(leads):
    turns = windings.Winding(10 * UM, 2.1 * UM, 91.8 * UM, 2, "TopMetal2")
    cold, typical, hot = (choke.model(turns, leads, layer_stack.load().at(temperature)).crowding
                          for temperature in (-40, 27, 125))
    assert cold > typical > hot > 1


def test_crowding_polynomial_passes_through_the_corners(leads):
    turns = windings.Winding(10 * UM, 2.1 * UM, 91.8 * UM, 2, "TopMetal2")
    c0, c1, c2 = choke.crowding_polynomial(turns, 2.4e9, (125, 27, -40))
    for temperature in (-40, 27, 125):
        rise = temperature - 27
        solved = choke.model(turns, leads, layer_stack.load().at(temperature)).crowding
        assert c0 + c1 * rise + c2 * rise * rise == pytest.approx(solved, rel=1e-9)
    with pytest.raises(choke.ChokeError, match="three different"):
        choke.crowding_polynomial(turns, 2.4e9, (27, 27, 125))


def test_crowding_on_a_stack_other_than_the_kits_is_solved_on_it():
    turns = windings.Winding(10 * UM, 2.1 * UM, 91.8 * UM, 2, "TopMetal2")
    stack = layer_stack.load()
    upper = replace(stack.conductor("TopMetal2"), sheet_resistance=2 * 0.011)
    doubled = replace(stack, conductors={**stack.conductors, "TopMetal2": upper})
    solved = crowding_solve.crowding_factor(turns, 2.4e9, doubled, filaments=choke.FILAMENTS)
    assert choke.crowding(turns, 2.4e9, doubled) == pytest.approx(solved, rel=1e-12)
    assert abs(solved / choke.crowding(turns, 2.4e9, stack) - 1) > 0.01


def test_instance_values_against_hand_and_the_polynomial(leads):
    turns = windings.Winding(10 * UM, 2.1 * UM, 91.8 * UM, 2, "TopMetal2")
    temperatures = (-40, 27, 125)
    values = choke.instance_values(turns, leads, temperatures)
    polynomial = choke.crowding_polynomial(turns, 2.4e9, temperatures)
    assert (values["crowding"], values["crowding_per_k"], values["crowding_per_k2"]) == pytest.approx(polynomial,
                                                                                                     rel=1e-12)
    # leads on TopMetal1 at 0.018 ohm a square, crossovers at 0.018 - 0.011 and four arrays of 25 cuts at 1.1 ohm
    assert values["lead_layer"] == 1
    assert values["lead_squares"] == pytest.approx(leads.leads_dc / 0.018, rel=1e-9)
    assert values["crossover_squares"] == pytest.approx((leads.crossovers_dc - leads.replaced_dc) / 0.007, rel=1e-9)
    assert values["r_vias_ohm"] == pytest.approx(4 * 1.1 / 25, rel=1e-9)
    assert values["l_lead_nh"] == pytest.approx(leads.inductance * 1e9, rel=1e-12)

    # the same values from leads heated first, and none from a heated stack
    hot = choke.instance_values(turns, choke.leads_at(leads, layer_stack.load().at(125)), temperatures)
    assert hot["r_vias_ohm"] == pytest.approx(4 * 1.1 / 25, rel=1e-9)
    with pytest.raises(choke.ChokeError, match="at 27 C, not at 125 C"):
        choke.instance_values(turns, leads, temperatures, layer_stack.load().at(125))


def test_model_refuses_a_heated_stack():
    with pytest.raises(windings.WindingError, match="at 27 C, not at 125 C"):
        windings.model_text(layer_stack.load().at(125))


# The inductor2 model in ngspice against the closed form at the same resistivity

def _choke_ac(tmp_path, temperature):
    design = description.load("designs/class_e_pa.toml")
    line = next(line for line in netlist.render(design, design.cell("class_e_pa")).splitlines()
                if line.startswith("xchoke_p "))
    instance = " ".join(["choke la 0 0", *line.split()[4:]])
    folder = tmp_path / f"t{temperature}"
    table = folder / "choke.txt"
    folder.mkdir()
    spice.run(CHOKE_AC.render(model=windings.MODEL, line=instance, table=table.name, temperature=temperature),
              folder, "choke")
    return spice.read_table(table, ["r"])["r"][0], design.data["choke"]


def _closed_form(sized, leads, temperature):
    turns = windings.Winding(sized["w_um"] * UM, sized["s_um"] * UM, sized["d_um"] * UM, sized["nr_r"], "TopMetal2")
    return choke.model(turns, leads, layer_stack.load().at(temperature)).resistance


def test_sized_choke_at_slow_hot_matches_the_closed_form(tmp_path, leads):
    measured, sized = _choke_ac(tmp_path, 125)
    assert measured == pytest.approx(_closed_form(sized, leads, 125), rel=0.02)


def test_choke_without_the_corner_temperature_misses_it(tmp_path, leads):
    measured, sized = _choke_ac(tmp_path, None)
    assert abs(measured / _closed_form(sized, leads, 125) - 1) > 0.02


@pytest.mark.parametrize("temperature", [-40, 125])
def test_sized_windings_match_the_closed_form_at_dc_and_the_carrier(tmp_path, leads, temperature):
    design = description.load("designs/class_e_pa.toml")
    lines = {line.split()[0]: line.split() for line in netlist.render(design, design.cell("class_e_pa")).splitlines()
             if line.startswith(("xchoke_p ", "xint_p "))}
    deck = WINDINGS_AC.render(model=windings.MODEL, choke=" ".join(["choke c 0 0", *lines["xchoke_p"][4:]]),
                              ring=" ".join(["ring r 0 0", *lines["xint_p"][4:]]), temperature=temperature,
                              table="windings.txt")
    spice.run(deck, tmp_path, "windings")
    columns = spice.read_table(tmp_path / "windings.txt", ["rc", "rr"])

    sized, ring = design.data["choke"], design.data["winding"]
    layer = {index: name for name, index in windings.LAYERS.items()}[ring["layer"]]
    turns = windings.Winding(sized["w_um"] * UM, sized["s_um"] * UM, sized["d_um"] * UM, sized["nr_r"], "TopMetal2")
    bridged = windings.Winding(ring["w_um"] * UM, ring["s_um"] * UM, ring["d_um"] * UM, ring["nr_r"], layer,
                               ring["bridges"], ring["lbridge_um"] * UM, ring["wbridge_um"] * UM, ring["nvias"])
    stack = layer_stack.load().at(temperature)
    whole = choke.model(turns, leads, stack)
    assert columns["rc"][0] == pytest.approx(whole.resistance_dc, rel=0.002)
    assert columns["rc"][1] == pytest.approx(whole.resistance, rel=0.002)
    assert columns["rr"][0] == pytest.approx(windings.resistance(bridged, 0.0, stack), rel=0.002)
    assert columns["rr"][1] == pytest.approx(windings.resistance(bridged, 2.4e9, stack), rel=0.002)


# The sizing bench

def _resistor(deck, name):
    line = next(line for line in deck.splitlines() if line.startswith(name + " "))
    return float(line.split()[-1])


def test_sizing_bench_heats_the_windings_by_the_kit_coefficient():
    values = dict(check.DEVELOPMENT, choke_resistance=2.0, choke_resistance_dc=1.0)
    typical = check.bench(values, 0.7, "typical")
    hot = check.bench(values, 0.7, "slow_hot")
    assert _resistor(typical, "rchoke_p") == pytest.approx(1.0)
    assert _resistor(hot, "rchoke_p") == pytest.approx(HOT, rel=1e-6)
    assert _resistor(hot, "rskin_choke_p") == pytest.approx(2.0 * HOT - HOT, rel=1e-6)
    assert _resistor(check.bench(values, 0.7, "fast_cold"), "rchoke_p") == pytest.approx(COLD, rel=1e-6)


def test_sizing_bench_takes_the_factors_it_is_given():
    metal = {corner: {"choke": (1.0, 1.0), "int": (1.0, 1.0)} for corner in spice.CORNERS}
    metal["slow_hot"] = {"choke": (1.3, 1.2), "int": (1.34, 1.25)}
    values = dict(check.DEVELOPMENT, choke_resistance=2.0, choke_resistance_dc=1.0, int_resistance=3.0,
                  int_resistance_dc=1.0, metal=metal)
    hot = check.bench(values, 0.7, "slow_hot")
    assert _resistor(hot, "rchoke_p") == pytest.approx(1.3)
    assert _resistor(hot, "rskin_choke_p") == pytest.approx(2.4 - 1.3)
    assert _resistor(hot, "rint_p") == pytest.approx(1.34)
    assert _resistor(check.bench(values, 0.7, "typical"), "rint_p") == pytest.approx(1.0)


def test_sizing_bench_refuses_garbled_factors():
    metal = {corner: {"choke": (1.0, 1.0), "int": (1.0, 1.0)} for corner in ("typical", "slow_hot")}
    values = dict(check.DEVELOPMENT, metal=metal)
    with pytest.raises(check.CheckError, match="metal.fast_cold: missing"):
        check.bench(values, 0.7, "typical")
    metal["fast_cold"] = {"choke": (1.0,), "int": (1.0, 1.0)}
    with pytest.raises(check.CheckError, match=r"metal.fast_cold.choke: expected \(DC, carrier\)"):
        check.bench(values, 0.7, "typical")
    metal["fast_cold"] = {"choke": (1.0, -1.0), "int": (1.0, 1.0)}
    with pytest.raises(check.CheckError, match="metal.fast_cold.choke carrier factor"):
        check.bench(values, 0.7, "typical")
    # a DC part lifted over the carrier's by its factor
    metal["fast_cold"] = {"choke": (3.0, 1.0), "int": (1.0, 1.0)}
    values = dict(values, choke_resistance=2.0, choke_resistance_dc=1.0)
    with pytest.raises(check.CheckError, match="metal.fast_cold.choke: the factors put the DC"):
        check.bench(values, 0.7, "fast_cold")


@pytest.mark.parametrize("metal, match", [
    ("hot", "metal: expected a table of corners"),
    ({corner: {"choke": (1.0, 1.0, 1.0), "int": (1.0, 1.0)} for corner in spice.CORNERS},
     r"metal.typical.choke: expected \(DC, carrier\) factors"),
])
def test_sizing_bench_refuses_factors_of_the_wrong_shape(metal, match):
    with pytest.raises(check.CheckError, match=match):
        check.bench(dict(check.DEVELOPMENT, metal=metal), 0.7, "typical")


def test_factors_that_bring_the_dc_part_up_to_the_carriers_fail():
    metal = {corner: {"choke": (2.0, 1.0), "int": (1.0, 1.0)} for corner in spice.CORNERS}
    values = dict(check.DEVELOPMENT, choke_resistance=2.0, choke_resistance_dc=1.0, metal=metal)
    with pytest.raises(check.CheckError, match="metal.typical.choke: the factors put the DC resistance at or over"):
        check.bench(values, 0.7, "typical")


def test_stage_factors_are_the_whole_chokes_at_each_corner(leads):
    turns = windings.Winding(10 * UM, 2.1 * UM, 91.8 * UM, 2, "TopMetal2")
    ring = windings.Winding(2 * UM, 1.64 * UM, 124 * UM, 1, "TopMetal1", 2, 29.38 * UM, 16.2 * UM, 81)
    inputs = {"choke_leads": leads, "frequency": 2.4e9}
    stack = layer_stack.load()
    factors = sizing.metal_factors(inputs, turns, ring, stack)
    assert factors["typical"]["choke"] == pytest.approx((1.0, 1.0), rel=1e-12)
    assert factors["slow_hot"]["choke"][0] == pytest.approx(HOT, rel=1e-9)
    assert factors["fast_cold"]["int"][0] == pytest.approx(COLD, rel=1e-9)
    hot = choke.model(turns, leads, stack.at(125)).resistance / choke.model(turns, leads, stack).resistance
    assert factors["slow_hot"]["choke"][1] == pytest.approx(hot, rel=1e-12)
    assert factors["slow_hot"]["choke"][1] < HOT

    # the winding's carrier part, whose skin depth grows as well
    hot = windings.resistance(ring, 2.4e9, stack.at(125)) / windings.resistance(ring, 2.4e9, stack)
    assert factors["slow_hot"]["int"][1] == pytest.approx(hot, rel=1e-12)
    assert 1.0 < hot < HOT


def test_stage_values_carry_the_factors_to_the_bench(leads):
    turns = windings.Winding(10 * UM, 2.1 * UM, 91.8 * UM, 2, "TopMetal2")
    ring = windings.Winding(2 * UM, 1.64 * UM, 124 * UM, 1, "TopMetal1", 2, 29.38 * UM, 16.2 * UM, 81)
    inputs = {"choke_leads": leads, "frequency": 2.4e9, "finger_width": 2 * UM, "vg_top": 1.9,
              "decoupling_main": None, "decoupling_top": None, "damping": 6.0}
    stage = SimpleNamespace(shunt=2e-12, series=1e-12)
    switches = SimpleNamespace(drain_cap_f_per_um=1e-15)
    values = sizing.stage_values(inputs, {"bottom": 100, "top": 100}, stage, turns, ring, 1.4, switches,
                                 layer_stack.load(), 0.7)
    assert values["metal"]["slow_hot"]["choke"][0] == pytest.approx(HOT, rel=1e-9)
    assert values["metal"]["fast_cold"]["int"][0] == pytest.approx(COLD, rel=1e-9)
    hot = check.bench(values, 0.7, "slow_hot")
    assert _resistor(hot, "rchoke_p") == pytest.approx(values["choke_resistance_dc"] * HOT, rel=1e-5)


def test_corner_temperature_refuses_an_unknown_corner():
    assert sizing.corner_temperature("fast_cold") == -40
    with pytest.raises(sizing.classe.SizingError, match="no corner 'hot'"):
        sizing.corner_temperature("hot")


# The bridge rule at its limits

def _bridged(cuts):
    return windings.Winding(1.64 * UM, 1.64 * UM, 120 * UM, 1, "TopMetal1", 2, 30 * UM, 8 * UM, cuts)


def test_landing_exactly_at_its_per_cut_limit_passes():
    assert bridge.reason(_bridged(25), 25 * 0.4e-3) is None
    assert "TopVia1 cuts" in bridge.reason(_bridged(25), 25 * 0.4e-3 * (1 + 1e-6))


def test_bridge_for_no_current_is_the_narrowest():
    assert bridge.bridge_for(1.64 * UM, 0.0) == (1.64 * UM, windings.via_cuts(1.64 * UM))
    assert math.isclose(bridge.bridge_for(2 * UM, 0.0)[0], 2 * UM)


def test_class_e_corners_take_the_feed_at_the_corners_carrier_factor():
    stage = classe.Stage(frequency=2.4e9, vdd=1.0, feed=0.85e-9, feed_resistance=2.4, on_resistance=1.2,
                         shunt=2.4e-12, series=6.7e-12, network=classe.Network(80e-15, 1e-9, 0.1, 50.0))
    same = SimpleNamespace(on_resistance=lambda width, gate="bottom": 1.0 / (width * 1e6) * 150,
                           gate_charge_c_per_um=1e-15)
    switches = {corner: same for corner in sizing.CORNERS}
    inputs = {"finger_width": 5 * UM, "driver_taper": 3.0, "vdd_drv": 1.2, "frequency": 2.4e9}
    heat = {corner: {"choke": (1.0, 1.0), "int": (1.0, 1.0)} for corner in sizing.CORNERS}
    heat["slow_hot"] = {"choke": (2.0, 1.5), "int": (2.0, 1.5)}
    corners = sizing.class_e_corners(stage, switches, inputs, {"bottom": 160, "top": 240}, heat)
    assert corners["slow_hot"]["feed_resistance"] == pytest.approx(3.6, rel=1e-12)
    assert corners["typical"]["feed_resistance"] == pytest.approx(2.4, rel=1e-12)
    # the same switches everywhere, so only the hotter feed moves the figures
    assert corners["slow_hot"]["drain_efficiency"] < corners["typical"]["drain_efficiency"]
    assert corners["fast_cold"]["drain_efficiency"] == pytest.approx(corners["typical"]["drain_efficiency"])
