import math

import pytest
import sympy

from aquastack.design.coupled import (CouplingError, coupled, follow_ratio, implied_n, largest_share, shares,
                                      uncoupled)

# uncoupled choke and intermediary (nH), N, k
POINTS = [("1.21", "0.7", "1.1", "0.7"), ("2.3", "1.3", "0.9", "0.5"), ("1.6", "0.6", "2.5", "0.3"),
          ("1.0", "1.0", "0.6", "0.85"), ("2.3", "1.3", "0.9", "0")]


@pytest.mark.parametrize("choke, int_, n, k", POINTS)
def test_closed_form_matches_sympy(choke, int_, n, k):
    # square roots of the two inductances make the system polynomial
    x, y = sympy.symbols("x y", positive=True)
    a, b, n_exact, k_exact = (sympy.Rational(value) for value in (choke, int_, n, k))
    solutions = sympy.solve([x ** 2 + k_exact * x * y / n_exact - a, y ** 2 + n_exact * k_exact * x * y - b],
                            [x, y], dict=True)
    assert len(solutions) == 1
    expected = float(solutions[0][x] ** 2) * 1e-9, float(solutions[0][y] ** 2) * 1e-9

    # without abs=0, pytest.approx would also pass anything within 1 pH
    found = coupled(float(choke) * 1e-9, float(int_) * 1e-9, float(n), float(k))
    assert found == pytest.approx(expected, rel=1e-12, abs=0)


def test_zero_coupling_keeps_the_inductances():
    assert coupled(2.3e-9, 1.3e-9, 0.9, 0) == (2.3e-9, 1.3e-9)


def test_both_fall_when_coupled():
    choke, int_ = coupled(2.3e-9, 1.3e-9, 0.9, 0.7)
    assert choke < 2.3e-9 and int_ < 1.3e-9


@pytest.mark.parametrize("n, k", [(0.9, 0.7), (1.3, 0.3), (2.0, 0.95)])
def test_round_trip(n, k):
    assert uncoupled(*coupled(2.3e-9, 1.3e-9, n, k), n, k) == pytest.approx((2.3e-9, 1.3e-9), rel=1e-12, abs=0)
    assert coupled(*uncoupled(1.6e-9, 0.6e-9, n, k), n, k) == pytest.approx((1.6e-9, 0.6e-9), rel=1e-12, abs=0)


def test_reference_pair_implies_two_values_of_n():
    # 1.21 nH and 700 pH uncoupled, 890 and 363 pH coupled at k = 0.7
    from_choke, from_int = implied_n(1.21e-9, 0.7e-9, 0.89e-9, 0.363e-9, 0.7)
    message = f"N from (1) = {from_choke:.3f}, N from (2) = {from_int:.3f}"
    print(message)
    assert from_choke == pytest.approx(1.243, abs=1e-3), message
    assert from_int == pytest.approx(0.847, abs=1e-3), message


def test_follow_ratio_against_hand_calculation():
    # k sqrt(0.6 / 1.6) = 0.4287, and w^2 C Li (1 - k^2) = (2 pi 2.4 GHz)^2 0.68 pF 0.6 nH 0.51 = 0.0473
    hand = 0.7 * math.sqrt(0.6 / 1.6) / (1 - 0.0473)
    assert hand == pytest.approx(0.450, abs=1e-3)
    assert follow_ratio(0.7, 0.6e-9, 1.6e-9, 0.68e-12, 2.4e9) == pytest.approx(hand, rel=1e-3)


def test_shares_and_the_larger_one():
    assert shares(0.45) == pytest.approx((0.45, 0.55))
    assert largest_share(0.3) == pytest.approx(0.7)
    assert largest_share(0.7) == pytest.approx(0.7)


@pytest.mark.parametrize("r, expected", [(0.0, (0.0, 1.0)), (1.0, (1.0, 0.0))])
def test_shares_at_the_ends(r, expected):
    assert shares(r) == expected


@pytest.mark.parametrize("name, arguments", [
    ("k", (2.3e-9, 1.3e-9, 0.9, 1.0)),
    ("k", (2.3e-9, 1.3e-9, 0.9, -1e-12)),
    ("n", (2.3e-9, 1.3e-9, 0.0, 0.7)),
    ("n", (2.3e-9, 1.3e-9, -0.9, 0.7)),
    ("choke_uncoupled", (0.0, 1.3e-9, 0.9, 0.7)),
    ("int_uncoupled", (2.3e-9, -1.3e-9, 0.9, 0.7)),
    ("choke_uncoupled", ("2.3n", 1.3e-9, 0.9, 0.7)),
    ("k", (2.3e-9, 1.3e-9, 0.9, None)),
    ("n", (2.3e-9, 1.3e-9, float("nan"), 0.7)),
    ("k", (2.3e-9, 1.3e-9, 0.9, True)),
])
def test_coupled_rejects(name, arguments):
    with pytest.raises(CouplingError, match=name):
        coupled(*arguments)


@pytest.mark.parametrize("name, arguments", [
    ("k", (1.21e-9, 0.7e-9, 0.9, 1.0)),
    ("n", (1.21e-9, 0.7e-9, 0.0, 0.7)),
    ("n", (1.21e-9, 0.7e-9, -1.1, 0.7)),
    ("choke", (0.0, 0.7e-9, 1.1, 0.7)),
    ("int", (1.21e-9, "0.7n", 1.1, 0.7)),
])
def test_uncoupled_rejects(name, arguments):
    with pytest.raises(CouplingError, match=f"^{name}: "):
        uncoupled(*arguments)


@pytest.mark.parametrize("name, arguments", [
    ("k", (1.21e-9, 0.7e-9, 0.89e-9, 0.363e-9, 0.0)),
    ("k", (1.21e-9, 0.7e-9, 0.89e-9, 0.363e-9, 1.0)),
    ("choke", (1.21e-9, 0.7e-9, 1.21e-9, 0.363e-9, 0.7)),
    ("int", (1.21e-9, 0.7e-9, 0.89e-9, 0.7e-9, 0.7)),
    ("int", (1.21e-9, 0.7e-9, 0.89e-9, "363p", 0.7)),
])
def test_implied_n_rejects(name, arguments):
    with pytest.raises(CouplingError, match=name):
        implied_n(*arguments)


def test_follow_ratio_fails_at_the_int_resonance():
    omega = 2 * math.pi * 2.4e9
    resonant = 1 / (omega ** 2 * 0.6e-9 * (1 - 0.7 ** 2))
    assert follow_ratio(0.7, 0.6e-9, 1.6e-9, resonant * 0.999, 2.4e9) > 0
    with pytest.raises(CouplingError, match="c_int"):
        follow_ratio(0.7, 0.6e-9, 1.6e-9, resonant * 1.001, 2.4e9)


@pytest.mark.parametrize("name, arguments", [
    ("k", (1.0, 0.6e-9, 1.6e-9, 0.68e-12, 2.4e9)),
    ("int", (0.7, -0.6e-9, 1.6e-9, 0.68e-12, 2.4e9)),
    ("c_int", (0.7, 0.6e-9, 1.6e-9, -0.68e-12, 2.4e9)),
    ("c_int", (0.7, 0.6e-9, 1.6e-9, 0.0, 2.4e9)),
    ("frequency", (0.7, 0.6e-9, 1.6e-9, 0.68e-12, None)),
])
def test_follow_ratio_rejects(name, arguments):
    with pytest.raises(CouplingError, match=name):
        follow_ratio(*arguments)


@pytest.mark.parametrize("r", [-1e-12, 1.0 + 1e-12, "0.4", None])
def test_shares_reject(r):
    with pytest.raises(CouplingError, match="r"):
        shares(r)
