"""Figures for doc/figures, drawn from the runs that make sizing leaves in build/design and from a run of the
power bench."""

import argparse
import sys
import tomllib
from pathlib import Path

import matplotlib
import numpy

from . import measure, spice
from .design import check, classe

# no display; pyplot is imported once the backend is set
matplotlib.use("Agg")
from matplotlib import pyplot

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


def waveforms(runs, sized, limits, out):
    waves = check.read_waves(runs / "corners" / "typical" / "whole" / "waves.txt")
    period = 1 / FREQUENCY
    time = waves["time"]
    last = time >= time[-1] - PERIODS * period
    # the bench's turn-on of the p half starts each period, so the model is placed on the same grid
    shown = (time[last] - time[last][0]) * 1e12
    drain, middle = waves["v(d_p)"][last], waves["v(int_p)"][last]

    model = classe.figures(model_stage(sized, limits))
    model_time = numpy.concatenate([model.time + n * period for n in range(PERIODS)]) * 1e12
    model_drain = numpy.tile(model.drain, PERIODS)

    figure, axes = pyplot.subplots(figsize=(8, 4.2))
    axes.plot(shown, drain, label="drain d, bench")
    axes.plot(shown, middle, label="int, bench")
    axes.plot(shown, drain - middle, label="d to int (M2 Vds), bench")
    axes.plot(model_time, model_drain, "--", color="grey", label="drain, class-E model")
    axes.axhline(2.4, color="red", linewidth=0.8, label="stress limit 2.4 V")
    axes.set_xlabel("time over the last two periods (ps)")
    axes.set_ylabel("V")
    axes.set_title(f"Sized stage at V_main,max = {sized['operating_point']['vdd_main_max_v']} V, typical")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="upper left")
    figure.tight_layout()
    path = out / "sizing_waveforms.png"
    figure.savefig(path, dpi=110, metadata={"Software": None})
    pyplot.close(figure)
    return path


def power(folder, setup_path, out):
    """Start-up and steady state of the power bench at one corner: drain, int and gate of half p, the
    differential output and the on-chip supplies."""
    setup = measure.load_setup(setup_path, {})
    devices = {device["name"]: device for device in setup["devices"]}
    bottom, top = (devices[setup["halves"]["p"][level]] for level in ("bottom", "top"))
    names = [bottom["d"], bottom["g"], top["d"], "v(load_p)", "v(load_n)", "v(vdd_main)", "v(vdd_drv)", "v(vss)"]
    waves = measure.read(folder / setup["full"], names)
    time = waves["time"] * 1e9
    period = 1e9 / setup["frequency"]

    figure, (whole, steady) = pyplot.subplots(2, 1, figsize=(8, 6.4))
    whole.plot(time, waves[top["d"]], linewidth=0.5, label="drain d_p")
    whole.plot(time, waves["v(load_p)"] - waves["v(load_n)"], linewidth=0.5, label="output, load_p - load_n")
    whole.plot(time, waves["v(vdd_main)"] - waves["v(vss)"], label="vdd_main on chip")
    whole.plot(time, waves["v(vdd_drv)"] - waves["v(vss)"], label="vdd_drv on chip")
    whole.set_xlabel("time (ns): vdd_main ramps from 0.2 to 2.2 ns, en rises at "
                     f"{setup['enables'][0] * 1e9:.2f} ns" if setup["enables"] else "time (ns)")
    whole.set_ylabel("V")
    whole.grid(alpha=0.3)
    whole.legend(fontsize=7, loc="lower right", ncol=2)

    last = time >= time[-1] - 2 * period
    shown = (time[last] - time[last][0]) * 1e3
    steady.plot(shown, waves[top["d"]][last], label="drain d_p")
    steady.plot(shown, waves[bottom["d"]][last], label="int_p")
    steady.plot(shown, waves[top["d"]][last] - waves[bottom["d"]][last], label="M2 Vds")
    steady.plot(shown, waves[bottom["g"]][last] - waves["v(vss)"][last], label="M1 gate")
    steady.axhline(2.4, color="red", linewidth=0.8, label="stress limit 2.4 V")
    steady.set_xlabel("time over the last two periods (ps)")
    steady.set_ylabel("V")
    steady.grid(alpha=0.3)
    steady.legend(fontsize=7, loc="upper left", ncol=3)
    figure.suptitle(f"Power bench of class_e_pa, {folder.name.removeprefix('power_')}")
    figure.tight_layout()
    path = out / f"{folder.name}.png"
    figure.savefig(path, dpi=110, metadata={"Software": None})
    pyplot.close(figure)
    return path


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
        print(f"wrote {waveforms(args.runs, sized, limits, args.out)}")
        if args.power:
            print(f"wrote {power(args.power, args.setup, args.out)}")
    except (OSError, KeyError, tomllib.TOMLDecodeError, spice.SpiceError, classe.SizingError,
            measure.MeasureError) as error:
        print(f"aquastack: figures: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
