"""Reading a block's design description, the one file that holds every size."""

import re
import tomllib
from dataclasses import dataclass, field, replace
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
VIA_MA = 0.4                    # a via cut
# The kit's technology LEF gives TopMetal1 15 mA/um (DCCURRENTDENSITY AVERAGE)
TOPMETAL1_MA_PER_UM = 15.0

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
    sizing_file: Path = None                                # the sizing's part, where one was merged
    sized_keys: frozenset = frozenset()                     # dotted keys that came from it

    def cell(self, name):
        for one in self.cells:
            if one.name == name:
                return one
        raise DescriptionError(f"cell: {name!r} is not described in {self.path}")

    def locate(self, error):
        """A generator's error on a key, with the file that holds the key in front."""
        return _locate(error, self.path, self.sizing_file, self.sized_keys)


PRIMITIVES = {"isolated_switch": ("switch",), "stacked_pair": ("bottom", "top")}

# Cells built of other cells, each role naming a cell of the given primitive
BLOCKS = {"driver": {}, "pa_core": {"pair": "stacked_pair", "driver": "driver"}, "class_e_pa": {"core": "pa_core"}}


# Keys of a switch that the sizing writes, absent from the hand-written part until it has run
SIZED_SWITCH_KEYS = ("fingers", "trunk_width", "dc_current")


def _take(table, key, where):
    if not isinstance(table, dict):
        raise DescriptionError(f"{where}: expected a table, got {table!r}")
    if key not in table:
        raise DescriptionError(f"{where}.{key}: missing")
    return table[key]


def _name(value, key):
    if not isinstance(value, str) or not value.isidentifier():
        raise DescriptionError(f"{key}: expected a name of letters, digits and underscores, got {value!r}")
    return value


def _switch(name, table, sized=True):
    where = f"switch.{name}"
    if not isinstance(table, dict):
        raise DescriptionError(f"{where}: expected a table, got {table!r}")
    unknown = set(table) - {"finger_width", "fingers", "length", "trunk_width", "dc_current"}
    if unknown:
        raise DescriptionError(f"{where}: unknown key {sorted(unknown)[0]!r}")
    readers = {"fingers": lambda value: count(value, f"{where}.fingers"),
               "trunk_width": lambda value: microns(value, f"{where}.trunk_width"),
               "dc_current": lambda value: quantity(value, "current", f"{where}.dc_current") * 1e3}
    later = {key for key in SIZED_SWITCH_KEYS if not sized and key not in table}
    switch = Switch(name, microns(_take(table, "finger_width", where), f"{where}.finger_width"),
                    length=microns(_take(table, "length", where), f"{where}.length"),
                    **{key: None if key in later else readers[key](_take(table, key, where))
                       for key in SIZED_SWITCH_KEYS})
    # Below 1 um a finger's contact stripe has no room for a Via1 cut.
    if switch.finger_width < 1.0:
        raise DescriptionError(f"{where}.finger_width: {switch.finger_width} um is under 1 um")
    if switch.length < 0.13:
        raise DescriptionError(f"{where}.length: {switch.length} um is under the kit's 0.13 um")
    if switch.trunk_width is not None and switch.trunk_width < 1.0:
        raise DescriptionError(f"{where}.trunk_width: {switch.trunk_width} um is under 1 um")
    if later:
        return switch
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


def parse(data, path=Path("<text>"), sized=True):
    """The description's data checked and read. With sized false, the keys that the sizing writes may be
    missing, and the checks that need them are left to the full load after the sizing."""
    block = _take(data, "block", "description")
    switch_tables = _take(data, "switch", "description")
    if not isinstance(switch_tables, dict):
        raise DescriptionError(f"switch: expected tables of switches, got {switch_tables!r}")
    switches = {name: _switch(name, table, sized) for name, table in switch_tables.items()}
    body = _take(data, "body_resistor", "description")
    resistor = BodyResistor(microns(_take(body, "width", "body_resistor"), "body_resistor.width"),
                            microns(_take(body, "length", "body_resistor"), "body_resistor.length"))
    if resistor.width < 0.5:
        raise DescriptionError(f"body_resistor.width: {resistor.width} um is under the kit's 0.5 um (Rhi.a)")
    if resistor.length < 0.5:
        raise DescriptionError(f"body_resistor.length: {resistor.length} um is under the kit's 0.5 um (Rhi.f)")
    spacing = _take(data, "spacing", "description")
    cell_tables = _take(data, "cell", "description")
    if not isinstance(cell_tables, list):
        raise DescriptionError(f"cell: expected a list of [[cell]] tables, got {cell_tables!r}")
    cells = []
    for n, table in enumerate(cell_tables):
        where = f"cell[{n}]"
        name = _name(_take(table, "name", where), f"{where}.name")
        primitive = _take(table, "primitive", where)
        if not isinstance(primitive, str) or (primitive not in PRIMITIVES and primitive not in BLOCKS):
            raise DescriptionError(f"{where}.primitive: {primitive!r} is none of {', '.join([*PRIMITIVES, *BLOCKS])}")
        parts = {}
        for role in BLOCKS.get(primitive, {}):
            parts[role] = _name(_take(table, role, where), f"{where}.{role}")
        for role in PRIMITIVES.get(primitive, ()):
            chosen = _take(table, role, where)
            if not isinstance(chosen, str) or chosen not in switches:
                raise DescriptionError(f"{where}.{role}: no [switch.{chosen}]")
            parts[role] = switches[chosen]
        if any(cell.name == name for cell in cells):
            raise DescriptionError(f"{where}.name: {name!r} names an earlier cell too")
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
    return Description(_name(_take(block, "name", "block"), "block.name"), Path(path), switches, resistor,
                       isolation_gap, microns(_take(spacing, "guard_gap", "spacing"), "spacing.guard_gap"), cells, data)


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


def merge(data, sized, where="", taken=None):
    """Tables of the sizing added into the description's. A key given in both is an error, never overridden.
    The dotted names of the keys taken from the sizing are added to taken."""
    for key, value in sized.items():
        name = f"{where}.{key}" if where else key
        if key not in data:
            data[key] = value
            if taken is not None:
                taken.update(_dotted(value, name))
        elif isinstance(data[key], dict) and isinstance(value, dict):
            merge(data[key], value, name, taken)
        else:
            raise DescriptionError(f"{name}: given both by hand ({data[key]!r}) and by the sizing ({value!r})")
    return data


def _dotted(value, name):
    if not isinstance(value, dict):
        return {name}
    return {name} | {found for key, inner in value.items() for found in _dotted(inner, f"{name}.{key}")}


def _sized_part(path, data):
    """The sizing's part of a description that has [sizing] inputs, which make sizing writes."""
    sized = sizing_path(path)
    if not sized.is_file():
        if "sizing" in data:
            raise DescriptionError(f"{sized}: missing; make sizing writes it from {path}")
        return None
    return sized


def read(path):
    """The description's data, with the sizing's part merged in where there is one."""
    return _read(Path(path))[0]


def _read(path):
    data = _toml(path)
    sized, taken = _sized_part(path, data), set()
    if sized is not None:
        part = _toml(sized)
        try:
            merge(data, part, taken=taken)
        except DescriptionError as error:
            raise DescriptionError(f"{path} and {sized.name}: {error}") from None
    return data, sized, taken


def load(path, sized=True):
    """The description checked and read. With sized false, only its hand-written part, as the sizing needs
    it. An error names the file that holds the key."""
    path = Path(path)
    if not sized:
        data, part, taken = _toml(path), None, set()
    else:
        data, part, taken = _read(path)
    try:
        described = parse(data, path, sized)
    except DescriptionError as error:
        raise _locate(error, path, part, taken) from None
    return replace(described, sizing_file=part, sized_keys=frozenset(taken))


def _locate(error, path, sizing_file, sized_keys):
    key = str(error).split(":", 1)[0]
    return DescriptionError(f"{sizing_file if key in sized_keys else path}: {error}")
