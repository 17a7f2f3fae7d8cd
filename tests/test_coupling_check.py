import math
import time

import numpy
import pytest

from aquastack import spice
from aquastack.design import check
from aquastack.design.check import CheckError, DEVELOPMENT, TOLERANCE, coupling_check, fundamental
from aquastack.design.coupled import CouplingError, coupled


def test_development_values_keep_the_winding_voltages(tmp_path):
    start = time.monotonic()
    result = coupling_check(DEVELOPMENT, 0.7, "typical", tmp_path)
    elapsed = time.monotonic() - start
    before, after = result.uncoupled, result.coupled
    report = (f"N = {result.ratio.n:.3f} at {result.ratio.phase_deg['p']:.1f} deg, "
              f"choke {result.choke * 1e9:.3f} nH, int {result.int * 1e9:.3f} nH, "
              f"changes {', '.join(f'{name} {100 * change:+.2f} %' for name, change in result.changes.items())}, "
              f"Pout {1e3 * before.pout_w:.1f} to {1e3 * after.pout_w:.1f} mW, "
              f"drain peak {before.drain_peak_v:.2f} to {after.drain_peak_v:.2f} V, {elapsed:.1f} s")
    print(report)
    assert result.largest_change < TOLERANCE, report
    assert 0.5 < result.ratio.n < 3, report
    assert result.ratio.halves["p"] == pytest.approx(result.ratio.halves["n"], rel=1e-3), report
    assert abs(result.ratio.phase_deg["p"]) < 20, report
    assert result.choke < DEVELOPMENT["choke"] and result.int < DEVELOPMENT["int"], report
    assert max(before.settling_db, after.settling_db) < check.SETTLED_DB, report

    # output power and supply current a second way, from the uncoupled run's waveforms
    waves = check.read_waves(tmp_path / "uncoupled" / "waves.txt")
    frequency, group, rload = 2.4e9, check.RUN["group"], check.PACKAGE["rload"]
    grid = waves["time"][-1] - group / frequency * numpy.arange(1, 1000 * group + 1) / (1000 * group)

    def average(signal):
        return numpy.mean(numpy.interp(grid, waves["time"], signal))

    harmonics, fundamentals = 0.0, 0.0
    for half in "pn":
        load = waves[f"v(out_{half})"]
        levels = [abs(fundamental(waves["time"], load, order * frequency, order * group)) for order in range(1, 31)]
        harmonics += average(load) ** 2 / rload + sum(level ** 2 for level in levels) / (2 * rload)
        fundamentals += levels[0] ** 2 / (2 * rload)
    assert harmonics == pytest.approx(before.load_power_w, rel=0.02), report
    assert fundamentals == pytest.approx(before.pout_w, rel=0.01), report
    chokes = -average(waves["i(lchoke_p)"] + waves["i(lchoke_n)"])
    assert chokes == pytest.approx(before.supply_current_a, rel=0.005), report


def test_fundamental_of_a_known_waveform():
    frequency = 2.4e9
    # uneven steps, as ngspice writes them around the drive's breakpoints
    steps = numpy.resize([0.7e-12, 1.3e-12, 1.0e-12], 6000)
    time_points = numpy.concatenate([[0.0], numpy.cumsum(steps)])
    phase = 2 * math.pi * frequency * time_points
    signal = 0.3 + 1.7 * numpy.cos(phase + 0.4) + 0.5 * numpy.cos(2 * phase - 1.0)
    found = fundamental(time_points, signal, frequency, 10)
    assert abs(found) == pytest.approx(1.7, rel=1e-4)
    assert math.atan2(found.imag, found.real) == pytest.approx(0.4, abs=1e-4)


@pytest.mark.parametrize("cycles", [0, -1, 2.5, "10", 15])
def test_fundamental_rejects_a_bad_cycle_count(cycles):
    time_points = numpy.linspace(0, 6e-9, 6001)
    signal = numpy.cos(2 * math.pi * 2.4e9 * time_points)
    # 6 ns holds 14.4 cycles, so 15 no longer fits
    assert abs(fundamental(time_points, signal, 2.4e9, 14)) == pytest.approx(1, rel=1e-4)
    with pytest.raises(CheckError, match="cycles"):
        fundamental(time_points, signal, 2.4e9, cycles)


def test_fundamental_rejects_a_short_or_broken_record():
    time_points = numpy.linspace(0, 1e-9, 1001)
    signal = numpy.cos(2 * math.pi * 2.4e9 * time_points)
    with pytest.raises(CheckError, match="cycles"):
        fundamental(time_points, signal, 2.4e9, 3)
    with pytest.raises(CheckError, match="signal"):
        fundamental(time_points, signal[:-1], 2.4e9, 2)
    broken = signal.copy()
    broken[10] = numpy.nan
    with pytest.raises(CheckError, match="signal"):
        fundamental(time_points, broken, 2.4e9, 2)


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no such waveform file"):
        check.read_waves(tmp_path / "waves.txt")


def test_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time v(vdd_main) i(vmain)\n 0 1.4 0\n 1e-12 1.4 *garbled*\n")
    with pytest.raises(spice.SpiceError, match="unreadable"):
        check.read_waves(path)
    path.write_text(" time v(vdd_main) i(vmain)\n 0 1.4 0\n 1e-12 1.4 -0.1\n")
    with pytest.raises(spice.SpiceError, match="no vector"):
        check.read_waves(path)


def test_bench_couples_each_half_with_aiding_dots():
    deck = check.bench(DEVELOPMENT, 0.7, "typical")
    lines = deck.splitlines()
    for half in "pn":
        assert f"kwinding_{half} lchoke_{half} lint_{half} 0.7" in lines
        assert any(line.startswith(f"lchoke_{half} d_{half} ") for line in lines)
        assert any(line.startswith(f"lint_{half} int_{half} ") for line in lines)
    assert not any(line.startswith("kwinding") for line in check.bench(DEVELOPMENT, None, "typical").splitlines())


@pytest.mark.parametrize("first, second", [("choke_p", "int_n"), ("int_n", "choke_p")])
def test_largest_change_either_way(first, second):
    before = dict.fromkeys(check.WINDINGS, 1.0 + 0j)
    after = {**before, first: 1.03 + 0j, second: 0.9 + 0j}
    changes, largest = check.voltage_changes(before, after)
    assert largest == pytest.approx(0.1)
    assert changes[first] == pytest.approx(0.03)


def test_wrong_winding_direction_gives_negative_n():
    current = {"choke_p": 0.04 + 0.03j, "int_p": -0.045 - 0.034j, "choke_n": -0.04 - 0.03j, "int_n": 0.045 + 0.034j}
    figures = dict.fromkeys(("pout_w", "load_power_w", "drain_peak_v", "int_peak_v", "top_vds_peak_v", "supply_current_a",
                             "supply_power_w", "drain_efficiency", "settling_db"), 1.0)
    measured = check.Measured(k=None, values={}, current=current, voltage={}, output=1 + 0j, stress_v=1.0,
                              stress_pair="none", **figures)
    ratio = check.n_from_run(measured)
    assert ratio.n < 0
    with pytest.raises(CouplingError, match="n"):
        coupled(2.3e-9, 1.3e-9, ratio.n, 0.7)


@pytest.mark.parametrize("name, change", [
    ("choke", {"choke": None}),
    ("choke", {"choke": -2.3e-9}),
    ("vdd_main", {"vdd_main": 2.0 + 1e-9}),
    ("vdd_main", {"vdd_main": "1.4 V"}),
    ("vg_top", {"vg_top": 2.4 + 1e-9}),
    ("bottom_fingers", {"bottom_fingers": 99}),
    ("top_fingers", {"top_fingers": 0}),
    ("group", {"cycles": 9, "group": 5}),
    ("int_q", {"int_q": 0}),
    ("shunt_cap", {"shunt_cap": 1e-12}),
])
def test_values_rejected(name, change):
    with pytest.raises(CheckError, match=name):
        check.resolve({**DEVELOPMENT, **change})


def test_missing_value_is_named():
    values = dict(DEVELOPMENT)
    del values["series"]
    with pytest.raises(CheckError, match="series: missing"):
        check.resolve(values)
    with pytest.raises(CheckError, match="values"):
        check.resolve([("choke", 2.3e-9)])


@pytest.mark.parametrize("k", [1.0, 0.0, -0.7, None, "0.7"])
def test_coupling_check_rejects_k(tmp_path, k):
    with pytest.raises(CheckError, match="k"):
        coupling_check(DEVELOPMENT, k, "typical", tmp_path)
    assert not any(tmp_path.iterdir())


def test_coupling_check_rejects_corner_and_tolerance(tmp_path):
    with pytest.raises(CheckError, match="corner"):
        coupling_check(DEVELOPMENT, 0.7, "nominal", tmp_path)
    with pytest.raises(CheckError, match="tolerance"):
        coupling_check(DEVELOPMENT, 0.7, "typical", tmp_path, tolerance=-0.05)


def stage_nodes(drain_p=3.0, drain_n=3.0, middle=1.4, vg_top=2.0, dip=-0.1):
    """Node records of a stage: one sample at the drain peak and one where int dips below ground."""
    def record(peak):
        return numpy.array([peak, 0.0])
    return {"vss": numpy.zeros(2), "vg_top": numpy.full(2, vg_top), "vg_top_bounce": numpy.zeros(2),
            "drive_p": numpy.array([0.0, 1.2]), "drive_n": numpy.array([0.0, 1.2]),
            "int_p": numpy.array([middle, dip]), "int_n": numpy.array([middle, dip]),
            "d_p": record(drain_p), "d_n": record(drain_n)}


def test_worst_pair_takes_the_larger_half_in_either_order():
    assert check.worst_pair(stage_nodes(drain_p=3.9, drain_n=3.5)) == (pytest.approx(2.5), "M2 p drain to source")
    assert check.worst_pair(stage_nodes(drain_p=3.5, drain_n=3.9)) == (pytest.approx(2.5), "M2 n drain to source")


def test_scaled_pairs_keep_the_gate_bias_fixed():
    nodes = stage_nodes(drain_p=3.0, drain_n=3.0, middle=1.4)
    # at twice the supply the drain reaches 6 V, 4 V over vg_top; at half of it vg_top to int at the dip,
    # which does not scale, is the largest
    assert check.worst_pair(nodes, 2.0) == (pytest.approx(4.0), "M2 p gate to drain")
    assert check.worst_pair(nodes, 0.5) == (pytest.approx(2.05), "M2 p gate to source")


class Run:
    def __init__(self, nodes, vdd_main):
        self.nodes, self.values = nodes, {"vdd_main": vdd_main}


def test_supply_for_meets_the_target_by_hand():
    # drain to gate is 3 s - 2 V at s times the run's supply, over drain to source (1.6 s) from s = 1.43 on,
    # so 2.3 V is reached at s = 4.3 / 3
    assert check.supply_for(Run(stage_nodes(), 1.0), 2.3, 2.0) == pytest.approx(4.3 / 3, rel=1e-6)
    assert check.supply_for(Run(stage_nodes(), 0.5), 2.3, 2.0) == pytest.approx(0.5 * 4.3 / 3, rel=1e-6)


def test_supply_for_stops_at_the_highest_and_fails_below_a_tenth():
    assert check.supply_for(Run(stage_nodes(), 1.0), 2.3, 1.2) == 1.2
    with pytest.raises(check.CheckError, match="even at a tenth"):
        check.supply_for(Run(stage_nodes(vg_top=2.5), 1.0), 2.3, 2.0)


def test_bounce_on_the_gate_bias_scales_with_the_stage():
    nodes = stage_nodes(drain_p=1.0, drain_n=1.0, middle=0.4, dip=0.0)
    nodes["vg_top_bounce"] = numpy.array([0.0, 0.3])
    nodes["d_p"] = nodes["d_n"] = numpy.array([1.0, 0.05])
    # vg_top peaks at 2.3 V where int is 0; at half the supply the bounce halves too
    assert check.worst_pair(nodes) == (pytest.approx(2.3), "M2 p gate to source")
    assert check.worst_pair(nodes, 0.5) == (pytest.approx(2.15), "M2 p gate to source")
