"""Finishing Magic's GDS with KLayout: the marker layers that Magic does not write."""

import klayout.db as db

POLY, POLYRES, PSD, NSD, EXTBLOCK = (5, 0), (128, 0), (14, 0), (7, 0), (111, 0)
NBULAY, NWELL, DIODE_RECOG, TEXT = (32, 0), (31, 0), (99, 31), (63, 0)


def _region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


def _um(layout, value):
    return int(round(value / layout.dbu))


def finish(source, target, name):
    """Add nSD and EXTBlock over each rhigh, and the isolbox's recognition layer and text."""
    layout = db.Layout()
    layout.read(str(source))
    if not layout.has_cell(name):
        raise ValueError(f"{source} holds no cell {name}")
    top = layout.cell(name)

    # rhigh: nSD equal to pSD (Rhi.b), EXTBlock 0.18 um or more around the poly (Rhi.e)
    body = _region(layout, top, POLYRES)
    resistors = (_region(layout, top, POLY).interacting(body) + body).merged().sized(_um(layout, 0.18))
    top.shapes(layout.layer(*NSD)).insert(resistors)
    top.shapes(layout.layer(*EXTBLOCK)).insert(resistors.sized(_um(layout, 0.02)))

    # isolbox: the NWell ring over each buried layer is its recognition shape, marked by a text
    wells = _region(layout, top, NWELL)
    count = 0
    for buried in _region(layout, top, NBULAY).each():
        ring = wells.interacting(db.Region(buried))
        if ring.is_empty():
            raise ValueError(f"{name}: an nBuLay at {buried.bbox()} has no NWell ring")
        top.shapes(layout.layer(*DIODE_RECOG)).insert(ring)
        box = ring.bbox()
        inner = db.Region(buried).bbox()
        top.shapes(layout.layer(*TEXT)).insert(db.Text("isolbox", (box.left + inner.left) // 2, box.center().y))
        count += 1
    layout.write(str(target))
    return count
