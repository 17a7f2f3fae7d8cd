"""The AM study's own arithmetic, on synthetic sweeps; its runs are outside CI."""

import json
import math

import numpy
import pytest

from aquastack import am_study, benches, measure
from aquastack.description import DescriptionError
from test_am import PERIOD, Sweep, linear


def test_fine_sweep_reaches_30_db():
    steps = am_study.fine_steps()
    step = -20 * math.log10(benches.step_ratio(0.5))
    assert (steps - 1) * step >= 30 > (steps - 2) * step
    assert steps == 62


def test_probes_name_half_ps_switches(tmp_path):
    from aquastack import description
    from conftest import DESIGN
    named = am_study.probes(description.load(DESIGN))
    assert named == {"bottom_d": "v(xdut.int_p)", "bottom_g": "v(xdut.xcore.g_p)", "bottom_s": "v(vss)",
                     "bottom_b": "v(xdut.xcore.xpair_p.xbottom.b)", "top_d": "v(xdut.d_p)", "top_g": "v(vg_top)",
                     "top_s": "v(xdut.int_p)", "top_b": "v(xdut.xcore.xpair_p.xtop.b)"}


def test_measured_rows_by_hand(tmp_path):
    supplies, amplitudes = linear(top=1.05, count=15, offset=-0.05)
    phases = [5.0 - index for index in range(15)]
    sweep = Sweep(tmp_path, supplies, amplitudes, phases)
    sweep.write()
    found = am_study.measured(sweep.setup(), tmp_path)
    rows = found["steps"]
    assert found["figures"]["range_steps"] == 15 and found["widened_db"] is None
    # a straight line: every step on it, and the fit's slope and offset those of the sweep
    assert found["line"] == pytest.approx([1.0, -0.05], abs=1e-3)
    assert max(abs(row["off_line_db"]) for row in rows) < 0.01
    assert rows[-1]["below_db"] == pytest.approx(20 * math.log10(amplitudes[0] / amplitudes[-1]), abs=1e-3)
    # phase from the top step's, falling by a degree a step
    assert rows[-1]["phase"] == pytest.approx(-14, abs=0.01)


def test_switch_state_by_hand(tmp_path):
    # int swinging from 0.1 to 1.3 V against a source at 0, the top gate at 2 V
    setup = {"frequency": 1 / PERIOD, "group": 5, "file": "am.txt",
             "steps": [{"start": 0.0, "end": 10 * PERIOD}],
             "named_probes": {"bottom_d": "v(int)", "top_g": "v(g)", "top_s": "v(int)", "top_d": "v(d)"}}
    time = numpy.linspace(0, 10 * PERIOD, 2001)
    wave = 0.7 + 0.6 * numpy.sin(2 * math.pi * time / PERIOD)
    columns = {"v(int)": wave, "v(g)": 2 + 0 * time, "v(d)": 2 * wave}
    numpy.savetxt(tmp_path / "am.txt", numpy.column_stack([time] + list(columns.values())),
                  header=" ".join(["time"] + list(columns)), comments="")
    record = measure.read(tmp_path / "am.txt", list(setup["named_probes"].values()))
    state = am_study.switch_state(setup, record, 0)
    assert (state["int_min"], state["int_max"]) == pytest.approx((0.1, 1.3), abs=1e-4)
    assert (state["top_vgs_min"], state["top_vgs_max"]) == pytest.approx((0.7, 1.9), abs=1e-4)
    assert state["top_vds_max"] == pytest.approx(1.3, abs=1e-4)


def test_results_that_can_not_be_read_fail(tmp_path, capsys):
    (tmp_path / "results.json").write_text("{ not json")
    assert am_study.main(["--out", str(tmp_path), "--from-results", "--doc", str(tmp_path / "am.rst"),
                          "--figure", str(tmp_path / "am.png")]) == 1
    assert "results.json" in capsys.readouterr().err
    assert not (tmp_path / "am.rst").exists()


def test_summary_picks_by_hand():
    # M2's drain to source falls under 5 % of the top step's at the third step; the range holds three steps
    rows = []
    for index, (vds, below) in enumerate([(1.6, 0.0), (0.5, 4.0), (0.07, 9.9), (0.01, 10.1), (0.01, 14.0)]):
        rows.append({"index": index, "supply": 1.0 - 0.1 * index, "amplitude": 2 / 10 ** (below / 20),
                     "below_db": below, "phase": -2.0 * index, "top_vds_max": vds, "in_range": index < 3})
    result = {"fine": {"steps": rows, "line": [2.0, 0.0]}}
    found = am_study.summary(result)
    assert found["always_on"]["index"] == 2 and found["past"]["index"] == 3 and found["ten_db"]["index"] == 2
    assert found["always_on_db"] == pytest.approx(20 * math.log10(1.0 / 0.8))
    assert found["last_line"] == pytest.approx(2 * 0.6) and len(found["inside"]) == 3
    # a sweep in which M2 turns off at every step has no such supply
    for row in rows:
        row["top_vds_max"] = 1.6
    assert am_study.summary(result)["always_on"] is None and am_study.summary(result)["always_on_db"] is None


def _results(figure, values):
    return {corner: {"signoff": {"figures": {figure: value}}} for corner, value in values.items()}


def _rows(tmp_path, text):
    path = tmp_path / "rows.toml"
    path.write_text(text)
    return path


LOWER = '[[spec]]\nname = "am_range"\nfigure = "am.range_db"\nmin = 10\nunit = "dB"\n'
UPPER = '[[spec]]\nname = "ampm"\nfigure = "am.ampm_deg"\nmax = 10\nunit = "degrees"\nstretch = true\n'


@pytest.mark.parametrize("values, corner", [({"typical": 12.0, "slow_hot": 11.0}, "slow_hot"),
                                            ({"typical": 11.0, "slow_hot": 12.0}, "typical")])
def test_verdicts_take_the_least_of_a_lower_bound(tmp_path, values, corner):
    found = am_study.verdicts(_results("range_db", values), _rows(tmp_path, LOWER))
    assert found == [{"name": "am_range", "sense": "min", "bound": 10, "unit": "dB", "stretch": False,
                      "worst": 11.0, "corner": corner, "met": True}]


@pytest.mark.parametrize("values, corner", [({"typical": 9.0, "fast_cold": 8.0}, "typical"),
                                            ({"typical": 8.0, "fast_cold": 9.0}, "fast_cold")])
def test_verdicts_take_the_greatest_of_an_upper_bound(tmp_path, values, corner):
    found = am_study.verdicts(_results("ampm_deg", values), _rows(tmp_path, UPPER))
    assert (found[0]["worst"], found[0]["corner"], found[0]["met"], found[0]["stretch"]) == (9.0, corner, True, True)


@pytest.mark.parametrize("rows, figure, value, met", [
    (LOWER, "range_db", 10.0, True), (LOWER, "range_db", 9.999, False),
    (UPPER, "ampm_deg", 10.0, True), (UPPER, "ampm_deg", 10.001, False)])
def test_verdicts_at_and_just_past_each_bound(tmp_path, rows, figure, value, met):
    found = am_study.verdicts(_results(figure, {"typical": value, "slow_hot": 5.0 if rows == UPPER else 15.0}),
                              _rows(tmp_path, rows))
    assert found[0]["met"] is met


def test_verdicts_of_a_row_with_both_bounds_and_of_other_benches(tmp_path):
    text = ('[[spec]]\nname = "window"\nfigure = "am.range_db"\nmin = 10\nmax = 20\n'
            '[[spec]]\nname = "pout"\nfigure = "power.pout_dbm"\nmin = 14\n')
    found = am_study.verdicts(_results("range_db", {"typical": 21.0, "slow_hot": 15.0}), _rows(tmp_path, text))
    assert [(row["sense"], row["worst"], row["met"]) for row in found] == [("min", 15.0, True), ("max", 21.0, False)]


@pytest.mark.parametrize("text, words", [
    ("[[spec]\nname = ", r"rows\.toml: "),
    ('[[spec]]\nname = "am_range"\nfigure = "am.range_db"\n', "'am_range': neither min nor max"),
    ('[[spec]]\nname = "am_range"\nfigure = "am.range_db"\nmin = "ten"\n', "min: expected a number, got 'ten'"),
    ('[[spec]]\nname = "deep"\nfigure = "am.depth_db"\nmin = 12\n', "printed no depth_db at typical"),
])
def test_verdicts_of_bad_rows_fail(tmp_path, text, words):
    with pytest.raises(DescriptionError, match=words):
        am_study.verdicts(_results("range_db", {"typical": 12.0}), _rows(tmp_path, text))


def test_verdicts_of_a_missing_file_fail(tmp_path):
    with pytest.raises(DescriptionError, match="absent.toml"):
        am_study.verdicts(_results("range_db", {"typical": 12.0}), tmp_path / "absent.toml")


def test_verdicts_of_the_projects_own_files():
    from conftest import ROOT
    values = {"typical": 14.0}
    results = {corner: {"signoff": {"figures": {"range_db": 14.0, "settling_db": 0.01, "ampm_deg": 12.0,
                                                "past_range_steps": 3}}} for corner in values}
    found = am_study.verdicts(results, ROOT / "signoff/class_e_pa.limits.toml", ROOT / "signoff/class_e_pa.toml")
    assert [(row["name"], row["met"]) for row in found] == [("am_range", True), ("am_settling", True),
                                                            ("ampm", False), ("am_range_ended", True)]


# Cases from the mutation probe of verdicts

def test_verdicts_of_a_true_bound_fail(tmp_path):
    # TOML's true is an int to Python, so it must be turned away by name
    with pytest.raises(DescriptionError, match="min: expected a number, got True"):
        am_study.verdicts(_results("range_db", {"typical": 12.0}),
                          _rows(tmp_path, LOWER.replace("min = 10", "min = true")))


def test_verdicts_of_a_row_without_a_unit(tmp_path):
    found = am_study.verdicts(_results("range_db", {"typical": 12.0}),
                              _rows(tmp_path, LOWER.replace('unit = "dB"\n', "")))
    assert found[0]["unit"] == ""


def test_verdicts_of_an_am_figure_with_a_second_dot_fail(tmp_path):
    # the bench is the name before the first dot, so a stray dot later on reads as a missing am figure
    with pytest.raises(DescriptionError, match=r"printed no range\.db at typical"):
        am_study.verdicts(_results("range_db", {"typical": 12.0}),
                          _rows(tmp_path, LOWER.replace("am.range_db", "am.range.db")))
