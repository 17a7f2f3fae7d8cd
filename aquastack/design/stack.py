"""The kit's metal stack, read from its ITF file, and the DRC values that the windings need."""

import json
import math
import os
import re
from dataclasses import dataclass, replace
from functools import lru_cache
from pathlib import Path

EPSILON0 = 8.8541878128e-12

# Layers every winding figure needs
REQUIRED_CONDUCTORS = ("TopMetal2", "TopMetal1", "Metal5")
REQUIRED_VIAS = ("TopVia1",)

_RECORD = re.compile(r"(DIELECTRIC|CONDUCTOR|VIA)\s+(\w+)\s*\{([^{}]*)\}\s*")
_SETTING = re.compile(r"\w+\s*=\s*\S+\s*")
_PAIR = re.compile(r"(\w+)\s*=\s*(\S+)")
_FIELDS = {"DIELECTRIC": ("THICKNESS", "ER"), "CONDUCTOR": ("THICKNESS", "RPSQ"),
           "VIA": ("FROM", "TO", "AREA", "RPV")}

# The ITF's sheet resistances hold at the kit's nominal temperature, where its resistor models are fitted
NOMINAL_TEMPERATURE = 27.0

# The kit's interconnect resistor in its ngspice resistor library, whose temperature coefficients every metal
# resistance of the project follows
PARASITIC_MODEL = "Rparasitic"
_SUBCIRCUIT = re.compile(r"^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends", re.MULTILINE | re.DOTALL | re.IGNORECASE)


class StackError(ValueError):
    """The layer stack or the rule values can't be read, or lack a layer."""


@dataclass(frozen=True)
class Dielectric:
    name: str
    thickness: float
    permittivity: float
    bottom: float

    @property
    def top(self):
        return self.bottom + self.thickness


@dataclass(frozen=True)
class Conductor:
    name: str
    thickness: float
    sheet_resistance: float
    bottom: float

    @property
    def top(self):
        return self.bottom + self.thickness

    @property
    def middle(self):
        return self.bottom + self.thickness / 2

    @property
    def resistivity(self):
        return self.sheet_resistance * self.thickness


@dataclass(frozen=True)
class Via:
    name: str
    lower: str
    upper: str
    area: float
    resistance: float


@dataclass(frozen=True)
class Stack:
    path: Path
    dielectrics: tuple
    conductors: dict
    vias: dict
    temperature: float = NOMINAL_TEMPERATURE

    def at(self, temperature):
        """The same stack with every conductor and via at a temperature, by the kit's metal coefficients."""
        if isinstance(temperature, bool) or not isinstance(temperature, (int, float)) or not math.isfinite(temperature):
            raise StackError(f"temperature: expected degrees Celsius, got {temperature!r}")
        factor = metal_factor(temperature) / metal_factor(self.temperature)
        conductors = {name: replace(conductor, sheet_resistance=conductor.sheet_resistance * factor)
                      for name, conductor in self.conductors.items()}
        vias = {name: replace(via, resistance=via.resistance * factor) for name, via in self.vias.items()}
        return replace(self, conductors=conductors, vias=vias, temperature=float(temperature))

    def conductor(self, name):
        if name not in self.conductors:
            raise StackError(f"{self.path}: no conductor {name!r} (has {', '.join(self.conductors)})")
        return self.conductors[name]

    def via(self, name):
        if name not in self.vias:
            raise StackError(f"{self.path}: no via {name!r} (has {', '.join(self.vias)})")
        return self.vias[name]

    def capacitance_per_area(self, low, high):
        """Parallel-plate capacitance per square metre between two heights, the dielectrics in series."""
        if not high > low:
            raise StackError(f"no dielectric between heights {low * 1e6:.3f} and {high * 1e6:.3f} um")
        if low < -1e-12 or high > self.dielectrics[-1].top + 1e-12:
            raise StackError(f"heights {low * 1e6:.3f} to {high * 1e6:.3f} um leave the dielectrics of {self.path}")
        resistance = 0.0
        for layer in self.dielectrics:
            inside = min(high, layer.top) - max(low, layer.bottom)
            if inside > 0:
                resistance += inside / layer.permittivity
        return EPSILON0 / resistance


def kit_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech"


def itf_path():
    return kit_root() / "parasitics" / "itf" / "sg13g2_typ.itf"


def resistor_library_path():
    return kit_root() / "ngspice" / "models" / "resistors_mod.lib"


def read_metal_coefficients(path):
    """TC1 (per K) and TC2 (per K squared) of the kit's interconnect resistor, from its ngspice library."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise StackError(f"{path}: {error.strerror or error}") from None
    bodies = {name.lower(): body for name, body in _SUBCIRCUIT.findall(text)}
    body = bodies.get(PARASITIC_MODEL.lower())
    if body is None:
        raise StackError(f"{path}: no subcircuit {PARASITIC_MODEL}")
    found = {}
    for line in body.splitlines():
        if not line.lower().startswith(".param"):
            continue
        for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
            found[key.upper()] = value
    coefficients = []
    for key in ("TC1", "TC2"):
        if key not in found:
            raise StackError(f"{path}: {PARASITIC_MODEL} has no {key}")
        try:
            value = float(found[key])
        except ValueError:
            raise StackError(f"{path}: {PARASITIC_MODEL} {key}={found[key]} is not a number") from None
        if not math.isfinite(value) or abs(value) > 0.1:
            raise StackError(f"{path}: {PARASITIC_MODEL} {key}={found[key]} is no temperature coefficient")
        coefficients.append(value)
    return tuple(coefficients)


@lru_cache(maxsize=1)
def metal_coefficients():
    return read_metal_coefficients(resistor_library_path())


def metal_factor(temperature):
    """Metal resistance at a temperature over its value at the nominal temperature."""
    tc1, tc2 = metal_coefficients()
    rise = temperature - NOMINAL_TEMPERATURE
    return 1 + tc1 * rise + tc2 * rise * rise


def rules_path():
    return kit_root() / "klayout" / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"


def _number(text, path, number, key):
    try:
        value = float(text)
    except ValueError:
        raise StackError(f"{path}:{number}: {key}={text} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise StackError(f"{path}:{number}: {key}={text} must be positive")
    return value


def parse(text, path="<text>"):
    """A Stack from ITF text. Heights are in metres above the bottom of the lowest dielectric."""
    records = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("$", 1)[0].strip()
        if not line or _SETTING.fullmatch(line):
            continue
        match = _RECORD.fullmatch(line)
        if not match:
            raise StackError(f"{path}:{number}: cannot read {line!r}")
        kind, name, body = match.groups()
        fields = dict(_PAIR.findall(body))
        missing = [key for key in _FIELDS[kind] if key not in fields]
        if missing:
            raise StackError(f"{path}:{number}: {kind} {name} has no {missing[0]}")
        if kind == "VIA":
            values = {"FROM": fields["FROM"], "TO": fields["TO"],
                      "AREA": _number(fields["AREA"], path, number, "AREA") * 1e-12,
                      "RPV": _number(fields["RPV"], path, number, "RPV")}
        else:
            values = {key: _number(fields[key], path, number, key) for key in _FIELDS[kind]}
            values["THICKNESS"] *= 1e-6
        records.append((kind, name, values, number))

    layers = [record for record in records if record[0] != "VIA"]
    if not any(kind == "DIELECTRIC" for kind, *_ in layers):
        raise StackError(f"{path}: no DIELECTRIC lines")

    # Heights come from the dielectrics alone, listed top down
    dielectrics = []
    height = 0.0
    for kind, name, values, _ in reversed(layers):
        if kind == "DIELECTRIC":
            dielectrics.append(Dielectric(name, values["THICKNESS"], values["ER"], height))
            height += values["THICKNESS"]

    # A conductor sits on the dielectric listed just below it
    conductors = {}
    for index, (kind, name, values, number) in enumerate(layers):
        if kind != "CONDUCTOR":
            continue
        under = sum(1 for other in layers[index + 1:] if other[0] == "DIELECTRIC")
        if not under:
            raise StackError(f"{path}:{number}: conductor {name} has no dielectric below it")
        bottom = dielectrics[under - 1].top
        conductors[name] = Conductor(name, values["THICKNESS"], values["RPSQ"], bottom)

    vias = {}
    for kind, name, values, number in records:
        if kind != "VIA":
            continue
        for end in ("FROM", "TO"):
            if values[end] not in conductors:
                raise StackError(f"{path}:{number}: via {name} names no conductor {values[end]!r}")
        vias[name] = Via(name, values["FROM"], values["TO"], values["AREA"], values["RPV"])

    stack = Stack(Path(path), tuple(dielectrics), conductors, vias)
    for name in REQUIRED_CONDUCTORS:
        stack.conductor(name)
    for name in REQUIRED_VIAS:
        stack.via(name)
    return stack


def load(path=None):
    """The kit's typical stack, or the ITF file given."""
    if path is None:
        return _kit_stack()
    path = Path(path)
    if not path.is_file():
        raise StackError(f"{path}: no such layer stack file")
    return parse(path.read_text(), path)


@lru_cache(maxsize=1)
def _kit_stack():
    path = itf_path()
    if not path.is_file():
        raise StackError(f"{path}: no such layer stack file; is PDK_ROOT set to the kit's parent folder?")
    return parse(path.read_text(), path)


def rules(path=None):
    """The DRC deck's rule values, in micrometres as the deck has them."""
    if path is None:
        return _kit_rules()
    return _read_rules(Path(path))


@lru_cache(maxsize=1)
def _kit_rules():
    return _read_rules(rules_path())


def _read_rules(path):
    if not path.is_file():
        raise StackError(f"{path}: no such DRC rule file")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise StackError(f"{path}: cannot read ({error})") from None
    values = data.get("drc_rules") if isinstance(data, dict) else None
    if not isinstance(values, dict):
        raise StackError(f"{path}: no drc_rules table")
    return values


def rule(name, path=None):
    """One rule value in metres."""
    values = rules(path)
    if name not in values:
        raise StackError(f"{path or rules_path()}: no rule {name}")
    try:
        value = float(values[name])
    except (TypeError, ValueError):
        raise StackError(f"{path or rules_path()}: rule {name} = {values[name]!r} is not a number") from None
    return value * 1e-6
