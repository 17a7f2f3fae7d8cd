"""The kit's inductor2 PCell, drawn by KLayout and measured from the GDS it writes."""

import math
import numbers
import os
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import numpy

from . import filament, values
from . import stack as layer_stack
from . import winding as windings

SCRIPT = Path(__file__).with_name("inductor2_pcell.py")
TIMEOUT_S = 120
MAX_TURNS = 3

# Drawn at this diameter the PCell falls back to its own minimum
PROBE_DIAMETER = 1e-6

TOP_METAL2 = (134, 0)
TOP_METAL1 = (126, 0)
TOP_VIA2 = (133, 0)
PINS = {"TopMetal1": (126, 2), "TopMetal2": (134, 2)}
IND = (27, 0)
NOFILL = (148, 0)
NOFILL_DATATYPE = 23
VIA = "TopVia2"

# Cuts closer than this, edge to edge, belong to one array
ARRAY_GAP = 2e-6

# Filaments across each lead's width for the mutual of the two
FILAMENTS = 8

# Sides of a crossover count as parallel to this sine of the angle between them
PARALLEL = 1e-3


class PcellError(ValueError):
    """An inductor2 PCell that can't be drawn or read, with the input or file that is wrong."""


def _size(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise PcellError(f"{name}: expected a length in metres, got {value!r}")
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise PcellError(f"{name}: {value!r} m must be a positive length")
    return value


def _turns(value):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or not 1 <= value <= MAX_TURNS:
        raise PcellError(f"turns: expected a whole number from 1 to {MAX_TURNS}, got {value!r}")
    return int(value)


def _frequency(frequency):
    return values.frequency(frequency, PcellError)


def _micrometres(value):
    return f"{value * 1e6:.9g}"


@dataclass(frozen=True)
class Lead:
    """One lead from its pin to the winding, lengths in metres and points (x, y) on its centre line.

    The length runs from the pin's outer edge, where the lead's shape ends, to where its TopVia2 array
    starts, plus a third of the array's length along the lead, as the current leaves through the array
    spread along it. A TopMetal2 lead (1 turn) has no array and ends where it meets the turn.
    """
    layer: str
    pin: tuple
    start: tuple
    end: tuple
    length: float
    width: float


@dataclass(frozen=True)
class Array:
    """TopVia2 cuts grouped into one array, with the box (left, bottom, right, top) around them in metres."""
    cuts: int
    box: tuple


@dataclass(frozen=True)
class Crossover:
    """A TopMetal1 strip between two via arrays, its centre line clipped to the stretch between them.

    Its squares follow that centre line, each piece over its own width across the strip, plus each bend's
    own count from bend_squares(): the current cuts the inner corner, which the centre line does not.
    """
    shape: tuple
    arrays: tuple
    centre_line: tuple
    widths: tuple
    bends: tuple
    squares: float

    @property
    def length(self):
        points = numpy.array(self.centre_line)
        return float(numpy.linalg.norm(numpy.diff(points, axis=0), axis=1).sum())


@dataclass(frozen=True)
class Drawn:
    """What the PCell drew, in metres: the turns on TopMetal2 (leads left out), the leads on the pins'
    layer with their centre-to-centre pitch, the TopMetal1 crossovers, the TopVia2 arrays and the area (m2)
    of the union of its IND and nofill marks.

    The inner diameter is measured flat to flat on the innermost turn's inner edge, as the PCell raises a
    diameter under its minimum to that minimum while its label still shows the one asked for.
    """
    path: Path
    inner_diameter: float
    turns: int
    turn_shapes: tuple
    lead_layer: str
    leads: tuple
    lead_pitch: float
    crossovers: tuple
    arrays: tuple
    keep_out_area: float


def draw(width, spacing, diameter, turns, path):
    """Draw the kit's inductor2 into a GDS file with KLayout; sizes in metres."""
    width = _size("width", width)
    spacing = _size("spacing", spacing)
    diameter = _size("diameter", diameter)
    turns = _turns(turns)
    path = Path(path)
    executable = shutil.which("klayout")
    if executable is None:
        raise PcellError(f"{path}: klayout is not on PATH, so the inductor2 PCell can't be drawn")
    path.parent.mkdir(parents=True, exist_ok=True)
    # a name of its own, so that two draws of one file at once do not move each other's
    handle, name = tempfile.mkstemp(dir=path.parent, prefix=path.name + ".", suffix=".new")
    os.close(handle)
    staged = Path(name)
    staged.unlink()

    values = {"w": _micrometres(width) + "u", "s": _micrometres(spacing) + "u", "d": _micrometres(diameter) + "u",
              "nr": str(turns), "out": str(staged)}
    command = [executable, "-zz"]
    for name, value in values.items():
        command += ["-rd", f"{name}={value}"]
    command += ["-r", str(SCRIPT)]
    asked = " ".join(f"{name}={value}" for name, value in values.items() if name != "out")
    # The kit's PCell library writes its preprocessed modules into the temporary folder under fixed names,
    # so draws running at once would overwrite each other's; each gets a folder of its own.
    with tempfile.TemporaryDirectory(prefix="inductor2_") as scratch:
        environment = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"), OMP_NUM_THREADS="1",
                           TMPDIR=scratch)
        try:
            done = subprocess.run(command, capture_output=True, text=True, env=environment, timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            staged.unlink(missing_ok=True)
            raise PcellError(f"{path}: klayout ran past {TIMEOUT_S} s drawing inductor2 {asked}") from None
    if done.returncode != 0 or not staged.is_file():
        staged.unlink(missing_ok=True)
        tail = (done.stderr.strip() or done.stdout.strip() or "nothing on stderr")[-600:]
        raise PcellError(f"{path}: klayout exited {done.returncode} drawing inductor2 {asked}: {tail}")
    os.replace(staged, path)
    return path


def _polygons(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    found = []
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_polygon() or shape.is_box() or shape.is_path():
            found.append(shape.polygon.transformed(shapes.trans()))
        shapes.next()
    return found


def _region(polygons):
    region = db.Region()
    for polygon in polygons:
        region.insert(polygon)
    return region


def _hull(polygon, scale):
    return tuple((point.x * scale, point.y * scale) for point in polygon.each_point_hull())


def _box(box, scale):
    return (box.left * scale, box.bottom * scale, box.right * scale, box.top * scale)


def _at(box, scale):
    left, bottom, right, top = (value * 1e6 for value in _box(box, scale))
    return f"({left:.3f}, {bottom:.3f}; {right:.3f}, {top:.3f}) um"


def _centre_crossings(path, turns, scale):
    """Inner diameter and turn count from the turns' crossings of the horizontal line through their centre."""
    bounds = _region(turns).bbox()
    middle = bounds.center()
    line = db.Region(db.Box(bounds.left - 1, middle.y - 1, bounds.right + 1, middle.y + 1))
    pieces = [polygon.bbox() for polygon in (line & _region(turns)).each()]
    if any(piece.left <= middle.x <= piece.right for piece in pieces):
        raise PcellError(f"{path}: the TopMetal2 turns cover their own centre at "
                         f"({middle.x * scale * 1e6:.3f}, {middle.y * scale * 1e6:.3f}) um")
    right = sorted(piece.left for piece in pieces if piece.left > middle.x)
    left = sorted(piece.right for piece in pieces if piece.right < middle.x)
    if not right or len(right) != len(left):
        raise PcellError(f"{path}: the TopMetal2 turns cross their centre line {len(left)} times on the left "
                         f"and {len(right)} on the right")
    return (right[0] - left[-1]) * scale, len(right)


def _arrays(path, cuts, metal, scale):
    """Cuts grouped by the TopMetal1 shape they land on and by distance.

    Each array comes as (index of its TopMetal1 shape, Array, box around its cuts in database units).
    """
    gap = max(1, round(ARRAY_GAP / scale / 2))
    clusters = list(_region(cuts).sized(gap).merged().each())
    groups = {}
    for cut in cuts:
        centre = cut.bbox().center()
        owners = [index for index, polygon in enumerate(metal) if polygon.inside(centre)]
        if not owners:
            raise PcellError(f"{path}: the TopVia2 cut at ({centre.x * scale * 1e6:.3f}, "
                             f"{centre.y * scale * 1e6:.3f}) um lands on no TopMetal1 shape")
        cluster = next(index for index, polygon in enumerate(clusters) if polygon.inside(centre))
        groups.setdefault((owners[0], cluster), []).append(cut.bbox())
    arrays = []
    for (owner, _), boxes in sorted(groups.items()):
        around = db.Box()
        for box in boxes:
            around += box
        arrays.append((owner, Array(len(boxes), _box(around, scale)), around))
    return arrays


def _lead(path, pin, shapes, layer, turns, arrays, scale):
    touching = [index for index, polygon in enumerate(shapes) if polygon.touches(pin)]
    where = f"the {layer} pin at {_at(pin, scale)}"
    if len(touching) != 1:
        raise PcellError(f"{path}: {where} touches {len(touching)} {layer} shapes, not one lead")
    shape = shapes[touching[0]]
    if not shape.is_box():
        raise PcellError(f"{path}: the lead on {where} is not a rectangle")
    box = shape.bbox()

    # Axis 1 runs along y; sign +1 when the lead leaves its pin towards larger coordinates
    axis = 1 if box.height() >= box.width() else 0
    low, high = (box.bottom, box.top) if axis else (box.left, box.right)
    sign = 1 if (pin.center().y if axis else pin.center().x) < (low + high) / 2 else -1
    pin_edge = (pin.bottom if axis else pin.left) if sign > 0 else (pin.top if axis else pin.right)

    if layer == "TopMetal1":
        own = [(array, around) for owner, array, around in arrays if owner == touching[0]]
        if len(own) != 1:
            raise PcellError(f"{path}: the lead on {where} holds {len(own)} TopVia2 arrays, not one")
        _, around = own[0]
        near, far = (around.bottom, around.top) if axis else (around.left, around.right)
        if sign < 0:
            near, far = far, near
        end = near + (far - near) / 3
    else:
        met = (db.Region(shape).sized(1) & _region(turns)).bbox()
        if met.empty():
            raise PcellError(f"{path}: the lead on {where} meets no TopMetal2 turn")
        end = (met.bottom if axis else met.left) if sign > 0 else (met.top if axis else met.right)

    across = box.center().x if axis else box.center().y
    start_point = (across, pin_edge) if axis else (pin_edge, across)
    end_point = (across, end) if axis else (end, across)
    width = box.width() if axis else box.height()
    return Lead(layer, _box(pin, scale), tuple(value * scale for value in start_point),
                tuple(value * scale for value in end_point), abs(end - pin_edge) * scale, width * scale), axis


def _digamma(x):
    total = 0.0
    while x < 6:
        total -= 1 / x
        x += 1
    inverse = 1 / (x * x)
    return total + math.log(x) - 0.5 / x - inverse * (1 / 12 - inverse * (1 / 120 - inverse / 252))


def bend_squares(angle):
    """Squares that a bend by this angle (radians) adds to the count along its centre line, negative.

    From the Schwarz-Christoffel map of a strip of one width bent by the angle, both arms long against the
    width: -0.441 at 90 degrees (the corner square's 0.559), -0.089 at 45.
    """
    part = angle / math.pi
    if not 0 <= part < 1:
        raise PcellError(f"angle: a bend of {math.degrees(angle):.1f} degrees is outside 0 to 180")
    if part == 0:
        return 0.0
    euler = -_digamma(1.0)
    beta = (_digamma(1 - part / 2) - _digamma((1 - part) / 2)) / 2
    return math.tan(angle / 2) + 2 / math.pi * (math.log(2) + euler + _digamma(1 - part) - beta)


def _strip(points):
    """Centre line and piece widths of a strip whose two sides run parallel from one end edge to the other.

    Of the ways to cut the outline into two sides at opposite edges, the strip's is the one whose paired
    pieces are all parallel and lie closest together.
    """
    count = len(points)
    if count % 2 or count < 4:
        return None
    half = count // 2
    best = None
    for first in range(half):
        side = points[[(first + 1 + k) % count for k in range(half)]]
        other = points[[(first - k) % count for k in range(half)]]
        along = numpy.diff(side, axis=0)
        facing = numpy.diff(other, axis=0)
        lengths = numpy.linalg.norm(along, axis=1)
        sines = numpy.abs(along[:, 0] * facing[:, 1] - along[:, 1] * facing[:, 0]) / (
            lengths * numpy.linalg.norm(facing, axis=1))
        if numpy.any(sines > PARALLEL):
            continue
        offset = other[:-1] - side[:-1]
        widths = numpy.abs(along[:, 0] * offset[:, 1] - along[:, 1] * offset[:, 0]) / lengths
        if best is None or widths.max() < best[1].max():
            best = ((side + other) / 2, widths)
    return best


def _crossover(path, polygon, own, scale):
    where = f"the TopMetal1 crossover at {_at(polygon.bbox(), scale)}"
    if len(own) != 2:
        raise PcellError(f"{path}: {where} holds {len(own)} TopVia2 arrays, not two")
    if polygon.holes():
        raise PcellError(f"{path}: {where} has a hole")
    points = numpy.array([(point.x, point.y) for point in polygon.each_point_hull()], dtype=float)
    strip = _strip(points)
    if strip is None:
        raise PcellError(f"{path}: {where} is not a strip with parallel sides")
    line, widths = strip

    # The array nearer each end holds that end; the line starts where the array's far side projects on it
    corners = [numpy.array([(box.left, box.bottom), (box.left, box.top), (box.right, box.bottom),
                            (box.right, box.top)], dtype=float) for _, box in own]
    centres = [numpy.mean(corner, axis=0) for corner in corners]
    straight = (numpy.linalg.norm(centres[0] - line[0]) + numpy.linalg.norm(centres[1] - line[-1])
                <= numpy.linalg.norm(centres[0] - line[-1]) + numpy.linalg.norm(centres[1] - line[0]))
    first, last = (corners[0], corners[1]) if straight else (corners[1], corners[0])
    pieces = numpy.linalg.norm(numpy.diff(line, axis=0), axis=1)
    total = pieces.sum()
    start = numpy.max((first - line[0]) @ ((line[1] - line[0]) / pieces[0]))
    stop = total - numpy.max((last - line[-1]) @ ((line[-2] - line[-1]) / pieces[-1]))
    if not stop > start:
        raise PcellError(f"{path}: the two TopVia2 arrays of {where} leave no strip between them")

    kept, kept_widths, directions = [], [], []
    squares = 0.0
    position = 0.0
    for index, piece in enumerate(pieces):
        low, high = max(start, position), min(stop, position + piece)
        if high > low:
            step = (line[index + 1] - line[index]) / piece
            if not kept:
                kept.append(line[index] + step * (low - position))
            kept.append(line[index] + step * (high - position))
            kept_widths.append(float(widths[index]) * scale)
            directions.append(step)
            squares += (high - low) / widths[index]
        position += piece

    bends = tuple(math.acos(min(1.0, float(before @ after))) for before, after in zip(directions, directions[1:]))
    squares += sum(bend_squares(angle) for angle in bends)
    return Crossover(_hull(polygon, scale), tuple(array for array, _ in own),
                     tuple((float(x) * scale, float(y) * scale) for x, y in kept), tuple(kept_widths), bends,
                     float(squares))


def read(path):
    """Measure a GDS written by draw(): diameter, turns, leads, crossovers, via arrays and keep-out."""
    path = Path(path)
    if not path.is_file():
        raise PcellError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise PcellError(f"{path}: not a readable GDS ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise PcellError(f"{path}: expected one top cell, found {len(tops)}")
    cell = tops[0]
    scale = layout.dbu * 1e-6

    top_metal2 = _polygons(layout, cell, TOP_METAL2)
    top_metal1 = _polygons(layout, cell, TOP_METAL1)
    pins = {name: [polygon.bbox() for polygon in _polygons(layout, cell, layer)] for name, layer in PINS.items()}
    if not top_metal2:
        raise PcellError(f"{path}: no TopMetal2 (134/0) shapes, so no turns")

    pinned = [name for name, boxes in pins.items() if boxes]
    if len(pinned) > 1:
        raise PcellError(f"{path}: lead pins on both TopMetal1 (126/2) and TopMetal2 (134/2)")
    lead_layer = pinned[0] if pinned else None
    if lead_layer == "TopMetal2":
        turn_polygons = [polygon for polygon in top_metal2
                         if not any(polygon.touches(pin) for pin in pins["TopMetal2"])]
    else:
        turn_polygons = top_metal2
    if not turn_polygons:
        raise PcellError(f"{path}: every TopMetal2 (134/0) shape touches a pin, so no turns")
    inner_diameter, turns = _centre_crossings(path, turn_polygons, scale)

    if turns >= 2 and not top_metal1:
        raise PcellError(f"{path}: no TopMetal1 (126/0) shapes, where the leads of {turns} turns run")
    if lead_layer is None:
        raise PcellError(f"{path}: no lead pins on TopMetal1 (126/2) or TopMetal2 (134/2)")
    if len(pins[lead_layer]) != 2:
        raise PcellError(f"{path}: {len(pins[lead_layer])} {lead_layer} pins, not the two of the leads")

    arrays = _arrays(path, _polygons(layout, cell, TOP_VIA2), top_metal1, scale)
    lead_shapes = top_metal1 if lead_layer == "TopMetal1" else top_metal2
    measured = [_lead(path, pin, lead_shapes, lead_layer, turn_polygons, arrays, scale)
                for pin in sorted(pins[lead_layer], key=lambda box: (box.left, box.bottom))]
    leads = tuple(lead for lead, _ in measured)
    axes = {axis for _, axis in measured}
    if len(axes) != 1:
        raise PcellError(f"{path}: the two leads do not run parallel")
    axis = axes.pop()
    lead_pitch = abs(leads[0].start[1 - axis] - leads[1].start[1 - axis])

    lead_indexes = {index for index, polygon in enumerate(top_metal1)
                    if lead_layer == "TopMetal1" and any(polygon.touches(pin) for pin in pins["TopMetal1"])}
    crossovers = tuple(_crossover(path, polygon, [(array, around) for owner, array, around in arrays
                                                  if owner == index], scale)
                       for index, polygon in enumerate(top_metal1) if index not in lead_indexes)

    marks = [IND, NOFILL] + [(info.layer, info.datatype) for info in layout.layer_infos()
                             if info.datatype == NOFILL_DATATYPE]
    keep_out = _region([polygon for mark in marks for polygon in _polygons(layout, cell, mark)]).merged()
    if keep_out.is_empty():
        raise PcellError(f"{path}: no IND (27/0) or nofill marks, so no keep-out area")

    return Drawn(path, inner_diameter, turns, tuple(_hull(polygon, scale) for polygon in turn_polygons),
                 lead_layer, leads, lead_pitch, crossovers, tuple(array for _, array, _ in arrays),
                 keep_out.area() * scale ** 2)


def _drawn(value):
    if not isinstance(value, Drawn):
        raise PcellError(f"drawn: expected what read() returns, got {value!r}")
    return value


def lead_inductance(drawn, stack=None):
    """Loop inductance of the two leads carrying opposite currents, L_a + L_b - 2 M, from partial inductances.

    Each lead is a bar as long as its counted length; the mutual is the mean over filaments across both widths.
    """
    _drawn(drawn)
    stack = stack or layer_stack.load()
    thickness = stack.conductor(drawn.lead_layer).thickness
    ends = []
    for lead in drawn.leads:
        start, end = numpy.array(lead.start), numpy.array(lead.end)
        along = (end - start) / lead.length
        across = numpy.array([-along[1], along[0]])
        offsets = ((numpy.arange(FILAMENTS) + 0.5) / FILAMENTS - 0.5) * lead.width
        flat = [start + offsets[:, None] * across, end + offsets[:, None] * across]
        ends.append([numpy.column_stack([points, numpy.zeros(FILAMENTS)]) for points in flat])
    (start_a, end_a), (start_b, end_b) = ends
    mutual = filament.mutual_filaments(start_a[:, None], end_a[:, None], start_b[None], end_b[None]).mean()
    selves = sum(filament.bar_self(lead.length, lead.width, thickness) for lead in drawn.leads)
    return float(selves - 2 * mutual)


def figures(drawn, frequency, stack=None):
    """Resistances (ohm), the leads' loop inductance (H) and the keep-out area (m2) of what the PCell drew.

    Metal is sheet resistance x squares x skin factor; each TopVia2 array is in series in the winding's path,
    its cuts in parallel.
    """
    _drawn(drawn)
    frequency = _frequency(frequency)
    stack = stack or layer_stack.load()

    lead_metal = stack.conductor(drawn.lead_layer)
    lead_dc = tuple(lead_metal.sheet_resistance * lead.length / lead.width for lead in drawn.leads)
    lead_skin = windings.skin_factor(lead_metal, frequency)
    crossing = stack.conductor("TopMetal1")
    crossover_dc = crossing.sheet_resistance * sum(crossover.squares for crossover in drawn.crossovers)
    via = stack.via(VIA)

    return {"lead_resistance_dc": lead_dc,
            "lead_resistance_ac": tuple(value * lead_skin for value in lead_dc),
            "leads_resistance_dc": sum(lead_dc),
            "leads_resistance_ac": sum(lead_dc) * lead_skin,
            "crossover_resistance_dc": crossover_dc,
            "crossover_resistance_ac": crossover_dc * windings.skin_factor(crossing, frequency),
            "array_resistance": sum((via.resistance / array.cuts for array in drawn.arrays), 0.0),
            "lead_inductance": lead_inductance(drawn, stack),
            "keep_out_area": drawn.keep_out_area}


def name(width, spacing, diameter, turns):
    """The GDS file name of one set of PCell values."""
    sizes = [_micrometres(_size(label, value)) for label, value in
             (("width", width), ("spacing", spacing), ("diameter", diameter))]
    return "inductor2_w{}_s{}_d{}_n{}.gds".format(*sizes, _turns(turns))


def instance(width, spacing, diameter, turns, folder):
    """The PCell at these values, drawn into folder unless its GDS is there already, then read."""
    path = Path(folder) / name(width, spacing, diameter, turns)
    if not path.is_file():
        draw(width, spacing, diameter, turns, path)
    return read(path)


def minimum_diameter(width, spacing, turns, folder):
    """The PCell's smallest inner diameter (m) for a width, spacing and turns; it draws any smaller one at this."""
    return instance(width, spacing, PROBE_DIAMETER, turns, folder).inner_diameter
