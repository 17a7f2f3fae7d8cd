"""Testbenches of class_e_pa, rendered by Jinja2 from the design description, and a runner for our own runs."""

import argparse
import json
import math
import os
import sys
from pathlib import Path

from . import description as described
from . import block, hierarchy, measure, netlist, spice
from .description import DescriptionError

# Package model of the specification, the defaults of a run by hand
PACKAGE = {"rload": 50.0, "cpad": 80e-15, "lbond": 1e-9, "rbond": 0.1, "lsupply": 1e-9, "rsupply": 0.1}

# Idle start: vdd_main ramps while en is low, then en rises on a rising edge of in_p
RAMP = (0.2e-9, 2.2e-9)
ENABLE_CYCLES = 10

# Full run and measurement, in carrier cycles after the enable
CYCLES = 60
FFT_CYCLES = 10
GROUP = 5
POINTS_PER_CYCLE = 400
EDGE = 20e-12

# Start-up windows: en at the other seven eighths of a period after the full run's phase, from the idle state
# with vdd_main settled, this many cycles after the start, each run this many cycles past its enable
WINDOWS = 7
WINDOW_START = 2
WINDOW_CYCLES = 12

# The am bench's staircase of vdd_main (architecture, Testbenches): V_main,max held until the output has
# settled after the enable, then each step reached by a ramp and held, its last two groups of cycles measured.
# The steps are at most AM_STEP_DB of supply apart. They go 30 dB of supply down, as deep as the study's fine
# sweep, which has the range ended by 23 dB at every corner (doc/am.rst), so that range_db is the stage's range
# and not the sweep's length.
AM_STEP_DB = 1.0
AM_STEPS = 31
AM_FIRST_CYCLES = 40
AM_RAMP_CYCLES = 4
AM_HOLD_CYCLES = 24

INCLUDES = ("models/inductor2.spice",)

# The kit's MOS subcircuits each hold one PSP device, named after the subcircuit with an n in front. No zero-volt
# source can go inside them from the bench, so a gate's terminal current is read across PSP's gate resistance,
# from the gate to the device's inner node gp, over its operating-point value rg. Nothing else of the model
# touches the gate node.
PSP = {"sg13_lv_nmos": "nsg13_lv_nmos", "sg13_lv_pmos": "nsg13_lv_pmos"}

# The inductor2 model's resistance lies between these two inner nodes, in series with its inductor lw, and the
# kit's cap_cmim has its series resistor r1 between plus and the inner node 1
WINDING_RESISTANCE = ("inner", "lead")
CMIM_RESISTOR = ("r1", "1")
ROOT = Path(__file__).resolve().parents[1]


def _sized(description, table, key):
    value = description.data.get(table, {}).get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DescriptionError(f"{table}.{key}: missing; run make sizing")
    return float(value)


def _node(vector):
    return vector[2:-1] if vector.startswith("v(") and vector.endswith(")") else vector


def _devices(description, top):
    """Every transistor and passive of the block with its terminals as vectors, and the two switches of each half."""
    texts = {cell.name: netlist.render(description, cell) for cell in description.cells}
    line = f"xdut vdd_main vdd_drv vg_top vss en in_p in_n out_p out_n {top.name}"
    found = hierarchy.devices(line, hierarchy.subcircuits(*texts.values()))
    for device in found:
        for terminal in set(device) - {"name", "model"}:
            device[terminal] = "0" if device[terminal] in hierarchy.GROUND else f"v({device[terminal]})"
    devices = [device for device in found if device["model"] in hierarchy.MOS_MODELS]
    passives = [device for device in found if device["model"] in hierarchy.PASSIVES]
    if not devices:
        raise DescriptionError(f"{top.name}: holds no transistor")
    halves = {}
    for half in ("p", "n"):
        pair = [device["name"] for device in devices if f".xpair_{half}." in device["name"]]
        bottom = [name for name in pair if ".xbottom." in name]
        upper = [name for name in pair if ".xtop." in name]
        if len(bottom) != 1 or len(upper) != 1:
            raise DescriptionError(f"{top.name}: expected one bottom and one top switch in half {half}")
        halves[half] = {"bottom": bottom[0], "top": upper[0]}
    return devices, passives, halves


def _leaves(description, top):
    """Every kit device and winding of the block with its nodes as vectors, ground as "0"."""
    texts = [netlist.render(description, cell) for cell in description.cells]
    line = f"xdut vdd_main vdd_drv vg_top vss en in_p in_n out_p out_n {top.name}"
    found = hierarchy.leaves(line, hierarchy.subcircuits(*texts))
    for leaf in found:
        leaf["nodes"] = ["0" if node in hierarchy.GROUND else f"v({node})" for node in leaf["nodes"]]
    return found


def _leaving(leaf, node):
    """The current from node into one device at the terminals it has there, as signed probes, or None where the
    bench can't read it."""
    name, model, nodes = leaf["name"], leaf["model"], leaf["nodes"]
    if model == "inductor2":
        probe = f"i(l.{name}.lw)"
        signs = (1, -1, 0)
    elif model == "cap_cmim":
        probe = f"@r.{name}.{CMIM_RESISTOR[0]}[i]"
        signs = (1, -1)
    elif model in PSP:
        probe = name
        signs = (None, 1, None, None)
    else:
        return None
    found = []
    for terminal, sign in zip(nodes, signs):
        if terminal != node:
            continue
        if sign is None:
            return None
        if sign:
            found.append([sign, probe])
    return found


def _into(node, leaves, group, board=()):
    """The current into the devices of group at node, by Kirchhoff's law from every other device there and the
    board's currents into the block at that node."""
    found = [[-sign, probe] for sign, probe in board]
    for leaf in leaves:
        if leaf["name"] in group or node not in leaf["nodes"]:
            continue
        leaving = _leaving(leaf, node)
        if leaving is None:
            raise DescriptionError(f"{leaf['name']}: the bench can't read its current at {node}, so the loss split "
                                   f"can't take the current into {', '.join(sorted(group))} there")
        found += [[-sign, probe] for sign, probe in leaving]
    return found


def _term(plus, minus, currents):
    return {"plus": plus, "minus": minus, "currents": currents}


def _split(leaves, devices, halves, signals):
    """The loss split's parts, each as terms of a voltage times a sum of signed currents: the parts that vdd_main
    feeds, the inputs from the other supplies into them, and the parts of the driver's supply beside them."""
    named = {device["name"]: device for device in devices}
    gates = {}

    def gate(name):
        device = named[name]
        inner = f"n.{name}.{PSP[device['model']]}"
        gates[name] = {"outer": device["g"], "inner": f"v({inner}#gp)", "resistance": f"@{inner}[rg]"}
        return [[1, name]]

    def under(path):
        return {leaf["name"] for leaf in leaves if leaf["name"].startswith(path + ".")}

    parts, inputs, outside, turn_on = [], [], [], {}
    vss, bias = signals["vss"], "v(vg_top)"

    # switches
    drive = []
    for half in ("p", "n"):
        bottom, top = named[halves[half]["bottom"]], named[halves[half]["top"]]
        drain, middle = top["d"], bottom["d"]
        if top["s"] != middle or bottom["s"] != vss:
            raise DescriptionError(f"half {half}: expected M2's source on M1's drain and M1's source on {vss}")
        cell = top["name"].rsplit(".", 1)[0]
        pair = cell.rsplit(".", 1)[0]
        into_drain = _into(drain, leaves, under(cell))
        parts.append({"name": f"m2_{half}", "terms": [_term(drain, middle, into_drain),
                                                       _term(top["g"], middle, gate(top["name"]))]})
        into_middle = _into(middle, leaves, under(pair)) + into_drain + gate(top["name"])
        parts.append({"name": f"m1_{half}", "terms": [_term(middle, vss, into_middle),
                                                       _term(bottom["g"], vss, gate(bottom["name"]))]})
        drive.append(_term(bottom["g"], vss, gate(bottom["name"])))
        turn_on[half] = {"gate": bottom["g"], "source": vss, "int": middle, "drain": drain}

    # bottom isolation wells on vg_top, whose current is what the bond wire brings less the rest of vg_top's
    wells = {leaf["name"] for leaf in leaves if leaf["model"] == "isolbox" and bias in leaf["nodes"]}
    if wells:
        parts.append({"name": "bottom_wells", "terms": [_term(bias, vss, _into(bias, leaves, wells,
                                                                              [[-1, "i(ltop)"]]))]})

    # windings
    for leaf in leaves:
        if leaf["model"] == "inductor2":
            ends = [f"v({leaf['name']}.{node})" for node in WINDING_RESISTANCE]
            parts.append({"name": leaf["name"].rsplit(".", 1)[1],
                          "terms": [_term(*ends, [[1, f"i(l.{leaf['name']}.lw)"]])]})

    # damping resistors and the series resistance of the cmim units
    driver_nets = {signals["vdd_drv"]}
    for leaf in leaves:
        if leaf["model"] != "rsil":
            continue
        damped, low, substrate = leaf["nodes"]
        if substrate != low:
            raise DescriptionError(f"{leaf['name']}: its substrate terminal is not on its low end, {low}")
        units = [other for other in leaves if other["model"] == "cap_cmim" and other["nodes"][1] == damped]
        supplies = {unit["nodes"][0] for unit in units}
        if len(supplies) != 1:
            raise DescriptionError(f"{leaf['name']}: expected the cmim units of one supply on {damped}")
        supply = supplies.pop()
        part = {"name": f"damping_{supply[2:-1]}", "terms": [_term(damped, low, _into(damped, leaves, {leaf['name']}))]}
        if supply == signals["vdd_drv"]:
            driver_nets.add(damped)
            outside.append(part)
        else:
            parts.append(part)
    cmim = [_term(leaf["nodes"][0], f"v({leaf['name']}.{CMIM_RESISTOR[1]})",
                  [[1, f"@r.{leaf['name']}.{CMIM_RESISTOR[0]}[i]"]])
            for leaf in leaves if leaf["model"] == "cap_cmim" and not driver_nets & set(leaf["nodes"])]
    parts.append({"name": "cmim", "terms": cmim})

    # bond wires
    parts.append({"name": "bond_out", "terms": [_term(f"v(bond_{half})", f"v(load_{half})", [[1, f"i(lbond_{half})"]])
                                                for half in ("p", "n")]})
    parts.append({"name": "bond_vdd_main", "terms": [_term("v(main_bond)", "v(vdd_main)", [[1, "i(lmain)"]])]})
    parts.append({"name": "bond_vss", "terms": [_term("v(vss_bond)", "0", [[1, "i(lvss)"]])]})
    parts.append({"name": "bond_vg_top", "terms": [_term("v(top_bond)", "v(vg_top)", [[1, "i(ltop)"]])]})
    outside.append({"name": "bond_vdd_drv", "terms": [_term("v(drv_bond)", "v(vdd_drv)", [[1, "i(ldrv)"]])]})

    # Power that the other supplies put into those parts: vg_top's source, the driver's drive into M1's gates,
    # and the driver's return current, which shares the vss bond wire with the stage's
    inputs.append({"name": "vg_top_source", "terms": [_term("v(top_pkg)", "0", [[-1, "i(vtop)"]])]})
    inputs.append({"name": "gate_drive", "terms": drive})
    inputs.append({"name": "driver_return", "terms": [_term(vss, "0", [[-1, signals["driver_current"]]])]})
    return {"gates": gates, "parts": parts, "inputs": inputs, "outside": outside, "turn_on": turn_on}


def _nodesets(devices, halves, supply):
    """A nodeset on each switch's body and its source at the source's potential before the drive starts: vss for
    the bottom switches, and for the top ones int, which M2 holds at the supply while M1 is off. Without them the
    operating point can leave an isolated body volts below its source (design review R7-3)."""
    named = {device["name"]: device for device in devices}
    lines = []
    for half in sorted(halves):
        for level, value in (("bottom", "0"), ("top", supply)):
            device = named[halves[half][level]]
            for terminal in ("b", "s"):
                node = _node(device[terminal])
                if node not in ("0", "vss") and (node, value) not in lines:
                    lines.append((node, value))
    return [{"node": node, "value": value} for node, value in lines]


def bodies(devices, halves):
    """The isolated switches, the two of each half, with their body and source vectors."""
    named = {device["name"]: device for device in devices}
    return [{"name": name, "body": named[name]["b"], "source": named[name]["s"]}
            for half in sorted(halves) for name in (halves[half]["bottom"], halves[half]["top"])]


def _board(description, supply="0"):
    """What every bench of the block shares: the top cell and the carrier frequency, and as the template context
    of board.spice.j2 the idle start and enable, the drive, the bodies' nodesets and the transformers' K lines.
    supply is the expression of vdd_main at the start."""
    top = next((cell for cell in description.cells if cell.primitive == "class_e_pa"), None)
    if top is None:
        raise DescriptionError("cell: no class_e_pa cell to test")
    devices, passives, halves = _devices(description, top)
    frequency = described.quantity(description.data["sizing"]["frequency"], "frequency", "sizing.frequency")
    period = 1 / frequency
    _, pairs, _ = block.windings(description)
    context = dict(
        cell=top.name, source=description.path.name, start="idle",
        k=_sized(description, "coupling", "k_filament"),
        vmain=_sized(description, "operating_point", "vdd_main_max_v"),
        vg_top=_sized(description, "operating_point", "vg_top_v"),
        enable=f"{ENABLE_CYCLES * period:.6g}", ramp=[f"{time:.6g}" for time in RAMP],
        period=f"{period:.6g}", edge=f"{EDGE:.6g}",
        pulse_width=f"{period / 2 - EDGE:.6g}", step=f"{period / POINTS_PER_CYCLE:.6g}",
        transformers=sorted(pairs.items()), nodesets=_nodesets(devices, halves, supply))
    return top, frequency, context, (devices, passives, halves)


def power(description, start="idle", windows=WINDOWS, probes=()):
    """The power bench's deck and its setup for aquastack.measure. start is 'idle' or 'static'. probes are more
    vectors to write, for a study."""
    if start not in ("idle", "static"):
        raise ValueError(f"start: {start!r} is neither idle nor static")
    top, frequency, board, (devices, passives, halves) = _board(description,
                                                                "{vmain}" if start == "static" else "{vfrom}")
    period = 1 / frequency
    enable = float(board["enable"])
    stop = enable + CYCLES * period

    signals = {"supply": "v(main_pkg)", "supply_current": "i(vmain)", "driver_supply": "v(drv_pkg)",
               "driver_current": "i(vdrv)", "vdd_main": "v(vdd_main)", "vdd_drv": "v(vdd_drv)", "vss": "v(vss)",
               "loads": {half: [f"v(load_{half})", f"i(lbond_{half})"] for half in ("p", "n")}}
    vectors = [signals[key] for key in ("supply", "supply_current", "driver_supply", "driver_current", "vdd_main",
                                        "vdd_drv", "vss")]
    vectors += [name for half in ("p", "n") for name in signals["loads"][half]]
    vectors += [device[terminal] for device in devices for terminal in "dgsb" if device[terminal] != "0"]
    vectors += [device[terminal] for device in passives for terminal in hierarchy.PASSIVES[device["model"]]
                if device[terminal] != "0"]
    vectors = list(dict.fromkeys(vectors + list(probes)))
    split = _split(_leaves(description, top), devices, halves, signals)
    extra = measure.split_names(split)
    saves = [name for name in extra if name.startswith("@")]
    full_vectors = list(dict.fromkeys(vectors + extra))

    phases = [(index + 1) / (windows + 1) for index in range(windows if start == "idle" else 0)]
    window_runs = [{"enable": f"{(WINDOW_START + phase) * period:.6g}",
                    "stop": f"{(WINDOW_START + phase + WINDOW_CYCLES) * period:.6g}",
                    "file": f"window{index}.txt"} for index, phase in enumerate(phases)]
    deck = netlist.ENVIRONMENT.get_template("power.spice.j2").render(
        **dict(board, start=start), windows=len(window_runs), stop=f"{stop:.6g}", full="power.txt",
        vectors=" ".join(vectors), full_vectors=" ".join(full_vectors), saves=" ".join(saves),
        window_runs=window_runs)
    setup = {"bench": "power", "frequency": frequency, "fft_cycles": FFT_CYCLES, "group": GROUP,
             "rload": PACKAGE["rload"], "windows": len(window_runs), "full": "power.txt",
             "window": "window{index}.txt", "enables": [float(run["enable"]) for run in window_runs],
             "enable": enable, "ramp": list(RAMP),
             "signals": signals, "devices": devices, "passives": passives, "halves": halves,
             "bodies": bodies(devices, halves), "split": split}
    return deck, setup


def step_ratio(step_db):
    """The supply ratio of one step: 10^(-step_db / 20) rounded up to 4 digits, so a step is never more than
    step_db and its printed level has no rounding that could take it over."""
    if not 0 < step_db <= 20:
        raise ValueError(f"step_db: {step_db!r} is not a step of supply between 0 and 20 dB")
    return math.ceil(10 ** (-step_db / 20) * 1e4) / 1e4


def am(description, steps=AM_STEPS, step_db=AM_STEP_DB, probes=()):
    """The am bench's deck and its setup for aquastack.measure: vdd_main from V_main,max down in steps of at
    most step_db. probes are more vectors to write, for a study."""
    if isinstance(steps, bool) or not isinstance(steps, int) or steps < 2:
        raise ValueError(f"steps: {steps!r} is not a whole number of at least 2")
    ratio = step_ratio(step_db)
    top, frequency, board, (devices, _, halves) = _board(description)
    period = 1 / frequency
    enable = float(board["enable"])
    # The staircase's corners lie a quarter period off the drive's edges, which fall on whole periods and half
    # periods: a corner a rounding away from an edge stops ngspice with a time step too small
    times, end = [], enable + (AM_FIRST_CYCLES + 0.25) * period
    times.append((enable, end))
    for _ in range(steps - 1):
        start = end + AM_RAMP_CYCLES * period
        end = start + AM_HOLD_CYCLES * period
        times.append((start, end))
    rows = [{"start": f"{start:.9g}", "end": f"{end:.9g}", "ratio": f"{ratio ** index:.9g}"}
            for index, (start, end) in enumerate(times)]

    signals = {"supply": "v(main_pkg)", "output": ["v(load_p)", "v(load_n)"], "drive": ["v(in_p)", "v(in_n)"]}
    switches = bodies(devices, halves)
    vectors = [signals["supply"], *signals["output"], *signals["drive"]]
    vectors += [switch[terminal] for switch in switches for terminal in ("body", "source") if switch[terminal] != "0"]
    vectors = list(dict.fromkeys(vectors + list(probes)))
    deck = netlist.ENVIRONMENT.get_template("am.spice.j2").render(
        **board, steps=rows, ramp_cycles=AM_RAMP_CYCLES, hold_cycles=AM_HOLD_CYCLES,
        first_cycles=AM_FIRST_CYCLES, stop=rows[-1]["end"], file="am.txt", vectors=" ".join(vectors))
    setup = {"bench": "am", "frequency": frequency, "group": GROUP, "file": "am.txt", "signals": signals,
             "steps": [{"start": float(row["start"]), "end": float(row["end"])} for row in rows],
             "step_db": -20 * math.log10(ratio), "enable": enable, "ramp": list(RAMP), "bodies": switches}
    return deck, setup


def schematics(description, folder):
    """Every cell's schematic written into a folder of its own, for a run outside signoff; returns the paths."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for cell in description.cells:
        paths.append(folder / f"{cell.name}.spice")
        paths[-1].write_text(netlist.render(description, cell))
    return paths


def header(corner, parameters=None, cells=()):
    """What signoff puts before a deck: models, temperature, the corner's parameters, the includes and cells."""
    values = {"vdd": 1.2, **PACKAGE, **(parameters or {})}
    lines = [spice.corner_lines(corner), ".option seed=1"]
    lines += [f".param {name}={value}" for name, value in values.items()]
    lines += [f".include {ROOT / path}" for path in INCLUDES]
    lines += [f".include {Path(path).resolve()}" for path in cells]
    return "\n".join(lines) + "\n"


def run(deck, corner, folder, parameters=None, cells=(), name="power"):
    """Run a rendered deck as signoff would, in its own folder, with the kit's compiled models loaded by a
    .spiceinit there. The deck's title line stays first."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(
        f"osdi {spice.kit() / 'osdi' / name}\n" for name in ("psp103.osdi", "r3_cmc.osdi")))
    title, _, body = deck.partition("\n")
    # the deck's defaults come first, so the header's corner values must follow them to win
    cut = body.index("\nxdut ")
    text = f"{title}\n{body[:cut]}\n{header(corner, parameters, cells)}{body[cut:]}"
    return spice.run(text, folder, name)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m aquastack.benches")
    parser.add_argument("--design", default="designs/class_e_pa.toml")
    parser.add_argument("--out", default="build/benches")
    parser.add_argument("--run", metavar="CORNER", choices=list(spice.CORNERS),
                        help="also run a bench at this corner, in OUT/BENCH_CORNER")
    parser.add_argument("--bench", choices=("power", "am"), default="power", help="the bench that --run runs")
    args = parser.parse_args(argv)
    try:
        description = described.load(args.design)
    except DescriptionError as error:
        print(f"aquastack: {error}", file=sys.stderr)
        return 2
    try:
        rendered = {"power": power(description), "am": am(description)}
    except DescriptionError as error:
        print(f"aquastack: {description.locate(error)}", file=sys.stderr)
        return 2
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    # every file is written aside and then renamed, so a bench never meets another run's terminal list
    files = {f"{bench}.{kind}": text for bench, (deck, setup) in rendered.items()
             for kind, text in (("spice", deck), ("json", json.dumps(setup, indent=1) + "\n"))}
    for name, text in files.items():
        (out / f"{name}.new").write_text(text)
    for name in files:
        os.replace(out / f"{name}.new", out / name)
    print(f"wrote {', '.join(str(out / name) for name in files)}")
    if args.run:
        folder = out / f"{args.bench}_{args.run}"
        try:
            run(rendered[args.bench][0], args.run, folder, {}, schematics(description, folder / "cells"), args.bench)
        except spice.SpiceError as error:
            print(f"aquastack: {error}", file=sys.stderr)
            return 1
        print(f"ran the {args.bench} bench at {args.run} in {folder}")
    return 0

if __name__ == "__main__":
    sys.exit(main())
