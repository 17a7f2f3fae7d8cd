import math
import re
import subprocess
import sys
import tomllib

import numpy
import pytest

from aquastack import benches, description, figures, hierarchy, measure, netlist, spice
from conftest import DESIGN, ROOT


@pytest.fixture(scope="module")
def design():
    return description.load(DESIGN)


@pytest.fixture(scope="module")
def rendered(design):
    return benches.power(design)


def test_every_k_line_names_a_winding_of_the_schematic(design, rendered):
    deck, _ = rendered
    texts = [netlist.render(design, cell) for cell in design.cells]
    top = hierarchy.subcircuits(*texts)["class_e_pa"][1]
    windings = {words[0] for words in top if words[-1].startswith("layer=") or "inductor2" in words}
    model = (ROOT / "models" / "inductor2.spice").read_text()
    assert re.search(r"(?m)^lw la inner ", model)
    lines = re.findall(r"(?m)^k\S+ (\S+) (\S+) \{k\}$", deck)
    assert len(lines) == 2
    for pair in lines:
        for inductor in pair:
            instance = re.fullmatch(r"l\.xdut\.(x\w+)\.lw", inductor)
            assert instance and instance[1] in windings, inductor


def test_windows_spread_over_one_period(rendered):
    deck, setup = rendered
    period = 1 / setup["frequency"]
    full = float(re.search(r"(?m)^\.param ten=(\S+)", deck)[1])
    enables = [float(value) for value in re.findall(r"alterparam ten=(\S+)", deck)]
    assert len(enables) == setup["windows"] == 7 and enables == pytest.approx(setup["enables"], rel=1e-5)
    # the full run's enable and the windows' together at the eight eighths of a period
    phases = sorted(round((time / period) % 1 * 8, 3) % 8 for time in [full] + enables)
    assert phases == pytest.approx(list(range(8)), abs=1e-3)
    assert [f"if windows > {index}" for index in range(7)] == re.findall(r"if windows > \d+", deck)
    # the windows start from the idle state with vdd_main settled, and only at seed 1
    assert deck.count("alterparam ramped=0") == 7 and "if $seed <= 1" in deck


def test_setup_lists_every_transistor_with_four_terminals(rendered):
    _, setup = rendered
    models = {device["model"] for device in setup["devices"]}
    assert models == {"sg13_lv_nmos", "sg13_lv_pmos"}
    # 2 switches and 10 driver devices per half
    assert len(setup["devices"]) == 24
    bodies = {device["name"]: device["b"] for device in setup["devices"]}
    assert bodies[setup["halves"]["p"]["top"]] == "v(xdut.xcore.xpair_p.xtop.b)"


def test_bodies_and_int_start_at_their_sources(rendered):
    deck, setup = rendered
    nodesets = dict(re.findall(r"(?m)^\.nodeset v\((\S+)\)=(\S+)$", deck))
    for half in "pn":
        assert nodesets[f"xdut.xcore.xpair_{half}.xbottom.b"] == "0"
        assert nodesets[f"xdut.xcore.xpair_{half}.xtop.b"] == nodesets[f"xdut.int_{half}"] == "{vfrom}"
    assert [switch["name"] for switch in setup["bodies"]] == [
        setup["halves"][half][level] for half in "np" for level in ("bottom", "top")]


def test_static_start_sets_int_at_the_supply(design):
    deck, _ = benches.power(design, start="static")
    assert ".nodeset v(xdut.int_p)={vmain}" in deck and ".nodeset v(xdut.xcore.xpair_p.xbottom.b)=0" in deck


def test_am_bench_sets_and_writes_the_bodies(design):
    deck, setup = benches.am(design, steps=2)
    assert ".nodeset v(xdut.xcore.xpair_n.xtop.b)=0" in deck
    written = deck.split("wrdata am.txt ", 1)[1].split("\n", 1)[0].split()
    assert all(switch["body"] in written for switch in setup["bodies"])


def test_vdd_drv_route_keeps_the_bodies(design, tmp_path):
    """The design review's R7-3 case: with a route added in the vdd_drv path, the operating point at t = 0 must
    leave every isolated body at its source, and the run under the stress limit."""
    case = tomllib.loads((ROOT / "tests" / "cases" / "body_nodeset.toml").read_text())
    deck, setup = benches.power(design, windows=0)
    board = "rdrv drv_bond vdd_drv {rsupply}"
    assert board in deck
    deck = deck.replace(board, f"rdrv drv_bond drv_route {{rsupply}}\nlroute drv_route drv_end {case['route_inductance']}"
                               f"\nrroute drv_end vdd_drv {case['route_resistance']}")
    benches.run(deck, case["corner"], tmp_path / "run", {"windows": 0, "k": case["k"]},
                benches.schematics(design, tmp_path / "cells"))
    record = measure.read(tmp_path / "run" / "power.txt", [switch[key] for switch in setup["bodies"]
                                                           for key in ("body", "source")])
    for switch in setup["bodies"]:
        offset = record[switch["body"]][0] - measure.signal(record, switch["source"])[0]
        assert abs(offset) <= case["body_offset_max_v"], switch["name"]
    figures, _ = measure.power(setup, tmp_path / "run")
    assert figures["stress_v"] < case["stress_max_v"]


def test_unknown_start_fails(design):
    with pytest.raises(ValueError, match="start"):
        benches.power(design, start="warm")


def test_static_drive_start_overstresses(design, tmp_path):
    case = tomllib.loads((ROOT / "tests" / "cases" / "static_drive.toml").read_text())
    deck, setup = benches.power(design, start=case["start"])
    assert setup["windows"] == 0
    benches.run(deck, case["corner"], tmp_path / "run", {"windows": 0}, benches.schematics(design, tmp_path / "cells"))
    (tmp_path / "power.json").write_text(__import__("json").dumps(setup))
    done = subprocess.run([sys.executable, "-m", "aquastack.measure", "power", "--setup", str(tmp_path / "power.json"),
                           "--folder", str(tmp_path / "run")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    stress = float(re.search(r"(?m)^stress_v = (\S+)$", done.stdout)[1])
    assert stress > case["stress_over_v"], done.stdout


# Steady state is reached well before this many periods after the enable
SEQUENCE_START = 30
SEQUENCE_TAIL = 20


def _drive(period, edge, stop, delay, held):
    """PWL points of a rail-to-rail 1.2 V drive whose pulses start at delay in each period; over the interval
    held it stays at its value there (1.2 V for half p, 0 for half n)."""
    points, rise = [(0.0, 0.0)], delay
    while rise < stop:
        points += [(rise, 0.0), (rise + edge, 1.2), (rise + period / 2 - edge, 1.2), (rise + period / 2, 0.0)]
        rise += period
    level = 1.2 if delay == 0 else 0.0
    points = [(time, level if held[0] <= time <= held[1] else value) for time, value in points]
    return " ".join(f"{time:.6g} {value:g}" for time, value in points)


@pytest.mark.parametrize("case", tomllib.loads((ROOT / "tests" / "cases" / "enable_sequence.toml").read_text())["case"],
                         ids=lambda case: case["name"])
def test_enable_and_drive_sequences(design, tmp_path, case):
    deck, setup = benches.power(design, windows=0)
    period, edge = 1 / setup["frequency"], benches.EDGE
    enable = float(re.search(r"(?m)^\.param ten=(\S+)", deck)[1])
    moment = enable + SEQUENCE_START * period
    stop = moment + (case.get("gap_periods", 0) + case.get("hold_periods", 0) + SEQUENCE_TAIL) * period
    if "gap_periods" in case:
        back = moment + case["gap_periods"] * period
        line = (f"ven en vss pwl(0 0 {enable:.6g} 0 {enable + edge:.6g} 1.2 {moment:.6g} 1.2 {moment + edge:.6g} 0 "
                f"{back:.6g} 0 {back + edge:.6g} 1.2)")
        deck = re.sub(r"(?m)^ven .*$", line, deck)
    else:
        held = (moment, moment + case["hold_periods"] * period)
        deck = re.sub(r"(?m)^vin_p .*$", f"vin_p in_p vss pwl({_drive(period, edge, stop, 0.0, held)})", deck)
        deck = re.sub(r"(?m)^vin_n .*$", f"vin_n in_n vss pwl({_drive(period, edge, stop, period / 2, held)})", deck)
    deck = re.sub(r"(?m)^tran (\S+) \S+ 0 (\S+)$", lambda match: f"tran {match[1]} {stop:.6g} 0 {match[2]}", deck)
    benches.run(deck, case["corner"], tmp_path / "run", {"windows": 0, "k": case["k"]}, benches.schematics(design, tmp_path / "cells"))
    (tmp_path / "power.json").write_text(__import__("json").dumps(setup))
    done = subprocess.run([sys.executable, "-m", "aquastack.measure", "power", "--setup", str(tmp_path / "power.json"),
                           "--folder", str(tmp_path / "run")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    stress = float(re.search(r"(?m)^stress_v = (\S+)$", done.stdout)[1])
    print(case["name"], done.stdout.splitlines()[-1])
    if "stress_over_v" in case:
        assert stress > case["stress_over_v"], done.stdout
    else:
        assert stress <= case["stress_at_most_v"], done.stdout


def test_figure_labels_the_full_runs_enable(rendered):
    deck, setup = rendered
    full = float(re.search(r"(?m)^\.param ten=(\S+)", deck)[1])
    # ten carrier periods at 2.4 GHz, not the first window's enable
    assert full == pytest.approx(10 / 2.4e9, rel=1e-5) and setup["enable"] == full
    assert min(setup["enables"]) < 1.2e-9
    label = figures.startup_label(setup)
    assert label.endswith("vdd_main ramps from 0.2 to 2.2 ns, en rises at 4.17 ns")


@pytest.mark.parametrize("change", [lambda setup: setup.pop("enable"), lambda setup: setup.update(ramp=[]),
                                    lambda setup: setup.update(enable="soon")])
def test_figure_label_of_a_setup_without_the_enable_fails(rendered, change):
    setup = dict(rendered[1])
    change(setup)
    with pytest.raises(measure.MeasureError, match=r"power\.json: the ramp and the full run's enable"):
        figures.startup_label(setup, "power.json")


def test_every_start_up_window_holds_its_peak(design, tmp_path):
    """The power bench at typical with its seven windows: each window's worst pair comes after its enable and
    before its last period, so no window ends on a rising envelope."""
    deck, setup = benches.power(design)
    benches.run(deck, "typical", tmp_path / "run", {}, benches.schematics(design, tmp_path / "cells"))
    period = 1 / setup["frequency"]
    names = [device[key] for device in setup["devices"] for key in measure.TERMINALS]
    for index, enable in enumerate(setup["enables"]):
        record = measure.read(tmp_path / "run" / f"window{index}.txt", names)
        volts, device, pair, moment = measure.worst_pair(record, setup["devices"])
        print(f"window {index}: en at {enable * 1e9:.3f} ns, {volts:.4g} V ({device} {pair}) at {moment * 1e9:.3f} ns")
        assert enable < moment < record["time"][-1] - period, (index, moment)


# One step of 1 dB after the top step, enough for the phase of each
AM_PAIR = 2


def _crossings(time, values):
    """Times at which values crosses zero upwards, by linear interpolation."""
    rising = numpy.flatnonzero((values[:-1] < 0) & (values[1:] >= 0))
    return time[rising] - values[rising] * (time[rising + 1] - time[rising]) / (values[rising + 1] - values[rising])


# Points per period of the even grid that the zero crossings are found on, divisible by 3, 5 and 7
CROSSING_POINTS = 420


def _without_harmonics(values):
    """A running mean over a third, a fifth and a seventh of a period in turn, on the even grid: each nulls its
    harmonic and the multiples of it, so the odd harmonics up to the ninth no longer move the zero crossings, and
    the fundamental keeps its shape with the same delay in every signal."""
    for length in (CROSSING_POINTS // 3, CROSSING_POINTS // 5, CROSSING_POINTS // 7):
        values = numpy.convolve(values, numpy.ones(length) / length, mode="valid")
    return values


def _crossing_phase(record, setup, step):
    """The output's phase against the drive in degrees over the step's last two groups, from the zero crossings
    of both, rising and falling edges, with the odd harmonics filtered out in time."""
    period = 1 / setup["frequency"]
    cycles = 2 * setup["group"]
    time = step["end"] - cycles * period + numpy.arange(cycles * CROSSING_POINTS) * (period / CROSSING_POINTS)

    def wave(first, second):
        return _without_harmonics(numpy.interp(time, record["time"], record[first] - record[second]))

    output, drive = wave("v(load_p)", "v(load_n)"), wave("v(in_p)", "v(in_n)")
    time = time[:len(output)]
    lags = []
    for sign in (1, -1):
        ours, theirs = _crossings(time, sign * output), _crossings(time, sign * drive)
        for moment in ours:
            before = theirs[theirs <= moment]
            if len(before):
                lags.append((moment - before[-1]) / period % 1)
    # a crossing of the output after the drive's, as a fraction of a period, is a phase lag; the mean is taken on
    # the circle, so lags on both sides of a whole period average right
    return -math.degrees(float(numpy.angle(numpy.mean(numpy.exp(2j * math.pi * numpy.array(lags))))))


def test_am_pm_of_a_step_pair_by_zero_crossings(design, tmp_path):
    deck, setup = benches.am(design, steps=AM_PAIR)
    benches.run(deck, "typical", tmp_path / "run", {}, benches.schematics(design, tmp_path / "cells"), "am")
    found = measure.am_steps(setup, tmp_path / "run")
    record = measure.read(tmp_path / "run" / "am.txt", ["v(load_p)", "v(load_n)", "v(in_p)", "v(in_n)"])
    crossings = [_crossing_phase(record, setup, step) for step in setup["steps"]]
    # each step's own phase against the drive, then the AM-PM of the pair
    for step, phase in zip(found, crossings):
        assert phase == pytest.approx(step["phase"], abs=1.0)
    by_fft = found[1]["phase"] - found[0]["phase"]
    by_crossings = crossings[1] - crossings[0]
    print(f"AM-PM of the first step: {by_fft:.3f} deg by the FFT, {by_crossings:.3f} deg by the zero crossings")
    assert abs(by_fft) > 1
    assert by_crossings == pytest.approx(by_fft, abs=1.0)


@pytest.fixture(scope="module")
def am_rendered(design):
    return benches.am(design)


def test_am_staircase_follows_the_setup(am_rendered):
    deck, setup = am_rendered
    period = 1 / setup["frequency"]
    source = re.search(r"(?ms)^vmain main_pkg 0 pwl\((.*?)\)$", deck)[1]
    words = source.replace("+", " ").split()
    points = list(zip(words[0::2], words[1::2]))
    # the idle ramp, then the top step's end and two corners for every other step
    assert points[:3] == [("0", "0"), ("2e-10", "0"), ("2.2e-09", "{vmain}")]
    corners = points[3:]
    assert len(corners) == 2 * benches.AM_STEPS - 1
    levels = [float(re.fullmatch(r"\{vmain\*(\S+)\}", level)[1]) for _, level in corners]
    times = [float(time) for time, _ in corners]
    assert levels[0] == 1 and times == sorted(times)
    # each step flat from its start to its end, as the setup says
    assert times[0] == pytest.approx(setup["steps"][0]["end"], rel=1e-8)
    for index, step in enumerate(setup["steps"][1:], 1):
        assert (times[2 * index - 1], times[2 * index]) == pytest.approx((step["start"], step["end"]), rel=1e-8)
        assert levels[2 * index - 1] == levels[2 * index]
    # successive levels at most 1 dB apart, 30 dB in all
    steps = [20 * math.log10(upper / lower) for upper, lower in zip(levels[0::2], levels[2::2])]
    assert max(steps) <= 1 and min(steps) > 0.999 and sum(steps) == pytest.approx(29.985, abs=0.01)
    assert setup["step_db"] == pytest.approx(steps[0], abs=1e-6)
    # every step holds two groups, and the top step settles for 40 periods after the enable
    assert all(step["end"] - step["start"] >= 2 * setup["group"] * period for step in setup["steps"])
    assert setup["steps"][0]["start"] == setup["enable"]
    assert setup["steps"][0]["end"] - setup["enable"] == pytest.approx(40.25 * period, rel=1e-6)


def test_am_corners_keep_off_the_drive_edges(am_rendered):
    # the drive's edges start on whole and half periods; a corner a rounding away from one stops ngspice. The
    # enable is printed to 6 digits, which moves every corner by 1e-5 of a period.
    deck, setup = am_rendered
    period = 1 / setup["frequency"]
    for step in setup["steps"][1:]:
        for time in (step["start"], step["end"]):
            assert (time / period) % 0.5 == pytest.approx(0.25, abs=1e-3)


def test_am_bench_shares_the_power_benchs_board(rendered, am_rendered):
    power, am = rendered[0], am_rendered[0]
    board = power[power.index("lmain main_pkg"):power.index("\n.control")]
    # the top bodies start at the supply's start, which only the power bench's windows move
    unset = re.compile(r"(?m)^(\.nodeset v\(\S+\))=\S+$")
    assert unset.sub(r"\1", board) in unset.sub(r"\1", am)
    for line in (r"\.param k=\S+ vmain=\S+ vgtop=\S+", r"\.param ten=\S+"):
        assert re.search(f"(?m)^{line}", power)[0].split()[1:3] == re.search(f"(?m)^{line}", am)[0].split()[1:3]


@pytest.mark.parametrize("steps, step_db, words", [(1, 1.0, "steps"), (True, 1.0, "steps"), (15, 0, "step_db"),
                                                   (15, 25, "step_db")])
def test_am_bench_refuses_a_bad_staircase(design, steps, step_db, words):
    with pytest.raises(ValueError, match=words):
        benches.am(design, steps=steps, step_db=step_db)


@pytest.mark.parametrize("step_db, ratio", [(1.0, 0.8913), (0.5, 0.9441), (2.0, 0.7944)])
def test_step_ratio_rounds_up(step_db, ratio):
    assert benches.step_ratio(step_db) == ratio
    assert -20 * math.log10(ratio) <= step_db


def test_no_nodeset_on_vss(design):
    for deck in (benches.power(design)[0], benches.am(design, steps=2)[0]):
        assert not re.search(r"(?m)^\.nodeset v\(vss\)", deck)


def test_bodies_name_the_body_and_the_source(rendered):
    _, setup = rendered
    named = {device["name"]: device for device in setup["devices"]}
    for switch in setup["bodies"]:
        assert (switch["body"], switch["source"]) == (named[switch["name"]]["b"], named[switch["name"]]["s"])


def _resistance(line, corner, folder):
    """A winding's resistance at DC and at the carrier's first ten harmonics, from an operating point and an AC
    run of its inductor2 line alone."""
    parameters = line.split(maxsplit=4)[4]
    deck = "\n".join([f"{line.split()[0]} alone", f".temp {spice.CORNERS[corner][1]}",
                      f".include {ROOT / 'models' / 'inductor2.spice'}", f"xl a 0 0 {parameters}",
                      "vac a 0 dc 1 ac 1", ".control", "op", "let rdc = -1/i(vac)", "print rdc",
                      "ac lin 10 2.4g 24g", "let r = real(-1/i(vac))", "set wr_singlescale", "set wr_vecnames",
                      "wrdata resistance.txt r", ".endc", ".end", ""])
    log = spice.run(deck, folder, "resistance")
    dc = float(re.search(r"(?m)^rdc = (\S+)$", log)[1])
    table = numpy.loadtxt(folder / "resistance.txt", skiprows=1)
    return dc, table[:, 1]


def test_winding_losses_against_their_currents_and_resistance(design, tmp_path):
    """Each winding's loss in the split, from the voltage across its resistance, against its current's harmonics
    times the model's own resistance at each, which catches a factor of 2 or a swapped sign. The loads' three
    parts must add up to their v times i, and the whole split balance far inside its 2 %."""
    deck, setup = benches.power(design, windows=0)
    benches.run(deck, "typical", tmp_path / "run", {"windows": 0}, benches.schematics(design, tmp_path / "cells"))
    figures, notes = measure.power(setup, tmp_path / "run")
    print(notes[1], f"balance {figures['split_balance_pct']:+.4f} %")
    assert abs(figures["split_balance_pct"]) < 0.5

    top = netlist.render(design, next(cell for cell in design.cells if cell.primitive == "class_e_pa"))
    period, cycles = 1 / setup["frequency"], setup["fft_cycles"]
    for name in ("xchoke_p", "xint_n"):
        line = re.search(rf"(?m)^{name} .*$", top)[0]
        dc, harmonic = _resistance(line, "typical", tmp_path / name)
        record = measure.read(tmp_path / "run" / "power.txt", [f"i(l.xdut.{name}.lw)"])
        current = measure.harmonics(record["time"], record[f"i(l.xdut.{name}.lw)"], setup["frequency"], cycles,
                                    record["time"][-1])
        resistance = numpy.concatenate(([dc], harmonic, numpy.full(len(current) - 11, harmonic[-1])))
        loss = abs(current[0]) ** 2 * dc + float(numpy.sum(numpy.abs(current[1:]) ** 2 * resistance[1:])) / 2
        print(f"{name}: {figures[f'split_{name}_mw']:.4f} mW in the split, {1e3 * loss:.4f} mW as I^2 R")
        assert figures[f"split_{name}_mw"] == pytest.approx(1e3 * loss, rel=0.01)

    parts = sum(figures[f"split_load_{name}_mw"] for name in ("fundamental", "harmonics", "common"))
    assert figures["split_load_fundamental_mw"] == pytest.approx(10 ** (figures["pout_dbm"] / 10), rel=1e-6)
    names = [name for pair in setup["signals"]["loads"].values() for name in pair]
    record = measure.read(tmp_path / "run" / "power.txt", names)
    start = record["time"][-1] - cycles * period
    loads = sum(measure.average(record["time"], record[voltage] * record[current], start)
                for voltage, current in setup["signals"]["loads"].values())
    assert parts == pytest.approx(1e3 * loads, rel=1e-3)


def test_split_reads_only_what_the_deck_writes(rendered):
    deck, setup = rendered
    split = setup["split"]
    full = re.search(r"(?m)^wrdata power\.txt (.*)$", deck)[1].split()
    saved = re.search(r"(?m)^save all (.*)$", deck)[1].split()
    names = measure.split_names(split)
    assert set(names) <= set(full)
    assert {name for name in names if name.startswith("@")} == set(saved)
    # the windows write no split column
    window = re.search(r"(?m)^\s*wrdata window0\.txt (.*)$", deck)[1].split()
    assert not {name for name in names if name.startswith(("@", "i(l.xdut"))} & set(window)
    parts = {part["name"] for part in split["parts"]}
    assert {"xchoke_p", "xint_p", "xchoke_n", "xint_n", "m1_p", "m2_p", "m1_n", "m2_n", "bottom_wells",
            "damping_vdd_main", "damping_vg_top", "cmim", "bond_out", "bond_vdd_main", "bond_vss",
            "bond_vg_top"} == parts
    assert [part["name"] for part in split["inputs"]] == ["vg_top_source", "gate_drive", "driver_return"]
    assert [part["name"] for part in split["outside"]] == ["damping_vdd_drv", "bond_vdd_drv"]
    # every switch's gate current is read across its own gate resistance
    assert set(split["gates"]) == {setup["halves"][half][level] for half in "pn" for level in ("bottom", "top")}


def test_split_drain_current_by_kirchhoff(rendered):
    _, setup = rendered
    m2 = next(part for part in setup["split"]["parts"] if part["name"] == "m2_p")
    drain = m2["terms"][0]
    assert (drain["plus"], drain["minus"]) == ("v(xdut.d_p)", "v(xdut.int_p)")
    assert sorted(map(tuple, drain["currents"])) == [(-1, "@r.xdut.xcore.xcseries_p.r1[i]"),
                                                    (-1, "@r.xdut.xcore.xcshunt_p.r1[i]"),
                                                    (-1, "i(l.xdut.xchoke_p.lw)")]


def test_split_fails_on_a_device_whose_current_it_cant_read():
    leaves = [{"name": "xdut.xm2", "model": "sg13_lv_nmos", "nodes": ["v(d)", "v(g)", "v(s)", "v(b)"]},
              {"name": "xdut.xtrap", "model": "rsil", "nodes": ["v(d)", "v(x)", "v(x)"]},
              {"name": "xdut.xchoke", "model": "inductor2", "nodes": ["v(d)", "v(vdd)", "0"]}]
    assert benches._into("v(g)", leaves, set()) == [[-1, "xdut.xm2"]]
    with pytest.raises(description.DescriptionError, match=r"xdut\.xtrap: the bench can't read its current at v\(d"):
        benches._into("v(d)", leaves, {"xdut.xm2"})


def test_switch_losses_against_ammeters(design, tmp_path):
    """Each switch's loss in the split, from Kirchhoff's law and the gate resistance, against the power into the
    device's four terminals through zero-volt sources that this test alone puts in its copy of the cells, and the
    bottom wells' share against ammeters in their well terminals."""
    deck, setup = benches.power(design, windows=0)
    switches = [f"xdut.xcore.xpair_{half}.x{level}" for half in "pn" for level in ("bottom", "top")]
    terminals = ("d", "g", "s", "b", "w")
    ammeters = [f"i(v.{path}.vprobe_{terminal})" for path in switches for terminal in terminals]
    deck = deck.replace("wrdata power.txt ", f"wrdata power.txt {' '.join(ammeters)} ", 1)
    cells = benches.schematics(design, tmp_path / "cells")
    for path in cells:
        if path.stem in ("isolated_switch_top", "isolated_switch_bottom"):
            text = path.read_text()
            assert "\nXM1 d g s b " in text and "\nXD1 b w sub " in text
            probes = "".join(f"\nvprobe_{terminal} {terminal} {terminal}m 0" for terminal in terminals)
            path.write_text(text.replace("\nXM1 d g s b ", f"{probes}\nXM1 dm gm sm bm ")
                            .replace("\nXD1 b w sub ", "\nXD1 b wm sub "))
    benches.run(deck, "typical", tmp_path / "run", {"windows": 0}, cells)
    figures, _ = measure.power(setup, tmp_path / "run")

    named = {device["name"]: device for device in setup["devices"]}
    names = ammeters + measure.split_names(setup["split"]) + [named[f"{path}.xm1"][key] for path in switches
                                                             for key in "dgsb"]
    record = measure.read(tmp_path / "run" / "power.txt", list(dict.fromkeys(names)))
    start = record["time"][-1] - setup["fft_cycles"] / setup["frequency"]
    wells = 0.0
    for path in switches:
        device = named[f"{path}.xm1"]
        current = {terminal: record[f"i(v.{path}.vprobe_{terminal})"] for terminal in terminals}
        gate = measure.gate_current(record, setup["split"]["gates"][device["name"]], "")
        assert numpy.max(numpy.abs(gate - current["g"])) < 1e-4 * numpy.max(numpy.abs(current["g"]))
        power = measure.average(record["time"], sum(measure.signal(record, device[terminal]) * current[terminal]
                                                    for terminal in "dgsb"), start)
        level = "m1" if path.endswith("bottom") else "m2"
        part = figures[f"split_{level}_{path.split('xpair_')[1][0]}_mw"]
        print(f"{path}: {part:.4f} mW in the split, {1e3 * power:.4f} mW into its terminals")
        assert part == pytest.approx(1e3 * power, rel=1e-3)
        if level == "m1":
            wells += measure.average(record["time"], (record["v(vg_top)"] - record["v(vss)"]) * current["w"], start)
    assert figures["split_bottom_wells_mw"] == pytest.approx(1e3 * wells, rel=0.02, abs=1e-4)
