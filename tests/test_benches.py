import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from aquastack import benches, description, hierarchy, netlist
from conftest import DESIGN, ROOT


@pytest.fixture(scope="module")
def design():
    return description.load(DESIGN)


@pytest.fixture(scope="module")
def rendered(design):
    return benches.power(design)


def _schematics(design, folder):
    paths = []
    for cell in design.cells:
        path = Path(folder) / f"{cell.name}.spice"
        path.write_text(netlist.render(design, cell))
        paths.append(path)
    return paths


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
    enables = [float(value) for value in re.findall(r"alterparam ten=(\S+)", deck)]
    assert len(enables) == setup["windows"] == 8
    period = 1 / setup["frequency"]
    steps = [after - before for before, after in zip(enables, enables[1:])]
    assert steps == pytest.approx([period / 8] * 7, rel=1e-3)
    assert [f"if windows > {index}" for index in range(8)] == re.findall(r"if windows > \d+", deck)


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
    benches.run(deck, case["corner"], tmp_path / "run", {"windows": 0}, _schematics(design, tmp_path))
    (tmp_path / "power.json").write_text(__import__("json").dumps(setup))
    done = subprocess.run([sys.executable, "-m", "aquastack.measure", "power", "--setup", str(tmp_path / "power.json"),
                           "--folder", str(tmp_path / "run")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    stress = float(re.search(r"(?m)^stress_v = (\S+)$", done.stdout)[1])
    assert stress > case["stress_over_v"], done.stdout
