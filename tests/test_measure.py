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

# A made-up loss split: a choke of 1 ohm at DC and 2 ohm at the carrier, two switches whose currents come from
# Kirchhoff's law over other probes, M1's gate current across a 0.5 ohm gate resistance, and a sink that takes
# what the rest leaves of the supply's power, so that every run balances unless a test says otherwise
SPLIT = {
    "gates": {"xm1": {"outer": "v(gate_m1)", "inner": "v(gp_m1)", "resistance": "@n.m1[rg]"}},
    "parts": [
        {"name": "xchoke_p", "terms": [{"plus": "v(choke_inner)", "minus": "v(choke_lead)",
                                        "currents": [[1, "i(l.choke.lw)"]]}]},
        {"name": "m1_p", "terms": [{"plus": "v(int_p)", "minus": "v(vss)",
                                    "currents": [[-1, "i(l.winding.lw)"], [1, "@r.shunt[i]"]]},
                                   {"plus": "v(gate_m1)", "minus": "v(vss)", "currents": [[1, "xm1"]]}]},
        {"name": "m2_p", "terms": [{"plus": "v(d2)", "minus": "0",
                                    "currents": [[-1, "i(l.choke.lw)"], [-1, "@r.series[i]"]]}]},
    ],
    "inputs": [
        {"name": "gate_drive", "terms": [{"plus": "v(gate_m1)", "minus": "v(vss)", "currents": [[1, "xm1"]]}]},
        {"name": "sink", "terms": [{"plus": "v(sink)", "minus": "0", "currents": [[-1, "i(sink)"]]}]},
    ],
    "outside": [
        {"name": "damping_vdd_drv", "terms": [{"plus": "v(damped_drv)", "minus": "v(vss)",
                                               "currents": [[1, "@r.damped_drv[i]"]]}]},
    ],
    "turn_on": {half: {"gate": f"v(drive_{half})", "source": "v(vss)", "int": f"v(int_{half})",
                       "drain": f"v(drain_{half})"} for half in "pn"},
}

# The split of the settled run by hand, in mW: the choke 0.1^2 * 1 + 0.05^2 / 2 * 2, M1 0.3 * 0.04 + 0.2 * 0.02 / 2
# through its drain and 0.6 * 0.01 + 0.6 * 0.02 / 2 through its gate, M2 0.6 * 0.03 + 0.2 * 0.04 / 2, the loads
# 2 * (1 / 2 + 0.05^2 / 2) / 50 W, and the sink what is left of 150 mW
BY_HAND = {"split_supply_mw": 150.0, "split_load_fundamental_mw": 20.0, "split_load_common_mw": 0.05,
           "split_xchoke_p_mw": 12.5, "split_m1_p_mw": 26.0, "split_m2_p_mw": 22.0, "split_gate_drive_mw": 12.0,
           "split_sink_mw": -(150 + 12 - 20.05 - 12.5 - 26 - 22), "split_damping_vdd_drv_mw": 1.0,
           "turn_on_int_p_v": 0.5, "turn_on_drain_p_v": 1.4, "turn_on_int_n_v": 0.1, "turn_on_drain_n_v": 1.4}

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
    "bodies": [{"name": device["name"], "body": device["b"], "source": device["s"]} for device in DEVICES],
    "split": SPLIT,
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
    sine, cosine = numpy.sin(phase), numpy.cos(phase)
    waves |= {"v(choke_inner)": 1.6 + 0.1 * sine, "v(choke_lead)": 1.5 * flat, "i(l.choke.lw)": 0.1 + 0.05 * sine,
              "v(int_p)": 0.3 + 0.2 * cosine, "i(l.winding.lw)": -0.04 * flat, "@r.shunt[i]": 0.02 * cosine,
              "v(gate_m1)": 0.6 + 0.6 * sine, "v(gp_m1)": 0.6 + 0.6 * sine - 0.5 * (0.01 + 0.02 * sine),
              "@n.m1[rg]": 0.5 * flat, "v(d2)": 0.6 + 0.2 * sine, "@r.series[i]": -0.13 - 0.09 * sine,
              "v(sink)": flat, "i(sink)": 0.0 * flat, "v(damped_drv)": 0.1 * sine, "@r.damped_drv[i]": 0.02 * sine,
              "v(drive_p)": 0.6 + 0.6 * sine, "v(drive_n)": 0.6 - 0.6 * sine, "v(int_n)": 0.3 + 0.2 * cosine,
              "v(drain_p)": 1 + 0.8 * numpy.sin(phase + math.pi / 6),
              "v(drain_n)": 1 - 0.8 * numpy.sin(phase + math.pi / 6)}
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
        # the sink's current is set on each save so that the split balances, off by this many percent
        self.off_pct = 0.0

    def sink(self):
        """The sink's current that leaves the split off_pct of the supply's power from balance."""
        record = self.waves | {"time": self.time}
        start = self.time[-1] - self.setup["fft_cycles"] * PERIOD
        split = self.setup["split"]

        def mean(values):
            return measure.average(self.time, values, start)

        supply = mean(record["v(main_pkg)"] * -record["i(vmain)"])
        loads = sum(mean(record[voltage] * record[current])
                    for voltage, current in self.setup["signals"]["loads"].values())
        parts = sum(measure.part_power(record, split, part, start, "") for part in split["parts"])
        inputs = sum(measure.part_power(record, split, part, start, "") for part in split["inputs"]
                     if part["name"] != "sink")
        return (supply * (1 + self.off_pct / 100) + inputs - loads - parts) * numpy.ones_like(self.time)

    def save(self):
        if self.off_pct is not None:
            try:
                self.waves["i(sink)"] = self.sink()
            except (KeyError, measure.MeasureError):
                pass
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

    def cut(self, cycles):
        """Keeps the record up to the given number of cycles."""
        keep = self.time <= cycles * PERIOD * (1 + 1e-12)
        self.time = self.time[keep]
        self.waves = {name: values[keep] for name, values in self.waves.items()}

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
    # at its source at t = 0, then pulled down
    bench.waves["v(b_top_n)"] = numpy.where(bench.time < PERIOD, 0.2, -1.5)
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


@pytest.mark.parametrize("bumps, file", [((1.3, 1.2), "window0.txt"), ((1.2, 1.3), "window1.txt")])
def test_worst_window_in_both_orders(bench, bumps, file):
    bench.setup["windows"] = 2
    for index, bump in enumerate(bumps):
        bench.window(index, bump=bump)
    figures, notes = bench.run()
    assert figures["stress_v"] == pytest.approx(1.8 * 1.3, abs=1e-3)
    assert notes[0].endswith(f"in {file}")


@pytest.mark.parametrize("level, other", [("top", "bottom"), ("bottom", "top")])
def test_vds_peak_spread(bench, level, other):
    source = 0.2 if level == "top" else 0.0
    bench.waves[f"v(d_{level}_n)"] = 1.25 * (bench.waves[f"v(d_{level}_n)"] - source) + source
    bench.waves["v(d_top_p)"] = bench.waves["v(d_top_p)"] + 0.2
    figures, _ = bench.run()
    peaks = {"top": 1.6, "bottom": 1.8}
    assert figures["vds_peak_spread_pct"] == pytest.approx(100 * (1.25 * peaks[level] / peaks[other] - 1), abs=0.01)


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
    bench.cut(8)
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


def nan_sample(bench):
    bench.waves["v(d_top_n)"][100] = math.nan
    bench.save()


def time_backwards(bench):
    bench.time[[100, 101]] = bench.time[[101, 100]]
    bench.save()


def duplicate_device(bench):
    bench.setup["devices"][2]["name"] = bench.setup["devices"][3]["name"]
    bench.save()


def unknown_passive(bench):
    bench.setup["passives"].append({"name": "xdamp", "model": "rsil", "plus": "v(vdd_drv)", "minus": "v(vss)"})
    bench.save()


def listed_model(bench):
    bench.setup["passives"][0]["model"] = ["cap_cmim"]
    bench.save()


def listed_half(bench):
    bench.setup["halves"]["n"]["top"] = ["xtop_n"]
    bench.save()


def no_winding(bench):
    bench.setup["passives"] = [passive for passive in bench.setup["passives"] if passive["model"] != "inductor2"]
    bench.save()


def no_passive(bench):
    bench.setup["passives"] = []
    bench.save()


def ground_driver_current(bench):
    bench.setup["signals"]["driver_current"] = "0"
    bench.save()


def ground_load_current(bench):
    bench.setup["signals"]["loads"]["n"][1] = "0"
    bench.save()


@pytest.mark.parametrize("damage, words", [
    (drop_full, "power.txt: no such waveform file"),
    (garble, "power.txt: line 6 holds a word that is not a number"),
    (drop_column, "power.txt: no column 'i(vdrv)'"),
    (shorten, "cycles long, fewer than the 10 cycles it must measure"),
    (missing_window, "window1.txt: no such waveform file"),
    (window_over, "window0.txt: the worst pair of its last cycle"),
    (missing_enable, "enables: expected the enable time of each of the 1 windows"),
    (drop_key, "power.json: no key 'group'"),
    (nan_sample, "power.txt: v(d_top_n) is nan at time point 101"),
    (time_backwards, "power.txt: time runs backwards after"),
    (duplicate_device, "devices[3]: xtop_n is listed twice"),
    (unknown_passive, "passives[2]: model: 'rsil' is none of cap_cmim, inductor2"),
    (listed_model, "passives[0]: model: expected a name, got ['cap_cmim']"),
    (listed_half, "halves: n: top: expected a name, got ['xtop_n']"),
    (no_winding, "passives: no inductor2, so winding_substrate_peak_v can't be measured"),
    (no_passive, "passives: no cap_cmim, so cmim_peak_v can't be measured"),
    (ground_driver_current, "signals: driver_current: '0' is the ground node"),
    (ground_load_current, "signals: loads: n: '0' is the ground node"),
], ids=lambda value: getattr(value, "__name__", ""))
def test_failures_print_no_figure(bench, capsys, damage, words):
    bench.save()
    damage(bench)
    status, out, err = bench.main(capsys, "--folder", str(bench.folder))
    assert status == 1 and out == "" and err.startswith("measure: ") and words in err, err


def test_no_folder(bench, capsys):
    bench.save()
    status, out, err = bench.main(capsys)
    assert status == 1 and "=" not in out and "SIGNOFF_DIR" in err


FIGURES = ("pout_dbm", "drain_efficiency_pct", "total_efficiency_pct", "stress_v", "h2_dbc", "cm_harmonic_dbm",
           "vds_peak_spread_pct", "supply_v", "vdd_drv_min_v", "settling_db", "pout_check_pct", "vdd_main_min_v",
           "vss_bounce_v", "int_min_v", "cmim_peak_v", "winding_substrate_peak_v", "split_supply_mw",
           "split_load_fundamental_mw", "split_load_harmonics_mw", "split_load_common_mw", "split_xchoke_p_mw",
           "split_m1_p_mw", "split_m2_p_mw", "split_gate_drive_mw", "split_sink_mw", "split_damping_vdd_drv_mw",
           "split_balance_pct", "turn_on_int_p_v", "turn_on_drain_p_v", "turn_on_int_n_v", "turn_on_drain_n_v")


def test_command_line(bench):
    start_up(bench)
    bench.save()
    environ = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "aquastack.measure", "power", "--setup",
                           str(bench.folder / "power.json")], cwd=ROOT, capture_output=True, text=True,
                          env=environ | {"SIGNOFF_DIR": str(bench.folder)}, timeout=60)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    printed = dict(line.split(" = ") for line in lines if " = " in line)
    expected, notes = measure.run("power", bench.folder / "power.json", bench.folder, {})
    assert sorted(printed) == sorted(FIGURES) == sorted(expected)
    for name in FIGURES:
        assert float(printed[name]) == pytest.approx(expected[name], rel=1e-5, abs=1e-9), name
    assert float(printed["vss_bounce_v"]) == pytest.approx(0.08, abs=1e-4)
    assert lines[-2:] == notes and notes[0].startswith("worst pair: xtop_n drain to source")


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


# Start-up waveforms, where the last cycles and the whole run give different figures

def pulse(time, centre, height, width=0.1 * PERIOD):
    """A trapezoid of the given height, flat over width around centre, so that a peak is sampled exactly."""
    return numpy.interp(time, centre + numpy.array([-width, -width / 2, width / 2, width]), [0, height, height, 0])


def start_up(bench):
    """The steady run with a start-up before its last ten cycles: supplies that sag and recover, vss bouncing
    both ways, an overshoot on one top drain, an undershoot on one int node, and loads that ramp up to halves
    of unequal amplitude over a DC level."""
    time, waves = bench.time, bench.waves
    phase = 2 * math.pi * FREQUENCY * time
    waves["v(main_pkg)"] = 1.5 * numpy.minimum(1, time / (3 * PERIOD))
    waves["i(vmain)"] = -0.1 - pulse(time, 3 * PERIOD, 0.2, 4 * PERIOD)
    waves["i(vdrv)"] = -0.02 - pulse(time, 4 * PERIOD, 0.06, 2 * PERIOD)
    waves["v(vdd_main)"] = 1.5 - pulse(time, 4 * PERIOD, 0.4)
    waves["v(vdd_drv)"] = 1.2 - pulse(time, 6.5 * PERIOD, 0.3)
    waves["v(vss)"] = pulse(time, 6.5 * PERIOD, 0.05) - pulse(time, 8.25 * PERIOD, 0.08)
    waves["v(d_top_n)"] = waves["v(d_top_n)"] + pulse(time, 2.25 * PERIOD, 0.6)
    waves["v(d_bottom_n)"] = waves["v(d_bottom_n)"] - pulse(time, 5.75 * PERIOD, 0.5)
    common = 0.3 + 0.1 * numpy.sin(phase) + 0.05 * numpy.cos(2 * phase)
    envelope = numpy.minimum(1, time / (5 * PERIOD))
    for half, sign in (("p", 1), ("n", -1)):
        waves[f"v(load_{half})"] = envelope * (common + sign * numpy.sin(phase))
        waves[f"i(lbond_{half})"] = waves[f"v(load_{half})"] / RLOAD


def test_supplies_and_efficiency_over_the_last_cycles(bench):
    start_up(bench)
    figures, _ = bench.run()
    pout = 4 / (4 * RLOAD)
    assert figures["pout_dbm"] == pytest.approx(10 * math.log10(pout / 1e-3), abs=0.01)
    assert figures["drain_efficiency_pct"] == pytest.approx(100 * pout / (1.5 * 0.1), rel=1e-3)
    assert figures["total_efficiency_pct"] == pytest.approx(100 * pout / (1.5 * 0.1 + 1.2 * 0.02), rel=1e-3)
    assert figures["supply_v"] == pytest.approx(1.5, rel=1e-6)


def test_figures_without_a_limit_by_hand(bench):
    # each hand value differs from the one a wrong window, node, reference or sign would give
    start_up(bench)
    figures, _ = bench.run()
    assert figures["vdd_main_min_v"] == pytest.approx(1.1, abs=1e-3)
    assert figures["vdd_drv_min_v"] == pytest.approx(1.2 - 0.3 - 0.05, abs=1e-3)
    assert figures["vss_bounce_v"] == pytest.approx(0.08, abs=1e-4)
    assert figures["int_min_v"] == pytest.approx(-0.3, abs=1e-3)
    assert figures["cm_harmonic_dbm"] == pytest.approx(10 * math.log10((0.1 ** 2 + 0.05 ** 2) / RLOAD / 1e-3),
                                                       abs=0.01)
    assert figures["cmim_peak_v"] == pytest.approx(1.8 + 0.08, abs=1e-3)
    assert figures["pout_check_pct"] < 0.1


def test_vds_peaks_and_stress_apart(bench):
    # the overshoot of the top drain at start-up counts in the stress, not in the steady Vds peaks
    start_up(bench)
    figures, notes = bench.run()
    assert figures["vds_peak_spread_pct"] == pytest.approx(100 * (1.8 / 1.6 - 1), abs=0.01)
    assert figures["stress_v"] == pytest.approx(2.4 - 0.2, abs=1e-3)
    assert notes[0].startswith("worst pair: xtop_n drain to source, 2.2 V at 0.93")


@pytest.mark.parametrize("order", ["n first", "n last"])
def test_winding_peak_over_every_winding_and_the_whole_run(bench, order):
    start_up(bench)
    choke = {"name": "xchoke_n", "model": "inductor2", "la": "v(d_top_n)", "lb": "v(main_pkg)", "sub": "0"}
    bench.setup["passives"] = ([choke] if order == "n first" else []) + bench.setup["passives"] + (
        [choke] if order == "n last" else [])
    assert bench.run()[0]["winding_substrate_peak_v"] == pytest.approx(2.4, abs=1e-3)


@pytest.mark.parametrize("growth", [0.02, -0.02], ids=["growing", "decaying"])
@pytest.mark.parametrize("group", [5, 8])
def test_settling_of_a_changing_amplitude(bench, growth, group):
    # a group of 8 takes 16 of the 20 cycles, more than the 10 of the FFT
    bench.setup["group"] = group
    cycle = numpy.floor(bench.time / PERIOD + 1e-9)
    phase = 2 * math.pi * FREQUENCY * bench.time
    common = (bench.waves["v(load_p)"] + bench.waves["v(load_n)"]) / 2
    for half, sign in (("p", 1), ("n", -1)):
        bench.waves[f"v(load_{half})"] = common + sign * (1 + growth * cycle) * numpy.sin(phase)
        bench.waves[f"i(lbond_{half})"] = bench.waves[f"v(load_{half})"] / RLOAD
    figures, _ = bench.run()
    envelope = 1 + growth * numpy.arange(CYCLES)
    last, before = numpy.mean(envelope[-group:]), numpy.mean(envelope[-2 * group:-group])
    assert figures["settling_db"] == pytest.approx(abs(20 * math.log10(last / before)), abs=1e-3)
    assert figures["settling_db"] > 0.1


@pytest.mark.parametrize("cycles, fails", [(15.99, True), (16.01, False)])
def test_record_must_hold_two_groups(bench, cycles, fails):
    bench.setup["group"] = 8
    bench.cut(cycles)
    if fails:
        with pytest.raises(measure.MeasureError, match="cycles long, fewer than the 16 cycles"):
            bench.run()
    else:
        assert bench.run()[0]["settling_db"] < 1e-3


# Stress pair by pair: one terminal pair of one device alone over the limit, early in the run

STRESS_PAIRS = [("d", "g", "drain to gate"), ("d", "s", "drain to source"), ("d", "b", "drain to body"),
                ("g", "s", "gate to source"), ("g", "b", "gate to body"), ("s", "b", "source to body")]


@pytest.mark.parametrize("high", [True, False], ids=["first high", "second high"])
@pytest.mark.parametrize("first, second, words", STRESS_PAIRS, ids=[pair[2] for pair in STRESS_PAIRS])
@pytest.mark.parametrize("device", [device["name"] for device in DEVICES])
def test_each_terminal_pair_alone_over_the_limit(bench, device, first, second, words, high):
    entry = next(entry for entry in bench.setup["devices"] if entry["name"] == device)
    during = (bench.time >= 3 * PERIOD) & (bench.time <= 3.2 * PERIOD)
    for terminal in "dgsb":
        column = f"v({device}_{terminal})"
        values = measure.signal(bench.waves | {"time": bench.time}, entry[terminal]).copy()
        level = {first: 2.5 if high else 0.0, second: 0.0 if high else 2.5}.get(terminal, 1.25)
        values[during] = level
        bench.waves[column] = values
        entry[terminal] = column
    figures, notes = bench.run()
    assert figures["stress_v"] == pytest.approx(2.5, abs=1e-9)
    assert notes[0].startswith(f"worst pair: {device} {words}, 2.5 V at 1.25 ns")


# Windows

@pytest.mark.parametrize("scale, passes", [(1.008, True), (1.012, False)])
def test_window_just_inside_and_past_its_margin(bench, scale, passes):
    bench.setup["windows"] = 1
    bench.window(0, scale=scale)
    if passes:
        assert bench.run()[0]["stress_v"] == pytest.approx(1.8 * scale, abs=1e-3)
    else:
        with pytest.raises(measure.MeasureError, match="still at its highest since the enable"):
            bench.run()


@pytest.mark.parametrize("bump, passes", [(1.0125, True), (1.0075, False)])
def test_falling_envelope_just_inside_and_past_its_margin(bench, bump, passes):
    # the last cycle 2 % over the steady run, the second cycle higher by bump
    bench.setup["windows"] = 1
    bench.window(0, scale=1.02, bump=bump)
    if passes:
        assert bench.run()[0]["stress_v"] == pytest.approx(1.8 * 1.02 * bump, abs=1e-3)
    else:
        with pytest.raises(measure.MeasureError, match="still at its highest since the enable"):
            bench.run()


def test_peak_before_the_enable_does_not_make_the_envelope_fall(bench):
    # the bump of the second cycle comes before en, so the envelope after it is flat at 2 % over steady
    bench.setup["windows"] = 1
    bench.setup["enables"] = [2 * PERIOD]
    bench.window(0, scale=1.02, cycles=5, bump=1.3)
    with pytest.raises(measure.MeasureError, match="window0.txt: the worst pair of its last cycle"):
        bench.run()
    bench.setup["enables"] = [0.0]
    assert bench.run()[0]["stress_v"] == pytest.approx(1.8 * 1.02 * 1.3, abs=1e-3)


@pytest.mark.parametrize("enable, passes", [(1.99, True), (2.01, False)])
def test_window_must_run_two_cycles_past_its_enable(bench, enable, passes):
    bench.setup["windows"] = 1
    bench.setup["enables"] = [enable * PERIOD]
    bench.window(0)
    if passes:
        assert bench.run()[0]["stress_v"] == pytest.approx(1.8, abs=1e-3)
    else:
        with pytest.raises(measure.MeasureError, match="ends less than two cycles after its enable"):
            bench.run()


def test_passive_peaks_of_the_windows_count(bench):
    bench.setup["windows"] = 1
    bench.window(0, scale=1.02, bump=1.3)
    figures, _ = bench.run()
    assert figures["cmim_peak_v"] == pytest.approx(1.8 * 1.02 * 1.3, abs=1e-3)
    assert figures["winding_substrate_peak_v"] == pytest.approx(1.8 * 1.02 * 1.3, abs=1e-3)


@pytest.mark.parametrize("offset, fails", [(0.101, True), (-0.101, True), (0.099, False), (-0.099, False)])
def test_body_off_its_source_at_t0(bench, offset, fails):
    # the top body of half n a little off its source at the first point only
    bench.waves["v(b_top_n)"] = numpy.where(bench.time == 0, 0.2 + offset, 0.2)
    if fails:
        with pytest.raises(measure.MeasureError, match=r"power\.txt: xtop_n has its body at .* more than 0\.1 V"):
            bench.run()
    else:
        bench.run()


def test_body_off_its_source_in_a_window(bench):
    bench.setup["windows"] = 2
    bench.window(0)
    bench.window(1)
    path = bench.folder / "window1.txt"
    lines = path.read_text().splitlines()
    header = lines[0].split()
    first = lines[1].split()
    first[header.index("v(b_top_p)")] = "-7.3"
    lines[1] = " ".join(first)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match=r"window1\.txt: xtop_p has its body at -7\.3 V"):
        bench.run()


def test_bottom_body_checked_against_vss(bench):
    bench.setup["bodies"][0]["body"] = "v(b_top_p)"
    with pytest.raises(measure.MeasureError, match="xbottom_p has its body at 0.2 V and its source at 0 V"):
        bench.run()


@pytest.mark.parametrize("change, words", [
    (lambda setup: setup.pop("bodies"), "bodies: expected"),
    (lambda setup: setup.update(bodies=[]), "bodies: expected"),
    (lambda setup: setup["bodies"][1].pop("source"), r"bodies\[1\]: no key 'source'"),
    (lambda setup: setup["bodies"][2].update(body=""), r"bodies\[2\]: body: expected a name"),
    (lambda setup: setup["bodies"][3].update(body="v(nowhere)"), "no column 'v\\(nowhere\\)'"),
], ids=["missing", "empty", "no source", "blank body", "unwritten body"])
def test_bodies_setup_garbled(bench, change, words):
    change(bench.setup)
    with pytest.raises(measure.MeasureError, match=words):
        bench.run()


def test_body_exactly_at_the_offset_passes(bench):
    bench.waves["v(b_top_n)"] = numpy.where(bench.time == 0, 0.1, 0.2)
    bench.waves["v(s_top_n)"] = numpy.where(bench.time == 0, 0.0, 0.2)
    bench.run()


# Loss split

def test_split_by_hand(bench):
    figures, notes = bench.run()
    for name, value in BY_HAND.items():
        assert figures[name] == pytest.approx(value, rel=0.005), name
    assert abs(figures["split_load_harmonics_mw"]) < 1e-3
    assert abs(figures["split_balance_pct"]) < 1e-6
    assert notes[1] == "largest loss: m1_p, 26 mW, 17.3 % of vdd_main's power"


def test_split_of_a_start_up_counts_the_last_cycles_only(bench):
    start_up(bench)
    figures, _ = bench.run()
    for name in ("split_supply_mw", "split_xchoke_p_mw", "split_m1_p_mw", "split_m2_p_mw"):
        assert figures[name] == pytest.approx(BY_HAND[name], rel=0.005), name


@pytest.mark.parametrize("probe", ["i(l.choke.lw)", "@r.shunt[i]", "@r.series[i]", "@n.m1[rg]", "v(gp_m1)",
                                   "v(choke_lead)", "i(sink)", "v(drain_n)"])
def test_missing_split_probe_fails_naming_it(bench, capsys, probe):
    bench.save()
    del bench.waves[probe]
    write(bench.folder / "power.txt", bench.time, bench.waves)
    status, out, err = bench.main(capsys, "--folder", str(bench.folder))
    assert status == 1 and out == ""
    assert err.startswith("measure: ") and f"power.txt: no column '{probe}'" in err, err


@pytest.mark.parametrize("off, passes", [(2.1, False), (-2.1, False), (1.9, True), (-1.9, True)])
def test_balance_within_two_percent_of_the_supply(bench, capsys, off, passes):
    bench.off_pct = off
    bench.save()
    status, out, err = bench.main(capsys, "--folder", str(bench.folder))
    if passes:
        assert status == 0, err
        printed = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
        assert float(printed["split_balance_pct"]) == pytest.approx(off, abs=1e-4)
    else:
        assert status == 1 and out == ""
        assert f"power.txt: the loss split's parts less the other supplies' inputs come to {off:+.3g} %" in err, err


@pytest.mark.parametrize("reverse", [False, True], ids=["listed first", "listed last"])
@pytest.mark.parametrize("larger", ["m1_p", "m2_p"])
def test_largest_loss_in_both_orders(bench, larger, reverse):
    # M2 at 0.6 * 0.03 + 0.2 * 0.04 / 2 = 22 mW stays under M1's 26, at 0.6 * 0.03 + 0.6 * 0.04 / 2 = 30 over it
    phase = 2 * math.pi * FREQUENCY * bench.time
    bench.waves["v(d2)"] = 0.6 + (0.6 if larger == "m2_p" else 0.2) * numpy.sin(phase)
    if reverse:
        bench.setup["split"]["parts"].reverse()
    figures, notes = bench.run()
    expected = {"m1_p": 26.0, "m2_p": 30.0}[larger]
    assert figures["split_m1_p_mw"] == pytest.approx(26.0, rel=0.005)
    assert figures["split_m2_p_mw"] == pytest.approx(30.0 if larger == "m2_p" else 22.0, rel=0.005)
    assert notes[1].startswith(f"largest loss: {larger}, {expected:.4g} mW")


def test_garbled_split_value_fails_naming_the_file(bench, capsys):
    bench.save()
    path = bench.folder / "power.txt"
    lines = path.read_text().splitlines(keepends=True)
    column = lines[0].split().index("i(l.choke.lw)")
    words = lines[700].split()
    words[column] = "0.1O"
    lines[700] = " ".join(words) + "\n"
    path.write_text("".join(lines))
    status, out, err = bench.main(capsys, "--folder", str(bench.folder))
    assert status == 1 and out == ""
    assert f"{path}: " in err and "line 701 holds a word that is not a number" in err, err


def test_gate_resistance_not_positive_fails(bench):
    bench.waves["@n.m1[rg]"] = numpy.where(bench.time > 15 * PERIOD, 0.0, 0.5)
    with pytest.raises(measure.MeasureError, match=r"power\.txt: @n\.m1\[rg\] is not positive"):
        bench.run()


@pytest.mark.parametrize("drive, words", [(lambda phase: 0.6 + 0 * phase, "0 times"),
                                          (lambda phase: 0.6 + 0.6 * numpy.sin(2 * phase), "(19|20|21) times")],
                         ids=["held", "twice a cycle"])
def test_turn_on_needs_one_rising_gate_a_cycle(bench, drive, words):
    bench.waves["v(drive_n)"] = drive(2 * math.pi * FREQUENCY * bench.time)
    with pytest.raises(measure.MeasureError, match=f"power.txt: M1's gate of half n rises through .* {words}"):
        bench.run()


@pytest.mark.parametrize("change, words", [
    (lambda split: split.clear(), "split: no key 'gates'"),
    (lambda split: split["parts"][0]["terms"][0]["currents"].append([2, "i(l.choke.lw)"]),
     r"parts\[0\]: terms\[0\]: currents: expected a sign of 1 or -1"),
    (lambda split: split["parts"][1].update(name="xchoke_p"), r"parts\[1\]: xchoke_p is named twice"),
    (lambda split: split["inputs"][0].update(name="balance"), r"inputs\[0\]: balance is named twice"),
    (lambda split: split["parts"][2].update(terms=[]), r"parts\[2\]: m2_p has no terms"),
    (lambda split: split["parts"][2]["terms"][0]["currents"].append([1, "0"]), "is the ground node"),
    (lambda split: split["gates"]["xm1"].pop("inner"), r"gates: xm1: no key 'inner'"),
    (lambda split: split["turn_on"].pop("n"), r"turn_on: no key 'n'"),
    (lambda split: split["parts"][0]["terms"][0]["currents"].append([1, "xm2"]), r"no column 'xm2'"),
], ids=["empty", "sign", "twice", "own name", "no terms", "ground current", "gate", "turn-on half", "unknown gate"])
def test_split_setup_garbled(bench, change, words):
    change(bench.setup["split"])
    bench.off_pct = None
    with pytest.raises(measure.MeasureError, match=words):
        bench.run()
