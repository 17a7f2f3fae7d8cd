"""Per-width figures of the kit's lv switches, from short ngspice runs at one corner."""

import math
from dataclasses import asdict, dataclass
from pathlib import Path

import jinja2
import numpy

from .. import spice
from . import values

FINGER_WIDTH = 5e-6
LENGTH = 0.13e-6
VDD_DRV = 1.2
RON_VDS = 0.05

# Largest voltage between any two terminals of a switch
STRESS = 2.4

TEMPLATES = jinja2.Environment(loader=jinja2.PackageLoader("aquastack", "templates"),
                               undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                               trim_blocks=True, lstrip_blocks=True)

# Charge ramps: start, rise and end of the transient, with its fixed step
RAMP_START = 10e-12
RAMP_TIME = 200e-12
RAMP_STOP = 220e-12
RAMP_STEP = 1e-12


class DeviceError(ValueError):
    """A switch probe asked for with a bad value, naming it."""


@dataclass(frozen=True)
class Switches:
    """Figures per um of width, charges in coulombs and capacitances in farads.

    The top switch's share of the int capacitance is taken with its drain moving along with int, so it holds
    the whole gate capacitance of the top switch and leaves out its drain junction, which sits between d and
    int rather than on ground."""
    corner: str
    vg_top_v: float
    vdd_drv_v: float
    drain_swing_v: float
    int_swing_v: float
    fingers: int
    ron_bottom_ohm_um: float         # nmos, gate at vdd_drv, Vds 50 mV
    ron_top_ohm_um: float            # nmos, gate at vg_top, Vds 50 mV
    ron_pmos_ohm_um: float           # pmos, |Vgs| vdd_drv, |Vds| 50 mV
    gate_charge_c_per_um: float      # nmos gate 0 to vdd_drv, Vds 0
    gate_charge_pmos_c_per_um: float
    drain_cap_f_per_um: float        # off nmos, drain 0 to drain_swing
    drain_cap_pmos_f_per_um: float   # off pmos, drain 0 to -vdd_drv
    bottom_int_cap_f_per_um: float   # off nmos, drain 0 to int_swing
    top_source_cap_f_per_um: float   # top switch, gate at vg_top, drain, source and body on int from 0 to int_swing

    def on_resistance(self, width, gate="bottom"):
        """Ohms of one switch of the given width (m), gate at vdd_drv ("bottom") or vg_top ("top")."""
        per_um = {"bottom": self.ron_bottom_ohm_um, "top": self.ron_top_ohm_um, "pmos": self.ron_pmos_ohm_um}
        if gate not in per_um:
            raise DeviceError(f"gate: expected one of {', '.join(per_um)}, got {gate!r}")
        return per_um[gate] / (_positive(width, "width") * 1e6)

    def int_capacitance(self, bottom_width, top_width):
        """Farads at int: the off bottom switch's drain and the top switch's source side, widths in m."""
        return (self.bottom_int_cap_f_per_um * _positive(bottom_width, "bottom_width") * 1e6
                + self.top_source_cap_f_per_um * _positive(top_width, "top_width") * 1e6)

    def as_dict(self):
        return asdict(self)


def _number(value, name):
    return values.number(value, name, DeviceError)


def _positive(value, name):
    return values.positive(value, name, DeviceError)


def _voltage(value, name, highest=STRESS):
    value = _positive(value, name)
    if value > highest:
        raise DeviceError(f"{name}: {value} V is above {highest} V")
    return value


def _fingers(value):
    if isinstance(value, bool) or not isinstance(value, int) or value < 2 or value % 2:
        raise DeviceError(f"fingers: expected an even whole number of at least 2, got {value!r}")
    return value


def _corner(corner):
    if corner not in spice.CORNERS:
        raise DeviceError(f"corner: no corner {corner!r}; the corners are {', '.join(spice.CORNERS)}")
    return corner


def _geometry(fingers):
    return f"w={fingers * FINGER_WIDTH:.6g} l={LENGTH:.6g} ng={fingers}"


def _check(corner, vg_top, fingers, drain_swing, int_swing, vdd_drv):
    return (_corner(corner), _voltage(vg_top, "vg_top"), _fingers(fingers), _voltage(drain_swing, "drain_swing"),
            _voltage(int_swing, "int_swing"), _voltage(vdd_drv, "vdd_drv"))


def probe_deck(corner, vg_top, fingers=4, drain_swing=2.0, int_swing=1.5, vdd_drv=VDD_DRV):
    corner, vg_top, fingers, drain_swing, int_swing, vdd_drv = _check(
        corner, vg_top, fingers, drain_swing, int_swing, vdd_drv)
    on_devices = [{"name": "ron_bottom", "kind": "nmos", "gate": vdd_drv},
                  {"name": "ron_top", "kind": "nmos", "gate": vg_top},
                  {"name": "ron_pmos", "kind": "pmos", "gate": -vdd_drv}]
    ramps = [{"name": "gate_nmos", "kind": "nmos", "level": vdd_drv, "pins": "0 r_gate_nmos 0 0"},
             {"name": "gate_pmos", "kind": "pmos", "level": -vdd_drv, "pins": "0 r_gate_pmos 0 0"},
             {"name": "drain_nmos", "kind": "nmos", "level": max(drain_swing, int_swing),
              "pins": "r_drain_nmos 0 0 0"},
             {"name": "drain_pmos", "kind": "pmos", "level": -vdd_drv, "pins": "r_drain_pmos 0 0 0"},
             {"name": "top_source", "kind": "nmos", "level": int_swing,
              "pins": "r_top_source g_top r_top_source r_top_source"}]
    return TEMPLATES.get_template("device_probe.spice.j2").render(
        corner=corner, corner_lines=spice.corner_lines(corner), osdi_lines=spice.osdi_lines(),
        fingers=fingers, finger_width=FINGER_WIDTH, geometry=_geometry(fingers), vg_top=vg_top, vds=RON_VDS,
        on_devices=on_devices, ramps=ramps, start=RAMP_START, ramp_time=RAMP_TIME, stop=RAMP_STOP, step=RAMP_STEP)


def _charge(time, current):
    """Charge delivered by a source, from ngspice's current (positive into the source's + terminal)."""
    steps = numpy.diff(time) * (current[1:] + current[:-1]) / 2
    return -numpy.concatenate([[0.0], numpy.cumsum(steps)])


def _charge_at(table, name, level, full):
    """Charge of a ramp when its source reaches level, on a ramp that runs to full."""
    time = table["time"]
    charge = _charge(time, table[f"i(vramp_{name})"])
    return float(numpy.interp(RAMP_START + RAMP_TIME * level / full, time, charge))


def read_probe(folder, corner, vg_top, fingers, drain_swing, int_swing, vdd_drv):
    """Switches from the waveform files of a probe run in folder. A missing or garbled file raises SpiceError."""
    folder = Path(folder)
    width_um = fingers * FINGER_WIDTH * 1e6
    names = ("ron_bottom", "ron_top", "ron_pmos")
    on = spice.read_table(folder / "on.txt", ["v(dn)"] + [f"i(vsense_{name})" for name in names])
    if abs(on["v(dn)"][-1] - RON_VDS) > 1e-9:
        raise spice.SpiceError(f"{folder / 'on.txt'}: the sweep ends at {on['v(dn)'][-1]} V, not {RON_VDS} V")
    ron = {}
    for name in names:
        current = abs(on[f"i(vsense_{name})"][-1])
        if not current > 0:
            raise spice.SpiceError(f"{folder / 'on.txt'}: no drain current in {name}")
        ron[name] = float(RON_VDS / current * width_um)

    ramps = ("gate_nmos", "gate_pmos", "drain_nmos", "drain_pmos", "top_source")
    table = spice.read_table(folder / "ramp.txt", ["time"] + [f"i(vramp_{name})" for name in ramps])
    if table["time"][-1] < RAMP_START + RAMP_TIME:
        raise spice.SpiceError(f"{folder / 'ramp.txt'}: the transient stops before the ramps end")
    top = max(drain_swing, int_swing)
    return Switches(
        corner=corner, vg_top_v=vg_top, vdd_drv_v=vdd_drv, drain_swing_v=drain_swing, int_swing_v=int_swing,
        fingers=fingers,
        ron_bottom_ohm_um=ron["ron_bottom"], ron_top_ohm_um=ron["ron_top"], ron_pmos_ohm_um=ron["ron_pmos"],
        gate_charge_c_per_um=_charge_at(table, "gate_nmos", 1, 1) / width_um,
        gate_charge_pmos_c_per_um=-_charge_at(table, "gate_pmos", 1, 1) / width_um,
        drain_cap_f_per_um=_charge_at(table, "drain_nmos", drain_swing, top) / drain_swing / width_um,
        drain_cap_pmos_f_per_um=-_charge_at(table, "drain_pmos", 1, 1) / vdd_drv / width_um,
        bottom_int_cap_f_per_um=_charge_at(table, "drain_nmos", int_swing, top) / int_swing / width_um,
        top_source_cap_f_per_um=_charge_at(table, "top_source", 1, 1) / int_swing / width_um)


def characterise(corner, folder, vg_top, fingers=4, drain_swing=2.0, int_swing=1.5, vdd_drv=VDD_DRV):
    """Switches of one corner: one DC sweep for the on-resistances and one transient of charge ramps."""
    deck = probe_deck(corner, vg_top, fingers, drain_swing, int_swing, vdd_drv)
    spice.run(deck, folder, "device_probe")
    return read_probe(folder, corner, float(vg_top), fingers, float(drain_swing), float(int_swing), float(vdd_drv))


def simpson(values, step):
    """Integral of equally spaced samples, Simpson's rule on an odd count."""
    values = numpy.asarray(values, dtype=float)
    if len(values) < 3 or len(values) % 2 == 0:
        raise DeviceError(f"points: Simpson's rule needs an odd count of at least 3, got {len(values)}")
    return step / 3 * (values[0] + values[-1] + 4 * values[1:-1:2].sum() + 2 * values[2:-1:2].sum())


def small_signal(corner, folder, vg_top, fingers=4, drain_swing=2.0, int_swing=1.5, vdd_drv=VDD_DRV,
                 points=11, frequency=100e6):
    """The nmos figures a second way, from AC admittance at several biases integrated over the swing.

    Returns a dict with the names of Switches, and ron_zero_ohm_um, the slope at Vds = 0."""
    corner, vg_top, fingers, drain_swing, int_swing, vdd_drv = _check(
        corner, vg_top, fingers, drain_swing, int_swing, vdd_drv)
    if isinstance(points, bool) or not isinstance(points, int) or points < 3 or points % 2 == 0:
        raise DeviceError(f"points: expected an odd whole number of at least 3, got {points!r}")
    frequency = _positive(frequency, "frequency")
    spans = {"ron_bottom": ("@ g_bottom 0 0", RON_VDS), "ron_top": ("@ g_top 0 0", RON_VDS),
             "gate": ("0 @ 0 0", vdd_drv), "drain": ("@ 0 0 0", drain_swing),
             "bottom_int": ("@ 0 0 0", int_swing), "top_source": ("@ g_top @ @", int_swing)}
    sweeps = [{"name": name, "pins": pins, "biases": list(numpy.linspace(0, span, points))}
              for name, (pins, span) in spans.items()]
    deck = TEMPLATES.get_template("device_small_signal.spice.j2").render(
        corner=corner, corner_lines=spice.corner_lines(corner), osdi_lines=spice.osdi_lines(),
        fingers=fingers, finger_width=FINGER_WIDTH, geometry=_geometry(fingers), vg_top=vg_top, vdd_drv=vdd_drv,
        sweeps=sweeps, frequency=frequency)
    spice.run(deck, folder, "device_small_signal")

    columns = [f"{kind}_{name}_{index}" for name in spans for index in range(points) for kind in "gc"]
    table = spice.read_table(Path(folder) / "small_signal.txt", columns)
    width_um = fingers * FINGER_WIDTH * 1e6

    def row(kind, name):
        return numpy.array([table[f"{kind}_{name}_{index}"][0] for index in range(points)])

    def integral(kind, name):
        return simpson(row(kind, name), spans[name][1] / (points - 1))

    figures = {"ron_bottom_ohm_um": RON_VDS / integral("g", "ron_bottom") * width_um,
               "ron_top_ohm_um": RON_VDS / integral("g", "ron_top") * width_um,
               "ron_zero_ohm_um": width_um / row("g", "ron_bottom")[0],
               "gate_charge_c_per_um": integral("c", "gate") / width_um,
               "drain_cap_f_per_um": integral("c", "drain") / drain_swing / width_um,
               "bottom_int_cap_f_per_um": integral("c", "bottom_int") / int_swing / width_um,
               "top_source_cap_f_per_um": integral("c", "top_source") / int_swing / width_um}
    return {name: float(value) for name, value in figures.items()}


def worst(figures, name):
    """The Switches with the largest value of one figure, for example the slowest corner's ron_bottom_ohm_um."""
    figures = list(figures)
    if not figures:
        raise DeviceError("figures: no corners given")
    if name not in Switches.__dataclass_fields__ or name == "corner":
        raise DeviceError(f"name: {name!r} is not a figure of Switches")
    return max(figures, key=lambda switches: getattr(switches, name))
