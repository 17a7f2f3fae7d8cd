import json

import pytest

from aquastack.design import choke_study
from aquastack.design.choke_study import StudyError

TARGET = 2.30
AREA = choke_study.AREA_SHARE


def finished(name="n2_w10_f1.10", pout=15.5, efficiency=40.0, stress=2.25, keepout=0.045e-6):
    return {"name": name, "status": "finished", "turns": 2, "width": 10e-6, "feed": 1.1e-9, "keepout_area": keepout,
            "stress_v": stress, "typical": {"pout_dbm": pout + 0.3, "drain_efficiency_pct": efficiency + 2},
            "slow_hot": {"pout_dbm": pout, "drain_efficiency_pct": efficiency}}


def kept(*results):
    return choke_study.judged(list(results), TARGET, AREA)


def test_better_candidate_is_kept_in_either_order():
    low, high = finished("a", pout=15.2), finished("b", pout=15.6)
    assert choke_study.pick(kept(low, high))["name"] == "b"
    assert choke_study.pick(kept(high, low))["name"] == "b"


def test_tie_within_a_tenth_of_a_db_goes_to_efficiency_in_either_order():
    strong, efficient = finished("a", pout=15.60, efficiency=40.0), finished("b", pout=15.51, efficiency=43.0)
    assert choke_study.pick(kept(strong, efficient))["name"] == "b"
    assert choke_study.pick(kept(efficient, strong))["name"] == "b"
    apart = finished("c", pout=15.49, efficiency=45.0)
    assert choke_study.pick(kept(strong, apart))["name"] == "a"
    assert choke_study.pick(kept(apart, strong))["name"] == "a"


def test_stress_just_past_the_target_is_refused():
    assert choke_study.verdict(finished(stress=2.299), TARGET, AREA) is None
    assert "2.301 V over the 2.30 V" in choke_study.verdict(finished(stress=2.301), TARGET, AREA)
    over, under = kept(finished("a", pout=16.0, stress=2.301), finished("b", pout=15.0, stress=2.299))
    assert over["status"] == "refused" and choke_study.pick([over, under])["name"] == "b"


def test_chokes_over_the_area_share_are_refused():
    assert choke_study.verdict(finished(keepout=0.0549e-6), TARGET, AREA) is None
    assert "over the 0.0550 mm2 share" in choke_study.verdict(finished(keepout=0.0551e-6), TARGET, AREA)
    assert choke_study.short_reason(choke_study.area_reason(0.06e-6, AREA)) == "keep-out over the share"


def test_no_kept_candidate_fails():
    with pytest.raises(StudyError, match="no candidate was kept"):
        choke_study.pick(kept(finished(stress=2.5)))


def write(tmp_path, candidate, text):
    folder = tmp_path / candidate["name"]
    folder.mkdir()
    (folder / choke_study.RESULT).write_text(text)


def test_missing_run_stops_the_study_naming_the_candidate(tmp_path):
    candidate = choke_study.candidates()[5]
    with pytest.raises(StudyError, match=f"^{candidate['name']}: no "):
        choke_study.read_result(tmp_path, candidate)


def test_garbled_run_stops_the_study_naming_the_candidate(tmp_path):
    candidate = choke_study.candidates()[0]
    write(tmp_path, candidate, '{"name": "n1_w6')
    with pytest.raises(StudyError, match=f"^{candidate['name']}: .* can't be read"):
        choke_study.read_result(tmp_path, candidate)


def test_candidates_keep_a_fixed_order():
    listed = choke_study.candidates(widths=(10, 6), turns=(2, 1), feeds=(1.0, 0.9))
    assert [item["name"] for item in listed] == ["n2_w10_f1.00", "n2_w10_f0.90", "n2_w6_f1.00", "n2_w6_f0.90",
                                                 "n1_w10_f1.00", "n1_w10_f0.90", "n1_w6_f1.00", "n1_w6_f0.90"]


def test_share_and_target_met_exactly_are_kept():
    assert choke_study.area_reason(AREA, AREA) is None
    assert choke_study.verdict(finished(stress=TARGET), TARGET, AREA) is None


def test_area_reason_names_the_keep_out():
    assert choke_study.area_reason(0.0612e-6, AREA) == "keep-out of 0.0612 mm2 a choke, over the 0.0550 mm2 share"


def test_choke_over_both_is_refused_for_its_area():
    assert "mm2 share" in choke_study.verdict(finished(stress=2.5, keepout=0.06e-6), TARGET, AREA)


def test_tie_ends_at_a_tenth_of_a_db():
    strong = finished("a", pout=15.6, efficiency=40.0)
    assert choke_study.pick(kept(strong, finished("b", pout=15.5, efficiency=43.0)))["name"] == "b"
    assert choke_study.pick(kept(strong, finished("c", pout=15.499, efficiency=43.0)))["name"] == "a"


def test_pick_reads_slow_hot_not_typical():
    strong = finished("a", pout=15.6, efficiency=40.0)
    cool = dict(finished("b", pout=15.0), typical={"pout_dbm": 17.0, "drain_efficiency_pct": 50.0})
    assert choke_study.pick(kept(strong, cool))["name"] == "a"
    efficient = dict(finished("c", pout=15.55, efficiency=43.0), typical={"pout_dbm": 15.8, "drain_efficiency_pct": 30.0})
    assert choke_study.pick(kept(strong, efficient))["name"] == "c"


@pytest.mark.parametrize("change", [{"stress_v": "2.2"}, {"stress_v": True}, {"slow_hot": {"pout_dbm": 15.0}},
                                    {"typical": {"pout_dbm": 15.0}}, {"slow_hot": {"drain_efficiency_pct": 40.0}},
                                    {"status": "done"}, {"name": "n3_w6_f0.90"}, {"keepout_area": float("nan")}])
def test_result_without_its_figures_fails(tmp_path, change):
    candidate = choke_study.candidates()[0]
    write(tmp_path, candidate, json.dumps(dict(finished(candidate["name"]), **change)))
    with pytest.raises(StudyError, match=f"^{candidate['name']}: "):
        choke_study.read_result(tmp_path, candidate)


def test_result_that_is_not_a_table_fails(tmp_path):
    candidate = choke_study.candidates()[0]
    write(tmp_path, candidate, "[]")
    with pytest.raises(StudyError, match="holds no result of this candidate"):
        choke_study.read_result(tmp_path, candidate)


@pytest.mark.parametrize("extra", [{}, {"reason": None}])
def test_refused_result_needs_its_reason(tmp_path, extra):
    candidate = choke_study.candidates()[0]
    write(tmp_path, candidate, json.dumps({"name": candidate["name"], "status": "refused", **extra}))
    with pytest.raises(StudyError, match="without its reason"):
        choke_study.read_result(tmp_path, candidate)


def test_judged_keeps_every_result_with_its_reason():
    refused = {"name": "n1_w6_f0.75", "status": "refused", "reason": "N did not settle in 6 passes"}
    over, fine, same = kept(finished("a", stress=2.4), finished("b"), refused)
    assert over["reason"] == "worst pair 2.400 V over the 2.30 V target"
    assert (fine["status"], fine["reason"]) == ("kept", None)
    assert same == refused


@pytest.mark.parametrize("reason, short", [
    ("0.75 nH at N = 6.000 needs a diameter under the PCell's minimum of 91.80 um", "under the PCell's minimum"),
    ("no ZVS and ZDS solution at 0.750 nH with 96 and 96 fingers", "no class-E solution"),
    ("V_main,max did not settle in 4 passes: the worst pair is 2.350 V at 1.400 V against 2.3 V", "did not settle"),
    ("1.70 nH is not reached at 400 um", "1.70 nH is not reached at 400 um"),
])
def test_reasons_are_shortened(reason, short):
    assert choke_study.short_reason(reason) == short


def test_candidates_carry_their_sizes_in_metres_and_henries():
    (only,) = choke_study.candidates(widths=(13,), turns=(3,), feeds=(0.85,))
    assert only == {"name": "n3_w13_f0.85", "turns": 3, "width": pytest.approx(13e-6), "feed": pytest.approx(0.85e-9, rel=1e-9, abs=0)}
