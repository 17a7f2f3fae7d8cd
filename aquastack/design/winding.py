"""Closed-form inductance, resistance and capacitance of the octagonal windings, and the inductor2 model."""

import argparse
import math
import numbers
import os
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy

from . import stack as layer_stack
from . import values

MU0 = 4e-7 * math.pi

# Current-sheet constants of an octagonal spiral (Mohan et al., IEEE JSSC 1999, table of c1 to c4)
C1, C2, C3, C4 = 1.07, 2.29, 0.0, 0.19

# Side of a regular octagon per metre of flat-to-flat diameter, tan(22.5 deg)
OCTAGON_SIDE = math.sqrt(2) - 1

LAYERS = {"TopMetal2": 2, "TopMetal1": 1}
BRIDGE_LAYER = "Metal5"
BRIDGE_VIA = "TopVia1"

PARAMETERS = ("w", "s", "d", "nr_r", "layer", "bridges", "lbridge", "wbridge", "nvias")
LENGTHS = ("w", "s", "d", "lbridge", "wbridge")

# The PCell's defaults are its smallest width and spacing on TopMetal2 (inductor2, Wmin and Smin)
PCELL_MIN_WIDTH = 2.0e-6
PCELL_MIN_SPACING = 2.1e-6

# Comparisons of drawn sizes with rule values tolerate this much rounding
SLACK = 1e-12

MODEL = Path(__file__).resolve().parents[2] / "models" / "inductor2.spice"
MODEL_COMMAND = "python3 -m aquastack.design.winding model"
MODEL_FREQUENCY = 2.4e9

# Reactance of the model's skin-branch inductor over the skin effect's extra resistance, at the model frequency
SKIN_BRANCH_RATIO = 20

ENVIRONMENT = jinja2.Environment(loader=jinja2.PackageLoader("aquastack", "templates"),
                                 undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                                 trim_blocks=True, lstrip_blocks=True)


class WindingError(ValueError):
    """A winding that can't be drawn or modelled, with the input that is wrong."""


def _size(name, value, allow_zero=False):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise WindingError(f"{name}: expected a length in metres, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise WindingError(f"{name}: {value} is not a finite length")
    if value < 0 or (value == 0 and not allow_zero):
        raise WindingError(f"{name}: {value!r} m must be positive")
    return value


def _count(name, value, least):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise WindingError(f"{name}: expected a whole number, got {value!r}")
    if value < least:
        raise WindingError(f"{name}: {value} is below {least}")
    return int(value)


def minimum_sizes(layer):
    """Smallest width and spacing of a winding on its layer, in metres."""
    if layer == "TopMetal2":
        return PCELL_MIN_WIDTH, PCELL_MIN_SPACING
    return layer_stack.rule("TM1_a"), layer_stack.rule("TM1_b")


@dataclass(frozen=True)
class Winding:
    width: float
    spacing: float
    inner_diameter: float
    turns: int
    layer: str
    bridges: int = 0
    bridge_length: float = 0.0
    bridge_width: float = 0.0
    bridge_cuts: int = 0

    def __post_init__(self):
        if not isinstance(self.layer, str) or self.layer not in LAYERS:
            raise WindingError(f"layer: {self.layer!r} is not one of {', '.join(LAYERS)}")
        width = _size("width", self.width)
        spacing = _size("spacing", self.spacing)
        _size("inner_diameter", self.inner_diameter)
        _count("turns", self.turns, 1)
        bridges = _count("bridges", self.bridges, 0)
        bridge_length = _size("bridge_length", self.bridge_length, allow_zero=True)
        bridge_width = _size("bridge_width", self.bridge_width, allow_zero=True)
        bridge_cuts = _count("bridge_cuts", self.bridge_cuts, 0)

        least_width, least_spacing = minimum_sizes(self.layer)
        if width < least_width - SLACK:
            raise WindingError(f"width: {width * 1e6:.3f} um is under the {self.layer} minimum "
                               f"of {least_width * 1e6:.2f} um")
        if spacing < least_spacing - SLACK:
            raise WindingError(f"spacing: {spacing * 1e6:.3f} um is under the {self.layer} minimum "
                               f"of {least_spacing * 1e6:.2f} um")

        if bridges and self.layer != "TopMetal1":
            raise WindingError(f"bridges: only a TopMetal1 winding dives to {BRIDGE_LAYER}, not {self.layer}")
        if bridges and bridge_length == 0:
            raise WindingError(f"bridge_length: must be positive with {bridges} bridges")
        if bridge_length and not bridges:
            raise WindingError(f"bridge_length: {bridge_length!r} m given without bridges")
        if bridges * bridge_length >= length(self):
            raise WindingError(f"bridge_length: {bridges} bridges of {bridge_length * 1e6:.1f} um are longer "
                               f"than the winding ({length(self) * 1e6:.1f} um)")

        # optional bridge sizes
        if bridge_width and not bridges:
            raise WindingError(f"bridge_width: {bridge_width!r} m given without bridges")
        if bridge_cuts and not bridges:
            raise WindingError(f"bridge_cuts: {bridge_cuts} given without bridges")
        if bridge_width and bridge_width < width - SLACK:
            raise WindingError(f"bridge_width: {bridge_width * 1e6:.3f} um is narrower than the winding's "
                               f"{width * 1e6:.3f} um")

    @property
    def outer_diameter(self):
        return self.inner_diameter + 2 * self.turns * self.width + 2 * (self.turns - 1) * self.spacing

    @property
    def bridge_metal_width(self):
        """Drawn width of each Metal5 bridge."""
        return self.bridge_width or self.width

    @property
    def landing_cuts(self):
        """TopVia1 cuts at each end of each bridge."""
        return self.bridge_cuts or via_cuts(self.width)

    def parameters(self):
        """The inductor2 instance parameters, SI values under the model's names."""
        values = {"w": self.width, "s": self.spacing, "d": self.inner_diameter, "nr_r": self.turns,
                  "layer": LAYERS[self.layer], "bridges": self.bridges, "lbridge": self.bridge_length}
        if self.bridge_width:
            values["wbridge"] = self.bridge_width
        if self.bridge_cuts:
            values["nvias"] = self.bridge_cuts
        return values

    def instance(self):
        """The parameter list of an inductor2 instance line, lengths in micrometres."""
        values = self.parameters()
        return " ".join(f"{name}={values[name] * 1e6:.9g}u" if name in LENGTHS
                        else f"{name}={values[name]}" for name in values)


def from_parameters(values):
    """The Winding of an inductor2 instance, from its parameters in SI units."""
    if not isinstance(values, dict):
        raise WindingError(f"parameters: expected the inductor2 parameters as a mapping, got {values!r}")
    missing = [name for name in ("w", "s", "d", "nr_r", "layer") if name not in values]
    if missing:
        raise WindingError(f"{missing[0]}: missing from the inductor2 parameters")
    unknown = sorted(set(values) - set(PARAMETERS))
    if unknown:
        raise WindingError(f"{unknown[0]}: no such inductor2 parameter")
    layer = values["layer"]
    names = {number: name for name, number in LAYERS.items()}
    if isinstance(layer, bool) or not isinstance(layer, numbers.Real) or layer not in names:
        raise WindingError(f"layer: {layer!r} is not 2 (TopMetal2) or 1 (TopMetal1)")
    return Winding(values["w"], values["s"], values["d"], values["nr_r"], names[layer],
                   values.get("bridges", 0), values.get("lbridge", 0.0), values.get("wbridge", 0.0),
                   values.get("nvias", 0))


def _winding(name, value):
    if not isinstance(value, Winding):
        raise WindingError(f"{name}: expected a Winding, got {value!r}")
    return value


def centre_diameters(winding):
    """Flat-to-flat diameter of each turn's centre line, innermost first."""
    pitch = winding.width + winding.spacing
    return [winding.inner_diameter + winding.width + 2 * turn * pitch for turn in range(winding.turns)]


def length(winding):
    """Centre-line length of the turns, leads and crossovers left out."""
    return 8 * OCTAGON_SIDE * sum(centre_diameters(winding))


def inductance(winding):
    """Current-sheet inductance of an octagonal spiral (Mohan et al.)."""
    _winding("winding", winding)
    # Bridges follow the ring one level down, so they leave L alone
    inner, outer = winding.inner_diameter, winding.outer_diameter
    average = (outer + inner) / 2
    fill = (outer - inner) / (outer + inner)
    return (MU0 * winding.turns ** 2 * average * C1 / 2
            * (math.log(C2 / fill) + C3 * fill + C4 * fill ** 2))


def _frequency(frequency):
    return values.frequency(frequency, WindingError)


def skin_factor(conductor, frequency):
    """Ratio of AC to DC resistance of a strip, t / (delta (1 - exp(-t / delta))) (Yue and Wong, TED 2000)."""
    frequency = _frequency(frequency)
    if frequency == 0:
        return 1.0
    depth = math.sqrt(conductor.resistivity / (math.pi * frequency * MU0))
    ratio = conductor.thickness / depth
    return ratio / -math.expm1(-ratio)


def via_cuts(width):
    """TopVia1 cuts in a square array where a bridge of this width meets its TopMetal1.

    TopMetal1 must enclose each cut by TV1.d, which is larger than Metal5's TV1.c, so the cuts of size
    TV1.a at spacing TV1.b fill width - 2 TV1.d in each direction.
    """
    size, space, enclosure = via_rules()
    per_side = math.floor((width - 2 * enclosure + space + 1e-9) / (size + space))
    if per_side < 1:
        raise WindingError(f"width: {width * 1e6:.3f} um holds no {BRIDGE_VIA} cut")
    return per_side ** 2


def via_rules():
    return layer_stack.rule("TV1_a"), layer_stack.rule("TV1_b"), layer_stack.rule("TV1_d")


def resistance(winding, frequency, stack=None):
    """Series resistance of the turns and their bridges at a frequency."""
    _winding("winding", winding)
    stack = stack or layer_stack.load()
    own = stack.conductor(winding.layer)
    bridged = winding.bridges * winding.bridge_length
    total = own.sheet_resistance * skin_factor(own, frequency) * (length(winding) - bridged) / winding.width
    if winding.bridges:
        lower = stack.conductor(BRIDGE_LAYER)
        via = stack.via(BRIDGE_VIA)
        total += lower.sheet_resistance * skin_factor(lower, frequency) * bridged / winding.bridge_metal_width
        total += 2 * winding.bridges * via.resistance / winding.landing_cuts
    return total


def substrate_capacitance(winding, stack=None):
    """Parallel-plate capacitance of the trace, bridges at their own height, to the substrate."""
    _winding("winding", winding)
    stack = stack or layer_stack.load()
    own = stack.conductor(winding.layer)
    bridged = winding.bridges * winding.bridge_length
    capacitance = (length(winding) - bridged) * winding.width * stack.capacitance_per_area(0.0, own.bottom)
    if winding.bridges:
        lower = stack.conductor(BRIDGE_LAYER)
        capacitance += bridged * winding.bridge_metal_width * stack.capacitance_per_area(0.0, lower.bottom)
    return capacitance


def octagon_area(diameter):
    return 2 * OCTAGON_SIDE * diameter ** 2


def band_overlap(upper, lower):
    """Area shared by the turns of two concentric windings seen from above."""
    area = 0.0
    for top in centre_diameters(upper):
        for bottom in centre_diameters(lower):
            inner = max(top - upper.width, bottom - lower.width)
            outer = min(top + upper.width, bottom + lower.width)
            if outer > inner:
                area += octagon_area(outer) - octagon_area(inner)
    return area


def overlap_capacitance(upper, lower, stack=None):
    """Capacitance between two concentric windings on different layers, through the oxide between them.

    The lower winding's bridges are spread over its turns like the rest of its length, so their share of the
    overlap sees the larger gap from the top of Metal5.
    """
    _winding("upper", upper)
    _winding("lower", lower)
    stack = stack or layer_stack.load()
    high = stack.conductor(upper.layer)
    low = stack.conductor(lower.layer)
    if not high.bottom >= low.top:
        raise WindingError(f"upper: {upper.layer} does not lie above the lower winding's {lower.layer}")
    bridged = lower.bridges * lower.bridge_length / length(lower)
    per_area = (1 - bridged) * stack.capacitance_per_area(low.top, high.bottom)
    if lower.bridges:
        per_area += bridged * stack.capacitance_per_area(stack.conductor(BRIDGE_LAYER).top, high.bottom)
    return band_overlap(upper, lower) * per_area


def rings(winding, stack=None):
    """Centre lines of the turns as concentric closed octagons, vertices in metres, flats on the axes.

    Bridges are left at the winding's height, as they follow its path one level down.
    """
    _winding("winding", winding)
    stack = stack or layer_stack.load()
    height = stack.conductor(winding.layer).middle
    angles = math.pi / 8 + numpy.arange(8) * math.pi / 4
    shapes = []
    for diameter in centre_diameters(winding):
        radius = diameter / 2 / math.cos(math.pi / 8)
        shapes.append(numpy.column_stack([radius * numpy.cos(angles), radius * numpy.sin(angles),
                                          numpy.full(8, height)]))
    return shapes


def report(winding, frequency, stack=None, other=None):
    """L, R, Q and the capacitances of a winding, with the overlap to another one where it is given."""
    _winding("winding", winding)
    stack = stack or layer_stack.load()
    inductance_h = inductance(winding)
    resistance_ohm = resistance(winding, frequency, stack)
    figures = {"inductance": inductance_h, "resistance": resistance_ohm,
               "q": 2 * math.pi * _frequency(frequency) * inductance_h / resistance_ohm,
               "substrate_capacitance": substrate_capacitance(winding, stack), "overlap_capacitance": None}
    if other is not None:
        _winding("other", other)
        if other.layer == winding.layer:
            raise WindingError(f"other: on {other.layer} like the winding, so the two cannot overlap")
        pair = (winding, other) if LAYERS[winding.layer] > LAYERS[other.layer] else (other, winding)
        figures["overlap_capacitance"] = overlap_capacitance(*pair, stack)
    return figures


def model_text(stack=None):
    """The inductor2 model file, rendered from its template with the stack's layer values at the nominal
    temperature and the kit's metal coefficients."""
    stack = stack or layer_stack.load()
    if stack.temperature != layer_stack.NOMINAL_TEMPERATURE:
        raise WindingError(f"stack: the model takes the layers at {layer_stack.NOMINAL_TEMPERATURE:g} C, "
                           f"not at {stack.temperature:g} C")
    size, space, enclosure = via_rules()

    def number(value):
        return f"{value:.12g}"

    def layer(name):
        conductor = stack.conductor(name)
        return {"sheet_resistance": number(conductor.sheet_resistance), "thickness": number(conductor.thickness)}

    return ENVIRONMENT.get_template("inductor2.spice.j2").render(
        command=MODEL_COMMAND, mu0=number(MU0), pi=number(math.pi), c1=number(C1), c2=number(C2), c3=number(C3),
        c4=number(C4), side=number(OCTAGON_SIDE), frequency=number(MODEL_FREQUENCY),
        ratio=number(SKIN_BRANCH_RATIO), parasitic=layer_stack.PARASITIC_MODEL,
        tc1=number(layer_stack.metal_coefficients()[0]), tc2=number(layer_stack.metal_coefficients()[1]),
        nominal=f"{layer_stack.NOMINAL_TEMPERATURE:g}",
        layers={index: layer(name) for name, index in LAYERS.items()}, bridge=layer(BRIDGE_LAYER),
        via_resistance=number(stack.via(BRIDGE_VIA).resistance),
        via_size=number(size), via_space=number(space), via_enclosure=number(enclosure))


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m aquastack.design.winding")
    commands = parser.add_subparsers(dest="command", required=True)
    model = commands.add_parser("model", help="render the inductor2 model file")
    model.add_argument("--out", type=Path, default=MODEL)
    options = parser.parse_args(arguments)
    text = model_text()
    options.out.parent.mkdir(parents=True, exist_ok=True)
    staged = options.out.with_name(options.out.name + ".new")
    staged.write_text(text)
    os.replace(staged, options.out)
    print(f"wrote {options.out}")


if __name__ == "__main__":
    main()
