import math
import tomllib
from pathlib import Path

import pytest

from aquastack.design import choke, classe, filament, sizing
from aquastack.design import stack as layer_stack
from aquastack.design import winding as windings
from aquastack.design.choke import ChokeError
from aquastack.design.winding import Winding

UM = 1e-6


@pytest.fixture(scope="module")
def leads(tmp_path_factory):
    return choke.leads(10 * UM, 2.1 * UM, 2, 2.4e9, tmp_path_factory.mktemp("leads"))


def test_minimum_diameter_is_the_drawn_one(leads):
    # 2 turns of 10 um at 2.1 um: the PCell draws 91.796 um for any smaller diameter
    assert leads.minimum_diameter == pytest.approx(91.796 * UM, abs=1e-9)


def test_diameter_just_under_the_minimum_is_refused(leads):
    at = Winding(10 * UM, 2.1 * UM, leads.minimum_diameter, 2, "TopMetal2")
    assert choke.model(at, leads).winding == at
    under = Winding(10 * UM, 2.1 * UM, leads.minimum_diameter - 0.01 * UM, 2, "TopMetal2")
    with pytest.raises(ChokeError, match=r"under the PCell's minimum of 91\.80 um for a width of 10 um, a spacing "
                                         r"of 2\.1 um and 2 turns"):
        choke.model(under, leads)
    with pytest.raises(classe.SizingError):
        choke.refuse_undrawable(under, leads.minimum_diameter)


def test_drawn_diameter_is_read_back(tmp_path, leads):
    asked = Winding(10 * UM, 2.1 * UM, 117.6 * UM, 2, "TopMetal2")
    assert choke.confirm(asked, tmp_path).inner_diameter == pytest.approx(117.6 * UM, abs=1e-9)
    with pytest.raises(ChokeError, match=r"drew an inner diameter of 91\.796 um for the 80\.000 um asked"):
        choke.confirm(Winding(10 * UM, 2.1 * UM, 80 * UM, 2, "TopMetal2"), tmp_path)


def test_whole_choke_adds_up(leads):
    model = choke.model(Winding(10 * UM, 2.1 * UM, 117.6 * UM, 2, "TopMetal2"), leads)
    parts = model.turns_resistance + leads.leads_ac + leads.crossovers_ac - leads.replaced_ac + leads.vias
    assert model.resistance == pytest.approx(parts, rel=1e-12)
    assert model.resistance_dc == pytest.approx(model.turns_dc + leads.resistance_dc, rel=1e-12)
    assert model.inductance == pytest.approx(windings.inductance(model.winding) + leads.inductance, rel=1e-12, abs=0)
    # TopVia2: four arrays of 5 x 5 cuts at the kit's 1.1 ohm a cut
    assert leads.via_arrays == (25, 25, 25, 25)
    assert leads.vias == pytest.approx(4 * 1.1 / 25, rel=1e-12)
    # the crossover's TopMetal2 stand-in: the same squares at 11 instead of 18 mohm
    assert leads.replaced_dc == pytest.approx(leads.crossovers_dc * 0.011 / 0.018, rel=1e-9)
    assert model.q < model.q_turns


def test_whole_choke_q_by_hand(leads):
    model = choke.model(Winding(10 * UM, 2.1 * UM, 117.6 * UM, 2, "TopMetal2"), leads)
    stack = layer_stack.load()
    even = windings.resistance(model.winding, 2.4e9, stack)
    hand = 2 * math.pi * 2.4e9 * model.inductance / (model.crowding * even + leads.resistance)
    assert model.q == pytest.approx(hand, rel=1e-9)
    assert 1.1 < model.crowding < 1.16


def test_leads_of_another_choke_fail(leads):
    with pytest.raises(ChokeError, match="drawn for 10 um, 2.1 um and 2 turns, not for the choke's 13 um"):
        choke.model(Winding(13 * UM, 2.1 * UM, 130 * UM, 2, "TopMetal2"), leads)
    with pytest.raises(ChokeError, match="expected a TopMetal2 Winding"):
        choke.model(Winding(10 * UM, 2.1 * UM, 117.6 * UM, 1, "TopMetal1"), leads)


def test_sizing_refuses_a_feed_below_the_smallest_drawable_choke(leads):
    inputs = {"choke_width": 10 * UM, "choke_spacing": 2.1 * UM, "choke_turns": 2, "clearance": 1.64 * UM,
              "choke_leads": leads}
    with pytest.raises(classe.SizingError, match=r"needs a choke under the PCell's minimum diameter of 91\.80 um "
                                                 r"for a width of 10 um, a spacing of 2\.1 um and 2 turns"):
        sizing.transformer(inputs, layer_stack.load(), 0.5e-9, 6.0, 1.64 * UM)


def test_sized_choke_is_drawn_at_its_own_diameter(tmp_path):
    sized = tomllib.loads(Path("designs/class_e_pa.sizing.toml").read_text())["choke"]
    asked = Winding(sized["w_um"] * UM, sized["s_um"] * UM, sized["d_um"] * UM, sized["nr_r"], "TopMetal2")
    drawn = choke.confirm(asked, tmp_path)
    assert drawn.inner_diameter == pytest.approx(sized["d_um"] * UM, abs=1e-9)
    assert drawn.inner_diameter >= sized["d_min_um"] * UM
    assert drawn.keep_out_area * 1e6 == pytest.approx(sized["keepout_mm2"], rel=2e-3)


def test_diameter_a_grid_step_under_the_minimum_is_refused(leads):
    # the PCell's 5 nm grid: 4 nm under is the minimum, 6 nm under is not
    assert choke.model(Winding(10 * UM, 2.1 * UM, leads.minimum_diameter - 0.004 * UM, 2, "TopMetal2"), leads)
    with pytest.raises(ChokeError, match="under the PCell's minimum"):
        choke.model(Winding(10 * UM, 2.1 * UM, leads.minimum_diameter - 0.006 * UM, 2, "TopMetal2"), leads)


def test_drawn_diameter_under_the_one_asked_fails(tmp_path, monkeypatch):
    drawn = choke.pcell.instance(10 * UM, 2.1 * UM, 117.6 * UM, 2, tmp_path)
    monkeypatch.setattr(choke.pcell, "instance", lambda *values: drawn)
    with pytest.raises(ChokeError, match=r"drew an inner diameter of 117\.600 um for the 117\.620 um asked"):
        choke.confirm(Winding(10 * UM, 2.1 * UM, 117.62 * UM, 2, "TopMetal2"), tmp_path)


@pytest.mark.parametrize("spacing, turns", [(2.5, 2), (2.1, 3)])
def test_leads_of_another_spacing_or_turns_fail(leads, spacing, turns):
    with pytest.raises(ChokeError, match="drawn for 10 um, 2.1 um and 2 turns"):
        choke.model(Winding(10 * UM, spacing * UM, 130 * UM, turns, "TopMetal2"), leads)


def test_whole_choke_at_dc_and_its_turns_by_hand(leads):
    model = choke.model(Winding(10 * UM, 2.1 * UM, 117.6 * UM, 2, "TopMetal2"), leads)
    stack = layer_stack.load()
    assert model.turns_dc == pytest.approx(windings.resistance(model.winding, 0.0, stack), rel=1e-12)
    assert leads.resistance_dc == pytest.approx(leads.leads_dc + leads.crossovers_dc - leads.replaced_dc + leads.vias,
                                                rel=1e-12)
    even = windings.resistance(model.winding, 2.4e9, stack)
    assert model.q_turns == pytest.approx(2 * math.pi * 2.4e9 * windings.inductance(model.winding) / even, rel=1e-9)


def test_leads_at_the_frequency_take_each_metal_skin_factor(leads):
    stack = layer_stack.load()
    top_metal1 = windings.skin_factor(stack.conductor("TopMetal1"), 2.4e9)
    top_metal2 = windings.skin_factor(stack.conductor("TopMetal2"), 2.4e9)
    assert leads.leads_ac == pytest.approx(leads.leads_dc * top_metal1, rel=1e-12)
    assert leads.crossovers_ac == pytest.approx(leads.crossovers_dc * top_metal1, rel=1e-12)
    assert leads.replaced_ac == pytest.approx(leads.replaced_dc * top_metal2, rel=1e-12)


def test_sizing_refusal_counts_the_leads(leads):
    inputs = {"choke_width": 10 * UM, "choke_spacing": 2.1 * UM, "choke_turns": 2, "clearance": 1.64 * UM,
              "choke_leads": leads}
    stack = layer_stack.load()
    least = Winding(10 * UM, 2.1 * UM, leads.minimum_diameter, 2, "TopMetal2")
    under = sizing.winding_under(least, 1.64 * UM, 1.64 * UM)
    k = filament.coupling(least, under, stack, filaments=4)["k"]
    lc, li = windings.inductance(least), windings.inductance(under)
    # the feed of the smallest drawable choke at N = 6, its leads in series
    feed = lc + leads.inductance + k * math.sqrt(lc * li) / 6.0
    with pytest.raises(classe.SizingError, match="under the PCell's minimum"):
        sizing.transformer(inputs, stack, feed - 0.005e-9, 6.0, 1.64 * UM)
    assert sizing.transformer(inputs, stack, feed + 0.005e-9, 6.0, 1.64 * UM)[0].inner_diameter >= least.inner_diameter
