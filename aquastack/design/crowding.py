"""Current crowding across the width of the turns, by a solve over parallel filament loops."""

import math
import numbers
from dataclasses import dataclass

import numpy

from . import filament, values
from . import stack as layer_stack
from . import winding as windings


class CrowdingError(ValueError):
    """An input to the crowding solve that can't be used, named in the message."""


@dataclass(frozen=True)
class Solution:
    resistance: float
    inductance: float
    even_resistance: float
    even_inductance: float

    @property
    def factor(self):
        return self.resistance / self.even_resistance


def _frequency(frequency):
    return values.frequency(frequency, CrowdingError)


def _filaments(filaments):
    if isinstance(filaments, bool) or not isinstance(filaments, numbers.Integral) or filaments < 1:
        raise CrowdingError(f"filaments: expected a whole number of at least 1, got {filaments!r}")
    return int(filaments)


def _inputs(winding, frequency, stack, filaments):
    if not isinstance(winding, windings.Winding):
        raise CrowdingError(f"winding: expected a Winding, got {winding!r}")
    frequency = _frequency(frequency)
    filaments = _filaments(filaments)
    if stack is None:
        stack = layer_stack.load()
    elif not isinstance(stack, layer_stack.Stack):
        raise CrowdingError(f"stack: expected a Stack, got {stack!r}")
    return frequency, stack, filaments


def partial_matrix(loops, self_partial, thickness=None, points=filament.POINTS):
    """Partial inductances between every pair of loops, each entry summed over the sides of the two.

    Each side's own term comes from self_partial(length); with a thickness, parallel filaments at one height
    are taken as strips of that thickness, as in filament.partial_sum.
    """
    starts, ends = filament._segments(loops)
    sides = numpy.array([len(loop) for loop in loops])
    owner = numpy.repeat(numpy.arange(len(loops)), sides)
    firsts = numpy.concatenate([[0], numpy.cumsum(sides)[:-1]])
    lengths = numpy.linalg.norm(ends - starts, axis=1)
    matrix = numpy.zeros((len(loops), len(loops)))
    for first in range(0, len(starts), filament.CHUNK):
        rows = slice(first, first + filament.CHUNK)
        pairs = (starts[rows, None], ends[rows, None], starts[None], ends[None])
        block = filament.mutual_filaments(*pairs, points)
        if thickness is not None:
            block += filament._thickness_correction(*pairs, thickness)
        index = numpy.arange(block.shape[0])
        block[index, first + index] = self_partial(lengths[rows])
        numpy.add.at(matrix, owner[rows], numpy.add.reduceat(block, firsts, axis=1))
    return matrix


def loop_lengths(loops):
    return numpy.array([numpy.sum(numpy.linalg.norm(numpy.roll(loop, -1, axis=0) - loop, axis=1))
                        for loop in loops])


def solve(winding, frequency, stack=None, filaments=8, points=filament.POINTS):
    """Resistance and inductance of the turns in series, the current free to crowd across each turn's width."""
    frequency, stack, filaments = _inputs(winding, frequency, stack, filaments)
    conductor = stack.conductor(winding.layer)
    strip = winding.width / filaments
    loops = filament.filament_loops(windings.rings(winding, stack), winding.width, filaments)

    inductances = partial_matrix(loops, lambda length: filament.bar_self(length, strip, conductor.thickness),
                                 conductor.thickness, points)
    resistances = (conductor.sheet_resistance * windings.skin_factor(conductor, frequency)
                   * loop_lengths(loops) / strip)

    even = numpy.full(len(loops), 1 / filaments)
    even_resistance = float(resistances @ even ** 2)
    even_inductance = float(even @ inductances @ even)
    if frequency == 0:
        return Solution(even_resistance, even_inductance, even_resistance, even_inductance)

    # Each turn's filaments share its voltage; the turns in series carry one current
    impedance = numpy.diag(resistances).astype(complex) + 2j * math.pi * frequency * inductances
    turns = numpy.kron(numpy.eye(winding.turns), numpy.ones((filaments, 1)))
    admittance = turns.T @ numpy.linalg.solve(impedance, turns)
    total = numpy.sum(numpy.linalg.inv(admittance))
    return Solution(float(total.real), float(total.imag / (2 * math.pi * frequency)),
                    even_resistance, even_inductance)


def crowding_factor(winding, frequency, stack=None, filaments=8):
    """AC resistance of the turns with the current crowding across their width, over that with even current.

    At 0 Hz the factor is 1: the closed form's even current is taken as the DC distribution, though the
    conductance alone would put slightly more of it on the inner edge.
    """
    return solve(winding, frequency, stack, filaments).factor
