import math

import pytest

from aquastack.design import crowding, filament, winding
from aquastack.design import stack as layer_stack
from aquastack.design.crowding import CrowdingError
from aquastack.design.winding import Winding

UM = 1e-6
SIDE = math.sqrt(2) - 1
FREQUENCY = 2.4e9


@pytest.fixture(scope="module")
def stack():
    return layer_stack.load()


def choke(width):
    return Winding(width * UM, 2.1 * UM, 117.6 * UM, 2, "TopMetal2")


# Against a finer solve and the reviewer's figures

@pytest.mark.parametrize("width, reviewed", [(10, 1.13), (13, 1.20)])
def test_two_turns_converged_and_near_review(stack, width, reviewed):
    # Halving the strips moves the factor by 0.3 to 0.5 %, so 1 % leaves room. The review's figures are given
    # to two places and came from its own filament count, hence 0.02 on them.
    factor = crowding.crowding_factor(choke(width), FREQUENCY, stack, filaments=8)
    finer = crowding.crowding_factor(choke(width), FREQUENCY, stack, filaments=16)
    assert factor == pytest.approx(finer, rel=0.01), f"8 filaments {factor:.4f}, 16 filaments {finer:.4f}"
    assert factor == pytest.approx(reviewed, abs=0.02)
    assert factor > 1.05


def test_narrow_strip_barely_crowds(stack):
    strip = Winding(2 * UM, 2.1 * UM, 150 * UM, 1, "TopMetal2")
    assert crowding.crowding_factor(strip, FREQUENCY, stack) == pytest.approx(1.0, abs=0.01)


def test_even_current_is_the_closed_form(stack):
    solved = crowding.solve(choke(10), FREQUENCY, stack, filaments=4)
    thickness = stack.conductor("TopMetal2").thickness
    summed = filament.loop_inductance(winding.rings(choke(10), stack), 10 * UM, thickness, 4)
    assert solved.even_resistance == pytest.approx(winding.resistance(choke(10), FREQUENCY, stack), rel=1e-9)
    assert solved.even_inductance == pytest.approx(summed, rel=1e-9, abs=0)
    assert solved.inductance < solved.even_inductance


# Frequency

def test_factor_is_one_at_zero_hertz(stack):
    assert crowding.crowding_factor(choke(10), 0, stack) == 1.0


def test_factor_rises_with_frequency(stack):
    low, middle, high = (crowding.crowding_factor(choke(10), frequency, stack) for frequency in (1e9, 2.4e9, 5e9))
    assert low < middle < high


# Linear algebra by hand

def test_two_filaments_against_parallel_branches(stack):
    ring = Winding(10 * UM, 2.1 * UM, 117.6 * UM, 1, "TopMetal2")
    conductor = stack.conductor("TopMetal2")
    strip = ring.width / 2
    loops = filament.filament_loops(winding.rings(ring, stack), ring.width, 2)
    matrix = crowding.partial_matrix(loops, lambda length: filament.bar_self(length, strip, conductor.thickness),
                                     conductor.thickness)

    # Inner and outer strip centre lines are octagons of flat diameter D -/+ w / 2
    centre = ring.inner_diameter + ring.width
    per_length = conductor.sheet_resistance * winding.skin_factor(conductor, FREQUENCY) / strip
    inner = per_length * 8 * SIDE * (centre - strip)
    outer = per_length * 8 * SIDE * (centre + strip)

    omega = 2 * math.pi * FREQUENCY
    first = inner + 1j * omega * matrix[0, 0]
    second = outer + 1j * omega * matrix[1, 1]
    mutual = 1j * omega * matrix[0, 1]
    expected = (first * second - mutual ** 2) / (first + second - 2 * mutual)

    solved = crowding.solve(ring, FREQUENCY, stack, filaments=2)
    assert solved.resistance == pytest.approx(expected.real, rel=1e-9)
    assert solved.inductance == pytest.approx(expected.imag / omega, rel=1e-9, abs=0)
    assert solved.even_resistance == pytest.approx((inner + outer) / 4, rel=1e-9)


# Bad inputs

@pytest.mark.parametrize("arguments, name", [
    (("coil", FREQUENCY), "winding"),
    ((None, FREQUENCY), "winding"),
    ((choke(10), -1.0), "frequency"),
    ((choke(10), math.nan), "frequency"),
    ((choke(10), math.inf), "frequency"),
    ((choke(10), "2.4e9"), "frequency"),
    ((choke(10), True), "frequency"),
    ((choke(10), FREQUENCY, None, 0), "filaments"),
    ((choke(10), FREQUENCY, None, 2.5), "filaments"),
    ((choke(10), FREQUENCY, None, True), "filaments"),
    ((choke(10), FREQUENCY, "typical"), "stack"),
])
def test_bad_inputs_name_the_parameter(arguments, name):
    with pytest.raises(CrowdingError, match=f"^{name}: "):
        crowding.crowding_factor(*arguments)


def test_turns_in_series_keep_their_mutual(stack):
    # crowding lowers L by a percent or two; without the turns' mutual it would lose a third
    solved = crowding.solve(choke(10), FREQUENCY, stack, filaments=4)
    assert solved.inductance == pytest.approx(solved.even_inductance, rel=0.03, abs=0)


def test_one_filament_a_turn_cannot_crowd(stack):
    assert crowding.crowding_factor(choke(10), FREQUENCY, stack, filaments=1) == pytest.approx(1.0, abs=1e-9)
