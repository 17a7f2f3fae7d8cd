"""Inductance and coupling of the windings by a sum over straight filaments, a second method beside the closed form."""

import math
import numbers

import numpy

from . import stack as layer_stack
from . import winding as windings

MU0 = windings.MU0

# Gauss points along each filament; the graded spacing below makes 24 plenty even where sides meet
POINTS = 24

# Rows of the filament matrix computed at once, to bound memory
CHUNK = 64


class FilamentError(ValueError):
    """An input to the filament sum that can't be used, named in the message."""


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
        raise FilamentError(f"{name}: expected a positive length in metres, got {value!r}")
    return float(value)


def _whole(name, value, least):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < least:
        raise FilamentError(f"{name}: expected a whole number of at least {least}, got {value!r}")
    return int(value)


def _loops(name, rings):
    if isinstance(rings, numpy.ndarray) and rings.ndim == 2:
        rings = [rings]
    if not isinstance(rings, (list, tuple)) or not rings:
        raise FilamentError(f"{name}: expected a list of closed polygons, got {rings!r}")
    loops = []
    for index, ring in enumerate(rings):
        try:
            ring = numpy.asarray(ring, dtype=float)
        except (TypeError, ValueError):
            raise FilamentError(f"{name}[{index}]: not an array of vertices") from None
        if ring.ndim != 2 or ring.shape[1] != 3 or ring.shape[0] < 3 or not numpy.all(numpy.isfinite(ring)):
            raise FilamentError(f"{name}[{index}]: expected three or more finite (x, y, z) vertices, "
                                f"got shape {ring.shape}")
        loops.append(ring)
    return loops


def _nodes(points):
    """Gauss-Legendre nodes and weights on [0, 1], graded towards both ends.

    The substitution t = 3 u^2 - 2 u^3 has a zero slope at both ends, which tames the log singularity where
    two sides of a loop share a corner.
    """
    points = _whole("points", points, 2)
    roots, weights = numpy.polynomial.legendre.leggauss(points)
    u = (roots + 1) / 2
    return 3 * u ** 2 - 2 * u ** 3, weights / 2 * 6 * u * (1 - u)


def _inner(point, start, end):
    """Integral of 1 / r along the segment start-end, seen from point (all broadcast, last axis xyz)."""
    axis = end - start
    length = numpy.linalg.norm(axis, axis=-1)
    unit = axis / length[..., None]
    offset = point - start
    along = numpy.sum(offset * unit, axis=-1)
    across = offset - along[..., None] * unit
    rho2 = numpy.maximum(numpy.sum(across * across, axis=-1), 1e-36)
    near = numpy.linalg.norm(offset, axis=-1)
    far = numpy.linalg.norm(point - end, axis=-1)
    remaining = length - along

    # ln((far + remaining) / (near - along)), each factor in its cancellation-free form
    with numpy.errstate(divide="ignore", invalid="ignore"):
        numerator = numpy.where(remaining >= 0, far + remaining, rho2 / (far - remaining))
        denominator = numpy.where(along <= 0, near - along, rho2 / (near + along))
    return numpy.log(numerator / denominator)


def mutual_filaments(start_a, end_a, start_b, end_b, points=POINTS):
    """Partial mutual inductance of straight filaments a and b by Neumann's formula, broadcast over pairs."""
    start_a, end_a, start_b, end_b = numpy.broadcast_arrays(*(numpy.asarray(value, dtype=float)
                                                              for value in (start_a, end_a, start_b, end_b)))
    if start_a.shape[-1:] != (3,):
        raise FilamentError(f"filament ends: expected (x, y, z) on the last axis, got shape {start_a.shape}")
    for name, (start, end) in (("a", (start_a, end_a)), ("b", (start_b, end_b))):
        if numpy.any(numpy.linalg.norm(end - start, axis=-1) == 0):
            raise FilamentError(f"filament {name}: zero length")
    t, weights = _nodes(points)
    axis_a = end_a - start_a
    axis_b = end_b - start_b
    length_a = numpy.linalg.norm(axis_a, axis=-1)
    cosine = numpy.sum(axis_a * axis_b, axis=-1) / (length_a * numpy.linalg.norm(axis_b, axis=-1))
    along = start_a[..., None, :] + t[:, None] * axis_a[..., None, :]
    integral = _inner(along, start_b[..., None, :], end_b[..., None, :]) @ weights
    return MU0 / (4 * math.pi) * cosine * length_a * integral


def bar_self(length, width, thickness):
    """Partial self-inductance of a straight bar with uniform current (Ruehli; Grover)."""
    size = width + thickness
    return MU0 * length / (2 * math.pi) * (numpy.log(2 * length / size) + 0.5 + 0.2235 * size / length)


def round_wire_self(length, radius):
    """Partial self-inductance of a straight round wire with all its current on the surface.

    That is the mutual of two parallel filaments at the radius apart, as the surface is its own
    geometric mean distance.
    """
    return MU0 / (2 * math.pi) * (length * numpy.arcsinh(length / radius) - numpy.hypot(length, radius) + radius)


def offset_loop(ring, distance):
    """The closed polygon moved outwards by distance, each side parallel to its own (counterclockwise vertices)."""
    ring = numpy.asarray(ring, dtype=float)
    flat = ring[:, :2]
    sides = numpy.roll(flat, -1, axis=0) - flat
    if _area(flat) < 0:
        sides = -sides
    normals = numpy.column_stack([sides[:, 1], -sides[:, 0]]) / numpy.linalg.norm(sides, axis=1)[:, None]
    before = numpy.roll(normals, 1, axis=0)
    shift = distance * (before + normals) / (1 + numpy.sum(before * normals, axis=1))[:, None]
    return numpy.column_stack([flat + shift, ring[:, 2]])


def _area(flat):
    x, y = flat[:, 0], flat[:, 1]
    return 0.5 * numpy.sum(x * numpy.roll(y, -1) - numpy.roll(x, -1) * y)


def filament_loops(rings, width, filaments):
    """Each ring split across its width into filaments parallel loops."""
    offsets = (numpy.arange(filaments) + 0.5) / filaments * width - width / 2
    return [offset_loop(ring, offset) for ring in rings for offset in offsets]


def _segments(loops):
    starts = numpy.concatenate(loops)
    ends = numpy.concatenate([numpy.roll(loop, -1, axis=0) for loop in loops])
    return starts, ends


def tape_distance(distance, thickness):
    """Geometric mean distance of two parallel upright tapes as tall as the conductor, side by side."""
    x = numpy.maximum(distance, 1e-30) / thickness
    log = (0.5 * numpy.log(thickness ** 2 + distance ** 2) - 0.5 * x * x * numpy.log1p(1 / (x * x))
           + 2 * x * numpy.arctan(1 / x) - 1.5)
    return numpy.exp(log)


def _parallel_integral(length_a, low, high, distance):
    """Double integral of 1 / r over filament a on [0, length_a] and a parallel one on [low, high], distance apart."""
    def primitive(x):
        return x * numpy.arcsinh(x / distance) - numpy.hypot(x, distance)
    return primitive(high) - primitive(high - length_a) - primitive(low) + primitive(low - length_a)


def _thickness_correction(start_a, end_a, start_b, end_b, thickness):
    """Change of the mutual of parallel filaments at one height when each stands for a strip of the conductor's
    thickness: the distance between them becomes their geometric mean distance."""
    start_a, end_a, start_b, end_b = numpy.broadcast_arrays(start_a, end_a, start_b, end_b)
    axis_a = end_a - start_a
    length_a = numpy.linalg.norm(axis_a, axis=-1)
    unit = axis_a / length_a[..., None]
    axis_b = end_b - start_b
    cosine = numpy.sum(unit * axis_b, axis=-1) / numpy.linalg.norm(axis_b, axis=-1)
    level = numpy.abs(numpy.stack([start_a[..., 2] - start_b[..., 2], end_a[..., 2] - start_a[..., 2],
                                   end_b[..., 2] - start_b[..., 2]])).max(axis=0)
    parallel = (numpy.abs(cosine) > 1 - 1e-9) & (level < 1e-12)
    begin = numpy.sum((start_b - start_a) * unit, axis=-1)
    finish = numpy.sum((end_b - start_a) * unit, axis=-1)
    across = start_b - start_a - begin[..., None] * unit
    distance = numpy.maximum(numpy.linalg.norm(across, axis=-1), 1e-30)
    low, high = numpy.minimum(begin, finish), numpy.maximum(begin, finish)
    with numpy.errstate(invalid="ignore", over="ignore"):
        change = (_parallel_integral(length_a, low, high, tape_distance(distance, thickness))
                  - _parallel_integral(length_a, low, high, distance))
    return numpy.where(parallel, MU0 / (4 * math.pi) * numpy.sign(cosine) * change, 0.0)


def partial_sum(loops_a, loops_b=None, self_partial=None, thickness=None, points=POINTS):
    """Sum of the partial inductances between every side of loops_a and every side of loops_b.

    With loops_b left out the sum is over loops_a with itself, each side's own term from self_partial(length).
    With a thickness, parallel filaments at one height are taken as strips of that thickness.
    """
    same = loops_b is None
    starts_a, ends_a = _segments(loops_a)
    starts_b, ends_b = (starts_a, ends_a) if same else _segments(loops_b)
    total = 0.0
    for first in range(0, len(starts_a), CHUNK):
        rows = slice(first, first + CHUNK)
        pairs = (starts_a[rows, None], ends_a[rows, None], starts_b[None], ends_b[None])
        block = mutual_filaments(*pairs, points)
        if thickness is not None:
            block += _thickness_correction(*pairs, thickness)
        if same:
            index = numpy.arange(block.shape[0])
            block[index, first + index] = 0.0
        total += block.sum()
    if same:
        total += numpy.sum(self_partial(numpy.linalg.norm(ends_a - starts_a, axis=1)))
    return float(total)


def loop_inductance(rings, width, thickness, filaments, points=POINTS):
    """Inductance of closed rings in series, each split into filaments sharing its current equally."""
    loops = _loops("rings", rings)
    width = _positive("width", width)
    thickness = _positive("thickness", thickness)
    filaments = _whole("filaments", filaments, 1)
    strip = width / filaments
    return partial_sum(filament_loops(loops, width, filaments), self_partial=lambda length: bar_self(length, strip, thickness),
                       thickness=thickness, points=points) / filaments ** 2


def mutual_inductance(rings_a, width_a, rings_b, width_b, filaments, points=POINTS):
    """Mutual inductance of two sets of rings in series, each split into filaments."""
    loops_a = _loops("rings_a", rings_a)
    loops_b = _loops("rings_b", rings_b)
    width_a = _positive("width_a", width_a)
    width_b = _positive("width_b", width_b)
    filaments = _whole("filaments", filaments, 1)
    return partial_sum(filament_loops(loops_a, width_a, filaments), filament_loops(loops_b, width_b, filaments),
                       points=points) / filaments ** 2


def coupling(choke, winding, stack=None, filaments=8, points=POINTS):
    """Self-inductances, mutual and k of two concentric windings, each at its conductor's mid-height."""
    for name, value in (("choke", choke), ("winding", winding)):
        if not isinstance(value, windings.Winding):
            raise FilamentError(f"{name}: expected a Winding, got {value!r}")
    stack = stack or layer_stack.load()
    rings_choke = windings.rings(choke, stack)
    rings_winding = windings.rings(winding, stack)
    choke_h = loop_inductance(rings_choke, choke.width, stack.conductor(choke.layer).thickness, filaments, points)
    winding_h = loop_inductance(rings_winding, winding.width, stack.conductor(winding.layer).thickness,
                                filaments, points)
    mutual_h = mutual_inductance(rings_choke, choke.width, rings_winding, winding.width, filaments, points)
    return {"choke": choke_h, "winding": winding_h, "mutual": mutual_h, "k": mutual_h / math.sqrt(choke_h * winding_h)}


def elliptic(k):
    """Complete elliptic integrals K(k) and E(k) of modulus k by the arithmetic-geometric mean."""
    if isinstance(k, bool) or not isinstance(k, numbers.Real) or not 0 <= k < 1:
        raise FilamentError(f"k: the modulus must lie in [0, 1), got {k!r}")
    a, b, c = 1.0, math.sqrt(1 - k * k), float(k)
    total = c * c / 2
    power = 0.5
    while abs(c) > 1e-16 * a:
        a, b, c = (a + b) / 2, math.sqrt(a * b), (a - b) / 2
        power *= 2
        total += power * c * c
    first = math.pi / (2 * a)
    return first, first * (1 - total)


def maxwell_mutual(a, b, z):
    """Mutual inductance of two coaxial circular filaments of radii a and b, z apart (Maxwell)."""
    a = _positive("a", a)
    b = _positive("b", b)
    if isinstance(z, bool) or not isinstance(z, numbers.Real) or not math.isfinite(z):
        raise FilamentError(f"z: expected a distance in metres, got {z!r}")
    if a == b and z == 0:
        raise FilamentError("z: coincident loops have no finite mutual inductance")
    k = math.sqrt(4 * a * b / ((a + b) ** 2 + z * z))
    first, second = elliptic(k)
    return MU0 * math.sqrt(a * b) * ((2 / k - k) * first - 2 / k * second)


def ring_self(a, r):
    """Self-inductance of a thin ring of radius a made of round wire of radius r, current on the wire's surface."""
    a = _positive("a", a)
    r = _positive("r", r)
    if r >= a:
        raise FilamentError(f"r: a wire radius of {r!r} m is not thin against the ring radius {a!r} m")
    return MU0 * a * (math.log(8 * a / r) - 2)
