import os
import shutil
import subprocess
import sys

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


@pytest.mark.parametrize("card", [".include other.spice", ".lib models.lib mos_tt", ".param width=1u",
                                  ".model nokit_fet nmos", ".subkt x a", "."])
@pytest.mark.parametrize("inside", [False, True], ids=["head", "inside"])
def test_other_dot_cards_are_refused(tmp_path, card, inside):
    path = tmp_path / "x.spice"
    lines = [".subckt x a b c", "XD1 a b c isolbox", ".ends x"]
    lines.insert(1 if inside else 0, card)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(LvsError) as error:
        lvs.read_subcircuits([path])
    assert str(error.value) == f"{path}: {card} is not read; the LVS reader takes only .subckt and .ends"


@pytest.mark.parametrize("card", [".end", ".END"])
def test_end_card_is_passed_over(tmp_path, card):
    path = tmp_path / "x.spice"
    path.write_text(f".subckt x a b c\nXD1 a b c isolbox\n.ends x\n{card}\n")
    assert lvs.read_subcircuits([path]) == {"x": (["a", "b", "c"], [("XD1", ["a", "b", "c"], "isolbox", {})])}


@pytest.mark.parametrize("text, words", [
    (".subckt x a b c\nXD1 a b c isolbox\n.end\n.ends x\n", ".end inside x"),
    (".subckt x a b c\nXD1 a b c isolbox\n.ends x\n.end\n.subckt y a\n.ends y\n", ".subckt y a follows .end"),
])
def test_cards_around_end_are_refused(tmp_path, text, words):
    path = tmp_path / "x.spice"
    path.write_text(text)
    with pytest.raises(LvsError, match=f"x.spice: {words}$"):
        lvs.read_subcircuits([path])


def test_subcircuit_defined_twice_is_refused(tmp_path):
    first, second = tmp_path / "first.spice", tmp_path / "second.spice"
    first.write_text(".subckt x a b c\nXD1 a b c isolbox\n.ends x\n")
    second.write_text(".subckt x a b c\n.ends x\n")
    with pytest.raises(LvsError) as error:
        lvs.read_subcircuits([first, second])
    assert str(error.value) == f"{second}: subcircuit x is defined again, first in {first}"


def test_every_built_schematic_reads(built):
    """make own-lvs hands the reader every schematic in the folder."""
    folder = built("schematics", "stacked_pair.spice").parent
    paths = sorted(folder.glob("*.spice"))
    assert set(lvs.read_subcircuits(paths)) == {path.stem for path in paths}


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
    assert len(lines) == 1 and lines[0].startswith("Xtop.XD1: the NWell ring at ")
    assert lines[0].endswith(" is on no labelled net, not on int")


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


def pad(cell, x, y, net):
    """Cont and Metal1 at (x, y), labelled net unless net is None."""
    layout = cell.layout()
    cell.shapes(layout.layer(*lvs.CONT)).insert(db.Box(x - 100, y - 100, x + 100, y + 100))
    cell.shapes(layout.layer(*lvs.METALS[0])).insert(db.Box(x - 300, y - 300, x + 300, y + 300))
    if net is not None:
        cell.shapes(layout.layer(*lvs.TEXTS[0])).insert(db.Text(net, x, y))


def draw_switch(cell, x, drain, source, wells):
    """An nBuLay box at x with one gate finger across its Activ, and an NWell ring cut into one piece per well
    label, or none without a label."""
    layout = cell.layout()
    cell.shapes(layout.layer(*lvs.NBULAY)).insert(db.Box(x, 0, x + 10000, 10000))
    ring = db.Region(db.Box(x - 2000, -2000, x + 12000, 12000)) - db.Region(db.Box(x + 1000, 1000, x + 9000, 9000))
    if len(wells) == 2:
        ring -= db.Region(db.Box(x + 4000, -3000, x + 6000, 13000))
    if wells:
        cell.shapes(layout.layer(*lvs.NWELL)).insert(ring)

    # well taps, left and right
    for side, well in zip((x - 500, x + 10500), wells):
        cell.shapes(layout.layer(*lvs.ACTIV)).insert(db.Box(side - 500, 2000, side + 500, 8000))
        pad(cell, side, 5000, well)

    # transistor
    cell.shapes(layout.layer(*lvs.ACTIV)).insert(db.Box(x + 3000, 4000, x + 7000, 6000))
    cell.shapes(layout.layer(*lvs.POLY)).insert(db.Box(x + 4800, 3000, x + 5200, 7000))
    pad(cell, x + 3800, 5000, drain)
    pad(cell, x + 6200, 5000, source)


def synthetic(folder, switches, empty=0):
    """A cell of isolated switches, each (drain, source, well labels), and empty nBuLay boxes to their right."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("cell")
    for n, (drain, source, wells) in enumerate(switches):
        draw_switch(cell, 20000 * n, drain, source, wells)
    for n in range(len(switches), len(switches) + empty):
        cell.shapes(layout.layer(*lvs.NBULAY)).insert(db.Box(20000 * n, 0, 20000 * n + 10000, 10000))
    path = folder / "cell.gds"
    layout.write(str(path))
    return path


def schematic(switches):
    """Circuits of isolated switches on one gate, each (drain, source, well)."""
    instances = []
    for n, (drain, source, well) in enumerate(switches, 1):
        instances += [(f"XM{n}", [drain, "g", source, f"b{n}"], "sg13_lv_nmos", {"ng": "1"}),
                      (f"XD{n}", [f"b{n}", well, "sub"], "isolbox", {})]
    ports = sorted({net for switch in switches for net in switch} | {"g", "sub"})
    return {"cell": (ports, instances)}


@pytest.mark.parametrize("drawn, empty, wanted, lines", [
    ([("d", "s", ["w"])], 0, [("d", "s", "w")], []),
    ([("d", "s", ["w"])], 1, [("d", "s", "w")], ["the layout has 2 nBuLay regions, the schematic 1 isolbox devices"]),
    ([("d", "s", ["w"])], 0, [("d", "s", "w"), ("d2", "s2", "w2")],
     ["the layout has 1 nBuLay regions, the schematic 2 isolbox devices",
      "XD2: 0 nBuLay regions hold a transistor on d2, s2"]),
], ids=["equal", "one region more", "one isolbox more"])
def test_nbulay_regions_are_counted(tmp_path, drawn, empty, wanted, lines):
    assert lvs.well_ties(synthetic(tmp_path, drawn, empty), "cell", schematic(wanted)) == lines


@pytest.mark.parametrize("wells, lines", [
    (["w"], []),
    (["w", "w"], ["XD1: the NWell ring at (0,0;10000,10000) is split over 2 nets, on w"]),
    (["w", None], ["XD1: the NWell ring at (0,0;10000,10000) is split over 2 nets, on w"]),
    ([], ["XD1: the nBuLay region at (0,0;10000,10000) has no NWell ring"]),
    (["x"], ["XD1: the NWell ring at (0,0;10000,10000) is on x, not on w"]),
    ([None], ["XD1: the NWell ring at (0,0;10000,10000) is on no labelled net, not on w"]),
], ids=["whole", "split, both labelled", "split, one floating", "no ring", "other net", "unlabelled"])
def test_ring_must_be_one_net_of_the_well(tmp_path, wells, lines):
    assert lvs.well_ties(synthetic(tmp_path, [("d", "s", wells)]), "cell", schematic([("d", "s", "w")])) == lines


@pytest.mark.parametrize("second, lines", [
    (("d2", "s2"), []),
    (("d", "s"), ["XD1: 2 nBuLay regions hold a transistor on d, s",
                  "XD2: 2 nBuLay regions hold a transistor on d, s"]),
], ids=["apart", "same nets"])
def test_each_isolbox_matches_exactly_one_region(tmp_path, second, lines):
    gds = synthetic(tmp_path, [("d", "s", ["w1"]), (*second, ["w2"])])
    assert lvs.well_ties(gds, "cell", schematic([("d", "s", "w1"), (*second, "w2")])) == lines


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
    subprocess.run(["make", "schematics", "layout", f"VENV_PYTHON={sys.executable}"], cwd=copy, env=env, check=True,
                   capture_output=True, timeout=300)

    schematic = [copy / "build" / "schematics" / f"{name}.spice" for name in PAIR]
    passed, lines = lvs.check(copy / "build" / "gds" / "stacked_pair.gds", schematic, "stacked_pair", tmp_path / "faulted")
    assert not passed and "unlike its schematic" in lines[0]


@pytest.mark.parametrize("index", [0, 1], ids=["top", "bottom"])
def test_one_bypassed_body_resistor_of_the_pair_is_caught(built, tmp_path, index):
    assert bypass_resistor(built("gds", "stacked_pair.gds"), "stacked_pair", index, tmp_path / "pair.gds") == 2
    schematic = [built("schematics", f"{name}.spice") for name in PAIR]
    passed, lines = lvs.check(tmp_path / "pair.gds", schematic, "stacked_pair", tmp_path / "run")
    assert not passed and "unlike its schematic" in lines[0]


def checked(outcomes):
    """A stand-in for lvs.check that passes, fails or raises on each cell as outcomes says."""
    def check(gds, schematics, top, folder):
        if outcomes[top] == "error":
            raise LvsError(f"no layout {gds}")
        if outcomes[top] == "fail":
            return False, [f"the kit's deck finds {top} unlike its schematic"]
        return True, []
    return check


@pytest.mark.parametrize("outcomes, status", [
    (["fail", "pass"], 1),
    (["pass", "fail"], 1),
    (["pass", "pass"], 0),
    (["error", "pass"], 1),
    (["pass", "error"], 1),
    (["error"], 1),
], ids=["fail then pass", "pass then fail", "both pass", "error then pass", "pass then error", "error alone"])
def test_main_fails_when_any_cell_fails(monkeypatch, capsys, tmp_path, outcomes, status):
    cells = [f"cell{n}" for n in range(len(outcomes))]
    monkeypatch.setattr(lvs, "check", checked(dict(zip(cells, outcomes))))
    argv = [*cells, "--gds", f"{tmp_path}/{{cell}}.gds", "--schematics", str(tmp_path), "--out", str(tmp_path / "lvs")]
    assert lvs.main(argv) == status

    said = {"pass": ["PASS  lvs {cell}"],
            "fail": ["FAIL  lvs {cell}", "      the kit's deck finds {cell} unlike its schematic"],
            "error": ["FAIL  lvs {cell}", f"      cannot run: no layout {tmp_path}/{{cell}}.gds"]}
    assert capsys.readouterr().out.splitlines() == [line.format(cell=cell) for cell, outcome in zip(cells, outcomes)
                                                     for line in said[outcome]]
