"""Sizes of the block's cells (driver, pa_core, class_e_pa) from the design description and its sizing."""

import math
from dataclasses import dataclass

from .description import DescriptionError, _take, count, microns, quantity

# cap_cmim of the kit at the typical corner: area and edge capacitance, and its largest side
CMIM_AREA_F_PER_UM2 = 1.5e-15
CMIM_EDGE_F_PER_UM = 40e-18
CMIM_SIDE_UM = (7.0, 75.0)

# rsil of the kit: sheet resistance, the width that its model adds, and the head resistance of each end
RSIL_SHEET_OHM = 7.0
RSIL_WIDTH_ADDED_UM = 0.01
RSIL_HEAD_OHM_UM = 4.5

GRID_UM = 0.005


@dataclass(frozen=True)
class Stage:
    """One stage of the driver, in um of each device's total width."""
    nmos: float
    pmos: float
    fingers_n: int
    fingers_p: int


def _table(data, key, where="description"):
    table = data.get(key)
    if not isinstance(table, dict):
        raise DescriptionError(f"{where}.{key}: missing")
    return table


def _number(value, key, least=0.0):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= least:
        raise DescriptionError(f"{key}: expected a number over {least:g}, got {value!r}")
    return float(value)


def _real(value, key):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DescriptionError(f"{key}: expected a number, got {value!r}")
    return float(value)


def snap(value):
    return round(round(value / GRID_UM) * GRID_UM, 3)


def cmim_capacitance(side):
    """Typical capacitance in F of a square cap_cmim of this side in um."""
    return CMIM_AREA_F_PER_UM2 * side * side + CMIM_EDGE_F_PER_UM * 4 * side


def cmim_side(capacitance, key):
    """Side in um of the square cap_cmim of this capacitance, on the grid."""
    side = (-4 * CMIM_EDGE_F_PER_UM + math.sqrt((4 * CMIM_EDGE_F_PER_UM) ** 2 + 4 * CMIM_AREA_F_PER_UM2 * capacitance)) \
        / (2 * CMIM_AREA_F_PER_UM2)
    side = snap(side)
    if not CMIM_SIDE_UM[0] <= side <= CMIM_SIDE_UM[1]:
        raise DescriptionError(f"{key}: {capacitance * 1e12:.3g} pF needs a cap_cmim of {side} um, outside the kit's "
                               f"{CMIM_SIDE_UM[0]:g} to {CMIM_SIDE_UM[1]:g} um")
    return side


def cmim_units(capacitance, key):
    """Equal square units that make up a capacitance, each at most the kit's largest: (count, side)."""
    units = math.ceil(capacitance / cmim_capacitance(CMIM_SIDE_UM[1]) - 1e-9)
    return units, cmim_side(capacitance / units, key)


def rsil_length(resistance, width, key):
    """Length in um of an rsil of this width that gives the resistance with both heads."""
    body = resistance - 2 * RSIL_HEAD_OHM_UM / width
    if body <= 0:
        raise DescriptionError(f"{key}: {resistance:g} ohm is under the two heads of a {width:g} um rsil")
    return snap(body / RSIL_SHEET_OHM * (width + RSIL_WIDTH_ADDED_UM))


def rsil_resistance(width, length):
    return RSIL_SHEET_OHM * length / (width + RSIL_WIDTH_ADDED_UM) + 2 * RSIL_HEAD_OHM_UM / width


def _fingers(width, finger_width):
    fingers = max(1, math.ceil(width / finger_width - 1e-9))
    return fingers, snap(max(width, 0.15 * fingers))


def driver_table(description):
    """The driver's hand-written sizes: taper, pmos ratio, inverter count, finger width and length in um."""
    data = description.data
    driver = _table(data, "driver")
    taper = _number(_take(_table(data, "sizing"), "driver_taper", "sizing"), "sizing.driver_taper", 1.0)
    ratio = _number(_take(driver, "pmos_ratio", "driver"), "driver.pmos_ratio")
    inverters = count(_take(driver, "inverters", "driver"), "driver.inverters")
    if inverters % 2 == 0:
        raise DescriptionError(f"driver.inverters: {inverters} inverters after the enable gate would turn M1 on "
                               "while the enable is low; the count must be odd")
    finger_width = microns(_take(driver, "finger_width", "driver"), "driver.finger_width")
    length = microns(_take(driver, "length", "driver"), "driver.length")
    return taper, ratio, inverters, finger_width, length


def driver_stages(description):
    """The enable gate (stage 0, as its equivalent inverter) and the inverters, the last driving M1's gate.
    Each stage's input capacitance is the next one's over the taper, nmos and pmos taken as equal per um."""
    taper, ratio, inverters, finger_width, length = driver_table(description)
    bottom = _bottom(description)
    load = bottom.width
    stages = []
    for _ in range(inverters + 1):
        load /= taper
        nmos = load / (1 + ratio)
        stages.append((nmos, ratio * nmos))
    stages.reverse()
    made = []
    for index, (nmos, pmos) in enumerate(stages):
        # the gate's two nmos are in series, so each is twice its inverter's
        if index == 0:
            nmos *= 2
        fingers_n, nmos = _fingers(nmos, finger_width)
        fingers_p, pmos = _fingers(pmos, finger_width)
        made.append(Stage(nmos, pmos, fingers_n, fingers_p))
    return made, length


def _bottom(description):
    for cell in description.cells:
        if cell.primitive == "stacked_pair":
            return cell.parts["bottom"]
    raise DescriptionError("cell: the driver needs a stacked_pair cell to size against")


def filter_parts(description):
    """Shunt and series cap_cmim sides in um, from the sizing's class-E network."""
    sized = _table(description.data, "class_e")
    shunt = _number(_take(sized, "shunt_added_pf", "class_e"), "class_e.shunt_added_pf") * 1e-12
    series = _number(_take(sized, "series_pf", "class_e"), "class_e.series_pf") * 1e-12
    if _take(sized, "trap", "class_e") is not False:
        raise DescriptionError("class_e.trap: a 4.8 GHz trap has no schematic yet")
    return {"shunt": cmim_side(shunt, "class_e.shunt_added_pf"), "series": cmim_side(series, "class_e.series_pf")}


def decoupling(description):
    """Per supply: the units straight to vss and those behind the damping resistor, and that resistor's size."""
    table = _table(description.data, "decoupling")
    damping = quantity(_take(table, "damping", "decoupling"), "resistance", "decoupling.damping")
    passives = _table(description.data, "passives")
    width = microns(_take(passives, "damping_width", "passives"), "passives.damping_width")
    length = rsil_length(damping, width, "decoupling.damping")
    groups = []
    for supply in ("vdd_main", "vg_top", "vdd_drv"):
        total = quantity(_take(table, supply, "decoupling"), "capacitance", f"decoupling.{supply}")
        units, side = cmim_units(total / 2, f"decoupling.{supply}")
        groups.append({"supply": supply, "units": units, "side": side})
    return groups, {"width": width, "length": length}


WINDING_KEYS = ("choke", "winding")

# pa_core's ports that class_e_pa wires to the windings, in port order
CORE_WINDING_PORTS = ("d_p", "int_p", "d_n", "int_n")


def wiring(description):
    """class_e_pa's wiring as the hand-written part gives it: each winding's instance, nets and drawn kind, the
    transformers' pairs and the nets of pa_core's winding ports."""
    table = _table(description.data, "wiring")
    placed = _table(table, "windings", "wiring")
    made = []
    for name, nets in placed.items():
        where = f"wiring.windings.{name}"
        if not name.startswith("x"):
            raise DescriptionError(f"{where}: the instance name {name!r} must start with x")
        la, lb, drawn = (_take(nets, key, where) for key in ("la", "lb", "drawn"))
        for key, net in (("la", la), ("lb", lb)):
            if not isinstance(net, str) or not net.isidentifier():
                raise DescriptionError(f"{where}.{key}: {net!r} is no net name")
        if drawn not in WINDING_KEYS:
            raise DescriptionError(f"{where}.drawn: {drawn!r} is none of {', '.join(WINDING_KEYS)}")
        made.append({"name": name, "la": la, "lb": lb, "drawn": drawn})
    pairs = _table(table, "transformers", "wiring")
    names = {winding["name"] for winding in made}
    for half, pair in pairs.items():
        if not (isinstance(pair, list) and len(pair) == 2 and all(name in names for name in pair)):
            raise DescriptionError(f"wiring.transformers.{half}: expected the choke and the winding, two of "
                                   f"{', '.join(sorted(names))}, got {pair!r}")
    core = _table(table, "core", "wiring")
    if set(core) != set(CORE_WINDING_PORTS):
        raise DescriptionError(f"wiring.core: expected exactly the ports {', '.join(CORE_WINDING_PORTS)}, "
                               f"got {', '.join(core) or 'none'}")
    for port, net in core.items():
        if not isinstance(net, str) or not net.isidentifier():
            raise DescriptionError(f"wiring.core.{port}: {net!r} is no net name")
    return made, dict(pairs), dict(core)


def _bridge_sizes(sized, drawn, size):
    """The optional Metal5 width and TopVia1 cuts of the bridges, None where the sizing wrote none."""
    width = sized.get("wbridge_um")
    cuts = sized.get("nvias")
    if width is not None:
        width = _number(width, f"{drawn}.wbridge_um")
        if width < size["w_um"] - 1e-9:
            raise DescriptionError(f"{drawn}.wbridge_um: {width!r} um is narrower than the winding's "
                                   f"w_um of {size['w_um']!r} um")
    if cuts is not None:
        cuts = count(cuts, f"{drawn}.nvias")
    for key, value in (("wbridge_um", width), ("nvias", cuts)):
        if value is not None and not size["bridges"]:
            raise DescriptionError(f"{drawn}.{key}: {value!r} given without bridges")
    return width, cuts


def windings(description):
    """The four inductor2 instances of class_e_pa with their nets and drawn sizes, and the transformers' pairs."""
    placed, pairs, core = wiring(description)
    made = []
    for winding in placed:
        drawn = winding["drawn"]
        sized = _table(description.data, drawn)
        size = {key: _number(_take(sized, key, drawn), f"{drawn}.{key}") for key in ("w_um", "d_um")}
        size["nr_r"] = count(_take(sized, "nr_r", drawn), f"{drawn}.nr_r")
        # one turn has no spacing
        size["s_um"] = _number(_take(sized, "s_um", drawn), f"{drawn}.s_um") if size["nr_r"] > 1 else None
        size["layer"] = 2 if drawn == "choke" else count(_take(sized, "layer", drawn), f"{drawn}.layer")
        size["bridges"] = 0 if drawn == "choke" else count(_take(sized, "bridges", drawn), f"{drawn}.bridges", 0)
        size["lbridge_um"] = 0.0 if drawn == "choke" else _number(_take(sized, "lbridge_um", drawn),
                                                                  f"{drawn}.lbridge_um", -1e-9)
        size["wbridge_um"], size["nvias"] = _bridge_sizes(sized, drawn, size)
        # the PCell's leads, crossovers and TopVia2 arrays, and the turns' crowding, ride on the choke's model
        size["lead"] = None
        if drawn == "choke":
            size["lead"] = {"crowd": _number(_take(sized, "crowding", drawn), f"{drawn}.crowding", 1 - 1e-9),
                            "crowd1": _real(_take(sized, "crowding_per_k", drawn), f"{drawn}.crowding_per_k"),
                            "crowd2": _real(_take(sized, "crowding_per_k2", drawn), f"{drawn}.crowding_per_k2"),
                            "leadlayer": count(_take(sized, "lead_layer", drawn), f"{drawn}.lead_layer"),
                            "leadsq": _number(_take(sized, "lead_squares", drawn), f"{drawn}.lead_squares"),
                            "crosssq": _number(_take(sized, "crossover_squares", drawn),
                                               f"{drawn}.crossover_squares", -1e-9),
                            "rarrays": _number(_take(sized, "r_vias_ohm", drawn), f"{drawn}.r_vias_ohm", -1e-9),
                            "llead": _number(_take(sized, "l_lead_nh", drawn), f"{drawn}.l_lead_nh") * 1e-9}
            if size["lead"]["leadlayer"] not in (1, 2):
                raise DescriptionError(f"{drawn}.lead_layer: {size['lead']['leadlayer']!r} is not 1 (TopMetal1) "
                                       f"or 2 (TopMetal2)")
        made.append({**winding, **size})
    return made, pairs, core


def check(description):
    """The block's tables that the hand-written part holds, checked before the sizing runs on them."""
    driver_table(description)
    decoupling(description)
    wiring(description)
