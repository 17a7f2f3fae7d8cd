"""Checks of the numbers that the sizing's functions take, raising each module's own error."""

import math
import numbers


def number(value, name, error):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise error(f"{name}: expected a number, got {value!r}")
    return float(value)


def positive(value, name, error, highest=math.inf):
    value = number(value, name, error)
    if value <= 0:
        raise error(f"{name}: must be positive, got {value!r}")
    if value > highest:
        raise error(f"{name}: {value!r} is above {highest!r}")
    return value


def frequency(value, error):
    """A frequency in hertz, zero allowed for DC."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise error(f"frequency: expected hertz, got {value!r}")
    if value < 0:
        raise error(f"frequency: {value!r} Hz is negative")
    return float(value)
