import functools
import json
import math
import re
import tempfile
from types import SimpleNamespace

import numpy
import pytest

from aquastack import benches, description
from aquastack.design import acceleration_study as study
from aquastack.design import bridge, sizing
from aquastack.design import choke as chokes
from aquastack.design import winding as windings
from aquastack.design.acceleration_study import StudyError
from conftest import DESIGN

TARGET = 2.30
UM = 1e-6


@pytest.fixture(scope="module")
def design():
    return description.load(DESIGN)


@functools.cache
def _leads(width, spacing, turns):
    return chokes.leads(width, spacing, turns, 2.4e9, tempfile.mkdtemp(prefix="leads_"))


def geometry(topology, design):
    data = design.data
    choke = windings.Winding(data["choke"]["w_um"] * UM, data["choke"]["s_um"] * UM, data["choke"]["d_um"] * UM,
                             data["choke"]["nr_r"], "TopMetal2")
    model = chokes.model(choke, _leads(choke.width, choke.spacing, choke.turns))
    made = {"topology": topology, "choke": choke, "choke_model": model, "winding": None, "k": None}
    if topology == "uncoupled":
        made["winding"] = windings.Winding(10 * UM, 2.1 * UM, 120 * UM, 2, "TopMetal2")
    if topology == "coupled":
        made["winding"] = sizing.winding_under(choke, 3 * UM, 1.64 * UM, 1, "outer", 6 * UM, 30)
        made["k"] = 0.7
    return made


def deck(topology, design):
    text, _ = benches.power(study.variant(design, geometry(topology, design), 1.2), windows=0)
    return text


def _other_lines(text):
    return [line for line in text.splitlines() if not re.match(r"(xint_|k[pn] |\.param k=|wrdata )", line)]


def _written(text):
    return set(" ".join(re.findall(r"(?m)^wrdata \S+ (.*)$", text)).split())


def test_decks_differ_only_at_int(design):
    decks = {topology: deck(topology, design) for topology in study.TOPOLOGIES}
    for topology, text in decks.items():
        assert ".param k=" in text and "vmain=1.2 " in text
    # (a): no intermediary element and no K line
    assert "xint_" not in decks["conventional"] and not re.search(r"(?m)^k[pn] ", decks["conventional"])
    # (b): the inductors on TopMetal2 between int and mid, no K line
    assert re.search(r"(?m)^xint_p int_p mid vss inductor2 w=10\.0u s=2\.1u d=120\.0u nr_r=2 layer=2$",
                     _cell(design, "uncoupled"))
    assert not re.search(r"(?m)^k[pn] ", decks["uncoupled"])
    # (c): both transformers, dots on la as the description wires them
    assert re.search(r"(?m)^kp l\.xdut\.xchoke_p\.lw l\.xdut\.xint_p\.lw \{k\}$", decks["coupled"])
    assert re.search(r"(?m)^kn l\.xdut\.xchoke_n\.lw l\.xdut\.xint_n\.lw \{k\}$", decks["coupled"])
    assert "k=0.7 " in decks["coupled"]
    assert _other_lines(decks["conventional"]) == _other_lines(decks["uncoupled"]) == _other_lines(decks["coupled"])
    # the windings' terminals are written where there are windings
    assert _written(decks["conventional"]) < _written(decks["uncoupled"]) == _written(decks["coupled"])


def _cell(design, topology):
    made = study.variant(design, geometry(topology, design), 1.2)
    from aquastack import netlist
    return netlist.render(made, made.cell("class_e_pa"))


def test_coupled_winding_carries_its_bridges(design):
    text = _cell(design, "coupled")
    assert re.search(r"(?m)^xint_n int_n mid vss inductor2 w=3\.0u d=\S+ nr_r=1 layer=1 bridges=2 lbridge=\S+u "
                     r"wbridge=6\.0u nvias=30$", text)


def test_variant_leaves_the_description_alone(design):
    before = json.dumps(design.data, sort_keys=True, default=str)
    study.variant(design, geometry("conventional", design), 1.3)
    assert json.dumps(design.data, sort_keys=True, default=str) == before


# Supply

def linear(slope, offset=0.0):
    return lambda vdd: offset + slope * vdd


def test_settle_lands_under_the_target():
    vdd, stress, history = study.settle(linear(2.0, 0.05), 1.0, TARGET, 2.0)
    assert stress <= TARGET and TARGET - stress <= study.SETTLED_V
    assert vdd == pytest.approx((TARGET - 0.05) / 2.0, abs=0.006)
    assert len(history) <= study.PASSES


def test_settle_stops_at_the_highest_supply():
    vdd, stress, _ = study.settle(linear(1.0), 1.0, TARGET, 2.0)
    assert vdd == 2.0 and stress == 2.0


def test_settle_fails_when_nothing_meets_the_target():
    with pytest.raises(sizing.classe.SizingError, match="did not settle"):
        study.settle(lambda vdd: 3.0, 1.0, TARGET, 2.0)


@pytest.mark.parametrize("stress, kept", [(2.299, True), (2.301, False), (2.289, False)])
def test_settled_run_within_ten_millivolts_under_the_target(stress, kept):
    found = study.settled([(1.1, stress)], TARGET, 2.0)
    assert (found == (1.1, stress)) if kept else found is None


def test_settled_takes_the_highest_supply_that_meets_the_target():
    history = [(1.0, 2.10), (1.2, 2.40), (1.1, 2.295)]
    assert study.settled(history, TARGET, 2.0) == (1.1, 2.295)
    assert study.settled([(1.1, 2.295), (1.0, 2.10)], TARGET, 2.0) is None


def test_next_supply_secant_and_limits():
    aim = TARGET - study.SETTLED_V / 2
    assert study.next_supply([(1.0, 2.0)], TARGET, 2.0) == pytest.approx(round(aim / 2.0, 4))
    assert study.next_supply([(1.0, 2.0), (1.15, 2.45)], TARGET, 2.0) == pytest.approx(round(1.0 + (aim - 2.0) / 3.0, 4))
    assert study.next_supply([(1.9, 1.5)], TARGET, 2.0) == 2.0
    assert study.next_supply([(1.0, 20.0)], TARGET, 2.0) == study.SUPPLY_LOW


# Verdicts and the pick

def finished(name, score=0.5, pout=15.5, stress=2.25, bridge=None, topology="coupled"):
    return {"name": name, "topology": topology, "status": "finished", "stress_v": stress, "score": score,
            "bridge_reason": bridge, "slow_hot": {"pout_dbm": pout}}


def test_stress_just_past_the_target_is_refused():
    assert study.verdict(finished("a", stress=2.299), TARGET) is None
    assert "2.301 V over the 2.30 V target" in study.verdict(finished("a", stress=2.301), TARGET)


def test_bridge_reason_refuses():
    assert study.verdict(finished("a", bridge="10.1 mA rms"), TARGET) == "10.1 mA rms"


@pytest.mark.parametrize("order", [0, 1])
def test_unequal_scores_pick_the_same_in_either_order(order):
    pair = [finished("c_one", score=0.40, pout=16.0), finished("c_two", score=0.45, pout=15.0)]
    results = study.judged(pair if order == 0 else pair[::-1], TARGET)
    assert study.pick(results)["name"] == "c_two"


@pytest.mark.parametrize("order", [0, 1])
def test_tie_goes_to_the_higher_pout_in_either_order(order):
    pair = [finished("c_one", score=0.450, pout=15.0), finished("c_two", score=0.447, pout=15.2)]
    results = study.judged(pair if order == 0 else pair[::-1], TARGET)
    assert study.pick(results)["name"] == "c_two"
    apart = [finished("c_one", score=0.450, pout=15.0), finished("c_two", score=0.444, pout=15.2)]
    results = study.judged(apart if order == 0 else apart[::-1], TARGET)
    assert study.pick(results)["name"] == "c_one"


def test_refused_candidate_is_never_picked():
    results = study.judged([finished("c_one", score=0.9, stress=2.301), finished("c_two", score=0.1)], TARGET)
    assert study.pick(results)["name"] == "c_two"
    with pytest.raises(StudyError, match="no candidate"):
        study.pick(study.judged([finished("c_one", stress=2.4)], TARGET))


def test_score_is_the_smaller_margin():
    assert study.score(15.0, 40.0, 14.0, 30.0) == pytest.approx(min(1.0, 10 * math.log10(40 / 30)))
    assert study.score(14.5, 40.0, 14.0, 30.0) == pytest.approx(0.5)
    assert study.score(14.5, 0.0, 14.0, 30.0) == -math.inf


# Bridges against the current rule

def bridged(width=1.64, bridge_width=5.0, cuts=25):
    return windings.Winding(width * UM, 1.64 * UM, 120 * UM, 1, "TopMetal1", 2, 30 * UM, bridge_width * UM, cuts)


def test_bridge_just_over_the_metal_rule_is_refused():
    assert bridge.reason(bridged(cuts=40), 9.999e-3) is None
    assert "Metal5 bridge" in bridge.reason(bridged(cuts=40), 10.001e-3)


def test_landing_just_over_the_via_rule_is_refused():
    assert bridge.reason(bridged(bridge_width=8.0, cuts=25), 9.999e-3) is None
    assert "TopVia1 cuts" in bridge.reason(bridged(bridge_width=8.0, cuts=25), 10.001e-3)


def test_bridge_for_meets_the_rule_it_sizes_for():
    width, cuts = bridge.bridge_for(1.64 * UM, 10.2e-3)
    assert width == pytest.approx(5.1 * UM) and cuts == 26
    assert bridge.reason(bridged(bridge_width=width / UM, cuts=cuts), 10.2e-3) is None
    # never narrower than the winding, never fewer cuts than its square array
    assert bridge.bridge_for(10 * UM, 1e-3) == (10 * UM, windings.via_cuts(10 * UM))


def test_bridge_for_refuses_a_garbled_current():
    with pytest.raises(windings.WindingError, match="current"):
        bridge.bridge_for(1.64 * UM, float("nan"))


# Reading the runs

def test_missing_result_names_the_candidate(tmp_path):
    with pytest.raises(StudyError, match="c_w3_n1_outer: no "):
        study.read_result(tmp_path, {"name": "c_w3_n1_outer"})


@pytest.mark.parametrize("text, words", [
    ("{", "can't be read"),
    ('{"name": "other", "mode": "held", "status": "finished"}', "holds no held result"),
    ('{"name": "c_x", "mode": "held", "status": "running"}', "neither finished nor refused"),
    ('{"name": "c_x", "mode": "held", "status": "refused"}', "without its reason"),
    ('{"name": "c_x", "mode": "held", "status": "finished", "vdd": 1.1, "stress_v": 2.2, "score": "high"}',
     "score = 'high' is not a number"),
    ('{"name": "c_x", "mode": "held", "status": "finished", "vdd": 1.1, "stress_v": 2.2, "score": 0.1, '
     '"typical": {"pout_dbm": 15}, "slow_hot": {}}', "typical.drain_efficiency_pct = None"),
], ids=["json", "name", "status", "reason", "score", "figure"])
def test_garbled_result_names_the_candidate(tmp_path, text, words):
    (tmp_path / "c_x").mkdir()
    (tmp_path / "c_x" / study.RESULT).write_text(text)
    with pytest.raises(StudyError, match=f"c_x: .*{re.escape(words)}"):
        study.read_result(tmp_path, {"name": "c_x"})


def test_k_outside_the_rows_is_refused():
    assert study.k_reason(0.6, 0.6, 0.8) is None and study.k_reason(0.8, 0.6, 0.8) is None
    assert "0.599" in study.k_reason(0.599, 0.6, 0.8)
    assert "0.801" in study.k_reason(0.801, 0.6, 0.8)


def test_area_share():
    assert study.area_reason(study.AREA_SHARE) is None
    assert "over the" in study.area_reason(study.AREA_SHARE * 1.001)


def test_uncoupled_inductor_hits_its_inductance():
    inductor = study.uncoupled_inductor(1.5e-9, 10 * UM, 2)
    assert windings.inductance(inductor) == pytest.approx(1.5e-9, rel=2e-3)
    assert inductor.layer == "TopMetal2" and inductor.bridges == 0


def test_candidates_are_listed_in_a_fixed_order():
    names = [candidate["name"] for candidate in study.candidates()]
    assert names[0] == "a" and len(names) == len(set(names))
    assert names.index("b_l0.75_w6_n2") < names.index("c_w1.64_n1_outer")
    assert "c_w6_n2_both" in names and not any(name.startswith("c_w10") for name in names)


def test_winding_loss_against_the_power_balance(design, tmp_path):
    """The study's inductor loss of the description's point, from each winding's current and R, against the
    power into the stage less the output, the switches' own loss and the damping resistors', in one run at
    typical. Ammeters in front of each switch's drain and gate give the switches' loss."""
    from aquastack import block, measure
    from aquastack.design import choke as chokes
    inputs = sizing.read_inputs(DESIGN, DESIGN.parents[1] / "signoff" / "class_e_pa.limits.toml")
    leads = chokes.leads(inputs["choke_width"], inputs["choke_spacing"], inputs["choke_turns"], inputs["frequency"],
                         tmp_path / "pcell")
    point = study.current_point({"description": design, "inputs": inputs, "leads": {inputs["choke_width"]: leads},
                                 "stack": sizing.layer_stack.load(), "stage": None})
    made = study.variant(design, point, design.data["operating_point"]["vdd_main_max_v"])
    placed, _, _ = block.windings(made)
    windings_probes = [f"i(l.xdut.{winding['name']}.lw)" for winding in placed]
    switches = {f"{half}_{level}": f"xdut.xcore.xpair_{half}.x{level}" for half in "pn" for level in ("bottom", "top")}
    ammeters = [f"i(v.{path}.vprobe_{terminal})" for path in switches.values() for terminal in "dg"]
    damped = {supply: f"v(xdut.xcore.damped_{supply})" for supply in ("vdd_main", "vg_top")}
    deck, setup = benches.power(made, windows=0, probes=windings_probes + ammeters + list(damped.values())
                                + ["i(ltop)", "v(out_p)", "v(out_n)"])
    cells = benches.schematics(made, tmp_path / "cells")
    for path in cells:
        if path.stem.startswith("isolated_switch"):
            text = path.read_text()
            assert "\nXM1 d g s b " in text
            path.write_text(text.replace("\nXM1 d g s b ", "\nvprobe_d d dm 0\nvprobe_g g gm 0\nXM1 dm gm s b "))
    benches.run(deck, "typical", tmp_path / "run", {}, cells)

    record = measure.read(tmp_path / "run" / "power.txt", windings_probes + ammeters + list(damped.values())
                          + ["i(ltop)", "v(out_p)", "v(out_n)", "v(vdd_main)", "v(vss)", "v(vg_top)", "i(vmain)",
                             "i(lbond_p)", "i(lbond_n)"]
                          + [device[key] for device in setup["devices"] for key in "dgs"])
    period = 1 / setup["frequency"]
    last = record["time"] >= record["time"][-1] - setup["fft_cycles"] * period
    _, loss = study.winding_loss(record, placed, windings_probes, point["resistance"], last)

    time = record["time"][last]

    def mean(values):
        return float(numpy.trapezoid(values[last], time) / (time[-1] - time[0]))

    vss = record["v(vss)"]
    supplied = mean((record["v(vdd_main)"] - vss) * -record["i(vmain)"])
    supplied += mean((record["v(vg_top)"] - vss) * record["i(ltop)"])
    delivered = sum(mean((record[f"v(out_{half})"] - vss) * record[f"i(lbond_{half})"]) for half in "pn")
    named = {device["name"]: device for device in setup["devices"]}
    switching = 0.0
    for path in switches.values():
        device = named[f"{path}.xm1"]
        source = measure.signal(record, device["s"])
        switching += mean((record[device["d"]] - source) * record[f"i(v.{path}.vprobe_d)"])
        switching += mean((record[device["g"]] - source) * record[f"i(v.{path}.vprobe_g)"])
        if ".xbottom" in path:
            # M1's gate is driven from outside the stage, against vss
            supplied += mean((record[device["g"]] - vss) * record[f"i(v.{path}.vprobe_g)"])
    groups, damping = block.decoupling(made)
    resistance = block.rsil_resistance(damping["width"], damping["length"])
    damped_loss = sum(mean((record[node] - vss) ** 2) / resistance for node in damped.values())
    balance = supplied - delivered - switching - damped_loss
    assert loss > 1e-3
    assert balance == pytest.approx(loss, rel=0.10), (loss, supplied, delivered, switching, damped_loss)


def test_winding_without_bridges_has_no_bridge_reason():
    assert bridge.reason(windings.Winding(1.64 * UM, 1.64 * UM, 120 * UM, 1, "TopMetal1"), 0.02) is None


def test_secant_runs_through_the_last_two_runs():
    history = [(1.0, 2.0), (1.5, 2.8), (1.1, 2.2)]
    aim = TARGET - study.SETTLED_V / 2
    assert study.next_supply(history, TARGET, 2.0) == pytest.approx(round(1.1 + (aim - 2.2) * -0.4 / -0.6, 4))


def test_settled_at_the_highest_supply():
    assert study.settled([(2.0, 2.0)], TARGET, 2.0) == (2.0, 2.0)


def test_settle_falls_back_to_the_highest_run_that_met_the_target():
    vdd, stress, history = study.settle(lambda vdd: 2.2 if vdd < 1.5 else 2.4, 1.0, TARGET, 2.0)
    assert stress == 2.2 and vdd == max(run[0] for run in history if run[1] <= TARGET)


@pytest.mark.parametrize("order", [0, 1])
def test_full_tie_goes_to_the_earlier_name(order):
    pair = [finished("c_one", score=0.45, pout=15.0), finished("c_two", score=0.45, pout=15.0)]
    assert study.pick(study.judged(pair if order == 0 else pair[::-1], TARGET))["name"] == "c_one"


def test_result_of_another_mode_is_refused(tmp_path):
    (tmp_path / "c_x").mkdir()
    (tmp_path / "c_x" / study.RESULT).write_text('{"name": "c_x", "mode": "steady", "status": "refused", "reason": "r"}')
    with pytest.raises(StudyError, match="holds no held result"):
        study.read_result(tmp_path, {"name": "c_x"})


def test_uncoupled_inductor_drops_the_descriptions_bridge_sizes(design):
    from dataclasses import replace
    data = json.loads(json.dumps(design.data))
    data["winding"].update(wbridge_um=9.0, nvias=40)
    text = _cell(replace(design, data=data), "uncoupled")
    assert re.search(r"(?m)^xint_p int_p mid vss inductor2 w=10\.0u s=2\.1u d=120\.0u nr_r=2 layer=2$", text)


def test_k_that_a_narrower_choke_moved_out_of_the_span_is_refused():
    moved = dict(finished("c_one"), k=0.592)
    assert "0.592 outside" in study.verdict(moved, TARGET, (0.6, 0.8))
    assert study.verdict(dict(moved, k=0.61), TARGET, (0.6, 0.8)) is None
    results = study.judged([moved, finished("c_two", score=0.1)], TARGET, (0.6, 0.8))
    assert study.pick(results)["name"] == "c_two"


def test_topmetal1_turn_just_over_the_rule_is_refused():
    assert bridge.turn_reason(1.64 * UM, 24.599e-3) is None
    assert "TopMetal1 turn" in bridge.turn_reason(1.64 * UM, 24.601e-3)
    assert "TopMetal1 turn" in bridge.reason(bridged(cuts=200, bridge_width=20), 24.601e-3)
    kept = dict(finished("c_one"), winding_width=1.64 * UM, winding_current=24.599e-3)
    assert study.verdict(kept, TARGET) is None
    assert "TopMetal1 turn" in study.verdict(dict(kept, winding_current=24.601e-3), TARGET)
