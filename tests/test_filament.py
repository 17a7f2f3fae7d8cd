import math

import numpy
import pytest

from aquastack.design import filament, winding
from aquastack.design.filament import FilamentError
from aquastack.design.winding import Winding

MU0 = 4e-7 * math.pi
UM = 1e-6

# pytest.approx also passes anything within 1e-12 of the expected value, a whole picohenry. Comparisons of
# henries and metres therefore set abs=0.


def circle(radius, height, sides=128):
    angles = 2 * math.pi * numpy.arange(sides) / sides
    return numpy.column_stack([radius * numpy.cos(angles), radius * numpy.sin(angles), numpy.full(sides, height)])


def choke():
    return Winding(10 * UM, 2.1 * UM, 185.8 * UM, 2, "TopMetal2")


def ring(width, diameter):
    return Winding(width * UM, 2.1 * UM, diameter * UM, 1, "TopMetal1")


def square(half_side, turn=1):
    corners = numpy.array([[-1, -1, 0], [1, -1, 0], [1, 1, 0], [-1, 1, 0]], dtype=float)[::turn]
    return corners * [half_side, half_side, 1] + [0, 0, 4 * UM]


# Elliptic integrals and Maxwell's formula

def test_elliptic_integrals_against_tables():
    # K and E at k = 1/sqrt(2) (Abramowitz and Stegun, table 17.1), and both equal pi/2 at k = 0
    first, second = filament.elliptic(1 / math.sqrt(2))
    assert first == pytest.approx(1.8540746773, rel=1e-9)
    assert second == pytest.approx(1.3506438810, rel=1e-9)
    assert filament.elliptic(0.0) == pytest.approx((math.pi / 2, math.pi / 2))


def test_maxwell_far_apart_is_two_dipoles():
    a, b, z = 10 * UM, 20 * UM, 2e-3
    dipoles = MU0 * math.pi * a ** 2 * b ** 2 / (2 * z ** 3)
    assert filament.maxwell_mutual(a, b, z) == pytest.approx(dipoles, rel=1e-3, abs=0)


# Filament sum against circles

@pytest.mark.parametrize("a, b, z", [(110 * UM, 98 * UM, 5.3 * UM), (100 * UM, 100 * UM, 50 * UM)])
def test_filament_sum_against_maxwell(a, b, z):
    # 128 sides stand for the circle to within 0.05 %
    summed = filament.partial_sum([circle(a, 0.0)], [circle(b, z)])
    exact = filament.maxwell_mutual(a, b, z)
    assert summed == pytest.approx(exact, rel=2e-3, abs=0), f"filament sum {summed:.4e} H, Maxwell {exact:.4e} H"


def test_filament_sum_against_thin_ring():
    # Surface current on both sides: the thin-ring formula with ln(8a/r) - 2 and the round-wire partial
    # self term of a tube. Sides must stay long against the wire radius (here about 100 times), as they
    # are in the windings, or the corners between axis filaments add too much.
    a, r = 100 * UM, 0.1 * UM
    summed = filament.partial_sum([circle(a, 0.0, 64)], self_partial=lambda length: filament.round_wire_self(length, r))
    exact = filament.ring_self(a, r)
    assert summed == pytest.approx(exact, rel=2e-3, abs=0), f"filament sum {summed:.4e} H, thin ring {exact:.4e} H"


# Filament pairs

def test_parallel_filaments_against_closed_form():
    length, distance = 80 * UM, 0.6 * UM
    closed = MU0 / (2 * math.pi) * (length * math.asinh(length / distance) - math.hypot(length, distance) + distance)
    summed = filament.mutual_filaments([0, 0, 0], [length, 0, 0], [0, distance, 0], [length, distance, 0])
    assert summed == pytest.approx(closed, rel=1e-6, abs=0)
    assert filament.round_wire_self(length, distance) == pytest.approx(closed, rel=1e-12, abs=0)


def test_sides_sharing_a_corner_converge():
    # Two sides of an octagon meeting at 135 degrees, against the formula for filaments from one point
    # (Grover, Inductance Calculations, chapter 8): M = mu0/4pi 2 cos(angle) (l atanh(m/(l+R)) + m atanh(l/(m+R)))
    first, second, angle = 80 * UM, 60 * UM, math.radians(135)
    far = math.sqrt(first ** 2 + second ** 2 - 2 * first * second * math.cos(angle))
    closed = MU0 / (4 * math.pi) * 2 * math.cos(angle) * (first * math.atanh(second / (first + far))
                                                          + second * math.atanh(first / (second + far)))
    end = [first, 0, 0]
    other = [second * math.cos(angle), second * math.sin(angle), 0]
    coarse = filament.mutual_filaments([0, 0, 0], end, [0, 0, 0], other, points=filament.POINTS)
    fine = filament.mutual_filaments([0, 0, 0], end, [0, 0, 0], other, points=4 * filament.POINTS)
    assert coarse == pytest.approx(closed, rel=1e-4, abs=0)
    assert fine == pytest.approx(closed, rel=1e-6, abs=0)
    assert abs(fine - closed) < abs(coarse - closed)


def test_reversed_filament_flips_sign():
    forward = filament.mutual_filaments([0, 0, 0], [50 * UM, 0, 0], [0, 5 * UM, 0], [40 * UM, 5 * UM, 0])
    backward = filament.mutual_filaments([0, 0, 0], [50 * UM, 0, 0], [40 * UM, 5 * UM, 0], [0, 5 * UM, 0])
    assert forward > 0
    assert backward == pytest.approx(-forward, rel=1e-9, abs=0)


def test_tape_distance_at_its_limits():
    # Touching tapes have the self distance exp(-3/2) t; at d = t, ln g = ln t + pi/2 - 3/2; far apart g = d
    thickness = 2 * UM
    assert filament.tape_distance(0.0, thickness) == pytest.approx(math.exp(-1.5) * thickness, rel=1e-9, abs=0)
    at_thickness = thickness * math.exp(math.pi / 2 - 1.5)
    assert filament.tape_distance(thickness, thickness) == pytest.approx(at_thickness, rel=1e-9, abs=0)
    assert filament.tape_distance(1000 * thickness, thickness) == pytest.approx(1000 * thickness, rel=1e-6, abs=0)


def test_short_bar_against_filaments_at_its_mean_distance():
    # A bar's partial self-inductance is that of two filaments its geometric mean distance apart, about
    # 0.2235 (w + t) for a rectangle (Grover). The bar is short so that the end term counts.
    length, width, thickness = 20 * UM, 10 * UM, 3 * UM
    mean = 0.2235 * (width + thickness)
    closed = MU0 / (2 * math.pi) * (length * math.asinh(length / mean) - math.hypot(length, mean) + mean)
    assert filament.bar_self(length, width, thickness) == pytest.approx(closed, rel=0.01, abs=0)


@pytest.mark.parametrize("start_b, end_b, sign", [
    ([0, 1 * UM, 0], [40 * UM, 1 * UM, 0], 1),
    ([40 * UM, 1 * UM, 0], [0, 1 * UM, 0], -1),
    ([0, 1 * UM, 1 * UM], [40 * UM, 1 * UM, 1 * UM], 0),
    ([0, 1 * UM, 0], [40 * UM, 3 * UM, 0], 0),
])
def test_thickness_correction_only_for_parallel_filaments_at_one_height(start_b, end_b, sign):
    # Strips 2 um thick and 1 um apart are farther apart on average than their centre lines, so the mutual falls
    thickness = 2 * UM
    start_a, end_a = numpy.array([0, 0, 0.0]), numpy.array([50 * UM, 0, 0])
    forward = filament._thickness_correction(start_a, end_a, numpy.array([0, 1 * UM, 0]),
                                             numpy.array([40 * UM, 1 * UM, 0]), thickness)
    change = filament._thickness_correction(start_a, end_a, numpy.array(start_b, dtype=float),
                                            numpy.array(end_b, dtype=float), thickness)
    assert forward < 0
    assert change == pytest.approx(sign * forward, rel=1e-12, abs=0)


def test_split_bar_adds_up_to_whole_bar():
    # A straight bar cut into 16 strips along its width, strips at their mean distance, gives the bar's own term
    length, width, thickness, strips = 80 * UM, 10 * UM, 3 * UM, 16
    across = (numpy.arange(strips) + 0.5) / strips * width - width / 2
    starts = numpy.column_stack([numpy.zeros(strips), across, numpy.zeros(strips)])
    ends = starts + [length, 0, 0]
    pairs = (starts[:, None], ends[:, None], starts[None], ends[None])
    matrix = filament.mutual_filaments(*pairs) + filament._thickness_correction(*pairs, thickness)
    numpy.fill_diagonal(matrix, 0.0)
    summed = (matrix.sum() + strips * filament.bar_self(length, width / strips, thickness)) / strips ** 2
    assert summed == pytest.approx(filament.bar_self(length, width, thickness), rel=0.01, abs=0)


# Windings

@pytest.mark.parametrize("turn", [1, -1])
def test_offset_loop_moves_outwards(turn):
    moved = filament.offset_loop(square(50 * UM, turn), 2 * UM)
    assert numpy.allclose(numpy.abs(moved[:, :2]), 52 * UM, rtol=1e-12, atol=0)
    assert numpy.all(moved[:, 2] == 4 * UM)


def test_filaments_straddle_the_centre_line():
    # two strips of a 10 um wide conductor, their centre lines 2.5 um either side of the ring's
    loops = filament.filament_loops([square(50 * UM)], 10 * UM, 2)
    half_sides = sorted(numpy.abs(loop[:, :2]).max() for loop in loops)
    assert half_sides == pytest.approx([47.5 * UM, 52.5 * UM], rel=1e-12, abs=0)


def test_closed_form_against_filament_sum():
    stack = winding.layer_stack.load()
    coil = choke()
    closed = winding.inductance(coil)
    summed = filament.loop_inductance(winding.rings(coil, stack), coil.width,
                                      stack.conductor("TopMetal2").thickness, 8)
    message = f"closed form {closed * 1e9:.3f} nH, filaments {summed * 1e9:.3f} nH"
    assert summed == pytest.approx(closed, rel=0.15, abs=0), message


@pytest.mark.parametrize("width, diameter", [(10, 210), (3, 217)])
def test_doubling_filaments_moves_under_one_percent(width, diameter):
    coarse = filament.coupling(choke(), ring(width, diameter), filaments=8)
    fine = filament.coupling(choke(), ring(width, diameter), filaments=16)
    for name in ("choke", "winding", "mutual"):
        message = f"{name}: {coarse[name]:.4e} to {fine[name]:.4e} H"
        assert fine[name] == pytest.approx(coarse[name], rel=0.01, abs=0), message


def test_ring_under_outer_turn_couples_best():
    # Design review R4-1: a wide ring under the choke's outer turn couples best and has the least L; a narrow
    # ring in the same place has more L and less k; a narrow ring moved out to 125 um radius has the most L
    # and the least k.
    wide = filament.coupling(choke(), ring(10, 210))
    narrow = filament.coupling(choke(), ring(3, 217))
    outside = filament.coupling(choke(), ring(3, 247))
    assert wide["k"] > narrow["k"] > outside["k"]
    assert wide["winding"] < narrow["winding"] < outside["winding"]
    assert 0.65 < wide["k"] < 0.8 and 0.45e-9 < wide["winding"] < 0.65e-9, f"{wide}"


def test_coupling_takes_each_conductor_thickness():
    # TopMetal2 is 3 um thick and TopMetal1 2 um, so taking one for the other moves each L
    stack = winding.layer_stack.load()
    outer, inner = choke(), ring(3, 217)
    found = filament.coupling(outer, inner, stack, filaments=2)
    outer_h = filament.loop_inductance(winding.rings(outer, stack), outer.width, 3 * UM, 2)
    inner_h = filament.loop_inductance(winding.rings(inner, stack), inner.width, 2 * UM, 2)
    mutual_h = filament.mutual_inductance(winding.rings(outer, stack), outer.width, winding.rings(inner, stack),
                                          inner.width, 2)
    assert stack.conductor("TopMetal2").thickness == 3 * UM and stack.conductor("TopMetal1").thickness == 2 * UM
    assert found["choke"] == pytest.approx(outer_h, rel=1e-12, abs=0)
    assert found["winding"] == pytest.approx(inner_h, rel=1e-12, abs=0)
    assert found["k"] == pytest.approx(mutual_h / math.sqrt(outer_h * inner_h), rel=1e-12)


def test_mutual_is_the_same_both_ways():
    stack = winding.layer_stack.load()
    outer, inner = choke(), ring(3, 217)
    forward = filament.mutual_inductance(winding.rings(outer, stack), outer.width,
                                         winding.rings(inner, stack), inner.width, 4)
    backward = filament.mutual_inductance(winding.rings(inner, stack), inner.width,
                                          winding.rings(outer, stack), outer.width, 4)
    assert forward == pytest.approx(backward, rel=1e-9, abs=0)


# Inputs

def test_filament_count_edges():
    rings = [circle(100 * UM, 0.0, 16)]
    assert filament.loop_inductance(rings, 10 * UM, 3 * UM, 1) > 0
    for bad in (0, -2, 2.5, "8", None, True):
        with pytest.raises(FilamentError, match="filaments"):
            filament.loop_inductance(rings, 10 * UM, 3 * UM, bad)


def test_gauss_point_edges():
    assert filament.mutual_filaments([0, 0, 0], [1e-5, 0, 0], [0, 1e-6, 0], [1e-5, 1e-6, 0], points=2) > 0
    with pytest.raises(FilamentError, match="points"):
        filament.mutual_filaments([0, 0, 0], [1e-5, 0, 0], [0, 1e-6, 0], [1e-5, 1e-6, 0], points=1)


@pytest.mark.parametrize("rings, words", [
    ([], "list of closed polygons"),
    ("ring", "list of closed polygons"),
    ([[[0, 0, 0], [1e-4, 0, 0]]], "three or more"),
    ([numpy.zeros((8, 2))], "three or more"),
    ([[[0, 0, 0], [1e-4, 0, 0], [0, float("nan"), 0]]], "three or more finite"),
    ([[["a", "b", "c"]] * 3], "not an array"),
])
def test_bad_rings_fail(rings, words):
    with pytest.raises(FilamentError, match=r"rings\[?.*" + words):
        filament.loop_inductance(rings, 10 * UM, 3 * UM, 2)


@pytest.mark.parametrize("name, width, thickness", [
    ("width", -1e-6, 3e-6), ("width", 0.0, 3e-6), ("thickness", 1e-5, float("inf")), ("thickness", 1e-5, "3u"),
])
def test_bad_strip_sizes_fail(name, width, thickness):
    with pytest.raises(FilamentError, match=name):
        filament.loop_inductance([circle(100 * UM, 0.0, 16)], width, thickness, 2)


def test_zero_length_filament_fails():
    with pytest.raises(FilamentError, match="zero length"):
        filament.mutual_filaments([0, 0, 0], [0, 0, 0], [0, 1e-6, 0], [1e-5, 1e-6, 0])


def test_coupling_needs_windings():
    with pytest.raises(FilamentError, match="winding"):
        filament.coupling(choke(), {"w": 1e-5})


def test_maxwell_edges():
    assert filament.maxwell_mutual(100 * UM, 100 * UM, 1 * UM) > 0
    assert filament.maxwell_mutual(100 * UM, 99 * UM, 0.0) > 0
    with pytest.raises(FilamentError, match="coincident"):
        filament.maxwell_mutual(100 * UM, 100 * UM, 0.0)
    for args, name in (((-1e-4, 1e-4, 0.0), "a"), ((1e-4, 0.0, 1e-5), "b"), ((1e-4, 1e-4, "near"), "z"),
                       ((1e-4, 1e-4, float("nan")), "z")):
        with pytest.raises(FilamentError, match=f"^{name}:"):
            filament.maxwell_mutual(*args)


def test_ring_self_edges():
    assert filament.ring_self(100 * UM, 99.9 * UM) > 0
    with pytest.raises(FilamentError, match="not thin"):
        filament.ring_self(100 * UM, 100 * UM)
    with pytest.raises(FilamentError, match="^r:"):
        filament.ring_self(100 * UM, -1 * UM)


def test_elliptic_edges():
    assert filament.elliptic(0.999999)[0] > filament.elliptic(0.9)[0]
    for bad in (1.0, -0.1, "half", None):
        with pytest.raises(FilamentError, match="modulus"):
            filament.elliptic(bad)
