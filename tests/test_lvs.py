import os
import shutil
import subprocess

import klayout.db as db
import pytest

from aquastack import lvs
from aquastack.lvs import LvsError
from conftest import ROOT


@pytest.fixture
def circuits(built):
    return lvs.read_subcircuits([built("schematics", f"{name}.spice")
                                 for name in ("isolated_switch_bottom", "isolated_switch_top", "isolated_switch_small",
                                              "stacked_pair")])


def test_deck_view_gives_each_isolbox_its_own_well(circuits):
    text = lvs.deck_view(circuits, "stacked_pair")
    lines = text.splitlines()
    assert lines[1] == ".subckt stacked_pair d int g vg_top vss"
    assert "MXbottom_XM1 int g vss Xbottom.b sg13_lv_nmos w=800.0u l=0.13u ng=160" in lines
    assert "MXtop_XM1 d vg_top int Xtop.b sg13_lv_nmos w=1200.0u l=0.13u ng=240" in lines
    wells = [line.split()[2] for line in lines if line.startswith("D")]
    assert len(wells) == 2 and len(set(wells)) == 2 and all(well.startswith("isolbox_nwell_") for well in wells)


@pytest.mark.parametrize("text, words", [
    ("+ w=1u\n", "continuation"),
    (".ends x\n", ".ends without .subckt"),
    (".subckt x a\nX1 a nokit_fet\n.ends x\n", "neither a subcircuit nor a kit device"),
    (".subckt x a\nX1 a b isolbox\n", "ends inside x"),
    (".subckt x a\nR1 a b 1k\n.ends x\n", "unexpected line"),
])
def test_garbled_schematic_fails(tmp_path, text, words):
    path = tmp_path / "x.spice"
    path.write_text(text)
    with pytest.raises(LvsError, match=words):
        lvs.flatten(lvs.read_subcircuits([path]), "x")


def test_missing_schematic_and_layout(tmp_path, circuits):
    with pytest.raises(LvsError, match="no schematic"):
        lvs.read_subcircuits([tmp_path / "absent.spice"])
    with pytest.raises(LvsError, match="no layout"):
        lvs.check(tmp_path / "absent.gds", [], "stacked_pair", tmp_path)


@pytest.mark.parametrize("said, verdict", [
    ("INFO : Congratulations! Netlists match.\n", True),
    ("ERROR : Netlists don't match\n| Outcome | Comparison mode: PASS (netlists match). |", False),
    ("Comparison mode: PASS (netlists match).", None),
    ("INFO : Congratulations! Netlists match.\nERROR : Netlists don't match\n", None),
    ("ERROR : Netlists don't match\nINFO : Congratulations! Netlists match.\n", None),
    ("", None),
])
def test_deck_verdict(said, verdict):
    assert lvs.deck_verdict(said) is verdict


@pytest.fixture
def flat_pair(built, tmp_path):
    return lvs.top_labels_only(built("gds", "stacked_pair.gds"), "stacked_pair", tmp_path / "pair.gds")


def test_well_ties_hold(flat_pair, circuits):
    assert lvs.well_ties(flat_pair, "stacked_pair", circuits) == []


def test_swapped_wells_in_the_schematic_are_caught(flat_pair, circuits):
    ports, instances = circuits["stacked_pair"]
    swapped = dict(circuits)
    swapped["stacked_pair"] = (ports, [(name, [*nets[:3], "int" if nets[3] == "vg_top" else "vg_top", nets[4]], model, values)
                                       for name, nets, model, values in instances])
    lines = lvs.well_ties(flat_pair, "stacked_pair", swapped)
    assert len(lines) == 2
    assert any("Xtop.XD1" in line and "on int, not on vg_top" in line for line in lines)


def test_cut_well_route_is_caught(flat_pair, circuits, tmp_path):
    # a planted case: Metal2 taken away over the top switch's well tap, so its ring reaches no label
    layout = db.Layout()
    layout.read(str(flat_pair))
    cell = layout.cell("stacked_pair")
    metal2 = cell.shapes(layout.layer(10, 0))
    rings = db.Region(cell.shapes(layout.layer(32, 0)))
    left = sorted(rings.each(), key=lambda polygon: polygon.bbox().left)[0].bbox()
    strip = db.Box(left.left, left.top, left.right, left.top + 2000)
    kept = db.Region(metal2) - db.Region(strip)
    metal2.clear()
    metal2.insert(kept)
    cut = tmp_path / "cut.gds"
    layout.write(str(cut))
    lines = lvs.well_ties(cut, "stacked_pair", circuits)
    assert any("Xtop.XD1" in line and "not on int" in line for line in lines)


def bypass_resistor(gds, top, index, target):
    """A planted case: Metal2 across the index-th rhigh from the left joins its two ends."""
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(top)
    resistors = sorted(db.Region(cell.begin_shapes_rec(layout.layer(128, 0))).merged().each(),
                       key=lambda polygon: polygon.bbox().left)
    rhigh = resistors[index].bbox()
    cell.shapes(layout.layer(10, 0)).insert(db.Box(rhigh.left - 500, rhigh.center().y - 150,
                                                    rhigh.right + 500, rhigh.center().y + 150))
    layout.write(str(target))
    return len(resistors)


def test_deck_passes_a_clean_cell_and_catches_a_bypassed_resistor(built, tmp_path):
    schematic = [built("schematics", "isolated_switch_small.spice")]
    assert lvs.check(built("gds", "isolated_switch_small.gds"), schematic, "isolated_switch_small", tmp_path / "clean") == (True, [])

    bypass_resistor(built("gds", "isolated_switch_small.gds"), "isolated_switch_small", 0, tmp_path / "small.gds")
    passed, lines = lvs.check(tmp_path / "small.gds", schematic, "isolated_switch_small", tmp_path / "run")
    assert not passed and "unlike its schematic" in lines[0]


def test_finger_count_is_compared(built, circuits, tmp_path):
    flat = lvs.top_labels_only(built("gds", "isolated_switch_small.gds"), "isolated_switch_small", tmp_path / "s.gds")
    assert lvs.well_ties(flat, "isolated_switch_small", circuits) == []
    ports, instances = circuits["isolated_switch_small"]
    fewer = dict(circuits)
    fewer["isolated_switch_small"] = (ports, [(name, nets, model, values | {"ng": "2"} if model == "sg13_lv_nmos" else values)
                                              for name, nets, model, values in instances])
    lines = lvs.well_ties(flat, "isolated_switch_small", fewer)
    assert lines == [lines[0]] and "holds 4 gate fingers, the schematic 2" in lines[0]


PAIR = ("isolated_switch_bottom", "isolated_switch_top", "stacked_pair")


def test_fault_patch_bypassing_the_pair_body_resistors_is_caught(built, tmp_path):
    schematic = [built("schematics", f"{name}.spice") for name in PAIR]
    assert lvs.check(built("gds", "stacked_pair.gds"), schematic, "stacked_pair", tmp_path / "clean") == (True, [])

    # the [[fault]] entry's own patch, on a copy that builds its own layout
    copy = tmp_path / "copy"
    for part in ("aquastack", "designs"):
        shutil.copytree(ROOT / part, copy / part, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(ROOT / "Makefile", copy)
    subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / "body_resistor_bypassed.patch")],
                   cwd=copy, check=True, capture_output=True)
    env = {key: value for key, value in os.environ.items() if not key.startswith("MAKE")}
    subprocess.run(["make", "schematics", "layout"], cwd=copy, env=env, check=True, capture_output=True, timeout=300)

    schematic = [copy / "build" / "schematics" / f"{name}.spice" for name in PAIR]
    passed, lines = lvs.check(copy / "build" / "gds" / "stacked_pair.gds", schematic, "stacked_pair", tmp_path / "faulted")
    assert not passed and "unlike its schematic" in lines[0]


@pytest.mark.parametrize("index", [0, 1], ids=["top", "bottom"])
def test_one_bypassed_body_resistor_of_the_pair_is_caught(built, tmp_path, index):
    assert bypass_resistor(built("gds", "stacked_pair.gds"), "stacked_pair", index, tmp_path / "pair.gds") == 2
    schematic = [built("schematics", f"{name}.spice") for name in PAIR]
    passed, lines = lvs.check(tmp_path / "pair.gds", schematic, "stacked_pair", tmp_path / "run")
    assert not passed and "unlike its schematic" in lines[0]
