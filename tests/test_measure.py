import copy
import json
import math
import os
import subprocess
import sys

import numpy
import pytest

from aquastack import measure
from conftest import ROOT

FREQUENCY = 2.4e9
PERIOD = 1 / FREQUENCY
RLOAD = 50.0
CYCLES = 20
TERMINAL_COLUMNS = ("v(d_", "v(g_", "v(s_", "v(b_", "v(vss)", "v(main_pkg)")

DEVICES = [{"name": f"x{level}_{half}", "model": "sg13_lv_nmos", "d": f"v(d_{level}_{half})",
            "g": f"v(g_{level}_{half})", "s": "v(vss)" if level == "bottom" else f"v(s_{level}_{half})",
            "b": "0" if level == "bottom" else f"v(b_{level}_{half})"}
           for half in "pn" for level in ("bottom", "top")]

SETUP = {
    "bench": "power", "frequency": FREQUENCY, "fft_cycles": 10, "group": 5, "rload": RLOAD, "windows": 0,
    "full": "power.txt", "window": "window{index}.txt", "enables": [0.0] * 4,
    "signals": {"supply": "v(main_pkg)", "supply_current": "i(vmain)", "driver_supply": "v(drv_pkg)",
                "driver_current": "i(vdrv)", "vdd_main": "v(vdd_main)", "vdd_drv": "v(vdd_drv)", "vss": "v(vss)",
                "loads": {"p": ["v(load_p)", "i(lbond_p)"], "n": ["v(load_n)", "i(lbond_n)"]}},
    "devices": DEVICES,
    "passives": [{"name": "xshunt_p", "model": "cap_cmim", "plus": "v(d_bottom_p)", "minus": "v(vss)"},
                 {"name": "xchoke_p", "model": "inductor2", "la": "v(d_top_p)", "lb": "v(main_pkg)", "sub": "0"}],
    "halves": {half: {level: f"x{level}_{half}" for level in ("bottom", "top")} for half in "pn"},
}


def uneven(cycles=CYCLES, points=400, seed=1):
    """Time points jittered around an even grid, denser in a few stretches like ngspice's breakpoints."""
    step = PERIOD / points
    time = numpy.arange(cycles * points + 1) * step
    time[1:-1] += numpy.random.default_rng(seed).uniform(-0.4, 0.4, len(time) - 2) * step
    extra = numpy.concatenate([k * PERIOD + numpy.linspace(0, step, 7)[1:-1] for k in range(cycles)])
    return numpy.union1d(time, extra)


def steady(time, amplitude=2.0):
    """A settled run: 2 V peak differential with some common mode, constant supplies, drains peaking at 1.8 V."""
    phase = 2 * math.pi * FREQUENCY * time
    flat = numpy.ones_like(time)
    common = 0.05 * numpy.cos(2 * phase)
    waves = {"v(load_p)": common + amplitude / 2 * numpy.sin(phase),
             "v(load_n)": common - amplitude / 2 * numpy.sin(phase),
             "v(main_pkg)": 1.5 * flat, "i(vmain)": -0.1 * flat, "v(drv_pkg)": 1.2 * flat, "i(vdrv)": -0.02 * flat,
             "v(vdd_main)": 1.5 * flat, "v(vdd_drv)": 1.2 * flat, "v(vss)": 0 * flat}
    for half in "pn":
        waves[f"i(lbond_{half})"] = waves[f"v(load_{half})"] / RLOAD
        for level in ("bottom", "top"):
            waves[f"v(d_{level}_{half})"] = 1 + 0.8 * numpy.sin(phase)
            waves[f"v(g_{level}_{half})"] = 0.6 * flat
        waves[f"v(s_top_{half})"] = 0.2 * flat
        waves[f"v(b_top_{half})"] = 0.2 * flat
    return waves


def write(path, time, waves):
    names = ["time"] + list(waves)
    numpy.savetxt(path, numpy.column_stack([time] + list(waves.values())), fmt="%.12e",
                  header=" ".join(names), comments="")


class Bench:
    def __init__(self, folder):
        self.folder = folder
        self.setup = copy.deepcopy(SETUP)
        self.time = uneven()
        self.waves = steady(self.time)

    def save(self):
        write(self.folder / "power.txt", self.time, self.waves)
        (self.folder / "power.json").write_text(json.dumps(self.setup))

    def window(self, index, scale=1.0, cycles=4, bump=1.0):
        """A start-up window, the steady terminals times scale, and times bump over its second cycle."""
        time = uneven(cycles, seed=index + 2)
        waves = {name: values for name, values in steady(time).items() if name.startswith(TERMINAL_COLUMNS)}
        second = (time >= PERIOD) & (time < 2 * PERIOD)
        for name in waves:
            waves[name] = waves[name] * scale * numpy.where(second, bump, 1.0)
        write(self.folder / f"window{index}.txt", time, waves)

    def run(self, **environ):
        self.save()
        return measure.run("power", self.folder / "power.json", self.folder, environ)

    def main(self, capsys, *extra):
        status = measure.main(["power", "--setup", str(self.folder / "power.json"), *extra])
        said = capsys.readouterr()
        return status, said.out, said.err


@pytest.fixture
def bench(tmp_path, monkeypatch):
    for name in list(os.environ):
        if name.startswith("SIGNOFF_"):
            monkeypatch.delenv(name)
    return Bench(tmp_path)


def test_fft_power_on_an_uneven_grid(bench):
    figures, _ = bench.run()
    assert figures["pout_dbm"] == pytest.approx(10 * math.log10(4 / (4 * RLOAD) / 1e-3), abs=0.01)
    assert figures["pout_check_pct"] < 0.1


def test_common_mode_harmonic_counts_in_the_load_power_only(bench):
    phase = 2 * math.pi * FREQUENCY * bench.time
    common = 0.2 * numpy.cos(2 * phase)
    for half, sign in (("p", 1), ("n", -1)):
        bench.waves[f"v(load_{half})"] = common + sign * (numpy.sin(phase) + 0.01 * numpy.sin(2 * phase))
        bench.waves[f"i(lbond_{half})"] = bench.waves[f"v(load_{half})"] / RLOAD
    figures, _ = bench.run()
    assert figures["pout_check_pct"] < 0.1
    assert figures["cm_harmonic_dbm"] == pytest.approx(10 * math.log10(0.2 ** 2 / RLOAD / 1e-3), abs=0.01)
    assert figures["h2_dbc"] == pytest.approx(20 * math.log10(0.02 / 2), abs=0.05)


def test_load_current_five_percent_over_v_by_r(bench):
    for half in "pn":
        bench.waves[f"i(lbond_{half})"] = 1.05 * bench.waves[f"v(load_{half})"] / RLOAD
    figures, _ = bench.run()
    assert figures["pout_check_pct"] == pytest.approx(100 * 0.05 / 1.05, abs=0.05)


def test_efficiency_and_supplies(bench):
    figures, _ = bench.run(SIGNOFF_RLOAD="100")
    pout = 4 / (4 * 100)
    assert figures["drain_efficiency_pct"] == pytest.approx(100 * pout / 0.15, rel=1e-3)
    assert figures["total_efficiency_pct"] == pytest.approx(100 * pout / (0.15 + 0.024), rel=1e-3)
    assert figures["supply_v"] == pytest.approx(1.5)
    assert figures["vdd_drv_min_v"] == pytest.approx(1.2)
    assert figures["int_min_v"] == pytest.approx(0.2, abs=1e-4)


@pytest.mark.parametrize("larger", ["xbottom_p", "xtop_n"])
def test_stress_picks_the_larger_of_two_devices(bench, larger):
    gate, drain = (-1.2, 1.5) if larger == "xbottom_p" else (-0.5, 2.0)
    bench.waves["v(g_bottom_p)"] = gate + 0 * bench.time
    bench.waves["v(d_top_n)"] = bench.waves["v(d_top_n)"] * drain
    figures, notes = bench.run()
    expected = {"xbottom_p": (3.0, "drain to gate"), "xtop_n": (1.8 * 2.0 - 0.2, "drain to source")}[larger]
    assert figures["stress_v"] == pytest.approx(expected[0], abs=1e-3)
    assert notes[0].startswith(f"worst pair: {larger} {expected[1]}, ") and notes[0].endswith("in power.txt")


def test_stress_from_the_body(bench):
    bench.waves["v(b_top_n)"] = -1.5 + 0 * bench.time
    figures, notes = bench.run()
    assert figures["stress_v"] == pytest.approx(3.3, abs=1e-3)
    assert notes[0].startswith("worst pair: xtop_n drain to body")


@pytest.mark.parametrize("scale, bump, file", [(1.0, 1.3, "window1.txt"), (0.9, 1.0, "power.txt")])
def test_stress_over_windows_and_full_run(bench, scale, bump, file):
    bench.setup["windows"] = 2
    bench.window(0, scale)
    bench.window(1, scale, bump=bump)
    figures, notes = bench.run()
    assert figures["stress_v"] == pytest.approx(1.8 * max(scale * bump, 1.0), abs=1e-3)
    assert notes[0].endswith(f"in {file}")


@pytest.mark.parametrize("level, other", [("top", "bottom"), ("bottom", "top")])
def test_vds_peak_spread(bench, level, other):
    source = 0.2 if level == "top" else 0.0
    bench.waves[f"v(d_{level}_n)"] = 1.25 * (bench.waves[f"v(d_{level}_n)"] - source) + source
    bench.waves["v(d_top_p)"] = bench.waves["v(d_top_p)"] + 0.2
    figures, _ = bench.run()
    peaks = {"top": 1.6, "bottom": 1.8}
    assert figures["vds_peak_spread_pct"] == pytest.approx(100 * (1.25 * peaks[level] / peaks[other] - 1), abs=0.01)


def test_settling_of_a_growing_amplitude(bench):
    cycle = numpy.floor(bench.time / PERIOD + 1e-9)
    amplitude = 1 + 0.02 * cycle
    common = (bench.waves["v(load_p)"] + bench.waves["v(load_n)"]) / 2
    for half, sign in (("p", 1), ("n", -1)):
        bench.waves[f"v(load_{half})"] = common + sign * amplitude * numpy.sin(2 * math.pi * FREQUENCY * bench.time)
    figures, _ = bench.run()
    last, before = numpy.mean(1 + 0.02 * numpy.arange(15, 20)), numpy.mean(1 + 0.02 * numpy.arange(10, 15))
    assert figures["settling_db"] == pytest.approx(20 * math.log10(last / before), abs=1e-3)


def test_window_just_over_steady_passes_and_windows_can_be_skipped(bench):
    bench.setup["windows"] = 1
    bench.window(0, scale=1.005)
    assert bench.run()[0]["stress_v"] == pytest.approx(1.8 * 1.005, abs=1e-3)
    (bench.folder / "window0.txt").unlink()
    assert bench.run(SIGNOFF_WINDOWS="0")[0]["stress_v"] == pytest.approx(1.8, abs=1e-3)


def drop_full(bench):
    (bench.folder / "power.txt").unlink()


def garble(bench):
    lines = (bench.folder / "power.txt").read_text().splitlines(keepends=True)
    lines[5] = lines[5].replace(lines[5].split()[3], "oops", 1)
    (bench.folder / "power.txt").write_text("".join(lines))


def drop_column(bench):
    del bench.waves["i(vdrv)"]
    bench.save()


def shorten(bench):
    keep = bench.time <= 8 * PERIOD
    bench.time = bench.time[keep]
    bench.waves = {name: values[keep] for name, values in bench.waves.items()}
    bench.save()


def missing_window(bench):
    bench.setup["windows"] = 2
    bench.window(0)
    bench.save()


def window_over(bench):
    bench.setup["windows"] = 1
    bench.window(0, scale=1.02)
    bench.save()


def test_window_over_steady_passes_while_its_envelope_falls(bench):
    bench.setup["windows"] = 1
    bench.window(0, scale=1.02, bump=1.3)
    assert bench.run()[0]["stress_v"] == pytest.approx(1.8 * 1.02 * 1.3, abs=1e-3)


def missing_enable(bench):
    bench.setup["windows"] = 1
    bench.setup["enables"] = []
    bench.window(0)
    bench.save()


def drop_key(bench):
    del bench.setup["group"]
    bench.save()


@pytest.mark.parametrize("damage", [drop_full, garble, drop_column, shorten, missing_window, window_over,
                                    missing_enable, drop_key])
def test_failures_print_no_figure(bench, capsys, damage):
    bench.save()
    damage(bench)
    status, out, err = bench.main(capsys, "--folder", str(bench.folder))
    assert status == 1 and "=" not in out and err.startswith("measure: ")


def test_no_folder(bench, capsys):
    bench.save()
    status, out, err = bench.main(capsys)
    assert status == 1 and "=" not in out and "SIGNOFF_DIR" in err


def test_command_line(bench):
    bench.save()
    environ = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "aquastack.measure", "power", "--setup",
                           str(bench.folder / "power.json")], cwd=ROOT, capture_output=True, text=True,
                          env=environ | {"SIGNOFF_DIR": str(bench.folder)}, timeout=60)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if "=" in line)
    assert len(figures) == 16 and float(figures["pout_dbm"]) == pytest.approx(13.0103, abs=0.01)
    assert any(line.startswith("worst pair: ") for line in done.stdout.splitlines())


def test_passive_peaks_by_hand(bench):
    # drains 1 + 0.8 sin, supply at 1.5 V
    figures, _ = bench.run()
    assert figures["cmim_peak_v"] == pytest.approx(1.8, abs=1e-3)
    assert figures["winding_substrate_peak_v"] == pytest.approx(1.8, abs=1e-3)
    bench.waves["v(main_pkg)"] = 2.5 * numpy.ones_like(bench.time)
    assert bench.run()[0]["winding_substrate_peak_v"] == pytest.approx(2.5, abs=1e-3)


def test_mismatch_samples_after_the_first_read_no_window(bench):
    bench.setup["windows"] = 1
    bench.window(0, scale=1.2, bump=1.3)
    assert bench.run(SIGNOFF_SEED="1")[0]["stress_v"] > 2.5
    (bench.folder / "window0.txt").unlink()
    assert bench.run(SIGNOFF_SEED="2")[0]["stress_v"] == pytest.approx(1.8, abs=1e-3)
    with pytest.raises(measure.MeasureError, match="SIGNOFF_SEED"):
        bench.run(SIGNOFF_SEED="two")
