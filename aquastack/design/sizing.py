"""Sizing of class_e_pa from its design description, the specification's limits and the kit's models.

We find the class-E stage of best drain efficiency on the real package network (feed inductance, shunt and
series capacitors, for ZVS and ZDS) and rank the switch widths by total efficiency in that model. Each
candidate (two switch pairs, every winding width) then gets its choke diameter from equation (1), with N
read in the drawn stage, and is run on the ngspice bench, which picks the one with the best Pout and
efficiency margins at slow_hot. V_main,max is the highest supply at which the shares' formula and the
bench's worst terminal pair, start-up included, stay at the target under the stress limit."""

import argparse
import math
import sys
import tomllib
from dataclasses import replace
from pathlib import Path

import numpy

from .. import block, spice
from .. import description as described
from ..description import METAL2_TO_5_MA_PER_UM, DescriptionError, quantity
from . import bridge as bridges
from . import check, choke as chokes, classe, coupled, crowding, devices, filament, pcell, report
from . import stack as layer_stack
from . import winding as windings

CORNERS = ("typical", "slow_hot", "fast_cold")

# Feed inductances of the coarse search, as fractions of R / w
FEED_SPAN = (0.1, 0.9, 17)

# Diameter search of the choke, and the fixed point of N
DIAMETER_RANGE = (20e-6, 400e-6)
DIAMETER_GRID = 0.1e-6
N_PASSES = 6
N_SETTLED = 0.01
N_RELAXATION = 0.75

# N of the drawn stage for the estimates of the choke's Q before N is measured
N_START = 6.0

# Total efficiency given up for fewer fingers
WIDTH_MARGIN = 0.005

# Highest gate bias of the top switches (architecture, ports)
VG_TOP_MAX = 2.0

# k points over the rows' span for the shares
K_POINTS = 21

# Start-up windows: the enable at this many phases of one period, from this period on, in short runs
WINDOWS = 8
WINDOW_START = 2
WINDOW_CYCLES = 14
WINDOW_GROUP = 5

# Passes that lower V_main,max until the bench's worst pair meets the target, and how far below the linear
# estimate each pass lands
V_PASSES = 4
V_BACKOFF = 0.005
V_SETTLED = 0.01

# Places of the intermediary winding under the choke, by its turns
PLACES = {1: ("outer", "gap", "inner"), 2: ("outer", "both")}


class SizingInputError(ValueError):
    """A sizing input that is missing or wrong, naming it."""


def _table(data, name, where):
    value = data.get(name)
    if not isinstance(value, dict):
        raise SizingInputError(f"{where}: no [{name}] table")
    return value


def _value(table, key, kind, where):
    if key not in table:
        raise SizingInputError(f"{where}.{key}: missing")
    try:
        return quantity(table[key], kind, f"{where}.{key}")
    except DescriptionError as error:
        raise SizingInputError(str(error)) from None


def _fraction(table, key, where, low=0.0, high=1.0):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not low < value < high:
        raise SizingInputError(f"{where}.{key}: expected a number between {low} and {high}, got {value!r}")
    return float(value)


def _limit(limits, name, bound):
    for row in limits.get("spec", []):
        if row.get("name") == name and bound in row:
            return float(row[bound])
    raise SizingInputError(f"limits: no {bound} of the spec row {name!r}")


def read_inputs(design_path, limits_path):
    """The sizing inputs of the design description, and the package and limits of the specification."""
    try:
        design = tomllib.loads(Path(design_path).read_text())
        limits = tomllib.loads(Path(limits_path).read_text())
    except FileNotFoundError as error:
        raise SizingInputError(f"{error.filename}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingInputError(f"cannot read the inputs: {error}") from None

    sizing = _table(design, "sizing", "design")
    choke = _table(design, "choke", "design")
    winding = _table(design, "winding", "design")
    decoupling = _table(design, "decoupling", "design")
    switch = _table(design, "switch", "design")
    bottom, top = _table(switch, "bottom", "switch"), _table(switch, "top", "switch")
    if bottom.get("finger_width") != top.get("finger_width"):
        raise SizingInputError(f"switch.top.finger_width: {top.get('finger_width')!r} differs from "
                               f"switch.bottom.finger_width {bottom.get('finger_width')!r}; the sizing takes one "
                               "finger width for both")
    corners = {corner.get("name"): corner for corner in limits.get("corner", [])}
    if "typical" not in corners or not isinstance(corners["typical"].get("params"), dict):
        raise SizingInputError("limits: no typical corner with the package parameters")
    params = corners["typical"]["params"]
    try:
        network = classe.Network(cpad=float(params["cpad"]), lbond=float(params["lbond"]),
                                 rbond=float(params["rbond"]), rload=float(params["rload"]))
    except (KeyError, TypeError, ValueError) as error:
        raise SizingInputError(f"limits: the typical corner's package parameter {error} is missing or wrong") from None

    fingers = sizing.get("fingers")
    if (not isinstance(fingers, list) or not fingers
            or any(isinstance(n, bool) or not isinstance(n, int) or n < 2 or n % 2 for n in fingers)):
        raise SizingInputError(f"sizing.fingers: expected a list of even finger counts, got {fingers!r}")
    widths = winding.get("widths")
    if not isinstance(widths, list) or not widths:
        raise SizingInputError(f"winding.widths: expected a list of widths, got {widths!r}")
    turns = choke.get("turns")
    if isinstance(turns, bool) or not isinstance(turns, int) or not 1 <= turns <= 3:
        raise SizingInputError(f"choke.turns: expected a whole number from 1 to 3, got {turns!r}")
    winding_turns = winding.get("turns", 1)
    if isinstance(winding_turns, bool) or not isinstance(winding_turns, int) or not 1 <= winding_turns <= 2:
        raise SizingInputError(f"winding.turns: expected 1 or 2, got {winding_turns!r}")
    place = winding.get("place", "outer")
    if place not in PLACES.get(winding_turns, ()):
        raise SizingInputError(f"winding.place: {place!r} is none of {', '.join(PLACES[winding_turns])} for "
                               f"{winding_turns} turn{'s' if winding_turns > 1 else ''}")
    cuts = winding.get("bridge_cuts", 0)
    if isinstance(cuts, bool) or not isinstance(cuts, int) or cuts < 0:
        raise SizingInputError(f"winding.bridge_cuts: expected a whole number, got {cuts!r}")

    vg_top = _value(sizing, "vg_top", "voltage", "sizing")
    if vg_top > VG_TOP_MAX:
        raise SizingInputError(f"sizing.vg_top: {vg_top:g} V is above the port's {VG_TOP_MAX:g} V")
    k_low, k_high = _fraction(sizing, "k_low", "sizing"), _fraction(sizing, "k_high", "sizing")
    if k_low >= k_high:
        raise SizingInputError(f"sizing.k_low: {k_low} is not below k_high {k_high}")
    return {
        "frequency": _value(sizing, "frequency", "frequency", "sizing"),
        "vg_top": vg_top,
        "vdd_drv": float(corners["typical"].get("vdd", 0)) or _value(sizing, "vdd_drv", "voltage", "sizing"),
        "headroom": _value(sizing, "headroom", "voltage", "sizing"),
        "series_max": _value(sizing, "series_max", "capacitance", "sizing"),
        "driver_taper": _fraction(sizing, "driver_taper", "sizing", 1.0, 10.0),
        "k_low": k_low, "k_high": k_high,
        "fingers": sorted(set(fingers)),
        "finger_width": _value(bottom, "finger_width", "length", "switch.bottom"),
        "choke_turns": turns,
        "choke_feed": _value(choke, "feed", "inductance", "choke") if "feed" in choke else None,
        "choke_width": _value(choke, "width", "length", "choke"),
        "choke_spacing": _value(choke, "spacing", "length", "choke"),
        "winding_widths": [quantity(width, "length", "winding.widths") for width in widths],
        "clearance": _value(winding, "clearance", "length", "winding"),
        "winding_turns": winding_turns, "winding_place": place,
        "bridge_width": _value(winding, "bridge_width", "length", "winding") if "bridge_width" in winding else 0.0,
        "bridge_cuts": cuts,
        "network": network,
        "decoupling_main": _value(decoupling, "vdd_main", "capacitance", "decoupling"),
        "decoupling_top": _value(decoupling, "vg_top", "capacitance", "decoupling"),
        "damping": _value(decoupling, "damping", "resistance", "decoupling"),
        "current_margin": _fraction(sizing, "current_margin", "sizing"),
        "stress": _limit(limits, "stress", "max"),
        "supply": _limit(limits, "supply", "max"),
        "pout": _limit(limits, "pout", "min"),
        "efficiency": _limit(limits, "drain_efficiency", "min"),
    }


def on_resistance(switches, inputs, bottom, top):
    """The stack's on-resistance with the given finger counts."""
    return (switches.on_resistance(bottom * inputs["finger_width"], "bottom")
            + switches.on_resistance(top * inputs["finger_width"], "top"))


def drive_power(switches, inputs, bottom):
    """Power of the driver chain into the bottom gates of one half. A chain tapered by t moves t / (t - 1)
    times the last gate's charge, counting its own inverters at the same charge per width."""
    taper = inputs["driver_taper"]
    charge = switches.gate_charge_c_per_um * bottom * inputs["finger_width"] * 1e6
    return charge * inputs["vdd_drv"] * inputs["frequency"] * taper / (taper - 1)


def _retune(solved, resistance, steps=2):
    """The stage retuned at another on-resistance, in small steps from a solved one."""
    stage = solved
    for fraction in numpy.linspace(0, 1, steps + 1)[1:]:
        stage = classe.tune(replace(stage, on_resistance=solved.on_resistance
                                    + fraction * (resistance - solved.on_resistance)))
    return stage


def class_e(inputs, switches, feed_q, bottom, top):
    """Best ZVS and ZDS stage at 1 V with the given switches and feed Q."""
    network = inputs["network"]
    scale = network.rload / (2 * math.pi * inputs["frequency"])
    feeds = numpy.linspace(FEED_SPAN[0], FEED_SPAN[1], FEED_SPAN[2]) * scale
    start = classe.Stage(frequency=inputs["frequency"], vdd=1.0, feed=feeds[0],
                         feed_resistance=2 * math.pi * inputs["frequency"] * feeds[0] / feed_q,
                         on_resistance=on_resistance(switches, inputs, bottom, top),
                         shunt=1e-12, series=1e-12, network=network)
    return classe.best_feed(start, inputs["series_max"], feeds)


def stage_at(inputs, switches, feed_q, widths, feed, best=None):
    """The stage of highest drain efficiency for the given finger counts at a feed inductance. The branch of
    the best stage at the middle finger count is carried to the widths and then along the feed, and the other
    way round, beside a solve from scratch at the feed, because the branches are narrow."""
    if best is None:
        middle = inputs["fingers"][len(inputs["fingers"]) // 2]
        best, _ = class_e(inputs, switches, feed_q, middle, middle)
    resistance = on_resistance(switches, inputs, widths["bottom"], widths["top"])
    found = []
    try:
        found.append(classe.follow_feed(_retune(best, resistance), feed, inputs["series_max"]))
    except classe.SizingError:
        pass
    try:
        stage = _retune(classe.follow_feed(best, feed, inputs["series_max"])[0], resistance)
        found.append((stage, classe.figures(stage)))
    except classe.SizingError:
        pass
    feed_resistance = 2 * math.pi * inputs["frequency"] * feed / feed_q
    found += classe.solutions(replace(best, feed=feed, feed_resistance=feed_resistance, on_resistance=resistance),
                              inputs["series_max"])
    if not found:
        raise classe.SizingError(f"no ZVS and ZDS solution at {feed * 1e9:.3f} nH with {widths['bottom']} and "
                                 f"{widths['top']} fingers")
    return max(found, key=lambda solved: solved[1].drain_efficiency)


def at_feed(inputs, switches, feed_q, solved, width_table):
    """Every pair of finger counts solved at the description's feed on its best branch, and the pick among them.
    A pair's branch at the search's feed tells little about its branch at another feed."""
    table = []
    for row in ({"bottom": bottom, "top": top} for bottom in inputs["fingers"] for top in inputs["fingers"]):
        try:
            stage, result = stage_at(inputs, switches, feed_q, row, inputs["choke_feed"], best=solved)
        except classe.SizingError:
            continue
        drain = switches.drain_cap_f_per_um * row["top"] * inputs["finger_width"] * 1e6
        total = result.pout_fundamental / (result.pdc + drive_power(switches, inputs, row["bottom"]) / stage.vdd ** 2)
        table.append(dict(row, stage=stage, figures=result, total_efficiency=total, fits=drain < stage.shunt))
    if not table:
        raise classe.SizingError(f"no width pair has a ZVS and ZDS stage at {inputs['choke_feed'] * 1e9:.3f} nH")
    return pick_widths(table), table


def choose_widths(inputs, switches, solved):
    """Finger counts of best total efficiency, each candidate tuned from the reference stage.

    A pair whose top switch alone holds more drain capacitance than the shunt needs is left out."""
    table = []
    for bottom in inputs["fingers"]:
        for top in inputs["fingers"]:
            try:
                stage = _retune(solved, on_resistance(switches, inputs, bottom, top))
            except classe.SizingError:
                continue
            result = classe.figures(stage)
            drain = switches.drain_cap_f_per_um * top * inputs["finger_width"] * 1e6
            total = result.pout_fundamental / (result.pdc + drive_power(switches, inputs, bottom) / stage.vdd ** 2)
            table.append({"bottom": bottom, "top": top, "stage": stage, "figures": result,
                          "total_efficiency": total, "fits": drain < stage.shunt})
    return pick_widths(table), table


def pick_widths(table):
    """The pair with the fewest fingers within WIDTH_MARGIN of the best total efficiency, of those that fit,
    since the last fingers buy next to nothing."""
    fitting = [row for row in table if row["fits"]]
    if not fitting:
        raise classe.SizingError("no width pair leaves room in the shunt capacitance for the top switch's drain")
    best = max(row["total_efficiency"] for row in fitting)
    near = [row for row in fitting if row["total_efficiency"] >= best - WIDTH_MARGIN]
    return min(near, key=lambda row: (row["bottom"] + row["top"], row["bottom"]))


def pick_candidate(candidates):
    """The candidate of best score, the smaller of its Pout and efficiency margins at slow_hot on the bench.
    The class-E model leaves out the winding's loss and the int node, so the bench decides. Ties go to the
    wider winding and then to fewer fingers."""
    if not candidates:
        raise classe.SizingError("no candidate stage")
    return max(candidates, key=lambda row: (round(row["score"], 6), row["width"],
                                            -row["widths"]["bottom"] - row["widths"]["top"]))


def winding_under(choke, width, clearance, turns=1, place="outer", bridge_width=0.0, bridge_cuts=0):
    """The TopMetal1 winding at its place under the choke: one turn centred under the choke's outer or inner turn
    or under the gap between its two innermost turns, or two turns at the least spacing under the outer turn or
    one under each of the choke's turns. Each of its turns dives under the choke's leads and over its crossover
    on a bridge, and a second turn adds its own crossover. A bridge spans the choke's TopMetal1 with TM1.b on
    both sides and lands a TopVia1 array at each end."""
    pitch = choke.width + choke.spacing
    centres = [choke.inner_diameter + choke.width + 2 * turn * pitch for turn in range(choke.turns)]
    _, spacing = windings.minimum_sizes("TopMetal1")
    if place == "both":
        if turns != choke.turns:
            raise classe.SizingError(f"a winding of {turns} turns can't lie one under each of the choke's "
                                     f"{choke.turns} turns")
        least, spacing = spacing, pitch - width
        if spacing < least - 1e-12:
            raise classe.SizingError(f"a {width * 1e6:g} um winding under each turn of the choke leaves "
                                     f"{spacing * 1e6:.2f} um between its turns")
        centre = (centres[0] + centres[-1]) / 2
    elif place == "outer":
        centre = centres[-1]
    elif place == "inner":
        centre = centres[0]
    elif place == "gap":
        if choke.turns < 2:
            raise classe.SizingError("a choke of one turn has no gap between turns")
        centre = (centres[0] + centres[1]) / 2
    else:
        raise classe.SizingError(f"no winding place {place!r}")
    inner = centre - turns * width - (turns - 1) * spacing
    bridges = (2 * turns if choke.turns > 1 else 0) + turns - 1
    span = 2 * choke.width + choke.spacing + 2 * clearance + 2 * width
    return windings.Winding(width=width, spacing=spacing, inner_diameter=inner, turns=turns, layer="TopMetal1",
                            bridges=bridges, bridge_length=span if bridges else 0.0,
                            bridge_width=bridge_width if bridges else 0.0, bridge_cuts=bridge_cuts if bridges else 0)


def winding_of(inputs, choke, width):
    """The description's winding at a width, under a choke."""
    return winding_under(choke, width, inputs["clearance"], inputs.get("winding_turns", 1),
                         inputs.get("winding_place", "outer"), inputs.get("bridge_width", 0.0),
                         inputs.get("bridge_cuts", 0))


def solve_diameter(excess, low, high, minimum):
    """The diameter on the grid where excess(diameter) crosses zero between low and high, by bisection, and
    never under the PCell's minimum."""
    while high - low > DIAMETER_GRID:
        middle = (low + high) / 2
        if excess(middle) > 0:
            high = middle
        else:
            low = middle
    return max(round(high / DIAMETER_GRID), math.ceil(minimum / DIAMETER_GRID - 1e-6)) * DIAMETER_GRID


def transformer(inputs, stack, feed, n, winding_width):
    """Choke diameter whose choke and winding feed the drain like `feed` at N, by bisection on the grid."""
    def build(diameter):
        choke = windings.Winding(width=inputs["choke_width"], spacing=inputs["choke_spacing"],
                                 inner_diameter=diameter, turns=inputs["choke_turns"], layer="TopMetal2")
        return choke, winding_of(inputs, choke, winding_width)

    def excess(diameter):
        choke, winding = build(diameter)
        k = filament.coupling(choke, winding, stack, filaments=4)["k"]
        lc, li = windings.inductance(choke), windings.inductance(winding)
        return lc + leads.inductance + k * math.sqrt(lc * li) / n - feed

    leads = inputs["choke_leads"]
    low, high = max(DIAMETER_RANGE[0], leads.minimum_diameter), DIAMETER_RANGE[1]
    if excess(low) > 0:
        raise classe.SizingError(f"{feed * 1e9:.3f} nH at N = {n:.3f} needs a choke under the PCell's minimum "
                                 f"diameter of {low * 1e6:.2f} um for a width of {inputs['choke_width'] * 1e6:g} um, "
                                 f"a spacing of {inputs['choke_spacing'] * 1e6:g} um and {inputs['choke_turns']} turns")
    if excess(high) < 0:
        raise classe.SizingError(f"no choke diameter from {low * 1e6:g} to {high * 1e6:g} um feeds "
                                 f"{feed * 1e9:.3f} nH at N = {n:.3f}")
    choke, winding = build(solve_diameter(excess, low, high, leads.minimum_diameter))
    found = filament.coupling(choke, winding, stack, filaments=8)
    return choke, winding, found


def share_row(k, r):
    """Shares of the drain peak at one k. A winding that would swing int more than the drain (r over 1) lies
    outside the shares' formula: its row holds no shares, and the bench's worst pair alone bounds the stress
    there (a coupled winding of two turns reads r over 1 by the formula where the bench puts about 0.7 of the
    drain's peak on M1)."""
    if r > 1:
        return {"k": k, "r": r, "bottom": None, "top": None, "larger": None}
    bottom, top = coupled.shares(r)
    return {"k": k, "r": r, "bottom": bottom, "top": top, "larger": max(bottom, top)}


def _inside(sweep):
    return [row for row in sweep if row["larger"] is not None]


def share_sweep(inputs, choke, winding, c_int):
    """The larger switch share of the drain peak at every k of the rows' span, and the worst row inside the
    formula, or None where no row is."""
    lc, li = windings.inductance(choke), windings.inductance(winding)
    rows = [share_row(float(k), coupled.follow_ratio(float(k), li, lc, c_int, inputs["frequency"]))
            for k in numpy.linspace(inputs["k_low"], inputs["k_high"], K_POINTS)]
    inside = _inside(rows)
    return rows, max(inside, key=lambda row: row["larger"]) if inside else None


def check_shares(sweep, peak, limit):
    """The worst row of a share sweep inside the formula, or None where no row is; fails naming the k at which
    the larger share times the peak passes the limit."""
    if not sweep:
        raise classe.SizingError("no k in the share sweep")
    inside = _inside(sweep)
    if not inside:
        return None
    worst = max(inside, key=lambda row: row["larger"])
    if worst["larger"] * peak > limit:
        switch = "M1" if worst["bottom"] > worst["top"] else "M2"
        raise classe.SizingError(f"at k = {worst['k']:.3f}, {switch} takes {worst['larger']:.3f} of the {peak:.3f} V "
                                 f"drain peak, {worst['larger'] * peak:.3f} V, over {limit:g} V")
    return worst


def bench_values(inputs, widths, stage, choke, winding, vdd, switches, stack, n=None):
    """Values of the sizing bench for a stage: the drawn windings, or with N their uncoupled equivalents, with
    the package on the supplies and the decoupling of the description. Returns them with the filament k."""
    k = filament.coupling(choke, winding, stack, filaments=8)["k"]
    return stage_values(inputs, widths, stage, choke, winding, vdd, switches, stack, k, n), k


def corner_temperature(corner):
    if corner not in spice.CORNERS:
        raise classe.SizingError(f"corner: no corner {corner!r}; the corners are {', '.join(spice.CORNERS)}")
    return spice.CORNERS[corner][1]


def metal_at(inputs, choke, winding, stack, corner):
    """The whole choke and the winding's DC and carrier resistance with the metal at a corner's temperature."""
    heated = stack.at(corner_temperature(corner))
    whole = chokes.model(choke, inputs["choke_leads"], heated)
    return {"choke": (whole.resistance_dc, whole.resistance),
            "int": (windings.resistance(winding, 0.0, heated), windings.resistance(winding, inputs["frequency"], heated))}


def metal_factors(inputs, choke, winding, stack):
    """Each corner's DC and carrier resistance of the choke and the winding over their values in the stack given,
    which the sizing bench scales its resistors by."""
    whole = chokes.model(choke, inputs["choke_leads"], stack)
    own = {"choke": (whole.resistance_dc, whole.resistance),
           "int": (windings.resistance(winding, 0.0, stack), windings.resistance(winding, inputs["frequency"], stack))}
    factors = {}
    for corner in spice.CORNERS:
        heated = metal_at(inputs, choke, winding, stack, corner)
        factors[corner] = {name: (heated[name][0] / own[name][0], heated[name][1] / own[name][1]) for name in own}
    return factors


def class_e_corners(stage, switches, inputs, widths, heat):
    """The class-E model at each corner, whole and with M1 at a quarter width, with each corner's switches and
    the feed's carrier resistance at the corner's temperature."""
    corners = {}
    for corner in CORNERS:
        resistance = on_resistance(switches[corner], inputs, widths["bottom"], widths["top"])
        quarter = (switches[corner].on_resistance(widths["bottom"] * inputs["finger_width"] / 4, "bottom")
                   + switches[corner].on_resistance(widths["top"] * inputs["finger_width"], "top"))
        heated = replace(stage, feed_resistance=stage.feed_resistance * heat[corner]["choke"][1])
        nominal = classe.figures(replace(heated, on_resistance=resistance))
        faulted = classe.figures(replace(heated, on_resistance=quarter))
        drive = drive_power(switches[corner], inputs, widths["bottom"])
        corners[corner] = {"on_resistance": resistance, "quarter_on_resistance": quarter,
                           "feed_resistance": heated.feed_resistance, "metal": heat[corner],
                           "pout_dbm": 10 * math.log10(2 * nominal.pout_fundamental * 1e3),
                           "drain_efficiency": nominal.drain_efficiency,
                           "total_efficiency": nominal.pout_fundamental / (nominal.pdc + drive),
                           "drain_peak": nominal.drain_peak, "quarter_efficiency": faulted.drain_efficiency,
                           "harmonic_fraction": nominal.harmonic_fraction,
                           "second_harmonic_dbc": nominal.second_harmonic_dbc, "drive_w": drive}
    return corners


def stage_values(inputs, widths, stage, choke, winding, vdd, switches, stack, k, n=None):
    """Values of the sizing bench for a stage with the coupling k given. The choke is the whole PCell instance,
    its turns as the coupled inductor and its leads in series, and the bench scales the metal to each corner's
    temperature."""
    whole = chokes.model(choke, inputs["choke_leads"], stack)
    lc, li = windings.inductance(choke), windings.inductance(winding)
    choke_h, int_h = (lc, li) if n is None else coupled.uncoupled(lc, li, n, k)
    frequency = inputs["frequency"]
    drain = switches.drain_cap_f_per_um * widths["top"] * inputs["finger_width"] * 1e6
    if stage.shunt <= drain:
        raise classe.SizingError(f"M2 at {widths['top']} fingers holds {drain * 1e12:.3f} pF of drain capacitance, "
                                 f"more than the {stage.shunt * 1e12:.3f} pF shunt")
    int_ac = windings.resistance(winding, frequency, stack)
    return {"bottom_fingers": widths["bottom"], "top_fingers": widths["top"], "vdd_main": vdd,
            "vg_top": inputs["vg_top"], "choke": choke_h, "int": int_h, "choke_lead": whole.leads.inductance,
            "choke_resistance": whole.resistance, "int_resistance": int_ac,
            "choke_resistance_dc": whole.resistance_dc,
            "int_resistance_dc": windings.resistance(winding, 0.0, stack),
            "choke_q": whole.q, "int_q": 2 * math.pi * frequency * li / int_ac,
            "shunt": stage.shunt - drain, "series": stage.series, "supply_package": True,
            "decoupling_main": inputs["decoupling_main"], "decoupling_top": inputs["decoupling_top"],
            "damping": inputs["damping"], "metal": metal_factors(inputs, choke, winding, stack)}


def worst_stress(values, k_values, corners, folder, windows=0):
    """The worst terminal pair over the corners and k given, each run from the idle start, and with windows
    > 0 that many short runs per corner and k with the enable at evenly spread phases of one carrier period.
    Returns the worst run as (stress, pair, corner, k, phase or None) and every run's measurement."""
    period = 1 / values.get("frequency", check.RUN["frequency"])
    runs = []
    for corner in corners:
        for k in k_values:
            tag = f"{corner}_k{k:.3f}"
            runs.append((check.measure(values, k, corner, folder / tag), corner, k, None))
            for phase in range(windows):
                enable = (WINDOW_START + phase / windows) * period
                short = dict(values, enable=enable, cycles=WINDOW_CYCLES, group=WINDOW_GROUP)
                runs.append((check.measure(short, k, corner, folder / f"{tag}_phase{phase}"), corner, k, phase))
    measured, corner, k, phase = max(runs, key=lambda run: run[0].stress_v)
    return (measured.stress_v, measured.stress_pair, corner, k, phase), runs


def settle_supply(values, vdd, highest, target, k_values, corners, folder, say=print):
    """V_main,max from the bench, lowered in passes until the worst pair of the full runs and the start-up
    windows at the corners and k given meets the target. Returns the supply, the worst run and every run."""
    passes = []
    for turn in range(V_PASSES):
        worst_run, windows = worst_stress(dict(values, vdd_main=vdd), k_values, corners, folder / f"pass{turn}",
                                          windows=WINDOWS)
        predicted = min(check.supply_for(run[0], target, highest) for run in windows) * (1 - V_BACKOFF)
        run = "the full run" if worst_run[4] is None else f"enable at {worst_run[4]}/{WINDOWS} of a period"
        say(f"V_main,max {vdd:.3f} V: worst pair {worst_run[0]:.3f} V ({worst_run[1]}, {worst_run[2]}, "
            f"k {worst_run[3]}, {run}); the runs predict {predicted:.3f} V")
        passes.append((vdd, worst_run, windows))
        if worst_run[0] <= target and (predicted <= vdd * (1 + V_SETTLED) or vdd >= highest):
            return vdd, worst_run, windows
        vdd = predicted
    # a worst pair that moves steeply with the supply can keep the passes from closing in; the highest supply
    # whose pass met the target then holds
    met = [found for found in passes if found[1][0] <= target]
    if met:
        return max(met, key=lambda found: found[0])
    raise classe.SizingError(f"V_main,max did not settle in {V_PASSES} passes: the worst pair is "
                             f"{worst_run[0]:.3f} V at {passes[-1][0]:.3f} V against {target:g} V")


def candidate_score(inputs, measured):
    """Smaller margin of Pout and drain efficiency at slow_hot, both in dB over the specification's limits."""
    pout = 10 * math.log10(measured.pout_w * 1e3) - inputs["pout"]
    efficiency = 10 * math.log10(measured.drain_efficiency * 100 / inputs["efficiency"]) \
        if measured.drain_efficiency > 0 else -math.inf
    return min(pout, efficiency)


def least_transformer(inputs, stack, n, width):
    """The choke at the PCell's smallest diameter with its winding, and the feed they give at N."""
    leads = inputs["choke_leads"]
    choke = windings.Winding(width=inputs["choke_width"], spacing=inputs["choke_spacing"],
                             inner_diameter=leads.minimum_diameter, turns=inputs["choke_turns"], layer="TopMetal2")
    winding = winding_of(inputs, choke, width)
    found = filament.coupling(choke, winding, stack, filaments=8)
    lc, li = windings.inductance(choke), windings.inductance(winding)
    return choke, winding, found, lc + leads.inductance + found["k"] * math.sqrt(lc * li) / n


def follow_or_hold(stage, feed, series_max):
    """The stage carried along its branch to another feed, or where the branch needs more series filter than
    the limit, the stage as tuned, which the higher feed detunes and the bench judges. Returns the stage and
    whether it is held."""
    try:
        return classe.follow_feed(stage, feed, series_max)[0], False
    except classe.SizingError:
        return stage, True


def feed_choke(inputs, stack, feed):
    """The choke whose Q the class-E search takes: at the feed with the widest winding at N_START, or the
    smallest the PCell draws where that feed needs one under it."""
    try:
        return transformer(inputs, stack, feed, N_START, max(inputs["winding_widths"]))[0]
    except classe.SizingError as error:
        if "PCell's minimum" not in str(error):
            raise
        return least_transformer(inputs, stack, N_START, max(inputs["winding_widths"]))[0]


def settle_n(inputs, stack, stage, widths, width, switches, vdd, folder, say, start=1.0):
    """Choke and winding with N read in the drawn, coupled stage. Equations (1) and (2) keep the currents of
    the coupled stage equal to the uncoupled ones, and N moves the choke's diameter a little, so a few
    under-relaxed passes settle it. Where the winding's share needs a choke under the PCell's smallest
    diameter, the smallest choke is taken and the stage follows its branch to the feed it gives, within the
    series limit, or as tuned where the branch needs more. Returns N, the passes, the choke, the winding, the
    filament sum, the stage and the feed that the choke and winding give."""
    n, history, given = start, [], stage
    for turn in range(N_PASSES):
        try:
            choke, winding, found = transformer(inputs, stack, given.feed, n, width)
            stage, feed = given, given.feed
        except classe.SizingError as error:
            if "PCell's minimum" not in str(error):
                raise
            choke, winding, found, feed = least_transformer(inputs, stack, n, width)
            stage, _ = follow_or_hold(given, feed, inputs["series_max"])
        values, k = bench_values(inputs, widths, stage, choke, winding, vdd, switches, stack)
        measured = check.measure(values, k, "typical", folder / f"pass{turn}")
        measured_n = check.n_from_run(measured).n
        history.append((n, measured_n))
        say(f"M1 {widths['bottom']}, M2 {widths['top']}, winding {width * 1e6:g} um, pass {turn + 1}: choke d "
            f"{choke.inner_diameter * 1e6:.1f} um, feed {feed * 1e9:.3f} nH (stage tuned at {stage.feed * 1e9:.3f}), "
            f"k {k:.3f}, N assumed {n:.3f}, measured {measured_n:.3f}")
        if abs(measured_n - n) < N_SETTLED * n:
            return n, history, choke, winding, found, stage, feed
        # under-relaxed, because the measured N overshoots the assumed one by about a third of the change
        n += N_RELAXATION * (measured_n - n)
    raise classe.SizingError(f"N did not settle for the {width * 1e6:g} um winding in {N_PASSES} passes "
                             f"(assumed, measured: {history})")


def size(inputs, folder, say=print):
    folder = Path(folder)
    stack = layer_stack.load()
    frequency = inputs["frequency"]
    target = inputs["stress"] - inputs["headroom"]
    k_span = (inputs["k_low"], inputs["k_high"])
    switches = {corner: devices.characterise(corner, folder / "devices" / corner, inputs["vg_top"])
                for corner in CORNERS}
    inputs = dict(inputs, choke_leads=chokes.leads(inputs["choke_width"], inputs["choke_spacing"],
                                                   inputs["choke_turns"], frequency, folder / "pcell", stack))
    typical = switches["typical"]
    say(f"Ron at typical: {typical.ron_bottom_ohm_um:.0f} ohm um (bottom), {typical.ron_top_ohm_um:.0f} ohm um (top)")
    implied = coupled.implied_n(1.21e-9, 700e-12, 890e-12, 363e-12, 0.7)
    say(f"for comparison only, the reference's 1.21 nH and 700 pH to 890 and 363 pH at k 0.7 implies "
        f"N = {implied[0]:.3f} by equation (1) and N = {implied[1]:.3f} by equation (2)")

    # class-E at the middle width, the widths, then the feed again at the Q of the choke for the widest
    # winding (the choke's Q hardly moves with the winding, and the widest keeps the order of the list out)
    middle = inputs["fingers"][len(inputs["fingers"]) // 2]
    feed_q = 10.0
    if inputs["choke_feed"] is not None:
        choke = feed_choke(inputs, stack, inputs["choke_feed"])
        feed_q = 2 * math.pi * frequency * inputs["choke_feed"] / chokes.model(choke, inputs["choke_leads"], stack).resistance
    for _ in range(1 if inputs["choke_feed"] is not None else 2):
        stage, _ = class_e(inputs, typical, feed_q, middle, middle)
        best, width_table = choose_widths(inputs, typical, stage)
        if inputs["choke_feed"] is not None:
            best, width_table = at_feed(inputs, typical, feed_q, stage, width_table)
        stage = best["stage"]
        choke = feed_choke(inputs, stack, stage.feed)
        feed_q = 2 * math.pi * frequency * stage.feed / chokes.model(choke, inputs["choke_leads"], stack).resistance
    say(f"class-E: feed {stage.feed * 1e9:.3f} nH, shunt {stage.shunt * 1e12:.3f} pF, series "
        f"{stage.series * 1e12:.3f} pF, fingers {best['bottom']} and {best['top']}")
    ratio = classe.figures(stage).drain_peak / stage.vdd

    # Bench candidates: the model's pair and the pair one step larger in both, with each winding width.
    # Each runs at the supply where its worst pair over the corners and k span, and the shares' formula,
    # meet the target, and is scored by its margins at slow_hot. A candidate that can't be built or solved
    # is left out with its reason.
    steps = inputs["fingers"]
    larger = {role: steps[min(steps.index(best[role]) + 1, len(steps) - 1)] for role in ("bottom", "top")}
    pairs = [{"bottom": best["bottom"], "top": best["top"]}]
    if larger != pairs[0]:
        pairs.append(larger)
    candidates, left_out = [], []
    for widths in pairs:
        try:
            pair_stage = stage if widths == pairs[0] else _retune(stage, on_resistance(typical, inputs, **widths))
        except classe.SizingError as error:
            say(f"  left out: M1 {widths['bottom']}, M2 {widths['top']}: {error}")
            left_out.append((widths, None, str(error)))
            continue
        c_int = typical.int_capacitance(widths["bottom"] * inputs["finger_width"],
                                        widths["top"] * inputs["finger_width"])
        n = N_START
        for width in sorted(inputs["winding_widths"], reverse=True):
            place = folder / "candidates" / f"m1_{widths['bottom']}_m2_{widths['top']}_w{width * 1e6:g}um"
            try:
                n, history, choke, winding, found, fed_stage, fed = settle_n(inputs, stack, pair_stage, widths, width,
                                                                             typical, 1.0, place / "n", say, start=n)
                values, k = bench_values(inputs, widths, fed_stage, choke, winding, 1.0, typical, stack)
                sweep, worst = share_sweep(inputs, choke, winding, c_int)
            except classe.SizingError as error:
                say(f"  left out: {error}")
                left_out.append((widths, width, str(error)))
                continue
            fed_ratio = classe.figures(fed_stage).drain_peak / fed_stage.vdd
            by_formula = min(target / worst["larger"] if worst else math.inf, inputs["vg_top"] + target) / fed_ratio
            (stress, pair, corner, k_worst, _), runs = worst_stress(values, k_span, ("typical", "fast_cold"),
                                                                    place / "stress")
            vdd = min(check.supply_for(run[0], target, inputs["supply"]) for run in runs)
            vdd = min(vdd, by_formula)
            slow = check.measure(dict(values, vdd_main=vdd), inputs["k_low"], "slow_hot", place / "slow_hot")
            candidates.append({"widths": widths, "stage": fed_stage, "feed": fed, "ratio": fed_ratio, "width": width,
                               "n": n,
                               "n_history": history,
                               "choke": choke, "winding": winding, "filament": found, "sweep": sweep,
                               "worst": worst, "c_int": c_int, "stress_per_volt": stress, "stress_pair": pair,
                               "stress_corner": corner, "stress_k": k_worst, "vdd": vdd, "slow": slow,
                               "score": candidate_score(inputs, slow)})
            say(f"  worst pair {stress:.3f} V at 1 V ({pair}, {corner}, k {k_worst}), V_main,max {vdd:.3f} V, "
                f"slow_hot {10 * math.log10(slow.pout_w * 1e3):.2f} dBm, {100 * slow.drain_efficiency:.1f} %")
    chosen = pick_candidate(candidates)
    widths, stage, c_int, ratio = chosen["widths"], chosen["stage"], chosen["c_int"], chosen["ratio"]
    choke, winding = chosen["choke"], chosen["winding"]

    # V_main,max: the shares' formula at every k of the span, then the bench from the idle start with the
    # enable at eight phases, at typical and fast_cold and both ends of the k span
    peak_by_share = target / chosen["worst"]["larger"] if chosen["worst"] else math.inf
    peak_by_gate = inputs["vg_top"] + target
    vdd_formula = min(peak_by_share, peak_by_gate) / ratio
    highest = min(vdd_formula, inputs["supply"])
    vdd = min(highest, chosen["vdd"])
    drawn, k_filament = bench_values(inputs, widths, stage, choke, winding, vdd, typical, stack)
    vdd, worst_run, windows = settle_supply(drawn, vdd, highest, target, k_span, ("typical", "fast_cold"),
                                            folder / "windows", say)
    drawn = dict(drawn, vdd_main=vdd)
    check_shares(chosen["sweep"], vdd * ratio, inputs["stress"])
    whole = chokes.model(choke, inputs["choke_leads"], stack)
    outline = chokes.confirm(choke, folder / "pcell")
    sized = replace(stage, vdd=vdd)

    # class-E model at the corners, whole and with M1 at a quarter width
    corners = class_e_corners(sized, switches, inputs, widths, metal_factors(inputs, choke, winding, stack))

    # the same stage with a 2f trap of the choke's Q on each drain, for the record
    trap = None
    for trap_inductance in (0.5e-9, 1.0e-9, 2.0e-9):
        try:
            trapped, trapped_figures = classe.best_feed(
                replace(stage, trap=trap_inductance,
                        trap_resistance=4 * math.pi * frequency * trap_inductance / feed_q), inputs["series_max"],
                numpy.linspace(FEED_SPAN[0], FEED_SPAN[1], 9) * inputs["network"].rload / (2 * math.pi * frequency))
        except classe.SizingError:
            continue
        if trap is None or trapped_figures.drain_efficiency > trap["drain_efficiency"]:
            trap = {"inductance": trap_inductance, "feed": trapped.feed, "shunt": trapped.shunt,
                    "series": trapped.series, "drain_efficiency": trapped_figures.drain_efficiency,
                    "second_harmonic_dbc": trapped_figures.second_harmonic_dbc,
                    "harmonic_fraction": trapped_figures.harmonic_fraction}

    # the bench at each corner and both ends of the k span, at the filament k, with M1 at a quarter width
    # and with one intermediary winding shorted (the two planted faults of the stage)
    quarter_fingers = max(2, 2 * round(widths["bottom"] / 8))
    simulated = {}
    for corner in CORNERS:
        place = folder / "corners" / corner
        row = {"whole": check.measure(drawn, k_filament, corner, place / "whole"),
               "quarter": check.measure(dict(drawn, bottom_fingers=quarter_fingers), k_filament, corner,
                                        place / "quarter"),
               "shorted": check.measure(dict(drawn, int_short=True), k_filament, corner, place / "shorted")}
        for k in k_span:
            row[k] = check.measure(drawn, k, corner, place / f"k{k:.3f}")
        simulated[corner] = row
        say(f"bench at {corner}: {10 * math.log10(row['whole'].pout_w * 1e3):.2f} dBm, drain efficiency "
            f"{100 * row['whole'].drain_efficiency:.1f} %, quarter width {100 * row['quarter'].drain_efficiency:.1f} %, "
            f"winding shorted {row['shorted'].stress_v:.3f} V")
    current = max(run.supply_current_a for row in simulated.values()
                  for run in (row["whole"], *(row[k] for k in k_span))) / 2

    # the winding's bridges against the current rule, at its fundamental rms current
    winding_current = max(abs(run.current[name]) / math.sqrt(2) for row in simulated.values()
                          for run in (row["whole"], *(row[k] for k in k_span)) for name in ("int_p", "int_n"))
    refused = bridges.reason(winding, winding_current)
    if refused:
        raise classe.SizingError(f"the winding's bridges: {refused}")

    # for the record, the same stage without the intermediary winding (1 uH, so int only has its switches)
    reference = {"no winding": check.measure(dict(drawn, int=1e-6, int_resistance=0.02, int_resistance_dc=0.01),
                                             None, "typical", folder / "reference" / "no_winding"),
                 "uncoupled winding": check.measure(drawn, None, "typical", folder / "reference" / "uncoupled")}

    # equations (1) and (2) against ngspice: the uncoupled equivalent of the drawn pair at the drawn N, its N,
    # the coupled pair solved from it and run again; then the drawn pair against that uncoupled run
    values, _ = bench_values(inputs, widths, sized, choke, winding, vdd, typical, stack, chosen["n"])
    coupling = check.coupling_check(values, k_filament, "typical", folder / "coupling_check")
    if not coupling.passes:
        # an unmet check, written into the report and the description and listed in signoff/pending
        say(f"equations (1) and (2) move a winding voltage by {100 * coupling.largest_change:.1f} %, over the "
            f"{100 * coupling.tolerance:g} % tolerance: unmet")
    drawn_change = check.voltage_changes(coupling.uncoupled.voltage, simulated["typical"]["whole"].voltage)

    return {"inputs": inputs, "switches": switches, "stage": sized, "figures": classe.figures(sized),
            "widths": widths, "width_table": width_table, "c_int": c_int, "peak_ratio": ratio,
            "peak": vdd * ratio, "peak_by_share": peak_by_share, "peak_by_gate": peak_by_gate, "vdd": vdd,
            "vdd_formula": vdd_formula, "vdd_candidate": chosen["vdd"], "worst_run": worst_run,
            "windows": windows, "chosen": chosen, "candidates": candidates, "corners": corners, "trap": trap,
            "coupling": coupling, "drawn_change": drawn_change, "values": values, "drawn": drawn,
            "k_filament": k_filament, "stack": stack, "simulated": simulated, "quarter_fingers": quarter_fingers,
            "reference": reference, "dc_current": current, "winding_current": winding_current, "left_out": left_out, "choke_model": whole,
            "keepout_area": outline.keep_out_area,
            "feed_range": (FEED_SPAN[0] * inputs["network"].rload / (2 * math.pi * frequency),
                           FEED_SPAN[1] * inputs["network"].rload / (2 * math.pi * frequency))}


def _round(value, digits=4):
    return float(f"{float(value):.{digits}g}")


def description_tables(result):
    """What the sizing writes into the design description, as nested tables."""
    inputs, stage, chosen = result["inputs"], result["stage"], result["chosen"]
    choke, winding, stack = chosen["choke"], chosen["winding"], result["stack"]
    whole = result["choke_model"]
    frequency = inputs["frequency"]
    current = result["dc_current"] * (1 + inputs["current_margin"])
    # the trunk width that the description's own check of Metal2 to Metal5 accepts, on a 0.5 um step
    trunk = math.ceil(current * 1e3 / (4 * METAL2_TO_5_MA_PER_UM) / 0.5) * 0.5
    instance = chokes.instance_values(choke, inputs["choke_leads"], [spice.CORNERS[corner][1] for corner in CORNERS],
                                      stack)
    choke_figures = windings.report(choke, frequency, stack)
    winding_figures = windings.report(winding, frequency, stack, other=choke)
    drain = result["switches"]["typical"].drain_cap_f_per_um * result["widths"]["top"] * inputs["finger_width"] * 1e6
    coupling = result["coupling"]
    return {
        "switch": {role: {"fingers": result["widths"][role], "dc_current": f"{_round(current * 1e3, 3):g} mA",
                          "trunk_width": f"{trunk:g} um"} for role in ("bottom", "top")},
        "operating_point": {"vdd_main_max_v": _round(result["vdd"], 3), "vg_top_v": _round(inputs["vg_top"], 3),
                            "vdd_main_by_formula_v": _round(result["vdd_formula"], 3),
                            "drain_peak_v": _round(result["peak"], 3), "peak_over_supply": _round(result["peak_ratio"]),
                            **({"larger_share": _round(chosen["worst"]["larger"]),
                                "share_at_k": _round(chosen["worst"]["k"], 3)} if chosen["worst"] else {}),
                            "stress_target_v": _round(inputs["stress"] - inputs["headroom"], 3),
                            "bench_worst_pair_v": _round(result["worst_run"][0], 3)},
        "bench": {"drain_efficiency_min_pct": _round(100 * min(row["whole"].drain_efficiency
                                                                for row in result["simulated"].values()), 3),
                  "pout_min_dbm": _round(min(10 * math.log10(row["whole"].pout_w * 1e3)
                                             for row in result["simulated"].values()), 4),
                  "quarter_width_efficiency_max_pct": _round(100 * max(row["quarter"].drain_efficiency
                                                                         for row in result["simulated"].values()), 3),
                  "winding_shorted_stress_max_v": _round(max(row["shorted"].stress_v
                                                             for row in result["simulated"].values()), 3),
                  "dc_current_max_ma": _round(result["dc_current"] * 1e3, 4)},
        "class_e": {"feed_nh": _round(stage.feed * 1e9), "feed_drawn_nh": _round(chosen["feed"] * 1e9),
                    "shunt_pf": _round(stage.shunt * 1e12),
                    "shunt_added_pf": _round((stage.shunt - drain) * 1e12), "series_pf": _round(stage.series * 1e12),
                    "on_resistance_ohm": _round(stage.on_resistance), "trap": False},
        "choke": {"w_um": _round(choke.width * 1e6), "s_um": _round(choke.spacing * 1e6),
                  "d_um": _round(choke.inner_diameter * 1e6), "nr_r": choke.turns,
                  "d_min_um": _round(whole.leads.minimum_diameter * 1e6),
                  "l_turns_nh": _round(whole.turns_inductance * 1e9), "l_lead_nh": _round(whole.leads.inductance * 1e9),
                  "l_nh": _round(whole.inductance * 1e9), "crowding": _round(instance["crowding"]),
                  "crowding_per_k": _round(instance["crowding_per_k"]),
                  "crowding_per_k2": _round(instance["crowding_per_k2"]), "lead_layer": instance["lead_layer"],
                  "lead_squares": _round(instance["lead_squares"]),
                  "crossover_squares": _round(instance["crossover_squares"]),
                  "r_turns_ohm": _round(whole.turns_resistance), "r_leads_ohm": _round(whole.leads.leads_ac),
                  "r_crossovers_ohm": _round(whole.leads.crossovers_ac - whole.leads.replaced_ac),
                  "r_vias_ohm": _round(whole.leads.vias), "r_lead_ohm": _round(whole.leads.resistance),
                  "r_lead_dc_ohm": _round(whole.leads.resistance_dc), "r_ohm": _round(whole.resistance),
                  "r_dc_ohm": _round(whole.resistance_dc), "q_turns": _round(whole.q_turns, 3),
                  "q": _round(whole.q, 3), "keepout_mm2": _round(result["keepout_area"] * 1e6, 3),
                  "substrate_ff": _round(choke_figures["substrate_capacitance"] * 1e15, 3)},
        "winding": {"w_um": _round(winding.width * 1e6), "s_um": _round(winding.spacing * 1e6),
                    "d_um": _round(winding.inner_diameter * 1e6),
                    "nr_r": winding.turns, "layer": 1, "bridges": winding.bridges,
                    "lbridge_um": _round(winding.bridge_length * 1e6),
                    **({"wbridge_um": _round(winding.bridge_width * 1e6)} if winding.bridge_width else {}),
                    **({"nvias": winding.bridge_cuts} if winding.bridge_cuts else {}),
                    "current_rms_ma": _round(result["winding_current"] * 1e3, 3),
                    "l_nh": _round(winding_figures["inductance"] * 1e9), "r_ohm": _round(winding_figures["resistance"]),
                    "q": _round(winding_figures["q"], 3),
                    "substrate_ff": _round(winding_figures["substrate_capacitance"] * 1e15, 3),
                    "to_choke_ff": _round(winding_figures["overlap_capacitance"] * 1e15, 3)},
        "coupling": {"k_filament": _round(result["k_filament"], 3), "k_low": inputs["k_low"],
                     "k_high": inputs["k_high"], "n_drawn": _round(chosen["n"], 3),
                     "n_uncoupled": _round(coupling.ratio.n, 3),
                     "equations_change_pct": _round(100 * coupling.largest_change, 3),
                     "equations_met": coupling.passes,
                     "choke_uncoupled_nh": _round(result["values"]["choke"] * 1e9),
                     "int_uncoupled_nh": _round(result["values"]["int"] * 1e9),
                     "c_int_pf": _round(result["c_int"] * 1e12)},
    }


def _toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return '"' + value.replace('"', '\\"') + '"'
    if isinstance(value, float):
        return repr(value)
    return str(value)


def toml_text(tables, head):
    lines = [head, ""]

    def emit(prefix, table):
        plain = {key: value for key, value in table.items() if not isinstance(value, dict)}
        if plain:
            lines.append(f"[{prefix}]")
            lines.extend(f"{key} = {_toml_value(value)}" for key, value in plain.items())
            lines.append("")
        for key, value in table.items():
            if isinstance(value, dict):
                emit(f"{prefix}.{key}", value)

    for name, table in tables.items():
        emit(name, table)
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m aquastack.design.sizing")
    parser.add_argument("--design", default="designs/class_e_pa.toml")
    parser.add_argument("--limits", default="signoff/class_e_pa.limits.toml")
    parser.add_argument("--out", default="build/design")
    parser.add_argument("--report", help="also write the sizing report (reStructuredText) here")
    args = parser.parse_args(argv)
    out = Path(args.out)
    # the whole hand-written description first, so that a bad key stops us before minutes of runs
    try:
        hand = described.load(args.design, sized=False)
        try:
            block.check(hand)
        except DescriptionError as error:
            raise hand.locate(error) from None
    except DescriptionError as error:
        print(f"aquastack: sizing: {error}", file=sys.stderr)
        return 2
    try:
        inputs = read_inputs(args.design, args.limits)
        result = size(inputs, out / "runs", say=lambda line: print(f"sizing: {line}", flush=True))
    except (SizingInputError, classe.SizingError, check.CheckError, devices.DeviceError, spice.SpiceError,
            windings.WindingError, filament.FilamentError, coupled.CouplingError, pcell.PcellError,
            crowding.CrowdingError) as error:
        print(f"aquastack: sizing: {error}", file=sys.stderr)
        return 2
    design = Path(args.design)
    head = (f"# Generated by make sizing (python3 -m aquastack.design.sizing) from {design.name} and the "
            f"specification's limits; do not edit.")
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{design.stem}.sizing.toml").write_text(toml_text(description_tables(result), head))
    if args.report:
        Path(args.report).write_text(report.render(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
