"""Figures for doc/figures, drawn from the runs that make sizing leaves in build/design and from a run of the
power bench."""

import argparse
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy

from . import measure, spice
from .design import check, classe

FREQUENCY = 2.4e9
PERIODS = 2


def model_stage(sized, limits):
    """The sized class-E stage at V_main,max, as the sizing wrote it."""
    params = next(corner["params"] for corner in limits["corner"] if corner["name"] == "typical")
    network = classe.Network(cpad=params["cpad"], lbond=params["lbond"], rbond=params["rbond"], rload=params["rload"])
    stage = sized["class_e"]
    return classe.Stage(frequency=FREQUENCY, vdd=sized["operating_point"]["vdd_main_max_v"],
                        feed=stage["feed_nh"] * 1e-9, feed_resistance=sized["choke"]["r_ohm"],
                        on_resistance=stage["on_resistance_ohm"], shunt=stage["shunt_pf"] * 1e-12,
                        series=stage["series_pf"] * 1e-12, network=network)


def _pyplot():
    """matplotlib's pyplot without a display. matplotlib is imported here, so that the tests, which run
    without it, can still read this module's labels."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    return pyplot


def drawn_at():
    """The commit that the figure is drawn at, marked when the tree has changes of its own."""
    def git(*words):
        done = subprocess.run(["git", *words], capture_output=True, text=True, cwd=Path(__file__).parent)
        return done.stdout.strip() if done.returncode == 0 else ""
    commit = git("rev-parse", "--short", "HEAD") or "no commit"
    return commit + (" with changes" if git("status", "--porcelain", "--untracked-files=no") else "")


def _finish(figure, path, signature):
    pyplot = _pyplot()
    figure.text(0.995, 0.003, signature, ha="right", va="bottom", fontsize=6, color="grey")
    staged = path.with_name(f"{path.stem}.new.png")
    figure.savefig(staged, dpi=110, metadata={"Software": None})
    pyplot.close(figure)
    os.replace(staged, path)
    return path


def _stress(axes, limit, signed=True):
    """The limit on a pair's magnitude, at both signs for pairs drawn with theirs."""
    axes.axhline(limit, color="red", linewidth=0.8, label=f"stress limit, {'+-' if signed else ''}{limit:g} V")
    if signed:
        axes.axhline(-limit, color="red", linewidth=0.8)


def _legend(axes):
    axes.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.01, 0.5))


def waveforms(runs, sized, limits, out, signature):
    waves = check.read_waves(runs / "corners" / "typical" / "whole" / "waves.txt")
    period = 1 / FREQUENCY
    time = waves["time"]
    last = time >= time[-1] - PERIODS * period
    # the bench's turn-on of the p half starts each period, so the model is placed on the same grid
    shown = (time[last] - time[last][0]) * 1e12
    drain, middle = waves["v(d_p)"][last], waves["v(int_p)"][last]
    vss, top = waves["v(vss)"][last], waves["v(vg_top)"][last]

    model = classe.figures(model_stage(sized, limits))
    model_time = numpy.concatenate([model.time + n * period for n in range(PERIODS)]) * 1e12
    model_drain = numpy.tile(model.drain, PERIODS)

    figure, (nodes, pairs) = _pyplot().subplots(2, 1, figsize=(10.5, 6.4), sharex=True)
    nodes.plot(shown, drain, label="drain d_p")
    nodes.plot(shown, middle, label="int_p")
    nodes.plot(model_time, model_drain, "--", color="grey", label="drain, class-E model")
    nodes.set_ylabel("node voltage to board ground (V)")
    nodes.set_title("Nodes of half p", fontsize=9)
    nodes.grid(alpha=0.3)
    _legend(nodes)

    pairs.plot(shown, drain - middle, label="M2 drain to source (d_p - int_p)")
    pairs.plot(shown, top - drain, label="M2 gate to drain (vg_top - d_p)")
    pairs.plot(shown, middle - vss, label="M1 drain to source (int_p - vss)")
    _stress(pairs, _limit(limits, "stress"))
    pairs.set_ylabel("terminal-pair voltage (V)")
    pairs.set_title("Terminal pairs of M1 and M2, half p", fontsize=9)
    pairs.set_xlabel("time over the last two periods (ps)")
    pairs.grid(alpha=0.3)
    _legend(pairs)
    figure.suptitle(f"Sized stage at V_main,max = {sized['operating_point']['vdd_main_max_v']} V, typical, "
                    "sizing bench at the filament k")
    figure.tight_layout()
    return _finish(figure, out / "sizing_waveforms.png", signature)


def _limit(limits, name):
    for row in limits.get("spec", []):
        if row.get("name") == name and "max" in row:
            return float(row["max"])
    raise KeyError(f"the limits hold no max of the spec row {name!r}")


def startup_label(setup, path="setup"):
    """The time axis of the whole run, with the supply ramp and the full run's enable."""
    try:
        ramp, enable = setup["ramp"], setup["enable"]
        return (f"time (ns): vdd_main ramps from {ramp[0] * 1e9:.1f} to {ramp[1] * 1e9:.1f} ns, "
                f"en rises at {enable * 1e9:.2f} ns")
    except (KeyError, IndexError, TypeError) as error:
        raise measure.MeasureError(f"{path}: the ramp and the full run's enable are missing or garbled "
                                   f"({error!r}); run make benches") from None


def power(folder, setup_path, out, stress, signature):
    """Start-up and steady state of the power bench at one corner: the supplies, drain and output over the
    whole run, the largest terminal pair of any transistor, and the last two periods of half p."""
    setup = measure.load_setup(setup_path, {})
    label = startup_label(setup, setup_path)
    devices = {device["name"]: device for device in setup["devices"]}
    bottom, top = (devices[setup["halves"]["p"][level]] for level in ("bottom", "top"))
    names = [bottom["d"], bottom["g"], bottom["s"], top["d"], top["g"], top["s"], "v(load_p)", "v(load_n)",
             "v(vdd_main)", "v(vdd_drv)", "v(vss)"]
    names += [device[terminal] for device in setup["devices"] for terminal in measure.TERMINALS]
    waves = measure.read(folder / setup["full"], [name for name in dict.fromkeys(names) if name != measure.GROUND])
    time = waves["time"] * 1e9
    period = 1e9 / setup["frequency"]

    def node(name):
        return measure.signal(waves, name)

    figure, (whole, worst, nodes, pairs) = _pyplot().subplots(4, 1, figsize=(10.5, 11))
    whole.plot(time, node(top["d"]), linewidth=0.5, label="drain d_p to board ground")
    whole.plot(time, waves["v(load_p)"] - waves["v(load_n)"], linewidth=0.5, label="output, load_p - load_n")
    whole.plot(time, waves["v(vdd_main)"] - waves["v(vss)"], label="vdd_main - vss on chip")
    whole.plot(time, waves["v(vdd_drv)"] - waves["v(vss)"], label="vdd_drv - vss on chip")
    whole.set_xlabel(label)
    whole.set_ylabel("voltage (V)")
    whole.set_title("Start-up from the idle state", fontsize=9)
    whole.grid(alpha=0.3)
    _legend(whole)

    worst.plot(time, measure.worst_trace(waves, setup["devices"]), linewidth=0.5, color="black",
               label="largest terminal pair of any transistor")
    _stress(worst, stress, signed=False)
    worst.set_xlabel("time (ns)")
    worst.set_ylabel("terminal-pair voltage (V)")
    worst.grid(alpha=0.3)
    _legend(worst)

    last = time >= time[-1] - 2 * period
    shown = (time[last] - time[last][0]) * 1e3
    nodes.plot(shown, node(top["d"])[last], label="drain d_p to board ground")
    nodes.plot(shown, node(bottom["d"])[last], label="int_p to board ground")
    nodes.plot(shown, (node(bottom["g"]) - waves["v(vss)"])[last], label="M1 gate to the chip's vss")
    nodes.set_ylabel("voltage (V)")
    nodes.set_title("Last two periods of half p", fontsize=9)
    nodes.grid(alpha=0.3)
    _legend(nodes)

    pairs.plot(shown, (node(top["d"]) - node(top["s"]))[last], label="M2 drain to source")
    pairs.plot(shown, (node(top["g"]) - node(top["d"]))[last], label="M2 gate to drain")
    pairs.plot(shown, (node(bottom["d"]) - node(bottom["s"]))[last], label="M1 drain to source")
    pairs.plot(shown, (node(bottom["g"]) - node(bottom["d"]))[last], label="M1 gate to drain")
    _stress(pairs, stress)
    pairs.set_xlabel("time over the last two periods (ps)")
    pairs.set_ylabel("terminal-pair voltage (V)")
    pairs.grid(alpha=0.3)
    _legend(pairs)
    figure.suptitle(f"Power bench of class_e_pa, {folder.name.removeprefix('power_')}")
    figure.tight_layout()
    return _finish(figure, out / f"{folder.name}.png", signature)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m aquastack.figures")
    parser.add_argument("--runs", type=Path, default=Path("build/design/runs"))
    parser.add_argument("--sized", type=Path, default=Path("designs/class_e_pa.sizing.toml"))
    parser.add_argument("--limits", type=Path, default=Path("signoff/class_e_pa.limits.toml"))
    parser.add_argument("--out", type=Path, default=Path("doc/figures"))
    parser.add_argument("--power", type=Path, help="a run folder of the power bench (python3 -m aquastack.benches --run)")
    parser.add_argument("--setup", type=Path, default=Path("build/benches/power.json"))
    args = parser.parse_args(argv)
    try:
        sized = tomllib.loads(args.sized.read_text())
        limits = tomllib.loads(args.limits.read_text())
        args.out.mkdir(parents=True, exist_ok=True)
        # the commit is read once, before the first figure changes a committed file
        signature = f"make figures, commit {drawn_at()}"
        print(f"wrote {waveforms(args.runs, sized, limits, args.out, signature)}")
        if args.power:
            print(f"wrote {power(args.power, args.setup, args.out, _limit(limits, 'stress'), signature)}")
    except (OSError, KeyError, tomllib.TOMLDecodeError, spice.SpiceError, classe.SizingError,
            measure.MeasureError) as error:
        print(f"aquastack: figures: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
