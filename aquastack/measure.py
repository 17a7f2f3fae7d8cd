"""Figures of the power and am benches, read from the waveforms that signoff's ngspice runs leave behind."""

import argparse
import json
import math
import os
import sys
import warnings
from pathlib import Path

import numpy

# Least points per cycle of the even grid that the harmonics are taken on
GRID_POINTS = 256

# How far a window's last cycle may stand over the full run's steady worst pair
WINDOW_MARGIN = 0.01

# How far an isolated switch's body may sit from its source at t = 0 of a run (design review R7-3)
BODY_OFFSET_V = 0.1

GROUND = "0"
HALVES = ("p", "n")
SUPPLIES = ("supply", "supply_current", "driver_supply", "driver_current", "vdd_main", "vdd_drv", "vss")
PAIRS = (("d", "g"), ("d", "s"), ("d", "b"), ("g", "s"), ("g", "b"), ("s", "b"))
TERMINALS = {"d": "drain", "g": "gate", "s": "source", "b": "body"}

# Passives whose peaks are printed: each figure's model and the terminal pairs it spans
PASSIVES = {"cmim_peak_v": ("cap_cmim", (("plus", "minus"),)),
            "winding_substrate_peak_v": ("inductor2", (("la", "sub"), ("lb", "sub")))}

# How far the loss split's parts, less what the other supplies put into them, may miss vdd_main's power, in
# percent of that power
BALANCE_PCT = 2.0
SPLIT_GROUPS = ("parts", "inputs", "outside")
SPLIT_OWN = ("supply", "loads", "load_fundamental", "load_harmonics", "load_common", "balance")

# The AM range (specification, Definitions; architecture, Testbenches): every step of the range within FIT_DB of
# the least-squares line of amplitude against supply, successive steps at most STEP_DB of supply apart, the last
# step at least DEPTH_DB of amplitude below the top step's, and each range step settled to SETTLED_DB
FIT_DB = 1.0
STEP_DB = 1.0
DEPTH_DB = 12.0
SETTLED_DB = 0.05


class MeasureError(Exception):
    """A figure that can't be measured, with what and where."""


class Parser(argparse.ArgumentParser):
    # argparse would exit with status 2 and its usage, where signoff reads a measure line and status 1
    def error(self, message):
        raise MeasureError(message)


# Setup

def _positive(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise MeasureError(f"{where}: expected a positive number, got {value!r}")
    return float(value)


def _whole(value, where, least):
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise MeasureError(f"{where}: expected a whole number of at least {least}, got {value!r}")
    return value


def _name(value, where):
    if not isinstance(value, str) or not value.strip():
        raise MeasureError(f"{where}: expected a name, got {value!r}")
    return value


def _vector(value, where):
    if _name(value, where) == GROUND:
        raise MeasureError(f"{where}: {value!r} is the ground node, which reads as zeros")
    return value


def _table(value, where, keys):
    if not isinstance(value, dict):
        raise MeasureError(f"{where}: expected a table, got {value!r}")
    missing = [key for key in keys if key not in value]
    if missing:
        raise MeasureError(f"{where}: no key {missing[0]!r}")
    return value


def _parsed(text, kind):
    try:
        return kind(text)
    except ValueError:
        return text


def load_setup(path, environ):
    """The bench's setup file with the environment's overrides, every key checked."""
    path = Path(path)
    try:
        setup = json.loads(path.read_text())
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such setup file") from None
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: unreadable setup ({error})") from None
    if isinstance(setup, dict) and setup.get("bench") == "am":
        return _am_setup(setup, path)
    if "SIGNOFF_RLOAD" in environ:
        setup["rload"] = _positive(_parsed(environ["SIGNOFF_RLOAD"], float), "SIGNOFF_RLOAD")
    if "SIGNOFF_WINDOWS" in environ:
        setup["windows"] = _whole(_parsed(environ["SIGNOFF_WINDOWS"], int), "SIGNOFF_WINDOWS", 0)
    # The deck runs its windows only at the corners (seed 1) and in the first mismatch sample
    if environ.get("SIGNOFF_SEED", "") != "":
        if _whole(_parsed(environ["SIGNOFF_SEED"], int), "SIGNOFF_SEED", 1) > 1:
            setup["windows"] = 0

    keys = ("bench", "frequency", "fft_cycles", "group", "rload", "windows", "full", "window", "signals",
            "devices", "passives", "halves")
    _table(setup, path, keys)
    _name(setup["bench"], f"{path}: bench")
    _positive(setup["frequency"], f"{path}: frequency")
    _positive(setup["rload"], f"{path}: rload")
    for key in ("fft_cycles", "group"):
        _whole(setup[key], f"{path}: {key}", 1)
    _whole(setup["windows"], f"{path}: windows", 0)
    _name(setup["full"], f"{path}: full")
    enables = setup.get("enables")
    if not isinstance(enables, list) or len(enables) < setup["windows"] or not all(
            isinstance(time, (int, float)) and not isinstance(time, bool) and math.isfinite(time) and time >= 0
            for time in enables):
        raise MeasureError(f"{path}: enables: expected the enable time of each of the {setup['windows']} windows, "
                           f"got {enables!r}")
    if "{index}" not in _name(setup["window"], f"{path}: window"):
        raise MeasureError(f"{path}: window: {setup['window']!r} has no {{index}}")

    # A supply or load read as ground would give zeros, so a power or a bounce would read 0 without a word
    signals = _table(setup["signals"], f"{path}: signals", SUPPLIES + ("loads",))
    for key in SUPPLIES:
        _vector(signals[key], f"{path}: signals: {key}")
    loads = _table(signals["loads"], f"{path}: signals: loads", HALVES)
    for half in HALVES:
        if not isinstance(loads[half], list) or len(loads[half]) != 2:
            raise MeasureError(f"{path}: signals: loads: {half}: expected a voltage and a current, got {loads[half]!r}")
        for name in loads[half]:
            _vector(name, f"{path}: signals: loads: {half}")

    if not isinstance(setup["devices"], list) or not setup["devices"]:
        raise MeasureError(f"{path}: devices: expected a list of devices, got {setup['devices']!r}")
    names = set()
    for place, device in enumerate(setup["devices"]):
        where = f"{path}: devices[{place}]"
        _table(device, where, ("name",) + tuple(TERMINALS))
        for key in ("name",) + tuple(TERMINALS):
            _name(device[key], f"{where}: {key}")
        if device["name"] in names:
            raise MeasureError(f"{where}: {device['name']} is listed twice")
        names.add(device["name"])

    if not isinstance(setup["passives"], list):
        raise MeasureError(f"{path}: passives: expected a list, got {setup['passives']!r}")
    models = {model: pairs for model, pairs in PASSIVES.values()}
    for place, passive in enumerate(setup["passives"]):
        where = f"{path}: passives[{place}]"
        _table(passive, where, ("name", "model"))
        model = _name(passive["model"], f"{where}: model")
        if model not in models:
            raise MeasureError(f"{where}: model: {model!r} is none of {', '.join(models)}")
        for terminal in {name for pair in models[model] for name in pair}:
            _name(_table(passive, where, (terminal,))[terminal], f"{where}: {terminal}")
    for figure, (model, _) in PASSIVES.items():
        if not any(passive["model"] == model for passive in setup["passives"]):
            raise MeasureError(f"{path}: passives: no {model}, so {figure} can't be measured")

    _bodies(setup, path)
    _split(setup, path)
    halves = _table(setup["halves"], f"{path}: halves", HALVES)
    for half in HALVES:
        _table(halves[half], f"{path}: halves: {half}", ("bottom", "top"))
        for level in ("bottom", "top"):
            if _name(halves[half][level], f"{path}: halves: {half}: {level}") not in names:
                raise MeasureError(f"{path}: halves: {half}: {level}: no device {halves[half][level]!r} in devices")
    return setup


def _bodies(setup, path):
    """The isolated switches' body and source vectors, checked."""
    switches = setup.get("bodies")
    if not isinstance(switches, list) or not switches:
        raise MeasureError(f"{path}: bodies: expected the isolated switches with their body and source, "
                           f"got {switches!r}")
    for place, switch in enumerate(switches):
        where = f"{path}: bodies[{place}]"
        _table(switch, where, ("name", "body", "source"))
        _name(switch["name"], f"{where}: name")
        _name(switch["body"], f"{where}: body")
        _name(switch["source"], f"{where}: source")
    return switches


def _split(setup, path):
    """The loss split's gates, parts, inputs and turn-on nodes, checked."""
    where = f"{path}: split"
    split = _table(setup.get("split"), where, ("gates",) + SPLIT_GROUPS + ("turn_on",))
    gates = _table(split["gates"], f"{where}: gates", ())
    for name, gate in gates.items():
        _table(gate, f"{where}: gates: {name}", ("outer", "inner", "resistance"))
        for key in ("outer", "inner", "resistance"):
            _name(gate[key], f"{where}: gates: {name}: {key}")
        for key in ("inner", "resistance"):
            _vector(gate[key], f"{where}: gates: {name}: {key}")
    names = set(SPLIT_OWN)
    for group in SPLIT_GROUPS:
        if not isinstance(split[group], list):
            raise MeasureError(f"{where}: {group}: expected a list, got {split[group]!r}")
        for place, part in enumerate(split[group]):
            at = f"{where}: {group}[{place}]"
            _table(part, at, ("name", "terms"))
            if not isinstance(part["name"], str) or not part["name"].isidentifier():
                raise MeasureError(f"{at}: name: expected a word, got {part['name']!r}")
            if part["name"] in names:
                raise MeasureError(f"{at}: {part['name']} is named twice")
            names.add(part["name"])
            if not isinstance(part["terms"], list) or not part["terms"]:
                raise MeasureError(f"{at}: {part['name']} has no terms")
            for index, term in enumerate(part["terms"]):
                _table(term, f"{at}: terms[{index}]", ("plus", "minus", "currents"))
                for key in ("plus", "minus"):
                    _name(term[key], f"{at}: terms[{index}]: {key}")
                currents = term["currents"]
                if not isinstance(currents, list) or not currents:
                    raise MeasureError(f"{at}: terms[{index}]: currents: expected signed probes, got {currents!r}")
                for current in currents:
                    if not (isinstance(current, list) and len(current) == 2 and current[0] in (1, -1)
                            and not isinstance(current[0], bool)):
                        raise MeasureError(f"{at}: terms[{index}]: currents: expected a sign of 1 or -1 and a "
                                           f"probe, got {current!r}")
                    if current[1] not in gates:
                        _vector(current[1], f"{at}: terms[{index}]: currents")
    turn_on = _table(split["turn_on"], f"{where}: turn_on", HALVES)
    for half in HALVES:
        nodes = _table(turn_on[half], f"{where}: turn_on: {half}", ("gate", "source", "int", "drain"))
        for key in ("gate", "int", "drain"):
            _vector(nodes[key], f"{where}: turn_on: {half}: {key}")
        _name(nodes["source"], f"{where}: turn_on: {half}: source")
    return split


def split_names(split):
    """Every vector that the loss split reads."""
    names = []
    for group in SPLIT_GROUPS:
        for part in split[group]:
            for term in part["terms"]:
                names += [term["plus"], term["minus"]]
                names += [probe for _, probe in term["currents"] if probe not in split["gates"]]
    for gate in split["gates"].values():
        names += [gate["outer"], gate["inner"], gate["resistance"]]
    for nodes in split["turn_on"].values():
        names += list(nodes.values())
    return [name for name in dict.fromkeys(names) if name != GROUND]


def _am_setup(setup, path):
    """The am bench's setup, every key checked."""
    _table(setup, path, ("bench", "frequency", "group", "file", "signals", "steps"))
    _bodies(setup, path)
    _positive(setup["frequency"], f"{path}: frequency")
    _whole(setup["group"], f"{path}: group", 1)
    _name(setup["file"], f"{path}: file")
    signals = _table(setup["signals"], f"{path}: signals", ("supply", "output", "drive"))
    _vector(signals["supply"], f"{path}: signals: supply")
    for key in ("output", "drive"):
        if not isinstance(signals[key], list) or len(signals[key]) != 2:
            raise MeasureError(f"{path}: signals: {key}: expected the p and n nodes, got {signals[key]!r}")
        for name in signals[key]:
            _vector(name, f"{path}: signals: {key}")
    steps = setup["steps"]
    if not isinstance(steps, list) or len(steps) < 2:
        raise MeasureError(f"{path}: steps: expected a list of two steps or more, got {steps!r}")
    for index, step in enumerate(steps):
        where = f"{path}: steps[{index}]"
        _table(step, where, ("start", "end"))
        for key in ("start", "end"):
            value = step[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
                raise MeasureError(f"{where}: {key}: expected a time in seconds, got {value!r}")
        if step["end"] <= step["start"]:
            raise MeasureError(f"{where}: ends at {step['end']!r} s, not after its start at {step['start']!r} s")
        if index and step["start"] < steps[index - 1]["end"]:
            raise MeasureError(f"{where}: starts at {step['start']!r} s, before step {index - 1} ends")
    return setup


# Waveforms

def read(path, names, locate=None):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name, with time. locate
    turns the time of a bad line or value into the part of the run that it lies in, for the message."""
    path = Path(path)
    try:
        with path.open() as file:
            header = [name.lower() for name in file.readline().split()]
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such waveform file") from None
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: unreadable waveform file ({error})") from None
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: the first line must name the vectors, time first")

    def where(time):
        return f"{path}: {locate(time)}: " if locate is not None and time is not None else f"{path}: "

    # ngspice writes vector names in lower case, whatever case the deck used
    wanted = {"time": "time"}
    for name in names:
        if name != GROUND:
            wanted[name] = name.lower()
    missing = [name for name, column in wanted.items() if column not in header]
    if missing:
        raise MeasureError(f"{path}: no column {missing[0]!r}")

    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            data = numpy.loadtxt(path, skiprows=1, comments=None, ndmin=2)
    except ValueError as error:
        found = _bad_line(path, len(header))
        if found is None:
            raise MeasureError(f"{path}: {error}") from None
        raise MeasureError(f"{where(found[0])}{found[1]}") from None
    if data.shape[0] < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    if data.shape[1] != len(header):
        raise MeasureError(f"{path}: {data.shape[1]} columns under a header of {len(header)} names")

    record = {}
    times = data[:, 0]
    for name, column in wanted.items():
        values = data[:, header.index(column)]
        bad = numpy.flatnonzero(~numpy.isfinite(values))
        if len(bad):
            moment = float(times[bad[0]]) if numpy.isfinite(times[bad[0]]) else None
            raise MeasureError(f"{where(moment)}{column} is {values[bad[0]]} at time point {bad[0] + 1}")
        record[name] = values
    backwards = numpy.flatnonzero(numpy.diff(record["time"]) < 0)
    if len(backwards):
        raise MeasureError(f"{path}: time runs backwards after {record['time'][backwards[0]]:.6g} s")
    return record


def _bad_line(path, width):
    """The time of the last good line and what is wrong with the first line under the header that isn't `width`
    numbers. It reads the file line by line in Python, so it only runs once numpy has failed."""
    moment = None
    with path.open() as file:
        file.readline()
        for number, line in enumerate(file, 2):
            words = line.split()
            try:
                numbers = [float(word) for word in words]
            except ValueError:
                return moment, f"line {number} holds a word that is not a number: {line.strip()[:100]!r}"
            if numbers and len(numbers) != width:
                return moment, f"line {number} has {len(numbers)} numbers under a header of {width} names"
            if numbers and math.isfinite(numbers[0]):
                moment = numbers[0]
    return None


def signal(record, name):
    """A column of the record, or zeros for the ground node."""
    if name == GROUND:
        return numpy.zeros(len(record["time"]))
    return record[name]


# Figures

def harmonics(time, values, frequency, cycles, end):
    """Peak phasors over the whole cycles that end at end, DC first, then each harmonic below the grid's
    Nyquist."""
    period = 1 / frequency
    start = end - cycles * period

    # At least as dense as the simulator's own points, so that nothing above the grid's Nyquist folds back
    inside = numpy.count_nonzero((time >= start) & (time <= end))
    points = max(GRID_POINTS, math.ceil(inside / cycles))
    grid = start + numpy.arange(cycles * points) * (period / points)

    transform = numpy.fft.rfft(numpy.interp(grid, time, values)) / len(grid)
    phasors = transform[::cycles][:(points + 1) // 2]
    phasors[1:] *= 2
    return phasors


def mean(time, values, start, end):
    """Time average from start to end, by the trapezoid rule on the simulator's own points."""
    inside = (time > start) & (time < end)
    times = numpy.concatenate(([start], time[inside], [end]))
    kept = numpy.concatenate(([numpy.interp(start, time, values)], values[inside], [numpy.interp(end, time, values)]))
    return float(numpy.sum((kept[1:] + kept[:-1]) * numpy.diff(times)) / 2 / (end - start))


def average(time, values, start):
    """Time average from start to the record's end, by the trapezoid rule on the simulator's own points."""
    return mean(time, values, start, time[-1])


def _body_names(setup):
    return [switch[key] for switch in setup["bodies"] for key in ("body", "source")]


def check_bodies(record, switches, path):
    """Fails naming the switch whose body sits more than BODY_OFFSET_V from its source at the record's first
    point, where the operating point has put it."""
    for switch in switches:
        body = float(signal(record, switch["body"])[0])
        source = float(signal(record, switch["source"])[0])
        if abs(body - source) > BODY_OFFSET_V:
            raise MeasureError(f"{path}: {switch['name']} has its body at {body:.4g} V and its source at "
                               f"{source:.4g} V at t = {record['time'][0]:.3g} s, more than {BODY_OFFSET_V:g} V "
                               f"apart, so the operating point did not hold the body")


def worst_pair(record, devices, start=-math.inf):
    """The largest voltage between two terminals of any device from start to the record's end, as
    (volts, device, pair, time)."""
    time = record["time"]
    later = time >= start
    worst = (-1.0, "", "", 0.0)
    for device in devices:
        for first, second in PAIRS:
            difference = numpy.abs(signal(record, device[first])[later] - signal(record, device[second])[later])
            index = int(numpy.argmax(difference))
            if difference[index] > worst[0]:
                worst = (float(difference[index]), device["name"], f"{TERMINALS[first]} to {TERMINALS[second]}",
                         float(time[later][index]))
    return worst


def worst_trace(record, devices):
    """The largest voltage between two terminals of any device at each time point."""
    trace = numpy.zeros(len(record["time"]))
    for device in devices:
        for first, second in PAIRS:
            numpy.maximum(trace, numpy.abs(signal(record, device[first]) - signal(record, device[second])), out=trace)
    return trace


def passive_peaks(record, passives):
    """The largest voltage across each kind of passive, by figure name; a kind with no device gives none."""
    peaks = {}
    for figure, (model, pairs) in PASSIVES.items():
        for passive in passives:
            if passive["model"] != model:
                continue
            for first, second in pairs:
                peak = float(numpy.max(numpy.abs(signal(record, passive[first]) - signal(record, passive[second]))))
                peaks[figure] = max(peaks.get(figure, 0.0), peak)
    return peaks


def _passive_names(setup):
    return [passive[terminal] for passive in setup["passives"] for figure, (model, pairs) in PASSIVES.items()
            if passive["model"] == model for pair in pairs for terminal in pair]


def windows(setup, folder, steady):
    """The worst pair over every window file as (volts, device, pair, time, file), and the passives' peaks.

    A window must have caught its start-up peak. Its last cycle may stand over the full run's steady worst pair
    by WINDOW_MARGIN at most, unless it lies that far below an earlier cycle after the enable, so that the
    envelope is falling. An envelope still at its highest in the last cycle fails."""
    period = 1 / setup["frequency"]
    names = [device[key] for device in setup["devices"] for key in TERMINALS] + _passive_names(setup)
    worst, peaks = None, {}
    for index in range(setup["windows"]):
        path = folder / setup["window"].replace("{index}", str(index))
        record = read(path, names + _body_names(setup))
        check_bodies(record, setup["bodies"], path)
        time = record["time"]
        enable = setup["enables"][index]
        if time[-1] - max(time[0], enable) < 2 * period:
            raise MeasureError(f"{path}: ends less than two cycles after its enable at {enable:.6g} s")

        trace = worst_trace(record, setup["devices"])
        final = time >= time[-1] - period
        last = float(trace[final].max())
        earlier = trace[(time >= enable) & ~final]
        falling = earlier.size and last <= (1 - WINDOW_MARGIN) * float(earlier.max())
        if last > steady * (1 + WINDOW_MARGIN) and not falling:
            raise MeasureError(f"{path}: the worst pair of its last cycle, {last:.4g} V, is more than "
                               f"{100 * WINDOW_MARGIN:g} % over the full run's steady {steady:.4g} V and "
                               f"still at its highest since the enable, so the window ended before its start-up peak")
        found = worst_pair(record, setup["devices"]) + (path.name,)
        if worst is None or found[0] > worst[0]:
            worst = found
        for figure, peak in passive_peaks(record, setup["passives"]).items():
            peaks[figure] = max(peaks.get(figure, 0.0), peak)
    return worst, peaks


def gate_current(record, gate, path):
    """A switch's gate current, across PSP's gate resistance from the gate to its inner node."""
    resistance = record[gate["resistance"]]
    if not numpy.all(resistance > 0):
        raise MeasureError(f"{path}: {gate['resistance']} is not positive at every time point")
    return (signal(record, gate["outer"]) - record[gate["inner"]]) / resistance


def part_power(record, split, part, start, path):
    """Mean power of one part of the loss split from start to the record's end: each term's voltage times its
    sum of signed currents."""
    time, total = record["time"], 0.0
    for term in part["terms"]:
        current = numpy.zeros(len(time))
        for sign, probe in term["currents"]:
            gate = split["gates"].get(probe)
            current += sign * (gate_current(record, gate, path) if gate else record[probe])
        total += average(time, (signal(record, term["plus"]) - signal(record, term["minus"])) * current, start)
    return total


def turn_on(record, nodes, start, cycles, path, half):
    """int's and the drain's mean voltage against M1's source where M1's gate rises through the middle of its
    swing, over the cycles from start."""
    time = record["time"]
    source = signal(record, nodes["source"])
    gate = record[nodes["gate"]] - source
    last = time >= start
    level = (gate[last].max() + gate[last].min()) / 2
    above = gate >= level
    rising = numpy.flatnonzero(~above[:-1] & above[1:] & (time[:-1] >= start))
    if not cycles - 1 <= len(rising) <= cycles + 1:
        raise MeasureError(f"{path}: M1's gate of half {half} rises through {level:.4g} V {len(rising)} times in the "
                           f"last {cycles} cycles, not once a cycle")
    moments = time[rising] + (level - gate[rising]) * (time[rising + 1] - time[rising]) / (
        gate[rising + 1] - gate[rising])
    return {key: float(numpy.mean(numpy.interp(moments, time, record[nodes[key]] - source)))
            for key in ("int", "drain")}


def split_figures(record, setup, start, supply, loads, spectra, path):
    """The loss split in mW, its balance against vdd_main's power in percent, and the turn-on voltages; and a
    line naming the largest loss. loads is the loads' mean v times i, spectra the phasors of the differential and
    the common-mode load voltage."""
    split, rload = setup["split"], setup["rload"]
    difference, common = spectra
    powers = {group: {part["name"]: part_power(record, split, part, start, path) for part in split[group]}
              for group in SPLIT_GROUPS}
    balance = 100 * (loads + sum(powers["parts"].values()) - sum(powers["inputs"].values()) - supply) / supply
    if abs(balance) > BALANCE_PCT:
        raise MeasureError(f"{path}: the loss split's parts less the other supplies' inputs come to "
                           f"{balance:+.3g} % of vdd_main's {1e3 * supply:.4g} mW, more than {BALANCE_PCT:g} % off")
    figures = {
        "split_supply_mw": 1e3 * supply,
        "split_load_fundamental_mw": 1e3 * abs(difference[1]) ** 2 / (4 * rload),
        "split_load_harmonics_mw": 1e3 * (abs(difference[0]) ** 2 / (2 * rload)
                                          + float(numpy.sum(numpy.abs(difference[2:]) ** 2)) / (4 * rload)),
        "split_load_common_mw": 1e3 * (2 * abs(common[0]) ** 2 / rload
                                       + float(numpy.sum(numpy.abs(common[1:]) ** 2)) / rload),
    }
    for group in SPLIT_GROUPS:
        figures.update({f"split_{name}_mw": 1e3 * value for name, value in powers[group].items()})
    figures["split_balance_pct"] = balance
    for half in HALVES:
        found = turn_on(record, split["turn_on"][half], start, setup["fft_cycles"], path, half)
        figures.update({f"turn_on_{key}_{half}_v": value for key, value in found.items()})
    name, value = max(powers["parts"].items(), key=lambda item: item[1])
    note = f"largest loss: {name}, {1e3 * value:.4g} mW, {100 * value / supply:.3g} % of vdd_main's power"
    return figures, note


def _dbm(watts, what):
    if not watts > 0:
        raise MeasureError(f"{what} is {watts:.6g} W, which has no level in dBm")
    return 10 * math.log10(watts / 1e-3)


def power(setup, folder):
    """Figures of one run of the power bench, and a line naming the worst pair."""
    frequency, cycles, group, rload = setup["frequency"], setup["fft_cycles"], setup["group"], setup["rload"]
    period = 1 / frequency
    signals, loads, halves = setup["signals"], setup["signals"]["loads"], setup["halves"]
    devices = {device["name"]: device for device in setup["devices"]}
    path = folder / setup["full"]
    names = [signals[key] for key in SUPPLIES] + [name for half in HALVES for name in loads[half]]
    names += [device[key] for device in setup["devices"] for key in TERMINALS] + _passive_names(setup)
    full = read(path, list(dict.fromkeys(names + split_names(setup["split"]) + _body_names(setup))))
    check_bodies(full, setup["bodies"], path)
    time = full["time"]
    end = time[-1]

    needed = max(cycles, 2 * group)
    if end - time[0] < needed * period * (1 - 1e-9):
        raise MeasureError(f"{path}: {(end - time[0]) / period:.4g} cycles long, fewer than the {needed} "
                           f"cycles it must measure")
    start = end - cycles * period
    last = time >= start

    def node(name):
        return signal(full, name)

    def spectrum(values, length=cycles, stop=end):
        return harmonics(time, values, frequency, length, stop)

    # Output
    difference = node(loads["p"][0]) - node(loads["n"][0])
    output = spectrum(difference)
    if abs(output[1]) == 0:
        raise MeasureError(f"{path}: no fundamental in the differential output")
    pout = abs(output[1]) ** 2 / (4 * rload)
    if abs(output[2]) == 0:
        raise MeasureError(f"{path}: no second harmonic at all in the differential output")
    common = spectrum((node(loads["p"][0]) + node(loads["n"][0])) / 2)
    common_power = float(numpy.sum(numpy.abs(common[1:]) ** 2) / rload)

    # Settling
    latest = abs(spectrum(difference, group)[1])
    before = abs(spectrum(difference, group, end - group * period)[1])
    if latest == 0 or before == 0:
        raise MeasureError(f"{path}: no fundamental in one of the last two groups of {group} cycles")

    # Supplies
    main = average(time, node(signals["supply"]) * -node(signals["supply_current"]), start)
    driver = average(time, node(signals["driver_supply"]) * -node(signals["driver_current"]), start)
    if main <= 0:
        raise MeasureError(f"{path}: {signals['supply']} delivers {main:.6g} W, no power")
    if main + driver <= 0:
        raise MeasureError(f"{path}: the two supplies deliver {main + driver:.6g} W together, no power")

    # Load power two ways
    load_vi = sum(average(time, node(voltage) * node(current), start) for voltage, current in loads.values())
    if load_vi <= 0:
        raise MeasureError(f"{path}: the loads take {load_vi:.6g} W in v times i, no power")
    load_fft = 0.0
    for voltage, _ in loads.values():
        phasors = spectrum(node(voltage))
        load_fft += abs(phasors[0]) ** 2 / rload + float(numpy.sum(numpy.abs(phasors[1:]) ** 2)) / (2 * rload)

    # Vds peaks of each half
    spreads = []
    for half in HALVES:
        peaks = [float(numpy.max((node(devices[name]["d"]) - node(devices[name]["s"]))[last]))
                 for name in halves[half].values()]
        if min(peaks) <= 0:
            raise MeasureError(f"{path}: half {half} has a Vds peak of {min(peaks):.4g} V over the last cycles")
        spreads.append(100 * (max(peaks) / min(peaks) - 1))

    # Stress over the full run and the windows
    steady = worst_pair(full, setup["devices"], start)[0]
    worst = worst_pair(full, setup["devices"]) + (path.name,)
    caught, window_peaks = windows(setup, folder, steady)
    if caught is not None and caught[0] > worst[0]:
        worst = caught
    peaks = passive_peaks(full, setup["passives"])
    for figure, peak in window_peaks.items():
        peaks[figure] = max(peaks.get(figure, 0.0), peak)

    vss = node(signals["vss"])
    figures = {
        "pout_dbm": _dbm(pout, "the output power"),
        "drain_efficiency_pct": 100 * pout / main,
        "total_efficiency_pct": 100 * pout / (main + driver),
        "stress_v": worst[0],
        "h2_dbc": 20 * math.log10(abs(output[2]) / abs(output[1])),
        "cm_harmonic_dbm": _dbm(common_power, "the common-mode harmonic power"),
        "vds_peak_spread_pct": max(spreads),
        "supply_v": average(time, node(signals["supply"]), start),
        "vdd_drv_min_v": float(numpy.min(node(signals["vdd_drv"]) - vss)),
        "settling_db": abs(20 * math.log10(latest / before)),
        "pout_check_pct": 100 * abs(load_vi - load_fft) / load_vi,
        "vdd_main_min_v": float(numpy.min(node(signals["vdd_main"]) - vss)),
        "vss_bounce_v": float(numpy.max(numpy.abs(vss))),
        "int_min_v": min(float(numpy.min(node(devices[halves[half]["bottom"]]["d"]) - vss)) for half in HALVES),
        **peaks,
    }
    split, largest = split_figures(full, setup, start, main, load_vi, (output, common), path)
    figures.update(split)
    volts, device, pair, moment, file = worst
    note = f"worst pair: {device} {pair}, {volts:.4g} V at {moment * 1e9:.4g} ns in {file}"
    return figures, [note, largest]


# The AM sweep

def am_steps(setup, folder):
    """Each step's supply, output amplitude, output phase against the drive in degrees, and settling in dB, from
    the last two groups of cycles of the step."""
    frequency, group = setup["frequency"], setup["group"]
    period = 1 / frequency
    signals = setup["signals"]
    path = folder / setup["file"]
    starts = [step["start"] for step in setup["steps"]]

    def locate(time):
        # the step whose ramp and hold hold the time; before the top step's start, the top step
        return f"step {max(0, int(numpy.searchsorted(starts, time, side='right')) - 1)}"

    record = read(path, [signals["supply"], *signals["output"], *signals["drive"], *_body_names(setup)], locate)
    check_bodies(record, setup["bodies"], path)
    time = record["time"]
    output = record[signals["output"][0]] - record[signals["output"][1]]
    drive = record[signals["drive"][0]] - record[signals["drive"][1]]

    found = []
    for index, step in enumerate(setup["steps"]):
        start, end = step["start"], step["end"]
        where = f"{path}: step {index}"
        if end - start < 2 * group * period * (1 - 1e-6):
            raise MeasureError(f"{where} holds {(end - start) / period:.4g} cycles, too short for two groups of "
                               f"{group}")
        if time[-1] < end - 1e-6 * period or time[0] > end - 2 * group * period:
            raise MeasureError(f"{where} ({start:.6g} to {end:.6g} s) is missing: the waveform runs from "
                               f"{time[0]:.6g} to {time[-1]:.6g} s")
        both = harmonics(time, output, frequency, 2 * group, end)[1]
        latest = abs(harmonics(time, output, frequency, group, end)[1])
        before = abs(harmonics(time, output, frequency, group, end - group * period)[1])
        reference = harmonics(time, drive, frequency, 2 * group, end)[1]
        if min(abs(both), latest, before) == 0:
            raise MeasureError(f"{where} has no fundamental in the differential output")
        if abs(reference) == 0:
            raise MeasureError(f"{where} has no fundamental in the drive")
        found.append({"supply": mean(time, record[signals["supply"]], end - 2 * group * period, end),
                      "amplitude": float(abs(both)),
                      "phase": math.degrees(float(numpy.angle(both / reference))),
                      "settling": abs(20 * math.log10(latest / before))})
    return found


def fit_error_db(supplies, amplitudes):
    """The largest distance in dB of an amplitude from the least-squares line of amplitude against supply, or
    infinity where the line is not above zero."""
    supplies, amplitudes = numpy.asarray(supplies, float), numpy.asarray(amplitudes, float)
    centre = supplies.mean()
    slope = numpy.sum((supplies - centre) * (amplitudes - amplitudes.mean())) / numpy.sum((supplies - centre) ** 2)
    line = amplitudes.mean() + slope * (supplies - centre)
    if numpy.any(line <= 0):
        return math.inf
    return float(numpy.max(numpy.abs(20 * numpy.log10(amplitudes / line))))


def am_range(supplies, amplitudes):
    """How many steps, counted from the top, the widest interval holds whose every step lies within FIT_DB of
    its own least-squares line. Two steps always fit."""
    for count in range(len(supplies), 2, -1):
        if fit_error_db(supplies[:count], amplitudes[:count]) <= FIT_DB:
            return count
    return 2


def am(setup, folder):
    """Figures of one run of the am bench, and a line for each step."""
    return am_figures(setup, am_steps(setup, folder), folder / setup["file"])


def am_figures(setup, steps, path):
    """Figures of the am bench from its steps as am_steps gives them, and a line for each step; path names the
    waveform file in the messages."""
    for index in range(1, len(steps)):
        upper, lower = steps[index - 1]["supply"], steps[index]["supply"]
        if not 0 < lower < upper:
            raise MeasureError(f"{path}: step {index}: its supply of {lower:.6g} V is not between 0 and step "
                               f"{index - 1}'s {upper:.6g} V")
        apart = 20 * math.log10(upper / lower)
        if apart > STEP_DB:
            raise MeasureError(f"{path}: steps {index - 1} and {index} are {apart:.4g} dB of supply apart "
                               f"({upper:.6g} and {lower:.6g} V), more than {STEP_DB:g} dB")
    amplitudes = [step["amplitude"] for step in steps]
    depth = 20 * math.log10(amplitudes[0] / amplitudes[-1])
    if depth < DEPTH_DB:
        raise MeasureError(f"{path}: the sweep stops at step {len(steps) - 1} with the amplitude {depth:.4g} dB "
                           f"below the top step's, short of {DEPTH_DB:g} dB")

    count = am_range([step["supply"] for step in steps], amplitudes)
    for index, step in enumerate(steps[:count]):
        if step["settling"] > SETTLED_DB:
            raise MeasureError(f"{path}: step {index} of the range changes by {step['settling']:.4g} dB between "
                               f"its last two groups of {setup['group']} cycles, not settled to {SETTLED_DB:g} dB")
    phases = numpy.degrees(numpy.unwrap(numpy.radians([step["phase"] for step in steps])))
    inside = phases[:count]
    figures = {
        "range_db": 20 * math.log10(amplitudes[0] / amplitudes[count - 1]),
        "ampm_deg": float(inside.max() - inside.min()),
        "settling_db": max(step["settling"] for step in steps),
        "range_steps": count,
        "past_range_steps": len(steps) - count,
        "range_bottom_v": steps[count - 1]["supply"],
        "top_supply_v": steps[0]["supply"],
        "depth_db": depth,
    }
    notes = [f"step {index}: supply {step['supply']:.4g} V, amplitude {step['amplitude']:.4g} V, phase "
             f"{phase:.2f} deg, settling {step['settling']:.4f} dB{'' if index < count else ', outside the range'}"
             for index, (step, phase) in enumerate(zip(steps, phases))]
    return figures, notes


BENCHES = {"power": power, "am": am}


def run(bench, setup_path, folder, environ):
    """Figures and explanatory lines of one bench run, every figure a finite number."""
    if bench not in BENCHES:
        raise MeasureError(f"no bench {bench!r}; the benches are {', '.join(BENCHES)}")
    folder = folder or environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no folder to read: give --folder or set SIGNOFF_DIR")
    setup = load_setup(setup_path, environ)
    if setup["bench"] != bench:
        raise MeasureError(f"{setup_path}: written for bench {setup['bench']!r}, not {bench!r}")
    figures, notes = BENCHES[bench](setup, Path(folder))
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} comes out as {value}")
    return figures, notes


def main(argv=None):
    parser = Parser(prog="python3 -m aquastack.measure")
    parser.add_argument("bench")
    parser.add_argument("--setup", required=True)
    parser.add_argument("--folder")
    try:
        arguments = parser.parse_args(argv)
        figures, notes = run(arguments.bench, arguments.setup, arguments.folder, os.environ)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for note in notes:
        print(note)
    return 0


if __name__ == "__main__":
    sys.exit(main())
