"""The sizing bench, a differential stage of kit switches and ideal passives in ngspice, its measurements, and
the check that the coupled windings of equations (1) and (2) keep the stage's winding voltages."""

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from .. import spice
from . import stack as layer_stack
from . import values as checked
from .coupled import coupled
from .devices import FINGER_WIDTH, LENGTH, TEMPLATES

# Package model of the specification, per output
PACKAGE = {"cpad": 80e-15, "lbond": 1e-9, "rbond": 0.1, "rload": 50.0, "lsupply": 1e-9, "rsupply": 0.1}

# Carrier, drive and run length. The last two groups of cycles give the settling figure.
RUN = {"frequency": 2.4e9, "vdd_drv": 1.2, "edge": 20e-12, "cycles": 40, "group": 5, "points_per_cycle": 400}

REQUIRED = ("bottom_fingers", "top_fingers", "vdd_main", "vg_top", "choke", "int", "choke_q", "int_q",
            "shunt", "series")
OPTIONAL = ("choke_resistance", "int_resistance", "choke_resistance_dc", "int_resistance_dc", "choke_lead",
            "supply_package", "decoupling_main", "decoupling_top", "damping", "enable", "int_short", "metal")

# Values of the options when they are not given: ideal supplies, no decoupling, drive from the start
DEFAULTS = {"choke_resistance_dc": None, "int_resistance_dc": None, "choke_lead": 0.0, "supply_package": False,
            "decoupling_main": None, "decoupling_top": None, "damping": 6.0, "enable": None, "int_short": False,
            "metal": None}

# Plausible values for development, until the class-E sizing supplies its own
DEVELOPMENT = {"bottom_fingers": 100, "top_fingers": 100, "vdd_main": 1.4, "vg_top": 1.9,
               "choke": 2.3e-9, "int": 1.3e-9, "choke_q": 10.0, "int_q": 10.0, "shunt": 0.5e-12, "series": 5e-12}

# Largest relative change of a winding's fundamental voltage after coupling. The equations hold exactly only
# for currents that are scaled copies, and the harmonics of the two currents differ in shape, so a few percent
# is what the method itself can promise.
TOLERANCE = 0.05

# Periodic steady state, as in the specification's settling row
SETTLED_DB = 0.05

WINDINGS = ("choke_p", "int_p", "choke_n", "int_n")


class CheckError(ValueError):
    """A coupling-check input with a bad value, naming it."""


@dataclass(frozen=True)
class Measured:
    """Fundamental phasors (peak, phase against the p drive) and the stage figures of one run."""
    k: float | None
    values: dict
    current: dict            # winding name to complex amperes, from d to vdd_main and from int to mid
    voltage: dict            # winding name to complex volts, the same orientation
    output: complex          # differential load voltage
    pout_w: float            # differential, fundamental
    load_power_w: float      # both loads, every harmonic, v times i
    drain_peak_v: float      # over the last group of cycles
    int_peak_v: float
    top_vds_peak_v: float    # drain to int of either top switch, over the last group of cycles
    stress_v: float          # largest terminal pair of any switch over the whole run
    stress_pair: str
    supply_current_a: float
    supply_power_w: float
    drain_efficiency: float
    settling_db: float
    nodes: dict = field(default_factory=dict, repr=False)   # the switches' node voltages, for worst_pair


@dataclass(frozen=True)
class Ratio:
    n: float                 # mean of the two halves
    halves: dict             # half name to N
    phase_deg: dict          # half name to the phase of the choke current against the intermediary current


@dataclass(frozen=True)
class CouplingCheck:
    uncoupled: Measured
    coupled: Measured
    ratio: Ratio
    k: float
    choke: float             # solved coupled inductances
    int: float
    changes: dict            # winding name to relative change of the voltage amplitude
    largest_change: float
    tolerance: float

    @property
    def passes(self):
        return self.largest_change < self.tolerance


def _number(value, name):
    return checked.number(value, name, CheckError)


def _positive(value, name, highest=math.inf):
    return checked.positive(value, name, CheckError, highest)


def _whole(value, name, least, even=False):
    if isinstance(value, bool) or not isinstance(value, int) or value < least or (even and value % 2):
        kind = "an even whole number" if even else "a whole number"
        raise CheckError(f"{name}: expected {kind} of at least {least}, got {value!r}")
    return value


def _coupling(k, allow_none=True):
    if k is None and allow_none:
        return None
    k = _number(k, "k")
    if not 0 < k < 1:
        raise CheckError(f"k: must satisfy 0 < k < 1, got {k!r}")
    return k


def resolve(values):
    """The bench values with the package and run defaults filled in, every one checked."""
    if not isinstance(values, dict):
        raise CheckError(f"values: expected a dict, got {type(values).__name__}")
    unknown = sorted(set(values) - set(REQUIRED) - set(OPTIONAL) - set(PACKAGE) - set(RUN))
    if unknown:
        raise CheckError(f"{unknown[0]}: not a value of the coupling check")
    missing = [name for name in REQUIRED if name not in values]
    if missing:
        raise CheckError(f"{missing[0]}: missing from the values")
    resolved = {**PACKAGE, **RUN, **DEFAULTS, **values}

    for name in ("bottom_fingers", "top_fingers"):
        _whole(resolved[name], name, 2, even=True)
    for name in ("cycles", "group"):
        _whole(resolved[name], name, 1)
    _whole(resolved["points_per_cycle"], "points_per_cycle", 16)
    if 2 * resolved["group"] > resolved["cycles"]:
        raise CheckError(f"group: two groups of {resolved['group']} cycles do not fit in {resolved['cycles']}")
    _positive(resolved["vdd_main"], "vdd_main", 2.0)
    for name in ("vg_top", "vdd_drv"):
        _positive(resolved[name], name, 2.4)
    for name in ("choke", "int", "choke_q", "int_q", "shunt", "series", "cpad", "lbond", "rload", "frequency"):
        _positive(resolved[name], name)
    period = 1 / resolved["frequency"]
    _positive(resolved["edge"], "edge", period / 4)
    for name in ("rbond", "rsupply", "lsupply", "choke_lead"):
        if _number(resolved[name], name) < 0:
            raise CheckError(f"{name}: must be zero or positive, got {resolved[name]!r}")
    for name in ("supply_package", "int_short"):
        if not isinstance(resolved[name], bool):
            raise CheckError(f"{name}: expected true or false, got {resolved[name]!r}")
    for name in ("decoupling_main", "decoupling_top", "enable"):
        if resolved[name] is not None:
            _positive(resolved[name], name)
    _positive(resolved["damping"], "damping")
    if resolved["enable"] is not None and resolved["enable"] > (resolved["cycles"] - 2 * resolved["group"]) * period:
        raise CheckError(f"enable: {resolved['enable']!r} s leaves under two groups of cycles to measure")

    if resolved["metal"] is not None:
        _metal(resolved["metal"])

    omega = 2 * math.pi * resolved["frequency"]
    for winding in ("choke", "int"):
        name = f"{winding}_resistance"
        if name in values:
            _positive(values[name], name)
        else:
            resolved[name] = omega * resolved[winding] / resolved[f"{winding}_q"]
        low = resolved[f"{name}_dc"]
        if low is not None and not 0 < _number(low, f"{name}_dc") < resolved[name]:
            raise CheckError(f"{name}_dc: must lie between 0 and the {name} at the carrier, got {low!r}")
    return resolved


def _metal(metal):
    """Each corner's (DC, carrier) factors of the choke's and the winding's resistance, checked."""
    if not isinstance(metal, dict):
        raise CheckError(f"metal: expected a table of corners, got {metal!r}")
    for corner in spice.CORNERS:
        factors = metal.get(corner)
        if not isinstance(factors, dict):
            raise CheckError(f"metal.{corner}: missing, or not a table of the choke's and winding's factors")
        for winding in ("choke", "int"):
            pair = factors.get(winding)
            if not isinstance(pair, (tuple, list)) or len(pair) != 2:
                raise CheckError(f"metal.{corner}.{winding}: expected (DC, carrier) factors, got {pair!r}")
            for value, kind in zip(pair, ("DC", "carrier")):
                _positive(value, f"metal.{corner}.{winding} {kind} factor")
    return metal


def heated(values, corner):
    """The bench values with the windings' resistances at the corner's temperature: by the factors in metal
    where the sizing gave them, else by the kit's metal coefficient alone."""
    if values["metal"] is not None:
        factors = values["metal"][corner]
    else:
        factor = layer_stack.metal_factor(spice.CORNERS[corner][1])
        factors = {"choke": (factor, factor), "int": (factor, factor)}
    scaled = dict(values)
    for winding in ("choke", "int"):
        low, high = factors[winding]
        scaled[f"{winding}_resistance"] = values[f"{winding}_resistance"] * high
        if values[f"{winding}_resistance_dc"] is not None:
            scaled[f"{winding}_resistance_dc"] = values[f"{winding}_resistance_dc"] * low
            if not scaled[f"{winding}_resistance_dc"] < scaled[f"{winding}_resistance"]:
                raise CheckError(f"metal.{corner}.{winding}: the factors put the DC resistance at or over the "
                                 f"carrier's")
    return scaled


def drive(start, period, edge, stop, level, enable):
    """PWL points of one half's gate: the carrier's high half from `start` in each period, gated by an enable
    that rises at `enable`. A pulse cut by the enable starts late and keeps its end, like an AND gate's."""
    points = [(0.0, 0.0)]
    rise = start
    while rise < stop:
        fall = rise + period / 2 - edge
        begin = max(rise, enable)
        if fall - begin > 2 * edge:
            points += [(begin, 0.0), (begin + edge, level), (fall, level), (fall + edge, 0.0)]
        rise += period
    return points


def bench(values, k, corner):
    """The rendered deck of the coupling-check bench."""
    values, k = resolve(values), _coupling(k)
    if corner not in spice.CORNERS:
        raise CheckError(f"corner: no corner {corner!r}; the corners are {', '.join(spice.CORNERS)}")
    values = heated(values, corner)
    period = 1 / values["frequency"]
    width = {name: values[f"{name}_fingers"] * FINGER_WIDTH for name in ("bottom", "top")}
    context = {name: value for name, value in values.items()
               if name not in ("cycles", "group", "points_per_cycle", "metal")}
    stop = values["cycles"] * period
    halves = []
    for name, delay in (("p", 0.0), ("n", period / 2)):
        points = None
        if values["enable"] is not None:
            points = drive(delay, period, values["edge"], stop, values["vdd_drv"], values["enable"])
        halves.append({"name": name, "delay": delay, "points": points})
    omega = 2 * math.pi * values["frequency"]
    skin = {winding: 20 * (values[f"{winding}_resistance"] - values[f"{winding}_resistance_dc"]) / omega
            for winding in ("choke", "int") if values[f"{winding}_resistance_dc"] is not None}
    decoupling = [(node, values[name]) for node, name in (("vdd_main", "decoupling_main"), ("vg_top", "decoupling_top"))
                  if values[name] is not None]
    return TEMPLATES.get_template("coupling_check.spice.j2").render(
        corner=corner, corner_lines=spice.corner_lines(corner), osdi_lines=spice.osdi_lines(), k=k,
        halves=halves, cap_factor=spice.cap_factor(corner), decoupling=decoupling,
        skin_choke=skin.get("choke"), skin_int=skin.get("int"),
        period=period, pulse_width=period / 2 - values["edge"], length=f"{LENGTH:.6g}",
        bottom_width=f"{width['bottom']:.6g}", top_width=f"{width['top']:.6g}",
        step=period / values["points_per_cycle"], stop=values["cycles"] * period, **context)


def fundamental(time, signal, frequency, cycles, end=None, points=400):
    """Complex peak amplitude of the fundamental over the whole cycles that end at end (the record's end).

    The signal is read as Re(A exp(j w t)), with t the bench's own time, so phases of different signals
    compare directly. The record is resampled linearly onto an even grid first, because ngspice adds time
    points at the drive's breakpoints."""
    time = numpy.asarray(time, dtype=float)
    signal = numpy.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 2:
        raise CheckError("signal: expected two one-dimensional arrays of equal length, time and signal")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(signal))):
        raise CheckError("signal: the record holds a value that is not a finite number")
    if numpy.any(numpy.diff(time) < 0):
        raise CheckError("time: the record's time runs backwards")
    frequency = _positive(frequency, "frequency")
    _whole(cycles, "cycles", 1)
    _whole(points, "points", 16)
    end = time[-1] if end is None else _number(end, "end")
    if end > time[-1] * (1 + 1e-9):
        raise CheckError(f"end: {end!r} s is past the record's end at {time[-1]!r} s")
    period = 1 / frequency
    start = end - cycles * period
    if start < time[0] - 1e-6 * period:
        raise CheckError(f"cycles: {cycles} cycles from {start!r} s start before the record at {time[0]!r} s")
    grid = start + numpy.arange(cycles * points) * (period / points)
    samples = numpy.interp(grid, time, signal)
    return complex(2 * numpy.mean(samples * numpy.exp(-2j * math.pi * frequency * grid)))


def read_waves(path):
    names = ["time", "v(vdd_main)", "i(vmain)", "v(mid)", "v(vss)", "v(vg_top)"]
    for half in "pn":
        names += [f"v(out_{half})", f"i(lbond_{half})", f"v(g_{half})", f"v(d_{half})", f"v(int_{half})",
                  f"i(lchoke_{half})", f"i(lint_{half})"]
    return spice.read_table(path, names)


def figures(waves, values, k):
    """Measured from the waveforms of one run."""
    frequency, cycles, group = values["frequency"], values["cycles"], values["group"]
    time = waves["time"]
    period = 1 / frequency
    if time[-1] < cycles * period * (1 - 1e-6):
        raise spice.SpiceError(f"the run stops at {time[-1]!r} s, before its {cycles} cycles")

    def phasor(signal, end=None):
        return fundamental(time, signal, frequency, group, end)

    current, voltage = {}, {}
    for half in "pn":
        current[f"choke_{half}"] = phasor(waves[f"i(lchoke_{half})"])
        current[f"int_{half}"] = phasor(waves[f"i(lint_{half})"])
        voltage[f"choke_{half}"] = phasor(waves[f"v(d_{half})"] - waves["v(vdd_main)"])
        voltage[f"int_{half}"] = phasor(waves[f"v(int_{half})"] - waves["v(mid)"])
    difference = waves["v(out_p)"] - waves["v(out_n)"]
    output = phasor(difference)
    before = phasor(difference, time[-1] - group * period)
    if abs(output) == 0 or abs(before) == 0:
        raise spice.SpiceError("the output has no fundamental")
    settling = abs(20 * math.log10(abs(output) / abs(before)))

    last = time >= time[-1] - group * period
    points = group * values["points_per_cycle"]
    window = time[-1] - group * period + numpy.arange(points) * (group * period / points)

    def average(signal):
        return float(numpy.mean(numpy.interp(window, time, signal)))

    supply_current = -average(waves["i(vmain)"])
    supply_power = supply_current * values["vdd_main"]
    if supply_power <= 0:
        raise spice.SpiceError(f"the stage draws no power from vdd_main ({supply_power!r} W)")
    pout = abs(output) ** 2 / (2 * 2 * values["rload"])
    nodes = terminals(waves, values["vg_top"])
    stress = worst_pair(nodes)
    load_power = sum(average(waves[f"v(out_{half})"] * waves[f"i(lbond_{half})"]) for half in "pn")
    return Measured(
        k=k, values=values, current=current, voltage=voltage, output=output, pout_w=pout, load_power_w=load_power,
        drain_peak_v=float(max(waves["v(d_p)"][last].max(), waves["v(d_n)"][last].max())),
        int_peak_v=float(max(waves["v(int_p)"][last].max(), waves["v(int_n)"][last].max())),
        top_vds_peak_v=float(max((waves[f"v(d_{half})"] - waves[f"v(int_{half})"])[last].max() for half in "pn")),
        stress_v=stress[0], stress_pair=stress[1], nodes=nodes,
        supply_current_a=supply_current, supply_power_w=supply_power,
        drain_efficiency=pout / supply_power, settling_db=settling)


def terminals(waves, vg_top):
    """Each switch's node voltages against ground, the drive against the chip's vss and vg_top against its DC
    value, as stress needs them."""
    kept = {"vss": waves["v(vss)"], "vg_top": numpy.full(len(waves["time"]), float(vg_top)),
            "vg_top_bounce": waves["v(vg_top)"] - vg_top}
    for half in "pn":
        kept[f"drive_{half}"] = waves[f"v(g_{half})"] - waves["v(vss)"]
        kept[f"int_{half}"], kept[f"d_{half}"] = waves[f"v(int_{half})"], waves[f"v(d_{half})"]
    return kept


def worst_pair(nodes, scale=1.0):
    """The largest voltage between two terminals of any switch over the whole record, and which. Each body
    sits on its source, so three pairs per switch cover all six.

    With scale, the stage's own swings (drains, int, the chip's vss and the bounce on vg_top) are scaled and
    the drive and vg_top's DC value are not, which predicts the pairs at another vdd_main from one run: the
    stage is close to linear in vdd_main, but a pair with vg_top or the drive in it is not proportional to it."""
    pairs = []
    vss = scale * nodes["vss"]
    top = nodes["vg_top"] + scale * nodes["vg_top_bounce"]
    for half in "pn":
        gate = vss + nodes[f"drive_{half}"]
        middle, drain = scale * nodes[f"int_{half}"], scale * nodes[f"d_{half}"]
        pairs += [(f"M1 {half} gate to drain", gate - middle), (f"M1 {half} gate to source", gate - vss),
                  (f"M1 {half} drain to source", middle - vss),
                  (f"M2 {half} gate to drain", top - drain),
                  (f"M2 {half} gate to source", top - middle),
                  (f"M2 {half} drain to source", drain - middle)]
    name, difference = max(pairs, key=lambda pair: numpy.abs(pair[1]).max())
    return float(numpy.abs(difference).max()), name


def supply_for(measured, target, highest):
    """The vdd_main at which the predicted worst pair of a run meets the target, by bisection on the scale,
    at most `highest`. Fails when even a tenth of the run's supply is over the target."""
    low, high = 0.1, highest / measured.values["vdd_main"]
    if worst_pair(measured.nodes, low)[0] > target:
        raise CheckError(f"the worst pair is over {target:g} V even at a tenth of {measured.values['vdd_main']:g} V")
    if worst_pair(measured.nodes, high)[0] <= target:
        return highest
    for _ in range(40):
        middle = (low + high) / 2
        if worst_pair(measured.nodes, middle)[0] > target:
            high = middle
        else:
            low = middle
    return low * measured.values["vdd_main"]


def measure(values, k, corner, folder):
    """Run the bench once, uncoupled for k None, and measure it."""
    deck = bench(values, k, corner)
    spice.run(deck, folder, "coupling_check")
    return figures(read_waves(Path(folder) / "waves.txt"), resolve(values), _coupling(k))


def n_from_run(measured):
    """N as the choke current's fundamental over the intermediary current's, per half and averaged.

    N is signed by whether the two currents are nearer in phase or in antiphase, so a winding written the
    wrong way round gives a negative N."""
    halves, phases = {}, {}
    for half in "pn":
        choke, int_ = measured.current[f"choke_{half}"], measured.current[f"int_{half}"]
        if abs(int_) == 0:
            raise spice.SpiceError(f"the intermediary winding of half {half} carries no fundamental current")
        ratio = choke / int_
        halves[half] = math.copysign(abs(ratio), ratio.real)
        phases[half] = math.degrees(math.atan2(ratio.imag, ratio.real))
    return Ratio(n=(halves["p"] + halves["n"]) / 2, halves=halves, phase_deg=phases)


def voltage_changes(before, after):
    """Relative change of every winding's voltage amplitude, and the largest in size."""
    changes = {}
    for name in WINDINGS:
        if name not in before or name not in after:
            raise CheckError(f"{name}: no voltage of this winding in both runs")
        if abs(before[name]) == 0:
            raise CheckError(f"{name}: no fundamental voltage in the uncoupled run")
        changes[name] = abs(after[name]) / abs(before[name]) - 1
    return changes, max(abs(change) for change in changes.values())


def coupling_check(values, k, corner, folder, tolerance=TOLERANCE):
    """Uncoupled run, N, the coupled pair from equations (1) and (2), and the coupled run, compared.

    The coupled run keeps the windings' uncoupled series resistances, so that the comparison tests the two
    equations alone. An unsettled run raises."""
    k = _coupling(k, allow_none=False)
    tolerance = _positive(tolerance, "tolerance", 1.0)
    resolved = resolve(values)
    folder = Path(folder)

    before = measure(values, None, corner, folder / "uncoupled")
    ratio = n_from_run(before)
    choke, int_ = coupled(resolved["choke"], resolved["int"], ratio.n, k)
    coupled_values = dict(values, choke=choke, int=int_, choke_resistance=resolved["choke_resistance"],
                          int_resistance=resolved["int_resistance"])
    after = measure(coupled_values, k, corner, folder / "coupled")

    for run, name in ((before, "uncoupled"), (after, "coupled")):
        if run.settling_db > SETTLED_DB:
            raise spice.SpiceError(f"the {name} run has not settled: {run.settling_db:.3f} dB between the last "
                                   f"two groups of cycles, more than {SETTLED_DB} dB")
    changes, largest = voltage_changes(before.voltage, after.voltage)
    return CouplingCheck(uncoupled=before, coupled=after, ratio=ratio, k=k, choke=choke, int=int_,
                         changes=changes, largest_change=largest, tolerance=tolerance)
