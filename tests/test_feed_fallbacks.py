import math
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

from aquastack import description
from aquastack.design import acceleration_report as report
from aquastack.design import acceleration_study as study
from aquastack.design import bridge, classe, sizing
from aquastack.design import stack as layer_stack
from aquastack.design import winding as windings
from conftest import DESIGN, ROOT

TARGET = 2.30
UM = 1e-6
LIMITS = ROOT / "signoff" / "class_e_pa.limits.toml"

# Stand-in for the choke's PCell leads, so that no PCell is drawn
LEADS = SimpleNamespace(minimum_diameter=91.796 * UM, inductance=0.1e-9)


def finished(name, topology="coupled", **changes):
    made = {"name": name, "topology": topology, "status": "finished", "stress_v": 2.25, "score": 0.5,
            "bridge_reason": None, "slow_hot": {"pout_dbm": 15.5}}
    return dict(made, **changes)


# TopMetal1 turns

def test_turn_just_past_its_rule_by_a_part_per_million_is_refused():
    assert bridge.turn_reason(1.64 * UM, 24.6e-3) is None
    assert "TopMetal1 turn" in bridge.turn_reason(1.64 * UM, 24.6e-3 * (1 + 1e-6))


def test_topmetal2_winding_takes_no_topmetal1_rule():
    winding = windings.Winding(10 * UM, 2.1 * UM, 120 * UM, 1, "TopMetal2")
    assert bridge.reason(winding, 0.2) is None


def test_topmetal1_turn_without_bridges_is_still_checked():
    winding = windings.Winding(1.64 * UM, 1.64 * UM, 120 * UM, 1, "TopMetal1")
    assert winding.bridges == 0
    assert "TopMetal1 turn" in bridge.reason(winding, 24.601e-3)


def test_uncoupled_inductor_is_not_held_to_the_topmetal1_rule():
    # an uncoupled TopMetal2 inductor of 6 um at 100 mA, over the 90 mA that TopMetal1 would carry
    result = finished("b_l1_w6_n2", topology="uncoupled", winding_width=6 * UM, winding_current=0.1)
    assert study.verdict(result, TARGET) is None


def test_judged_without_a_span_keeps_any_k():
    results = study.judged([finished("c_one", k=0.97)], TARGET)
    assert results[0]["status"] == "kept"


# The stage at a feed

@pytest.fixture
def follow(monkeypatch):
    asked = []

    def fake(stage, feed, series_max):
        asked.append(feed)
        if feed > 1.0e-9:
            raise classe.SizingError("needs more series filter")
        return SimpleNamespace(feed=feed), None

    monkeypatch.setattr(study.classe, "follow_feed", fake)
    return asked


def feed_shared():
    return {"inputs": {"choke_feed": 0.85e-9, "series_max": 2e-12}, "stage": SimpleNamespace(feed=0.85e-9)}


def test_stage_at_its_own_feed_is_the_descriptions(follow):
    shared = feed_shared()
    assert study.feed_stage(shared, 0.85e-9) == (shared["stage"], False)
    assert follow == []


def test_stage_follows_a_lower_and_a_higher_feed(follow):
    shared = feed_shared()
    lower, detuned = study.feed_stage(shared, 0.80e-9)
    assert lower.feed == 0.80e-9 and not detuned
    higher, detuned = study.feed_stage(shared, 0.90e-9)
    assert higher.feed == 0.90e-9 and not detuned


def test_stage_past_the_series_limit_is_detuned(follow):
    shared = feed_shared()
    assert study.feed_stage(shared, 1.2e-9) == (shared["stage"], True)


# N of a coupled candidate

def coupled_run(monkeypatch, measured_n, current=0.02):
    """settle_coupled over made-up runs: N measured as a function of the N assumed in the pass, and the
    winding's peak current. Returns the run and the bridge sizes that each pass drew."""
    asked, assumed = [], []
    choke = SimpleNamespace(width=10 * UM, inner_diameter=120 * UM)

    def transformer_or_least(own, shared, n, width):
        asked.append((own["bridge_width"], own["bridge_cuts"]))
        assumed.append(n)
        return choke, SimpleNamespace(width=width), {"k": 0.7}, 0.85e-9, LEADS

    monkeypatch.setattr(study, "transformer_or_least", transformer_or_least)
    monkeypatch.setattr(study, "feed_stage", lambda shared, fed: (shared["stage"], False))
    monkeypatch.setattr(study.sizing, "stage_values", lambda *values: {})
    monkeypatch.setattr(study.check, "measure", lambda values, k, corner, folder: SimpleNamespace(
        current={"int_p": current, "int_n": current}))
    monkeypatch.setattr(study.check, "n_from_run", lambda measured: SimpleNamespace(n=measured_n(assumed[-1])))
    shared = {"inputs": {"k_low": 0.6, "k_high": 0.8}, "stack": None, "widths": {}, "typical": None, "vdd": 1.0,
              "stage": SimpleNamespace(feed=0.85e-9), "drain": 1e-12}

    def run(n, bridge=None):
        return study.settle_coupled({"width": 2 * UM, "turns": 1, "place": "outer"}, shared, Path("unused"), n,
                                    bridge)

    return run, asked


def test_n_settles_only_once_the_bridges_stop_changing(monkeypatch):
    run, asked = coupled_run(monkeypatch, lambda n: 6.0)
    found = run(6.0)
    assert len(found["n_history"]) == 2
    assert asked[0] == (0.0, 0) and asked[1] == bridge.bridge_for(2 * UM, found["current_estimate"])


def test_n_within_the_relative_tolerance_is_settled(monkeypatch):
    run, _ = coupled_run(monkeypatch, lambda n: 6.03)
    found = run(6.0, bridge=(16 * UM, 81))
    assert found["n"] == 6.0 and len(found["n_history"]) == 1


def test_n_measured_well_below_the_assumed_is_not_settled(monkeypatch):
    run, _ = coupled_run(monkeypatch, lambda n: 5.5)
    found = run(6.0, bridge=(16 * UM, 81))
    assert found["n_history"][0] == [6.0, 5.5]
    assert abs(found["n"] - 5.5) < sizing.N_SETTLED * found["n"]


# The least choke of the study

def least_inputs():
    return {"choke_feed": 0.85e-9, "choke_spacing": 2.1 * UM, "choke_turns": 2, "clearance": 1.64 * UM,
            "winding_turns": 1, "winding_place": "outer", "bridge_width": 0.0, "bridge_cuts": 0}


def test_transformer_or_least_falls_back_to_the_smallest_choke(monkeypatch):
    def refuse(inputs, stack, feed, n, width):
        raise classe.SizingError("needs a choke under the PCell's minimum diameter")

    monkeypatch.setattr(study.sizing, "transformer", refuse)
    shared = {"stack": layer_stack.load(), "leads": {10 * UM: LEADS}}
    choke, winding, found, feed, leads = study.transformer_or_least(least_inputs(), shared, 6.0, 2 * UM)
    assert choke.inner_diameter == LEADS.minimum_diameter and leads is LEADS
    lc, li = windings.inductance(choke), windings.inductance(winding)
    assert feed == pytest.approx(lc + LEADS.inductance + found["k"] * math.sqrt(lc * li) / 6.0, rel=1e-12)


def test_transformer_or_least_passes_other_refusals_on(monkeypatch):
    def refuse(inputs, stack, feed, n, width):
        raise classe.SizingError("no choke diameter from 20 to 400 um feeds 0.850 nH")

    monkeypatch.setattr(study.sizing, "transformer", refuse)
    shared = {"stack": layer_stack.load(), "leads": {10 * UM: LEADS}}
    with pytest.raises(classe.SizingError, match="no choke diameter"):
        study.transformer_or_least(least_inputs(), shared, 6.0, 2 * UM)


# The description's own candidate in the report

def candidate(name, topology, width, turns, place=None):
    made = {"name": name, "topology": topology, "width": width * UM, "turns": turns}
    return dict(made, place=place) if place else made


RESULTS = [candidate("b_l0.75_w6_n2", "uncoupled", 6, 2), candidate("c_w1.64_n1_outer", "coupled", 1.64, 1, "outer"),
           candidate("c_w2_n1_gap", "coupled", 2, 1, "gap"), candidate("c_w2_n2_outer", "coupled", 2, 2, "outer"),
           candidate("c_w2_n1_outer", "coupled", 2, 1, "outer"), candidate("c_w6_n2_outer", "coupled", 6, 2, "outer")]


@pytest.mark.parametrize("widths, turns, place, name", [
    ([2], 1, "outer", "c_w2_n1_outer"), ([6], 2, "outer", "c_w6_n2_outer"), ([2, 3], 1, "outer", None)])
def test_adopted_matches_width_turns_and_place(widths, turns, place, name):
    inputs = {"winding_widths": [width * UM for width in widths], "winding_turns": turns, "winding_place": place}
    found = report.adopted(RESULTS, inputs)
    assert (found["name"] if found else None) == name


# Shares of the drain peak

def test_share_sweep_of_the_description_finds_its_larger_share():
    sized = tomllib.loads(description.sizing_path(DESIGN).read_text())
    inputs = sizing.read_inputs(DESIGN, LIMITS)
    choke = windings.Winding(sized["choke"]["w_um"] * UM, sized["choke"]["s_um"] * UM, sized["choke"]["d_um"] * UM,
                             sized["choke"]["nr_r"], "TopMetal2")
    winding = windings.Winding(sized["winding"]["w_um"] * UM, sized["winding"]["s_um"] * UM,
                               sized["winding"]["d_um"] * UM, sized["winding"]["nr_r"], "TopMetal1")
    rows, worst = sizing.share_sweep(inputs, choke, winding, sized["coupling"]["c_int_pf"] * 1e-12)
    assert len(rows) == sizing.K_POINTS
    assert rows[0]["k"] == inputs["k_low"] and rows[-1]["k"] == pytest.approx(inputs["k_high"])
    assert worst["larger"] == max(row["larger"] for row in rows if row["larger"] is not None)
    point = sized["operating_point"]
    assert worst["larger"] == pytest.approx(point["larger_share"], rel=1e-3)
    assert worst["k"] == pytest.approx(point["share_at_k"])


def test_share_exactly_at_the_limit_passes():
    rows = [{"k": 0.6, "bottom": 0.5, "top": 0.5, "larger": 0.5}]
    assert sizing.check_shares(rows, 4.8, 2.4)["k"] == 0.6


# The supply's fallback

def test_supply_fallback_takes_the_highest_supply_not_the_highest_stress(monkeypatch, tmp_path):
    stress = {1.084: 2.420, 1.025: 2.290, 1.059: 2.337, 1.037: 2.259}
    asked = iter([1.025, 1.059, 1.037, 1.050])
    monkeypatch.setattr(sizing, "worst_stress", lambda values, k, corners, folder, windows=0: (
        (stress[round(values["vdd_main"], 3)], "M2 n drain to source", "fast_cold", 0.6, None), [(None,)]))
    monkeypatch.setattr(sizing.check, "supply_for", lambda measured, target, highest: next(asked))
    monkeypatch.setattr(sizing, "V_BACKOFF", 0.0)
    vdd, worst, _ = sizing.settle_supply({"vdd_main": 1.084}, 1.084, 2.0, 2.3, (0.6,), ("fast_cold",), tmp_path,
                                         say=lambda line: None)
    assert vdd == 1.037 and worst[0] == 2.259


# The smallest choke of the sizing

def sizing_inputs(widths=(2,)):
    return {"choke_width": 10 * UM, "choke_spacing": 2.1 * UM, "choke_turns": 2, "clearance": 1.64 * UM,
            "choke_leads": LEADS, "winding_widths": [width * UM for width in widths], "series_max": 2e-12}


def test_least_transformer_feed_by_hand():
    stack = layer_stack.load()
    choke, winding, found, feed = sizing.least_transformer(sizing_inputs(), stack, 6.0, 2 * UM)
    assert choke.inner_diameter == LEADS.minimum_diameter
    lc, li = windings.inductance(choke), windings.inductance(winding)
    assert feed == pytest.approx(lc + LEADS.inductance + found["k"] * math.sqrt(lc * li) / 6.0, rel=1e-12)


def test_feed_choke_takes_the_widest_winding(monkeypatch):
    asked = []

    def transformer(inputs, stack, feed, n, width):
        asked.append((n, width))
        return "choke", None, None

    monkeypatch.setattr(sizing, "transformer", transformer)
    assert sizing.feed_choke(sizing_inputs((2, 6, 3)), None, 0.85e-9) == "choke"
    assert asked == [(sizing.N_START, 6 * UM)]


def test_feed_choke_passes_other_refusals_on(monkeypatch):
    def refuse(inputs, stack, feed, n, width):
        raise classe.SizingError("no choke diameter from 20 to 400 um feeds 0.850 nH")

    monkeypatch.setattr(sizing, "transformer", refuse)
    monkeypatch.setattr(sizing, "least_transformer", lambda *values: ("least", None, None, 1e-9))
    with pytest.raises(classe.SizingError, match="no choke diameter"):
        sizing.feed_choke(sizing_inputs(), None, 0.85e-9)


def fake_n(monkeypatch, refusal, follows=True):
    """settle_n over made-up runs whose first N settles: the transformer refuses as given, and the smallest
    choke feeds 0.914 nH."""
    choke = SimpleNamespace(inner_diameter=LEADS.minimum_diameter)

    def refuse(inputs, stack, feed, n, width):
        raise classe.SizingError(refusal)

    def follow(stage, feed, series_max):
        if not follows:
            raise classe.SizingError("needs more series filter")
        return SimpleNamespace(feed=feed), None

    monkeypatch.setattr(sizing, "transformer", refuse)
    monkeypatch.setattr(sizing, "least_transformer", lambda inputs, stack, n, width: (choke, None, {"k": 0.7}, 0.914e-9))
    monkeypatch.setattr(sizing.classe, "follow_feed", follow)
    monkeypatch.setattr(sizing, "bench_values", lambda *values: ({}, 0.7))
    monkeypatch.setattr(sizing.check, "measure", lambda values, k, corner, folder: None)
    monkeypatch.setattr(sizing.check, "n_from_run", lambda measured: SimpleNamespace(n=6.0))
    given = SimpleNamespace(feed=0.85e-9)
    return lambda: sizing.settle_n(sizing_inputs(), None, given, {"bottom": 120, "top": 200}, 2 * UM, None, 1.0,
                                   Path("unused"), lambda line: None, start=6.0), given


def test_settle_n_follows_the_branch_to_the_smallest_chokes_feed(monkeypatch):
    run, given = fake_n(monkeypatch, "needs a choke under the PCell's minimum diameter")
    n, _, choke, _, _, stage, feed = run()
    assert (n, feed, stage.feed) == (6.0, 0.914e-9, 0.914e-9)
    run, given = fake_n(monkeypatch, "needs a choke under the PCell's minimum diameter", follows=False)
    assert run()[5] is given


def test_settle_n_passes_other_refusals_on(monkeypatch):
    run, _ = fake_n(monkeypatch, "no choke diameter from 20 to 400 um feeds 0.850 nH")
    with pytest.raises(classe.SizingError, match="no choke diameter"):
        run()
