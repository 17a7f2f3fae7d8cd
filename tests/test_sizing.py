import math
import tomllib

import pytest

from aquastack import description
from aquastack.description import DescriptionError
from aquastack.design import classe, devices, sizing
from aquastack.design import winding as windings
from conftest import DESIGN, ROOT

LIMITS = ROOT / "signoff" / "class_e_pa.limits.toml"
SIZED = description.sizing_path(DESIGN)


@pytest.fixture(scope="module")
def sized():
    return tomllib.loads(SIZED.read_text())


@pytest.fixture(scope="module")
def inputs():
    return sizing.read_inputs(DESIGN, LIMITS)


def shapes(sized):
    choke = windings.Winding(width=sized["choke"]["w_um"] * 1e-6, spacing=sized["choke"]["s_um"] * 1e-6,
                             inner_diameter=sized["choke"]["d_um"] * 1e-6, turns=sized["choke"]["nr_r"],
                             layer="TopMetal2")
    return choke, windings.Winding(width=sized["winding"]["w_um"] * 1e-6,
                                   spacing=sized["winding"].get("s_um", 1.64) * 1e-6,
                                   inner_diameter=sized["winding"]["d_um"] * 1e-6, turns=sized["winding"]["nr_r"],
                                   layer="TopMetal1")


def test_description_takes_the_sized_fingers(sized):
    design = description.load(DESIGN)
    assert design.switches["bottom"].fingers == sized["switch"]["bottom"]["fingers"]
    assert design.switches["top"].fingers == sized["switch"]["top"]["fingers"]


def test_a_key_given_twice_fails():
    with pytest.raises(DescriptionError, match=r"switch\.bottom\.fingers: given both"):
        description.merge({"switch": {"bottom": {"fingers": 100}}}, {"switch": {"bottom": {"fingers": 120}}})


@pytest.mark.parametrize("k", [0.6, 0.8])
def test_both_shares_times_the_peak_stay_under_the_limit(sized, inputs, k):
    choke, winding = shapes(sized)
    r = sizing.coupled.follow_ratio(k, windings.inductance(winding), windings.inductance(choke),
                                    sized["coupling"]["c_int_pf"] * 1e-12, inputs["frequency"])
    peak = sized["operating_point"]["drain_peak_v"]
    if r > 1:
        # outside the shares' formula, where the bench's worst pair alone holds the stress
        assert sized["operating_point"]["bench_worst_pair_v"] <= inputs["stress"] - inputs["headroom"]
        return
    assert r * peak <= inputs["stress"]
    assert (1 - r) * peak <= inputs["stress"]


def sweep_rows(larger_at):
    return [{"k": k, "bottom": share, "top": 1 - share, "larger": max(share, 1 - share)}
            for k, share in larger_at]


def test_share_just_past_the_limit_fails():
    rows = sweep_rows([(0.6, 0.40), (0.8, 0.62)])
    sizing.check_shares(rows, 2.4 / 0.62 * 0.999, 2.4)
    with pytest.raises(classe.SizingError, match=r"k = 0\.800, M1 takes 0\.620"):
        sizing.check_shares(rows, 2.4 / 0.62 * 1.001, 2.4)


def test_worst_share_is_found_in_either_order():
    rows = sweep_rows([(0.6, 0.37), (0.8, 0.58)])
    assert sizing.check_shares(rows, 3.0, 2.4)["k"] == 0.6
    assert sizing.check_shares(rows[::-1], 3.0, 2.4)["k"] == 0.6
    with pytest.raises(classe.SizingError, match="no k"):
        sizing.check_shares([], 3.0, 2.4)


def test_sized_winding_shape_just_past_fails(sized, inputs):
    # the sized shape passes; the same shape with its peak raised until the share passes 2.4 V fails
    choke, winding = shapes(sized)
    sweep, worst = sizing.share_sweep(inputs, choke, winding, sized["coupling"]["c_int_pf"] * 1e-12)
    sizing.check_shares(sweep, sized["operating_point"]["drain_peak_v"], inputs["stress"])
    if worst is None:
        assert sizing.check_shares(sweep, 100.0, inputs["stress"]) is None
        return
    with pytest.raises(classe.SizingError, match="over 2.4 V"):
        sizing.check_shares(sweep, inputs["stress"] / worst["larger"] * 1.001, inputs["stress"])


def test_peak_is_set_with_the_stated_headroom(sized, inputs):
    point = sized["operating_point"]
    target = inputs["stress"] - inputs["headroom"]
    assert point.get("larger_share", 0.0) * point["drain_peak_v"] <= target + 0.005
    assert point["bench_worst_pair_v"] <= target
    assert point["vdd_main_max_v"] <= min(inputs["supply"], point["vdd_main_by_formula_v"])
    assert point["vdd_main_max_v"] == pytest.approx(point["drain_peak_v"] / point["peak_over_supply"], abs=0.01)


def test_drive_power_by_hand():
    # 100 fingers of 5 um at 1.66 fC/um, 1.2 V and 2.4 GHz, times 3 / (3 - 1) for a taper of 3
    switches = devices.Switches(corner="typical", vg_top_v=1.9, vdd_drv_v=1.2, drain_swing_v=2.0, int_swing_v=1.5,
                                fingers=4, ron_bottom_ohm_um=648, ron_top_ohm_um=420, ron_pmos_ohm_um=2080,
                                gate_charge_c_per_um=1.66e-15, gate_charge_pmos_c_per_um=1.55e-15,
                                drain_cap_f_per_um=0.56e-15, drain_cap_pmos_f_per_um=0.52e-15,
                                bottom_int_cap_f_per_um=0.59e-15, top_source_cap_f_per_um=1.64e-15)
    inputs = {"driver_taper": 3.0, "finger_width": 5e-6, "vdd_drv": 1.2, "frequency": 2.4e9}
    assert sizing.drive_power(switches, inputs, 100) == pytest.approx(1.66e-15 * 500 * 1.2 * 2.4e9 * 1.5, rel=1e-9)
    assert sizing.on_resistance(switches, inputs, 100, 200) == pytest.approx(648 / 500 + 420 / 1000, rel=1e-9)


def write_design(tmp_path, change):
    data = DESIGN.read_text()
    for old, new in change:
        assert old in data
        data = data.replace(old, new)
    path = tmp_path / "design.toml"
    path.write_text(data)
    return path


@pytest.mark.parametrize("change, words", [
    ([("[sizing]", "[sizings]")], r"no \[sizing\] table"),
    ([('headroom = "0.1 V"', 'headroom = "-0.1 V"')], "must be positive"),
    ([('vg_top = "2.0 V"', 'vg_top = "2.0 volt"')], "no voltage unit"),
    ([("k_low = 0.6", "k_low = 0.9")], "not below k_high"),
    ([("k_low = 0.6", 'k_low = "0.6"')], "k_low"),
    ([("fingers = [", "fingers = [61, ")], "even finger counts"),
    ([('widths = ["2 um"]', "widths = []")], "winding.widths"),
    ([("turns = 2", "turns = 0")], "choke.turns"),
])
def test_bad_sizing_input_fails(tmp_path, change, words):
    with pytest.raises(sizing.SizingInputError, match=words):
        sizing.read_inputs(write_design(tmp_path, change), LIMITS)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(sizing.SizingInputError, match="no such file"):
        sizing.read_inputs(DESIGN, tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text(LIMITS.read_text().replace("max = 2.4", "max = 2.4.4"))
    with pytest.raises(sizing.SizingInputError, match="cannot read"):
        sizing.read_inputs(DESIGN, garbled)


def test_inputs_read_the_specification(inputs):
    assert inputs["stress"] == 2.4
    assert inputs["supply"] == 2.0
    assert inputs["network"].cpad == 80e-15
    assert inputs["network"].rload == 50


def width_row(bottom, top, total, fits=True):
    return {"bottom": bottom, "top": top, "total_efficiency": total, "fits": fits}


def test_widths_take_the_fewest_fingers_near_the_best_in_either_order():
    rows = [width_row(120, 240, 0.442), width_row(120, 200, 0.438), width_row(160, 240, 0.440),
            width_row(60, 60, 0.300)]
    assert (sizing.pick_widths(rows)["bottom"], sizing.pick_widths(rows)["top"]) == (120, 200)
    assert (sizing.pick_widths(rows[::-1])["bottom"], sizing.pick_widths(rows[::-1])["top"]) == (120, 200)


def test_widths_just_outside_the_margin_are_passed_over():
    rows = [width_row(120, 240, 0.442), width_row(120, 200, 0.442 - sizing.WIDTH_MARGIN - 1e-6)]
    assert sizing.pick_widths(rows)["top"] == 240
    rows[1]["total_efficiency"] = 0.442 - sizing.WIDTH_MARGIN + 1e-6
    assert sizing.pick_widths(rows)["top"] == 200


def test_widths_that_do_not_fit_are_never_taken():
    rows = [width_row(120, 240, 0.50, fits=False), width_row(120, 200, 0.40)]
    assert sizing.pick_widths(rows)["top"] == 200
    with pytest.raises(classe.SizingError, match="no width pair"):
        sizing.pick_widths([width_row(120, 240, 0.50, fits=False)])


def candidate(width, score, bottom=120, top=200):
    return {"width": width, "score": score, "widths": {"bottom": bottom, "top": top}}


def test_candidate_of_best_score_is_taken_in_either_order():
    rows = [candidate(10e-6, -2.5), candidate(2e-6, 1.19), candidate(3e-6, 0.29), candidate(2e-6, 1.45, 160, 240)]
    assert sizing.pick_candidate(rows)["widths"]["bottom"] == 160
    assert sizing.pick_candidate(rows[::-1])["widths"]["bottom"] == 160
    with pytest.raises(classe.SizingError, match="no candidate"):
        sizing.pick_candidate([])


def test_candidate_tie_goes_to_the_wider_winding_then_fewer_fingers():
    rows = [candidate(2e-6, 1.0), candidate(3e-6, 1.0), candidate(3e-6, 1.0, 160, 240)]
    assert sizing.pick_candidate(rows)["width"] == 3e-6
    assert sizing.pick_candidate(rows)["widths"]["bottom"] == 120
    assert sizing.pick_candidate(rows[::-1])["widths"]["bottom"] == 120


class Run:
    def __init__(self, pout_w, efficiency):
        self.pout_w, self.drain_efficiency = pout_w, efficiency


def test_score_is_the_smaller_margin_in_db():
    inputs = {"pout": 14.0, "efficiency": 30.0}
    # 15 dBm is 1 dB over 14 dBm; 33 % is 0.414 dB over 30 %
    assert sizing.candidate_score(inputs, Run(10 ** 1.5 * 1e-3, 0.33)) == pytest.approx(10 * math.log10(1.1))
    assert sizing.candidate_score(inputs, Run(10 ** 1.42 * 1e-3, 0.45)) == pytest.approx(0.2)
    assert sizing.candidate_score(inputs, Run(10 ** 1.5 * 1e-3, 0.0)) == -math.inf


def test_top_gate_bias_just_past_the_port_fails(tmp_path):
    sizing.read_inputs(write_design(tmp_path, [('vg_top = "2.0 V"', 'vg_top = "1.99 V"')]), LIMITS)
    with pytest.raises(sizing.SizingInputError, match="above the port's 2 V"):
        sizing.read_inputs(write_design(tmp_path, [('vg_top = "2.0 V"', 'vg_top = "2.01 V"')]), LIMITS)


def test_dc_current_covers_the_bench_with_its_margin(sized, inputs):
    # the trunks of both switches carry the worst DC current of one half on the bench, plus the margin
    for role in ("bottom", "top"):
        written = description.quantity(sized["switch"][role]["dc_current"], "current", role) * 1e3
        assert written >= sized["bench"]["dc_current_max_ma"] * (1 + inputs["current_margin"]) * 0.999
        trunk = description.quantity(sized["switch"][role]["trunk_width"], "length", role) * 1e6
        assert 4 * 2.0 * trunk >= written


def test_finger_widths_that_differ_are_both_named(tmp_path):
    path = write_design(tmp_path, [('[switch.top]\nfinger_width = "5 um"', '[switch.top]\nfinger_width = "6 um"')])
    with pytest.raises(sizing.SizingInputError, match=r"switch\.top\.finger_width: '6 um' differs from "
                                                      r"switch\.bottom\.finger_width '5 um'"):
        sizing.read_inputs(path, LIMITS)


@pytest.mark.parametrize("change, words", [
    (('[switch.bottom]\nfinger_width = "5 um"', '[switch.bottom]\nfinger_width = "-5 um"'),
     "switch.bottom.finger_width: a length must be positive, got '-5 um'"),
    (("inverters = 3", "inverters = 4"), "driver.inverters: 4 inverters after the enable gate"),
])
def test_bad_description_stops_the_sizing_before_any_run(tmp_path, capsys, change, words):
    path = write_design(tmp_path, [change])
    out = tmp_path / "design"
    assert sizing.main(["--design", str(path), "--limits", str(LIMITS), "--out", str(out)]) == 2
    said = capsys.readouterr().err
    assert f"aquastack: sizing: {path}: {words}" in said
    assert not out.exists()


def test_int_swinging_more_than_the_drain_lies_outside_the_formula():
    assert sizing.share_row(0.8, 0.99)["bottom"] == 0.99
    assert sizing.share_row(0.8, 1.01) == {"k": 0.8, "r": 1.01, "bottom": None, "top": None, "larger": None}


def test_rows_outside_the_formula_are_left_to_the_bench():
    rows = [sizing.share_row(0.6, 0.62), sizing.share_row(0.7, 1.01), sizing.share_row(0.8, 1.2)]
    # the inside row still fails just past the limit, in either order
    for order in (rows, rows[::-1]):
        assert sizing.check_shares(order, 2.4 / 0.62 * 0.999, 2.4)["k"] == 0.6
        with pytest.raises(classe.SizingError, match="at k = 0.600, M1 takes 0.620"):
            sizing.check_shares(order, 2.4 / 0.62 * 1.001, 2.4)
    assert sizing.check_shares(rows[1:], 100.0, 2.4) is None
    with pytest.raises(classe.SizingError, match="no k"):
        sizing.check_shares([], 3.0, 2.4)


def test_share_row_at_r_of_one_is_taken():
    assert sizing.share_row(0.8, 1.0) == {"k": 0.8, "r": 1.0, "bottom": 1.0, "top": 0.0, "larger": 1.0}
    assert sizing.share_row(0.6, 0.3)["larger"] == pytest.approx(0.7)


# The winding's shape as the description gives it
SHAPE = 'turns = 1\nplace = "outer"\nbridge_width = "16.2 um"\nbridge_cuts = 81\n'


@pytest.mark.parametrize("added, words", [
    ("turns = 3", "winding.turns: expected 1 or 2, got 3"),
    ("turns = true", "winding.turns"),
    ('place = "middle"', "winding.place: 'middle' is none of outer, gap, inner"),
    ('turns = 2\nplace = "gap"', "winding.place: 'gap' is none of outer, both for 2 turns"),
    ("bridge_cuts = -1", "winding.bridge_cuts: expected a whole number, got -1"),
    ('bridge_width = "5 volt"', "bridge_width"),
])
def test_bad_winding_shape_fails(tmp_path, added, words):
    change = [(SHAPE, added + "\n")]
    with pytest.raises(sizing.SizingInputError, match=words):
        sizing.read_inputs(write_design(tmp_path, change), LIMITS)


def test_winding_shape_is_read(tmp_path):
    change = [(SHAPE, 'turns = 2\nplace = "both"\nbridge_width = "6 um"\nbridge_cuts = 30\n')]
    found = sizing.read_inputs(write_design(tmp_path, change), LIMITS)
    assert (found["winding_turns"], found["winding_place"], found["bridge_cuts"]) == (2, "both", 30)
    assert found["bridge_width"] == pytest.approx(6e-6)


UM = 1e-6
CHOKE = windings.Winding(10 * UM, 2.1 * UM, 93.2 * UM, 2, "TopMetal2")


@pytest.mark.parametrize("turns, place, centre", [
    (1, "outer", 93.2 + 10 + 2 * 12.1), (1, "inner", 93.2 + 10), (1, "gap", 93.2 + 10 + 12.1),
    (2, "outer", 93.2 + 10 + 2 * 12.1), (2, "both", 93.2 + 10 + 12.1)])
def test_winding_sits_at_its_place(turns, place, centre):
    winding = sizing.winding_under(CHOKE, 3 * UM, 1.64 * UM, turns, place)
    # the middle of the winding's band, as a centre-line diameter
    assert (winding.inner_diameter + winding.outer_diameter) / 2 == pytest.approx(centre * UM, abs=1e-12)
    assert winding.turns == turns and winding.bridges == 3 * turns - 1
    if place == "both":
        assert winding.spacing + winding.width == pytest.approx(CHOKE.width + CHOKE.spacing)
        assert windings.centre_diameters(winding) == pytest.approx(windings.centre_diameters(CHOKE))


def test_winding_under_each_turn_needs_the_room():
    assert sizing.winding_under(CHOKE, 10.46 * UM, 1.64 * UM, 2, "both").spacing == pytest.approx(1.64 * UM)
    with pytest.raises(sizing.classe.SizingError, match="between its turns"):
        sizing.winding_under(CHOKE, 10.47 * UM, 1.64 * UM, 2, "both")
    with pytest.raises(sizing.classe.SizingError, match="one under each"):
        sizing.winding_under(CHOKE, 3 * UM, 1.64 * UM, 1, "both")


def test_one_turn_choke_has_no_gap_and_no_bridges():
    single = windings.Winding(10 * UM, 2.1 * UM, 300 * UM, 1, "TopMetal2")
    with pytest.raises(sizing.classe.SizingError, match="no gap"):
        sizing.winding_under(single, 3 * UM, 1.64 * UM, 1, "gap")
    assert sizing.winding_under(single, 3 * UM, 1.64 * UM, 1, "outer", 6 * UM, 30).bridges == 0


def test_bridges_carry_their_sizes():
    winding = sizing.winding_under(CHOKE, 1.64 * UM, 1.64 * UM, 1, "outer", 5 * UM, 26)
    assert (winding.bridge_metal_width, winding.landing_cuts) == (5 * UM, 26)


def test_winding_shape_defaults_to_one_turn_under_the_outer_turn(tmp_path):
    found = sizing.read_inputs(write_design(tmp_path, [(SHAPE, "")]), LIMITS)
    assert (found["winding_turns"], found["winding_place"], found["bridge_cuts"], found["bridge_width"]) == \
        (1, "outer", 0, 0.0)


def test_bridge_cuts_given_as_true_fails(tmp_path):
    change = [("bridge_cuts = 81", "bridge_cuts = true")]
    with pytest.raises(sizing.SizingInputError, match="winding.bridge_cuts"):
        sizing.read_inputs(write_design(tmp_path, change), LIMITS)


def test_gap_of_a_three_turn_choke_lies_between_the_innermost_two():
    choke = windings.Winding(10 * UM, 2.1 * UM, 93.2 * UM, 3, "TopMetal2")
    winding = sizing.winding_under(choke, 3 * UM, 1.64 * UM, 1, "gap")
    assert (winding.inner_diameter + winding.outer_diameter) / 2 == pytest.approx((93.2 + 10 + 12.1) * UM, abs=1e-12)


def _fake_supply(monkeypatch, stress_at, predictions):
    """settle_supply over a made-up stage: the worst pair at each supply, and what the runs predict."""
    asked = iter(predictions)
    monkeypatch.setattr(sizing, "worst_stress", lambda values, k, corners, folder, windows=0: (
        (stress_at(values["vdd_main"]), "M2 n drain to source", "fast_cold", 0.6, None), [(None,)]))
    monkeypatch.setattr(sizing.check, "supply_for", lambda measured, target, highest: next(asked))


def test_supply_that_keeps_swinging_takes_the_highest_pass_under_the_target(monkeypatch, tmp_path):
    stress = {1.084: 2.420, 1.025: 2.215, 1.059: 2.337, 1.037: 2.259}
    _fake_supply(monkeypatch, lambda vdd: stress[round(vdd, 3)], [1.025, 1.059, 1.037, 1.050])
    monkeypatch.setattr(sizing, "V_BACKOFF", 0.0)
    vdd, worst, _ = sizing.settle_supply({"vdd_main": 1.084}, 1.084, 2.0, 2.3, (0.6,), ("fast_cold",), tmp_path,
                                         say=lambda line: None)
    assert vdd == 1.037 and worst[0] == 2.259


def test_supply_that_never_meets_the_target_fails(monkeypatch, tmp_path):
    _fake_supply(monkeypatch, lambda vdd: 2.31, [1.0, 0.99, 0.98, 0.97])
    with pytest.raises(sizing.classe.SizingError, match="did not settle in 4 passes"):
        sizing.settle_supply({"vdd_main": 1.1}, 1.1, 2.0, 2.3, (0.6,), ("fast_cold",), tmp_path, say=lambda line: None)


def test_an_unmet_check_of_equations_1_and_2_is_listed(sized):
    listed = any(line.startswith("brief:equations_1_and_2")
                 for line in (ROOT / "signoff" / "pending").read_text().splitlines())
    assert sized["coupling"]["equations_met"] or listed
