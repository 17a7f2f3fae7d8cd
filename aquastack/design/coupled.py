"""Equations (1) and (2) of "A Compact Fully Integrated High-Efficiency 5GHz Stacked Class-E PA in 65nm CMOS
based on Transformer-based Charging Acceleration", section II, and the int follow ratio."""

import math

from . import values


class CouplingError(ValueError):
    """A coupled-inductor problem with a bad value, naming it."""


def _number(value, name):
    return values.number(value, name, CouplingError)


def _positive(value, name):
    return values.positive(value, name, CouplingError)


def _coupling(value, lowest_open=False):
    value = _number(value, "k")
    if value >= 1 or value < 0 or (lowest_open and value == 0):
        span = "0 < k < 1" if lowest_open else "0 <= k < 1"
        raise CouplingError(f"k: must satisfy {span}, got {value!r}")
    return value


def uncoupled(choke, int_, n, k):
    """The uncoupled pair (choke, int) that the coupled pair stands for, equations (1) and (2) forward."""
    choke, int_ = _positive(choke, "choke"), _positive(int_, "int")
    n, k = _positive(n, "n"), _coupling(k)
    mutual = k * math.sqrt(choke * int_)
    return choke + mutual / n, int_ + n * mutual


def coupled(choke_uncoupled, int_uncoupled, n, k):
    """The coupled pair (choke, int) solving equations (1) and (2),

        Lc + k sqrt(Lc Li) / N = Lc,uncoupled
        Li + N k sqrt(Lc Li) = Li,uncoupled

    with N the ratio of the choke current to the intermediary current in the uncoupled circuit. With
    t = sqrt(Li / Lc), dividing (2) by (1) gives A t^2 + (A N k - B k / N) t - B = 0, A and B being the
    uncoupled choke and intermediary inductances. The product of its roots is -B / A, so exactly one root
    is positive, and (1) then gives Lc = A / (1 + k t / N)."""
    a, b = _positive(choke_uncoupled, "choke_uncoupled"), _positive(int_uncoupled, "int_uncoupled")
    n, k = _positive(n, "n"), _coupling(k)
    linear = a * n * k - b * k / n
    # positive root without cancellation
    root = math.sqrt(linear ** 2 + 4 * a * b)
    t = 2 * b / (linear + root) if linear >= 0 else (root - linear) / (2 * a)
    choke = a / (1 + k * t / n)
    return choke, choke * t ** 2


def implied_n(choke_uncoupled, int_uncoupled, choke, int_, k):
    """N that equation (1) and equation (2) each imply for a given uncoupled and coupled pair."""
    a, b = _positive(choke_uncoupled, "choke_uncoupled"), _positive(int_uncoupled, "int_uncoupled")
    choke, int_ = _positive(choke, "choke"), _positive(int_, "int")
    k = _coupling(k, lowest_open=True)
    if choke >= a:
        raise CouplingError(f"choke: the coupled choke {choke!r} must be below the uncoupled {a!r}")
    if int_ >= b:
        raise CouplingError(f"int: the coupled intermediary inductance {int_!r} must be below the uncoupled {b!r}")
    mutual = k * math.sqrt(choke * int_)
    return mutual / (a - choke), (b - int_) / mutual


def follow_ratio(k, int_, choke, c_int, frequency):
    """Ratio of the int swing to the top drain swing in the off half-cycle.

    r = k sqrt(Li / Lc) / (1 - w^2 C_int Li (1 - k^2)). Below the resonance of C_int with the leakage
    inductance the denominator is positive; at or above it the expression means nothing, so it fails."""
    k = _coupling(k)
    int_, choke = _positive(int_, "int"), _positive(choke, "choke")
    c_int, frequency = _positive(c_int, "c_int"), _positive(frequency, "frequency")
    omega = 2 * math.pi * frequency
    denominator = 1 - omega ** 2 * c_int * int_ * (1 - k ** 2)
    if denominator <= 0:
        raise CouplingError(f"c_int: {c_int!r} F resonates at or below {frequency!r} Hz with the leakage inductance")
    return k * math.sqrt(int_ / choke) / denominator


def shares(r):
    """Shares (bottom, top) of the top drain peak taken by M1 (int follows d) and by M2."""
    r = _number(r, "r")
    if not 0 <= r <= 1:
        raise CouplingError(f"r: the follow ratio must lie in 0 to 1, got {r!r}")
    return r, 1 - r


def largest_share(r):
    """The larger of the two switches' shares, the one that sets the stress."""
    return max(shares(r))
