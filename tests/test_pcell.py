import math

import klayout.db as db
import numpy
import pytest

from aquastack.design import pcell
from aquastack.design import stack as layer_stack
from aquastack.design import winding as windings
from aquastack.design.pcell import PcellError

UM = 1e-6
MU0 = 4e-7 * math.pi

# TopMetal1's RPSQ and TopVia2's RPV in the kit's ITF
SHEET = 0.018
CUT = 1.1


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("pcell")


@pytest.fixture(scope="module")
def choke(folder):
    return pcell.instance(10 * UM, 2.1 * UM, 117.6 * UM, 2, folder)


def inside(x, y, outline):
    result = numpy.zeros(x.shape, dtype=bool)
    for (x1, y1), (x2, y2) in zip(outline, numpy.roll(outline, -1, axis=0)):
        if y1 != y2:
            crossing = x1 + (y - y1) * (x2 - x1) / (y2 - y1)
            result ^= ((y1 > y) != (y2 > y)) & (x < crossing)
    return result


def laplace_squares(outline, high, low, step=0.25 * UM, samples=4):
    """Squares of a sheet shaped like outline between two boxes held at fixed potentials, by conjugate gradients.

    A cell conducts by its share inside the outline (sampled samples x samples), two neighbours by the harmonic
    mean of their shares, so that the diagonal's staircase does not thin the strip. Cell edges fall on the
    first box's corner.
    """
    outline = numpy.asarray(outline)
    start = numpy.asarray(high[:2])
    corner = start - step * (numpy.ceil((start - outline.min(axis=0)) / step) + 2)
    counts = numpy.ceil((outline.max(axis=0) - corner) / step).astype(int) + 2
    x, y = numpy.meshgrid(*(corner[axis] + step * (numpy.arange(counts[axis]) + 0.5) for axis in (0, 1)))
    offsets = ((numpy.arange(samples) + 0.5) / samples - 0.5) * step
    share = sum(inside(x + a, y + b, outline) for a in offsets for b in offsets) / samples ** 2
    links = []
    for axis in (0, 1):
        next_share = numpy.roll(share, -1, axis)
        links.append(2 * share * next_share / numpy.maximum(share + next_share, 1e-300))

    def held(box):
        return (share > 0) & (x > box[0]) & (x < box[2]) & (y > box[1]) & (y < box[3])

    source, sink = held(high), held(low)
    free = (share > 0) & ~source & ~sink

    def outflow(potential):
        total = numpy.zeros_like(potential)
        for axis, link in enumerate(links):
            current = link * (potential - numpy.roll(potential, -1, axis))
            total += current - numpy.roll(current, 1, axis)
        return total

    rhs = -(free * outflow(source * 1.0))
    potential = numpy.zeros_like(rhs)
    residual, direction = rhs.copy(), rhs.copy()
    norm = numpy.sum(residual ** 2)
    for _ in range(20000):
        image = free * outflow(free * direction)
        alpha = norm / numpy.sum(direction * image)
        potential += alpha * direction
        residual -= alpha * image
        new = numpy.sum(residual ** 2)
        if new < 1e-20 * numpy.sum(rhs ** 2):
            break
        direction = residual + new / norm * direction
        norm = new
    else:
        raise AssertionError("conjugate gradients did not converge")
    return 1 / numpy.sum(source * outflow(free * potential + source))


def test_lead_resistance_by_hand(choke):
    # The lead (1.05, -1; 11.05, 52.1) um runs from its pin edge at y = -1 um to the array's first row at
    # y = 42.73 um, and a third of the array's 5 rows (4 x 1.96 + 0.9 um) counts too
    length = 42.73 + 1.0 + (4 * 1.96 + 0.9) / 3
    hand = SHEET * length / 10.0
    assert pcell.figures(choke, 0.0)["lead_resistance_dc"] == pytest.approx((hand, hand), rel=0.01)


@pytest.mark.parametrize("width, per_side", [(10, 5), (13, 6)])
def test_crossover_and_arrays_against_second_method(folder, width, per_side):
    drawn = pcell.instance(width * UM, 2.1 * UM, 117.6 * UM, 2, folder)
    figures = pcell.figures(drawn, 0.0)
    (crossover,) = drawn.crossovers
    squares = laplace_squares(crossover.shape, *(array.box for array in crossover.arrays))
    assert figures["crossover_resistance_dc"] == pytest.approx(SHEET * squares, rel=0.05)

    # Two lead arrays and the crossover's two, in series
    assert figures["array_resistance"] == pytest.approx(4 * CUT / per_side ** 2, rel=0.05)


@pytest.mark.parametrize("width, per_side", [(10, 5), (13, 6)])
def test_cut_count(folder, width, per_side):
    # At 13 um the drawn lead array runs from x = 2.2 to 12.9 um in a lead from 1.05 to 14.05 um: six 0.9 um
    # cuts at a 1.96 um pitch (5 x 1.96 + 0.9 = 10.7 um) and six rows. A seventh would span 12.66 um and
    # leave 0.17 um of metal a side, under the deck's 0.5 um TopVia2 enclosure (TV2.c)
    drawn = pcell.instance(width * UM, 2.1 * UM, 117.6 * UM, 2, folder)
    span = ((per_side - 1) * 1.96 + 0.9) * UM
    for array in drawn.arrays:
        left, bottom, right, top = array.box
        assert array.cuts == per_side ** 2
        assert (right - left, top - bottom) == pytest.approx((span, span), abs=1e-9)


def test_lead_loop_inductance_against_grover(choke):
    lead = choke.leads[0]
    length, width, pitch = lead.length, lead.width, choke.lead_pitch
    thickness = layer_stack.load().conductor("TopMetal1").thickness
    size = width + thickness
    self_partial = MU0 * length / (2 * math.pi) * (math.log(2 * length / size) + 0.5 + 0.2235 * size / length)

    # Geometric mean distance of two equal tapes side by side, then Grover's two parallel filaments at it
    def primitive(u):
        return u * u * math.log(u) / 2 - 0.75 * u * u

    distance = math.exp((primitive(pitch + width) - 2 * primitive(pitch) + primitive(pitch - width)) / width ** 2)
    ratio = length / distance
    mutual = MU0 * length / (2 * math.pi) * (math.asinh(ratio) - math.sqrt(1 + 1 / ratio ** 2) + 1 / ratio)
    assert pcell.figures(choke, 2.4e9)["lead_inductance"] == pytest.approx(2 * (self_partial - mutual), rel=0.03, abs=0)


def test_diameter_under_minimum_drawn_at_minimum(folder):
    least = pcell.minimum_diameter(10 * UM, 2.1 * UM, 2, folder)
    under = pcell.instance(10 * UM, 2.1 * UM, least - 0.5 * UM, 2, folder)
    at = pcell.instance(10 * UM, 2.1 * UM, least, 2, folder)
    assert under.inner_diameter == pytest.approx(least, abs=2e-9)
    assert abs(under.inner_diameter - (least - 0.5 * UM)) > 0.4 * UM
    assert at.inner_diameter == pytest.approx(least, abs=2e-9)


def test_one_and_three_turns(folder):
    one = pcell.instance(10 * UM, 2.1 * UM, 117.6 * UM, 1, folder)
    assert (one.turns, one.lead_layer, one.crossovers, one.arrays) == (1, "TopMetal2", (), ())

    # From the pin edge at y = -1 um to the turn's outer edge at y = 30 um
    assert [lead.length for lead in one.leads] == pytest.approx([31 * UM, 31 * UM])

    three = pcell.instance(10 * UM, 2.1 * UM, 117.6 * UM, 3, folder)
    assert (three.turns, len(three.crossovers), [array.cuts for array in three.arrays]) == (3, 2, [25] * 6)


def test_keep_out_area_by_hand(choke):
    # The marks are one regular octagon 221.84 um flat to flat
    hand = 2 * (math.sqrt(2) - 1) * (221.84 * UM) ** 2
    assert hand == pytest.approx(0.0408e-6, rel=1e-3)
    assert choke.keep_out_area == pytest.approx(hand, rel=1e-3)
    assert pcell.figures(choke, 2.4e9)["keep_out_area"] == choke.keep_out_area


def test_missing_gds_fails(tmp_path):
    with pytest.raises(PcellError, match=r"none\.gds: no such GDS file"):
        pcell.read(tmp_path / "none.gds")


def test_gds_without_lead_layer_fails(choke, tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    shapes = layout.create_cell("choke").shapes(layout.layer(134, 0))
    for outline in choke.turn_shapes:
        shapes.insert(db.DPolygon([db.DPoint(x / UM, y / UM) for x, y in outline]))
    path = tmp_path / "turns_only.gds"
    layout.write(str(path))
    with pytest.raises(PcellError, match=r"turns_only\.gds: no TopMetal1 \(126/0\) shapes"):
        pcell.read(path)


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    with pytest.raises(PcellError, match=r"garbled\.gds: not a readable GDS"):
        pcell.read(path)


def test_missing_klayout_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(PcellError, match="klayout is not on PATH"):
        pcell.draw(10 * UM, 2.1 * UM, 117.6 * UM, 2, tmp_path / "choke.gds")


def test_failed_draw_leaves_no_file(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    path = tmp_path / "choke.gds"
    with pytest.raises(PcellError, match=r"choke\.gds: klayout exited 1 .*sg13g2_pycell_lib"):
        pcell.draw(10 * UM, 2.1 * UM, 117.6 * UM, 2, path)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("turns, lead_metal", [(1, "TopMetal2"), (2, "TopMetal1")])
def test_resistances_at_the_frequency_take_each_metal_skin_factor(folder, turns, lead_metal):
    stack = layer_stack.load()
    figures = pcell.figures(pcell.instance(10 * UM, 2.1 * UM, 117.6 * UM, turns, folder), 2.4e9, stack)
    lead = windings.skin_factor(stack.conductor(lead_metal), 2.4e9)
    crossing = windings.skin_factor(stack.conductor("TopMetal1"), 2.4e9)
    assert figures["leads_resistance_ac"] == pytest.approx(figures["leads_resistance_dc"] * lead, rel=1e-12)
    assert figures["lead_resistance_ac"] == pytest.approx([value * lead for value in figures["lead_resistance_dc"]],
                                                          rel=1e-12)
    assert figures["crossover_resistance_ac"] == pytest.approx(figures["crossover_resistance_dc"] * crossing, rel=1e-12)


def test_lead_loop_inductance_is_converged_in_filaments(choke, monkeypatch):
    drawn = pcell.lead_inductance(choke)
    monkeypatch.setattr(pcell, "FILAMENTS", 32)
    assert drawn == pytest.approx(pcell.lead_inductance(choke), rel=0.002, abs=0)


def test_minimum_of_the_smallest_choke(folder):
    # one turn of 6 um: the smallest minimum of the study's sizes
    assert pcell.minimum_diameter(6 * UM, 2.1 * UM, 1, folder) == pytest.approx(34.08 * UM, abs=1e-9)


@pytest.mark.parametrize("values, words", [
    ((-1e-5, 2.1 * UM, 117.6 * UM, 2), r"width: -1e-05 m must be a positive length"),
    ((10 * UM, 0.0, 117.6 * UM, 2), r"spacing: 0.0 m must be a positive length"),
    ((10 * UM, 2.1 * UM, float("nan"), 2), r"diameter: nan m"),
    ((10 * UM, 2.1 * UM, 117.6 * UM, 4), r"turns: expected a whole number from 1 to 3, got 4"),
    ((10 * UM, 2.1 * UM, 117.6 * UM, 2.5), r"turns: expected a whole number from 1 to 3, got 2.5"),
    ((True, 2.1 * UM, 117.6 * UM, 2), r"width: expected a length in metres, got True"),
    ((10 * UM, 2.1 * UM, 117.6 * UM, 0), r"turns: expected a whole number from 1 to 3, got 0"),
])
def test_bad_values_fail(tmp_path, values, words):
    with pytest.raises(PcellError, match=words):
        pcell.instance(*values, tmp_path)


@pytest.mark.parametrize("frequency, words", [(-1.0, "is negative"), (math.nan, "expected hertz")])
def test_bad_frequency_fails(choke, frequency, words):
    with pytest.raises(PcellError, match=f"^frequency: .*{words}"):
        pcell.figures(choke, frequency)


def test_each_draw_writes_under_a_name_of_its_own(tmp_path, monkeypatch):
    # two draws of one file at once must not share the staged file, or one moves the other's away
    run, outputs = pcell.subprocess.run, []

    def record(command, **options):
        outputs.append(next(part for part in command if part.startswith("out=")))
        return run(command, **options)

    monkeypatch.setattr(pcell.subprocess, "run", record)
    path = tmp_path / "choke.gds"
    for _ in range(2):
        pcell.draw(10 * UM, 2.1 * UM, 117.6 * UM, 2, path)
    assert len(set(outputs)) == 2
    assert pcell.read(path).inner_diameter == pytest.approx(117.6 * UM, abs=1e-9)
    assert [item.name for item in tmp_path.iterdir()] == ["choke.gds"]
