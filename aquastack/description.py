"""Reading a block's design description, the one file that holds every size."""

import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

UNITS = {
    "length": {"nm": 1e-9, "um": 1e-6, "mm": 1e-3, "m": 1.0},
    "resistance": {"ohm": 1.0, "kohm": 1e3, "Mohm": 1e6},
    "capacitance": {"fF": 1e-15, "pF": 1e-12, "nF": 1e-9},
    "inductance": {"pH": 1e-12, "nH": 1e-9},
    "frequency": {"MHz": 1e6, "GHz": 1e9},
    "voltage": {"mV": 1e-3, "V": 1.0},
    "current": {"uA": 1e-6, "mA": 1e-3, "A": 1.0},
}

# Largest DC current for 11 years at 105 C (SG13G2 Process Specification, section 2.15)
METAL2_TO_5_MA_PER_UM = 2.0     # a line wider than 0.3 um
NARROW_LINE_MA = 0.6            # a Metal2 to Metal5 line of 0.2 to 0.3 um

_QUANTITY = re.compile(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*([A-Za-z]+)\s*")


class DescriptionError(ValueError):
    """A design description that can't be used, with the key that is wrong."""


def quantity(text, kind, key):
    """SI value of a string such as '0.13 um'. A bare number, a foreign unit or a negative size fails."""
    if isinstance(text, bool) or isinstance(text, (int, float)):
        raise DescriptionError(f"{key}: {text!r} has no unit; write it as a string with one of {', '.join(UNITS[kind])}")
    if not isinstance(text, str):
        raise DescriptionError(f"{key}: expected a {kind} such as '1 {next(iter(UNITS[kind]))}', got {text!r}")
    match = _QUANTITY.fullmatch(text)
    if not match:
        raise DescriptionError(f"{key}: cannot read {text!r} as a {kind}")
    number, unit = float(match.group(1)), match.group(2)
    if unit not in UNITS[kind]:
        raise DescriptionError(f"{key}: {unit!r} is no {kind} unit; use one of {', '.join(UNITS[kind])}")
    if number <= 0:
        raise DescriptionError(f"{key}: a {kind} must be positive, got {text!r}")
    return number * UNITS[kind][unit]


def count(value, key, least=1):
    if isinstance(value, bool) or not isinstance(value, int):
        raise DescriptionError(f"{key}: expected a whole number, got {value!r}")
    if value < least:
        raise DescriptionError(f"{key}: must be at least {least}, got {value}")
    return value


def microns(text, key):
    """A length in um, rounded to the 5 nm grid that Magic and the kit share."""
    value = quantity(text, "length", key) * 1e6
    snapped = round(value / 0.005) * 0.005
    if abs(snapped - value) > 1e-9:
        raise DescriptionError(f"{key}: {text!r} is off the 5 nm grid")
    return round(snapped, 3)


@dataclass(frozen=True)
class Switch:
    name: str
    finger_width: float   # um
    fingers: int
    length: float         # um
    trunk_width: float    # um, drain and source trunks on Metal2 to Metal5
    dc_current: float     # mA, the switch's DC current, which its metal must carry

    @property
    def width(self):
        return round(self.finger_width * self.fingers, 3)


@dataclass(frozen=True)
class BodyResistor:
    width: float          # um
    length: float         # um


@dataclass(frozen=True)
class Cell:
    name: str
    primitive: str
    parts: dict           # role: Switch, or role: name of another cell for the block's cells


@dataclass(frozen=True)
class Description:
    block: str
    path: Path
    switches: dict
    body_resistor: BodyResistor
    isolation_gap: float  # um, body ring to the isolation ring
    guard_gap: float      # um, isolation ring to the guard ring
    cells: list
    data: dict = field(default_factory=dict, repr=False)   # every table, for the block's generators

    def cell(self, name):
        for one in self.cells:
            if one.name == name:
                return one
        raise DescriptionError(f"cell: {name!r} is not described in {self.path}")


PRIMITIVES = {"isolated_switch": ("switch",), "stacked_pair": ("bottom", "top")}

# Cells built of other cells, each role naming a cell of the given primitive
BLOCKS = {"driver": {}, "pa_core": {"pair": "stacked_pair", "driver": "driver"}, "class_e_pa": {"core": "pa_core"}}


def _take(table, key, where):
    if not isinstance(table, dict):
        raise DescriptionError(f"{where}: expected a table")
    if key not in table:
        raise DescriptionError(f"{where}.{key}: missing")
    return table[key]


def _switch(name, table):
    where = f"switch.{name}"
    unknown = set(table) - {"finger_width", "fingers", "length", "trunk_width", "dc_current"}
    if unknown:
        raise DescriptionError(f"{where}: unknown key {sorted(unknown)[0]!r}")
    switch = Switch(name, microns(_take(table, "finger_width", where), f"{where}.finger_width"),
                    count(_take(table, "fingers", where), f"{where}.fingers"),
                    microns(_take(table, "length", where), f"{where}.length"),
                    microns(_take(table, "trunk_width", where), f"{where}.trunk_width"),
                    quantity(_take(table, "dc_current", where), "current", f"{where}.dc_current") * 1e3)
    # Below 1 um a finger's contact stripe has no room for a Via1 cut.
    if switch.finger_width < 1.0:
        raise DescriptionError(f"{where}.finger_width: {switch.finger_width} um is under 1 um")
    if switch.length < 0.13:
        raise DescriptionError(f"{where}.length: {switch.length} um is under the kit's 0.13 um")
    if switch.trunk_width < 1.0:
        raise DescriptionError(f"{where}.trunk_width: {switch.trunk_width} um is under 1 um")
    trunk = 4 * METAL2_TO_5_MA_PER_UM * switch.trunk_width
    if trunk < switch.dc_current:
        raise DescriptionError(f"{where}.trunk_width: {switch.trunk_width} um of Metal2 to Metal5 carries "
                               f"{trunk:g} mA, under the dc_current of {switch.dc_current:g} mA")
    # An inner contact stripe serves two fingers, on a Metal2 and a Metal3 line of 0.26 um.
    stripe = 2 * switch.dc_current / switch.fingers
    if stripe > 2 * NARROW_LINE_MA:
        raise DescriptionError(f"{where}.fingers: {switch.fingers} fingers put {stripe:.3g} mA on a contact stripe, "
                               f"over the {2 * NARROW_LINE_MA:g} mA of its Metal2 and Metal3")
    return switch


def parse(data, path=Path("<text>")):
    block = _take(data, "block", "description")
    switches = {name: _switch(name, table) for name, table in _take(data, "switch", "description").items()}
    body = _take(data, "body_resistor", "description")
    resistor = BodyResistor(microns(_take(body, "width", "body_resistor"), "body_resistor.width"),
                            microns(_take(body, "length", "body_resistor"), "body_resistor.length"))
    if resistor.width < 0.5:
        raise DescriptionError(f"body_resistor.width: {resistor.width} um is under the kit's 0.5 um (Rhi.a)")
    if resistor.length < 0.5:
        raise DescriptionError(f"body_resistor.length: {resistor.length} um is under the kit's 0.5 um (Rhi.f)")
    spacing = _take(data, "spacing", "description")
    cells = []
    for n, table in enumerate(_take(data, "cell", "description")):
        where = f"cell[{n}]"
        name, primitive = _take(table, "name", where), _take(table, "primitive", where)
        if primitive not in PRIMITIVES and primitive not in BLOCKS:
            raise DescriptionError(f"{where}.primitive: {primitive!r} is none of {', '.join([*PRIMITIVES, *BLOCKS])}")
        parts = {}
        for role in BLOCKS.get(primitive, {}):
            parts[role] = _take(table, role, where)
        for role in PRIMITIVES.get(primitive, ()):
            chosen = _take(table, role, where)
            if chosen not in switches:
                raise DescriptionError(f"{where}.{role}: no [switch.{chosen}]")
            parts[role] = switches[chosen]
        cells.append(Cell(name, primitive, parts))
    names = {cell.name: cell for cell in cells}
    for n, cell in enumerate(cells):
        for role, kind in BLOCKS.get(cell.primitive, {}).items():
            other = names.get(cell.parts[role])
            if other is None or other.primitive != kind:
                raise DescriptionError(f"cell[{n}].{role}: no {kind} cell named {cell.parts[role]!r}")
    isolation_gap = microns(_take(spacing, "isolation_gap", "spacing"), "spacing.isolation_gap")
    # Closer, the isolation ring breaks nmosi.b
    if isolation_gap < 1.4:
        raise DescriptionError(f"spacing.isolation_gap: {isolation_gap} um is under 1.4 um")
    return Description(_take(block, "name", "block"), Path(path), switches, resistor, isolation_gap,
                       microns(_take(spacing, "guard_gap", "spacing"), "spacing.guard_gap"), cells, data)


def sizing_path(path):
    """The sizing's part of a description, written by make sizing beside the hand-written part."""
    path = Path(path)
    return path.with_name(f"{path.stem}.sizing.toml")


def _toml(path):
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DescriptionError(f"{path}: no such design description") from None
    except tomllib.TOMLDecodeError as error:
        raise DescriptionError(f"{path}: {error}") from None


def merge(data, sized, where=""):
    """Tables of the sizing added into the description's. A key given in both is an error, never overridden."""
    for key, value in sized.items():
        name = f"{where}.{key}" if where else key
        if key not in data:
            data[key] = value
        elif isinstance(data[key], dict) and isinstance(value, dict):
            merge(data[key], value, name)
        else:
            raise DescriptionError(f"{name}: given both by hand and by the sizing")
    return data


def read(path):
    """The description's data, with the sizing's part merged in where there is one."""
    path = Path(path)
    data = _toml(path)
    sized = sizing_path(path)
    if sized.is_file():
        merge(data, _toml(sized))
    return data


def load(path):
    return parse(read(path), path)
