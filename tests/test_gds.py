import klayout.db as db
import pytest

POLY, ACTIV, POLYRES, NBULAY, NSD, PSD, EXTBLOCK, RECOG, TEXT = (
    (5, 0), (1, 0), (128, 0), (32, 0), (7, 0), (14, 0), (111, 0), (99, 31), (63, 0))
LABELS = [(8, 25), (10, 25), (30, 25)]

# fingers, body resistors, isolboxes and the top cell's labels of each cell
EXPECTED = {
    "isolated_switch_bottom": (160, 1, 1, {"d", "g", "s", "w", "sub"}),
    "isolated_switch_top": (240, 1, 1, {"d", "g", "s", "w", "sub"}),
    "isolated_switch_small": (4, 1, 1, {"d", "g", "s", "w", "sub"}),
    "stacked_pair": (400, 2, 2, {"d", "int", "g", "vg_top", "vss"}),
}


def regions(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


@pytest.mark.parametrize("name", EXPECTED)
def test_devices_and_labels(built, name):
    layout = db.Layout()
    layout.read(str(built("gds", f"{name}.gds")))
    cell = layout.cell(name)
    assert cell is not None, f"no top cell {name}"
    fingers, resistors, isolboxes, ports = EXPECTED[name]

    gates = regions(layout, cell, POLY) & regions(layout, cell, ACTIV)
    assert gates.count() == fingers
    assert regions(layout, cell, POLYRES).count() == resistors
    assert regions(layout, cell, NBULAY).count() == isolboxes

    # markers that Magic does not write
    assert regions(layout, cell, RECOG).count() == isolboxes
    marks = [text.string for text in db.Texts(cell.shapes(layout.layer(*TEXT))).each()]
    assert marks.count("isolbox") == isolboxes
    rhigh = regions(layout, cell, POLYRES)
    assert regions(layout, cell, NSD).interacting(rhigh).count() == resistors
    assert (rhigh.sized(180) - regions(layout, cell, EXTBLOCK)).is_empty()

    labels = set()
    for layer in LABELS:
        labels |= {text.string for text in db.Texts(cell.shapes(layout.layer(*layer))).each()}
    assert labels == ports
