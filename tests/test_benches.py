import re
import subprocess
import sys
import tomllib

import pytest

from aquastack import benches, description, figures, hierarchy, measure, netlist
from conftest import DESIGN, ROOT


@pytest.fixture(scope="module")
def design():
    return description.load(DESIGN)


@pytest.fixture(scope="module")
def rendered(design):
    return benches.power(design)


def test_every_k_line_names_a_winding_of_the_schematic(design, rendered):
    deck, _ = rendered
    texts = [netlist.render(design, cell) for cell in design.cells]
    top = hierarchy.subcircuits(*texts)["class_e_pa"][1]
    windings = {words[0] for words in top if words[-1].startswith("layer=") or "inductor2" in words}
    model = (ROOT / "models" / "inductor2.spice").read_text()
    assert re.search(r"(?m)^lw la inner ", model)
    lines = re.findall(r"(?m)^k\S+ (\S+) (\S+) \{k\}$", deck)
    assert len(lines) == 2
    for pair in lines:
        for inductor in pair:
            instance = re.fullmatch(r"l\.xdut\.(x\w+)\.lw", inductor)
            assert instance and instance[1] in windings, inductor


def test_windows_spread_over_one_period(rendered):
    deck, setup = rendered
    period = 1 / setup["frequency"]
    full = float(re.search(r"(?m)^\.param ten=(\S+)", deck)[1])
    enables = [float(value) for value in re.findall(r"alterparam ten=(\S+)", deck)]
    assert len(enables) == setup["windows"] == 7 and enables == pytest.approx(setup["enables"], rel=1e-5)
    # the full run's enable and the windows' together at the eight eighths of a period
    phases = sorted(round((time / period) % 1 * 8, 3) % 8 for time in [full] + enables)
    assert phases == pytest.approx(list(range(8)), abs=1e-3)
    assert [f"if windows > {index}" for index in range(7)] == re.findall(r"if windows > \d+", deck)
    # the windows start from the idle state with vdd_main settled, and only at seed 1
    assert deck.count("alterparam ramped=0") == 7 and "if $seed <= 1" in deck


def test_setup_lists_every_transistor_with_four_terminals(rendered):
    _, setup = rendered
    models = {device["model"] for device in setup["devices"]}
    assert models == {"sg13_lv_nmos", "sg13_lv_pmos"}
    # 2 switches and 10 driver devices per half
    assert len(setup["devices"]) == 24
    bodies = {device["name"]: device["b"] for device in setup["devices"]}
    assert bodies[setup["halves"]["p"]["top"]] == "v(xdut.xcore.xpair_p.xtop.b)"


def test_unknown_start_fails(design):
    with pytest.raises(ValueError, match="start"):
        benches.power(design, start="warm")


def test_static_drive_start_overstresses(design, tmp_path):
    case = tomllib.loads((ROOT / "tests" / "cases" / "static_drive.toml").read_text())
    deck, setup = benches.power(design, start=case["start"])
    assert setup["windows"] == 0
    benches.run(deck, case["corner"], tmp_path / "run", {"windows": 0}, benches.schematics(design, tmp_path / "cells"))
    (tmp_path / "power.json").write_text(__import__("json").dumps(setup))
    done = subprocess.run([sys.executable, "-m", "aquastack.measure", "power", "--setup", str(tmp_path / "power.json"),
                           "--folder", str(tmp_path / "run")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    stress = float(re.search(r"(?m)^stress_v = (\S+)$", done.stdout)[1])
    assert stress > case["stress_over_v"], done.stdout


# Steady state is reached well before this many periods after the enable
SEQUENCE_START = 30
SEQUENCE_TAIL = 20


def _drive(period, edge, stop, delay, held):
    """PWL points of a rail-to-rail 1.2 V drive whose pulses start at delay in each period; over the interval
    held it stays at its value there (1.2 V for half p, 0 for half n)."""
    points, rise = [(0.0, 0.0)], delay
    while rise < stop:
        points += [(rise, 0.0), (rise + edge, 1.2), (rise + period / 2 - edge, 1.2), (rise + period / 2, 0.0)]
        rise += period
    level = 1.2 if delay == 0 else 0.0
    points = [(time, level if held[0] <= time <= held[1] else value) for time, value in points]
    return " ".join(f"{time:.6g} {value:g}" for time, value in points)


@pytest.mark.parametrize("case", tomllib.loads((ROOT / "tests" / "cases" / "enable_sequence.toml").read_text())["case"],
                         ids=lambda case: case["name"])
def test_enable_and_drive_sequences(design, tmp_path, case):
    deck, setup = benches.power(design, windows=0)
    period, edge = 1 / setup["frequency"], benches.EDGE
    enable = float(re.search(r"(?m)^\.param ten=(\S+)", deck)[1])
    moment = enable + SEQUENCE_START * period
    stop = moment + (case.get("gap_periods", 0) + case.get("hold_periods", 0) + SEQUENCE_TAIL) * period
    if "gap_periods" in case:
        back = moment + case["gap_periods"] * period
        line = (f"ven en vss pwl(0 0 {enable:.6g} 0 {enable + edge:.6g} 1.2 {moment:.6g} 1.2 {moment + edge:.6g} 0 "
                f"{back:.6g} 0 {back + edge:.6g} 1.2)")
        deck = re.sub(r"(?m)^ven .*$", line, deck)
    else:
        held = (moment, moment + case["hold_periods"] * period)
        deck = re.sub(r"(?m)^vin_p .*$", f"vin_p in_p vss pwl({_drive(period, edge, stop, 0.0, held)})", deck)
        deck = re.sub(r"(?m)^vin_n .*$", f"vin_n in_n vss pwl({_drive(period, edge, stop, period / 2, held)})", deck)
    deck = re.sub(r"(?m)^tran (\S+) \S+ 0 (\S+)$", lambda match: f"tran {match[1]} {stop:.6g} 0 {match[2]}", deck)
    benches.run(deck, case["corner"], tmp_path / "run", {"windows": 0, "k": case["k"]}, benches.schematics(design, tmp_path / "cells"))
    (tmp_path / "power.json").write_text(__import__("json").dumps(setup))
    done = subprocess.run([sys.executable, "-m", "aquastack.measure", "power", "--setup", str(tmp_path / "power.json"),
                           "--folder", str(tmp_path / "run")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    stress = float(re.search(r"(?m)^stress_v = (\S+)$", done.stdout)[1])
    print(case["name"], done.stdout.splitlines()[-1])
    if "stress_over_v" in case:
        assert stress > case["stress_over_v"], done.stdout
    else:
        assert stress <= case["stress_at_most_v"], done.stdout


def test_figure_labels_the_full_runs_enable(rendered):
    deck, setup = rendered
    full = float(re.search(r"(?m)^\.param ten=(\S+)", deck)[1])
    # ten carrier periods at 2.4 GHz, not the first window's enable
    assert full == pytest.approx(10 / 2.4e9, rel=1e-5) and setup["enable"] == full
    assert min(setup["enables"]) < 1.2e-9
    label = figures.startup_label(setup)
    assert label.endswith("vdd_main ramps from 0.2 to 2.2 ns, en rises at 4.17 ns")


@pytest.mark.parametrize("change", [lambda setup: setup.pop("enable"), lambda setup: setup.update(ramp=[]),
                                    lambda setup: setup.update(enable="soon")])
def test_figure_label_of_a_setup_without_the_enable_fails(rendered, change):
    setup = dict(rendered[1])
    change(setup)
    with pytest.raises(measure.MeasureError, match=r"power\.json: the ramp and the full run's enable"):
        figures.startup_label(setup, "power.json")
