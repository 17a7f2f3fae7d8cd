"""The AM study, outside CI: the am bench at the three corners with the sign-off's staircase and with 0.5 dB steps
to 30 dB below V_main,max, each step's output and the state of half p's switches, written up in doc/am.rst with a
plot in doc/figures."""

import argparse
import concurrent.futures
import json
import math
import os
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy

from . import benches, measure, netlist, spice
from . import description as described
from .description import DescriptionError

FINE_STEP_DB = 0.5
FINE_DEPTH_DB = 30.0
SWEEPS = ("signoff", "fine")


def fine_steps(step_db=FINE_STEP_DB, depth_db=FINE_DEPTH_DB):
    """Steps of the fine sweep: enough of them for its last step to lie depth_db or more below the top."""
    return math.ceil(depth_db / (-20 * math.log10(benches.step_ratio(step_db))) - 1e-9) + 1


def probes(description):
    """Half p's bottom and top switch, each terminal as the power bench's terminal list names it."""
    _, setup = benches.power(description, windows=0)
    devices = {device["name"]: device for device in setup["devices"]}
    half = setup["halves"]["p"]
    found = {f"{level}_{terminal}": devices[half[level]][terminal] for level in ("bottom", "top") for terminal in "dgsb"}
    return {name: vector for name, vector in found.items() if vector != "0"}


def decks(description):
    """The two sweeps' decks and setups; the fine one also writes half p's switch terminals."""
    named = probes(description)
    signoff_deck, signoff_setup = benches.am(description)
    fine_deck, fine_setup = benches.am(description, steps=fine_steps(), step_db=FINE_STEP_DB,
                                       probes=list(named.values()))
    fine_setup["named_probes"] = named
    return {"signoff": (signoff_deck, signoff_setup), "fine": (fine_deck, fine_setup)}


def verdicts(results, *paths):
    """Every spec row of the am bench in the signoff files given, against the sign-off sweep's worst corner: the
    least figure for a lower bound, the greatest for an upper one."""
    found = []
    for path in paths:
        try:
            rows = tomllib.loads(Path(path).read_text()).get("spec", [])
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DescriptionError(f"{path}: {error}") from None
        for row in rows:
            bench, _, figure = str(row.get("figure", "")).partition(".")
            if bench != "am":
                continue
            senses = [sense for sense in ("min", "max") if sense in row]
            if not senses:
                raise DescriptionError(f"{path}: spec {row.get('name')!r}: neither min nor max")
            values = {}
            for corner, result in results.items():
                if figure not in result["signoff"]["figures"]:
                    raise DescriptionError(f"{path}: spec {row['name']!r}: the am bench printed no {figure} at "
                                           f"{corner}")
                values[corner] = result["signoff"]["figures"][figure]
            for sense in senses:
                bound = row[sense]
                if isinstance(bound, bool) or not isinstance(bound, (int, float)):
                    raise DescriptionError(f"{path}: spec {row['name']!r}: {sense}: expected a number, got {bound!r}")
                corner = (min if sense == "min" else max)(values, key=values.get)
                worst = values[corner]
                found.append({"name": row["name"], "sense": sense, "bound": bound, "unit": row.get("unit", ""),
                              "stretch": bool(row.get("stretch")), "worst": worst, "corner": corner,
                              "met": worst >= bound if sense == "min" else worst <= bound})
    return found


def _run(deck, corner, folder, cells):
    started = time.monotonic()
    benches.run(deck, corner, folder, {}, cells, "am")
    return time.monotonic() - started


def switch_state(setup, record, index):
    """Over a step's last two groups, from the record of the named probes: the lowest and highest int, the top
    switch's smallest and largest gate to source (it conducts while this is over its threshold), and its largest
    drain to source."""
    period = 1 / setup["frequency"]
    step = setup["steps"][index]
    named = setup["named_probes"]
    inside = (record["time"] >= step["end"] - 2 * setup["group"] * period) & (record["time"] <= step["end"])

    def node(name):
        return record[named[name]][inside] if name in named else numpy.zeros(int(inside.sum()))

    integer = node("bottom_d") - node("bottom_s")
    gate_source = node("top_g") - node("top_s")
    return {"int_min": float(integer.min()), "int_max": float(integer.max()),
            "top_vgs_min": float(gate_source.min()), "top_vgs_max": float(gate_source.max()),
            "top_vds_max": float((node("top_d") - node("top_s")).max())}


def measured(setup, folder):
    """The sweep's figures, each step, and, for the fine sweep, half p's switch state at each step. The waveform
    is read once for the steps and once for the probes."""
    steps = measure.am_steps(setup, folder)
    figures, _ = measure.am_figures(setup, steps, folder / setup["file"])
    probed = measure.read(folder / setup["file"], list(setup["named_probes"].values())) \
        if "named_probes" in setup else None
    top = steps[0]["amplitude"]
    phases = numpy.degrees(numpy.unwrap(numpy.radians([step["phase"] for step in steps])))
    supplies = [step["supply"] for step in steps]
    amplitudes = [step["amplitude"] for step in steps]
    count = int(figures["range_steps"])
    # each step's distance from the line fitted to the range, and the fit that the next step would break
    slope, intercept = numpy.polyfit(supplies[:count], amplitudes[:count], 1)
    rows = []
    for index, step in enumerate(steps):
        row = {"index": index, "supply": step["supply"], "amplitude": step["amplitude"],
               "below_db": 20 * math.log10(top / step["amplitude"]), "phase": float(phases[index] - phases[0]),
               "settling": step["settling"], "in_range": index < count,
               "off_line_db": 20 * math.log10(step["amplitude"] / (slope * step["supply"] + intercept))
               if slope * step["supply"] + intercept > 0 else math.inf}
        if probed is not None:
            row.update(switch_state(setup, probed, index))
        rows.append(row)
    widened = measure.fit_error_db(supplies[:count + 1], amplitudes[:count + 1]) if count < len(steps) else None
    return {"figures": figures, "steps": rows, "line": [float(slope), float(intercept)], "widened_db": widened}


def summary(result):
    """What the account of a corner's fine sweep quotes: the top switch at the top step, the highest supply from
    which it no longer turns off (its drain to source under 5 % of the top step's), and the first step past the
    range against the line."""
    rows = result["fine"]["steps"]
    top = rows[0]
    always_on = next((row for row in rows if row["top_vds_max"] < 0.05 * top["top_vds_max"]), None)
    past = next((row for row in rows if not row["in_range"]), None)
    slope, intercept = result["fine"]["line"]
    last = rows[-1]
    # the phase at the last step within 10 dB of amplitude below the top, the least range that am_range allows
    ten = [row for row in rows if row["below_db"] <= 10]
    return {"top": top, "always_on": always_on, "past": past, "last": last, "ten_db": ten[-1],
            "always_on_db": 20 * math.log10(top["supply"] / always_on["supply"]) if always_on else None,
            "last_line": slope * last["supply"] + intercept, "inside": [row for row in rows if row["in_range"]]}


def plot(results, path, made):
    """Amplitude and phase of the fine sweep against supply at each corner, the range's end marked."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(8, 7), sharex=True)
    for corner, result in results.items():
        rows = result["fine"]["steps"]
        supplies = [row["supply"] for row in rows]
        line, = upper.plot(supplies, [-row["below_db"] for row in rows], marker=".", label=corner)
        lower.plot(supplies, [row["phase"] for row in rows], marker=".", color=line.get_color(), label=corner)
        bottom = result["fine"]["figures"]["range_bottom_v"]
        for axis in (upper, lower):
            axis.axvline(bottom, color=line.get_color(), linestyle=":", linewidth=1)
    upper.set_xscale("log")
    upper.set_ylabel("differential output fundamental,\ndB against the top step")
    lower.set_ylabel("output phase against the drive,\ndegrees from the top step")
    lower.set_xlabel("vdd_main, V (dotted: the bottom of each corner's AM range)")
    upper.legend(loc="lower right")
    for axis in (upper, lower):
        axis.grid(True, which="both", linewidth=0.3)
    figure.suptitle("AM sweep in 0.5 dB steps from V_main,max, schematic of class_e_pa")
    figure.text(0.01, 0.005, f"make am-study, commit {made['commit']}", fontsize=8)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    temporary = path.with_name(path.stem + ".new.png")
    figure.savefig(temporary, dpi=110)
    pyplot.close(figure)
    os.replace(temporary, path)


def commit():
    try:
        done = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"], capture_output=True, text=True, check=True,
                              cwd=Path(__file__).resolve().parents[1])
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return done.stdout.strip()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m aquastack.am_study")
    parser.add_argument("--design", default="designs/class_e_pa.toml")
    parser.add_argument("--out", default="build/am_study")
    parser.add_argument("--doc", default="doc/am.rst")
    parser.add_argument("--figure", default="doc/figures/am_sweep.png")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once, one thread each")
    parser.add_argument("--limits", default="signoff/class_e_pa.limits.toml")
    parser.add_argument("--config", default="signoff/class_e_pa.toml", help="signoff's file with the own rows")
    parser.add_argument("--from-results", action="store_true",
                        help="write the document and the plot again from OUT/results.json, running nothing")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error(f"--jobs: {args.jobs} is not a whole number of at least 1")
    try:
        description = described.load(args.design)
        rendered = decks(description)
    except DescriptionError as error:
        print(f"aquastack: {error}", file=sys.stderr)
        return 2

    out = Path(args.out)
    if args.from_results:
        try:
            saved = json.loads((out / "results.json").read_text())
            results, made = saved["results"], saved["made"]
        except (OSError, ValueError, KeyError, TypeError) as error:
            print(f"aquastack: {out / 'results.json'}: {error}", file=sys.stderr)
            return 1
    else:
        # the commit as the runs start, before the study writes its own files into the tree
        made = {"commit": commit(), "jobs": args.jobs}
        # every run in a folder of its own under a stage, which takes the study's place when all have succeeded
        stage = out.with_name(out.name + ".stage")
        shutil.rmtree(stage, ignore_errors=True)
        jobs = {}
        with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
            for sweep, (deck, setup) in rendered.items():
                for corner in spice.CORNERS:
                    folder = stage / f"{sweep}_{corner}"
                    cells = benches.schematics(description, folder / "cells")
                    (folder / "am.json").write_text(json.dumps(setup, indent=1) + "\n")
                    jobs[sweep, corner] = pool.submit(_run, deck, corner, folder, cells)
            try:
                seconds = {key: job.result() for key, job in jobs.items()}
            except spice.SpiceError as error:
                print(f"aquastack: {error}", file=sys.stderr)
                return 1
        results = {}
        try:
            for corner in spice.CORNERS:
                results[corner] = {sweep: measured(rendered[sweep][1], stage / f"{sweep}_{corner}") for sweep in SWEEPS}
                for sweep in SWEEPS:
                    results[corner][sweep]["seconds"] = seconds[sweep, corner]
        except measure.MeasureError as error:
            print(f"aquastack: {error}", file=sys.stderr)
            return 1
        (stage / "results.json").write_text(json.dumps({"made": made, "results": results}, indent=1) + "\n")
        shutil.rmtree(out, ignore_errors=True)
        os.replace(stage, out)

    setup = rendered["signoff"][1]
    try:
        rows = verdicts(results, args.limits, args.config)
    except DescriptionError as error:
        print(f"aquastack: {error}", file=sys.stderr)
        return 1
    text = netlist.ENVIRONMENT.get_template("am.rst.j2").render(
        verdicts=rows, signoff_ranges=[results[corner]["signoff"]["figures"]["range_db"] for corner in spice.CORNERS],
        signoff_past=[results[corner]["signoff"]["figures"]["past_range_steps"] for corner in spice.CORNERS],
        results=results, summaries={corner: summary(result) for corner, result in results.items()},
        corners=list(spice.CORNERS), made=made,
        fine_ranges=[results[corner]["fine"]["figures"]["range_db"] for corner in spice.CORNERS],
        signoff_steps=len(setup["steps"]), signoff_step_db=setup["step_db"], fine_steps=fine_steps(),
        fine_step_db=rendered["fine"][1]["step_db"], hold=benches.AM_HOLD_CYCLES, ramp=benches.AM_RAMP_CYCLES,
        first=benches.AM_FIRST_CYCLES, group=setup["group"], limits=measure, figure=Path(args.figure).name)
    doc = Path(args.doc)
    (doc.with_name(doc.name + ".new")).write_text(text)
    os.replace(doc.with_name(doc.name + ".new"), doc)
    plot(results, Path(args.figure), made)
    print(f"wrote {doc}, {args.figure} and {out / 'results.json'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
