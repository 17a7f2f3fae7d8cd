"""Metal5 bridges of the intermediary winding against the description's current rule."""

import math

from ..description import METAL2_TO_5_MA_PER_UM, TOPMETAL1_MA_PER_UM, VIA_MA
from . import winding as windings

# Bridge widths are drawn on this grid
GRID = 0.1e-6

# Rounding allowed when a current meets its rule exactly
SLACK = 1e-9


def bridge_for(width, current):
    """The bridge width and the TopVia1 cuts at each of its ends that carry an rms current within the rule:
    the bridge never narrower than the winding, and at least the square array that the width holds."""
    if not current >= 0:
        raise windings.WindingError(f"current: {current!r} A is no rms current")
    needed = current * 1e3 / METAL2_TO_5_MA_PER_UM * 1e-6
    bridge = max(width, math.ceil(needed / GRID - 1e-9) * GRID)
    cuts = max(windings.via_cuts(width), math.ceil(current * 1e3 / VIA_MA - 1e-9))
    return bridge, cuts


def turn_reason(width, current):
    """Why a TopMetal1 turn of this width can't carry an rms current, or None."""
    carried = TOPMETAL1_MA_PER_UM * width * 1e6
    if current * 1e3 > carried * (1 + SLACK):
        return (f"{current * 1e3:.2f} mA rms on the {width * 1e6:g} um TopMetal1 turn, over its {carried:.2f} mA "
                f"({TOPMETAL1_MA_PER_UM:g} mA/um)")
    return None


def reason(winding, current):
    """Why a winding or its bridges can't carry an rms current, or None: its own TopMetal1 turn, a Metal5 bridge
    or a TopVia1 array at one of its ends over the rule."""
    if winding.layer == "TopMetal1":
        found = turn_reason(winding.width, current)
        if found:
            return found
    if not winding.bridges:
        return None
    metal = winding.bridge_metal_width
    carried = METAL2_TO_5_MA_PER_UM * metal * 1e6
    if current * 1e3 > carried * (1 + SLACK):
        return (f"{current * 1e3:.2f} mA rms on a {metal * 1e6:.2f} um Metal5 bridge, over its {carried:.2f} mA "
                f"({METAL2_TO_5_MA_PER_UM:g} mA/um)")
    cuts = winding.landing_cuts
    if current * 1e3 > VIA_MA * cuts * (1 + SLACK):
        return (f"{current * 1e3:.2f} mA rms through {cuts} TopVia1 cuts at a bridge's end, over their "
                f"{VIA_MA * cuts:.2f} mA ({VIA_MA:g} mA a cut)")
    return None
