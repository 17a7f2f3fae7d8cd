"""The am bench's measurement on synthetic sweeps, where the answer is known, and the range rule by hand."""

import json
import math

import numpy
import pytest

from aquastack import benches, measure

FREQUENCY = 2.4e9
PERIOD = 1 / FREQUENCY
POINTS = 128
HOLD = 10
RAMP = 2
# 20 log10 of the ratio of the bench's 1 dB step, just under 1 dB
RATIO = benches.step_ratio(1.0)


def ladder(top, count, ratio=RATIO):
    return [top * ratio ** index for index in range(count)]


class Sweep:
    """A synthetic am run: per step a supply, an output amplitude and phase against the drive, and optionally a
    drift in dB per group of cycles over the whole step (positive grows towards the step's end, negative falls);
    ramps of RAMP cycles between the steps.

    droop tilts each step's supply over its hold, as a fraction of its level per period, so that its mean over
    the last two groups is its level times (1 - droop times a group). ramp_inside lists each step from the end
    of the one before, its ramp included. shifts delays the drive of each step by that many points of the grid,
    with the output delayed as much, so the phase against the drive stays as given."""

    def __init__(self, folder, supplies, amplitudes, phases=None, drifts=None):
        self.folder = folder
        self.supplies = list(supplies)
        self.amplitudes = list(amplitudes)
        self.phases = list(phases) if phases is not None else [0.0] * len(self.supplies)
        self.drifts = list(drifts) if drifts is not None else [0.0] * len(self.supplies)
        self.shifts = [0] * len(self.supplies)
        self.group = 5
        self.hold = HOLD
        self.cut = None
        self.droop = 0.0
        self.ramp_inside = False

    def holds(self):
        found, start = [], 1 * PERIOD
        for _ in self.supplies:
            found.append((start, start + self.hold * PERIOD))
            start += (self.hold + RAMP) * PERIOD
        return found

    def setup(self):
        holds = self.holds()
        steps = [{"start": start, "end": end} for start, end in holds]
        if self.ramp_inside:
            for index in range(1, len(steps)):
                steps[index]["start"] = holds[index - 1][1]
        return {"bench": "am", "frequency": FREQUENCY, "group": self.group, "file": "am.txt",
                "signals": {"supply": "v(main_pkg)", "output": ["v(load_p)", "v(load_n)"],
                            "drive": ["v(in_p)", "v(in_n)"]},
                "steps": steps, "bodies": [{"name": "xtop_p", "body": "v(b_top_p)", "source": "v(int_p)"}]}

    def write(self):
        setup = self.setup()
        holds = self.holds()
        stop = holds[-1][1] if self.cut is None else self.cut
        time = numpy.arange(round(stop / PERIOD * POINTS) + 1) * (PERIOD / POINTS)
        starts = numpy.array([start for start, _ in holds])
        ends = numpy.array([end for _, end in holds])
        # the step in force, and how far into the ramp towards the next one
        index = numpy.clip(numpy.searchsorted(starts, time, side="right") - 1, 0, len(starts) - 1)
        into = numpy.clip((time - ends[index]) / (RAMP * PERIOD), 0, 1)
        after = numpy.minimum(index + 1, len(starts) - 1)
        # periods before the end of the step in force, zero on its ramp
        before_end = numpy.minimum(time - ends[index], 0) / PERIOD

        def level(values):
            values = numpy.asarray(values, float)
            return values[index] + (values[after] - values[index]) * into

        drift = numpy.asarray(self.drifts)[index] * before_end / self.group
        amplitude = level(self.amplitudes) * 10 ** (drift / 20)
        angle = 2 * math.pi * FREQUENCY * time
        # the drive moves to its next delay halfway down the ramp, away from the measured groups
        moved = numpy.clip(numpy.searchsorted(starts - RAMP * PERIOD / 2, time, side="right") - 1, 0, len(starts) - 1)
        delay = numpy.asarray(self.shifts)[moved]
        output = amplitude * numpy.sin(angle + numpy.radians(level(self.phases) - 360 * delay / POINTS))
        # a square drive whose fundamental is near sin(angle); the quarter point keeps every edge between the same
        # two points of the grid, so that rounding moves no edge
        drive = numpy.where((time / PERIOD + (0.25 - delay) / POINTS) % 1 < 0.5, 1.2, 0.0)
        # each ramp ends where the next hold starts, its droop included, so the supply has no step
        levels = numpy.asarray(self.supplies, float)
        supply = numpy.where(time <= ends[index], levels[index] * (1 + self.droop * before_end),
                             levels[index] + (levels[after] * (1 - self.droop * self.hold) - levels[index]) * into)
        waves = {"v(b_top_p)": 0 * time + 0.02, "v(int_p)": 0 * time, "v(main_pkg)": supply,
                 "v(load_p)": output / 2 + 0.1, "v(load_n)": -output / 2 + 0.1, "v(in_p)": drive, "v(in_n)": 1.2 - drive}
        names = ["time"] + list(waves)
        numpy.savetxt(self.folder / "am.txt", numpy.column_stack([time] + list(waves.values())), fmt="%.12e",
                      header=" ".join(names), comments="")
        (self.folder / "am.json").write_text(json.dumps(setup))

    def run(self):
        self.write()
        return measure.run("am", self.folder / "am.json", self.folder, {})

    def steps(self):
        self.write()
        return measure.am_steps(self.setup(), self.folder)


def linear(top=1.4, count=18, offset=0.2, ratio=RATIO):
    supplies = ladder(top, count, ratio)
    return supplies, [supply + offset for supply in supplies]


def fit_residual_db(supplies, amplitudes):
    """The worst distance from numpy's own least-squares line, a second reading of the fit."""
    slope, intercept = numpy.polyfit(supplies, amplitudes, 1)
    return float(numpy.max(numpy.abs(20 * numpy.log10(numpy.asarray(amplitudes) / (slope * numpy.asarray(supplies)
                                                                                    + intercept)))))


def bent(supplies, amplitudes, index, target):
    """The amplitudes with the one at index scaled so that numpy's fit over them all puts it target dB off."""
    low, high = 1.0, 1.5
    for _ in range(80):
        middle = (low + high) / 2
        trial = list(amplitudes)
        trial[index] *= middle
        if fit_residual_db(supplies, trial) < target:
            low = middle
        else:
            high = middle
    trial = list(amplitudes)
    trial[index] *= low
    return trial


# The range rule

def test_offset_line_of_the_review_with_both_sweep_ends():
    # A = V + 0.2 from 1.4 V in steps of exactly 1 dB (design review R4-2)
    supplies = [1.4 * 10 ** (-index / 20) for index in range(18)]
    amplitudes = [supply + 0.2 for supply in supplies]
    # cut 12 dB down in supply: 13 steps
    count = measure.am_range(supplies[:13], amplitudes[:13])
    assert count == 13
    assert 20 * math.log10(amplitudes[0] / amplitudes[12]) == pytest.approx(9.25, abs=0.05)
    # swept until the amplitude is 12 dB down: 17 dB of supply
    last = next(index for index, amplitude in enumerate(amplitudes) if amplitude <= amplitudes[0] / 10 ** 0.6)
    assert last == 17
    count = measure.am_range(supplies[:last + 1], amplitudes[:last + 1])
    assert 20 * math.log10(amplitudes[0] / amplitudes[count - 1]) == pytest.approx(12.1, abs=0.05)


def test_offset_line_measured_whole(tmp_path):
    supplies, amplitudes = linear()
    figures, notes = Sweep(tmp_path, supplies, amplitudes).run()
    assert figures["range_steps"] == 18 and figures["range_db"] == pytest.approx(12.1, abs=0.05)
    assert figures["past_range_steps"] == 0
    assert len(notes) == 18 and notes[0].startswith("step 0: supply 1.4 V, amplitude 1.6 V")


def test_offset_line_cut_in_supply_fails(tmp_path):
    supplies, amplitudes = linear(count=13)
    with pytest.raises(measure.MeasureError, match=r"stops at step 12 with the amplitude 9\.2\d+ dB below"):
        Sweep(tmp_path, supplies, amplitudes).run()


def test_proportional_sweep_by_hand(tmp_path):
    # A = 2.5 V: the range is the whole sweep and reads 20 log10 of the end supplies' ratio
    supplies = ladder(1.05, 15)
    figures, _ = Sweep(tmp_path, supplies, [2.5 * supply for supply in supplies]).run()
    assert figures["range_db"] == pytest.approx(20 * math.log10(supplies[0] / supplies[-1]), abs=1e-3)
    assert figures["range_db"] == pytest.approx(14 * 0.9995, abs=1e-3)
    assert figures["top_supply_v"] == pytest.approx(1.05, rel=1e-6)
    assert figures["range_bottom_v"] == pytest.approx(supplies[-1], rel=1e-6)


@pytest.mark.parametrize("where", ["top", "bottom"])
@pytest.mark.parametrize("target, whole", [(0.99, True), (1.01, False)], ids=["under", "past"])
def test_bend_just_under_and_past_one_db(tmp_path, where, target, whole):
    supplies, amplitudes = linear(top=1.05, count=15, offset=-0.05)
    index = 0 if where == "top" else len(supplies) - 1
    # the one step raised, so the amplitude still falls by more than 12 dB
    amplitudes = bent(supplies, amplitudes, index, target)
    assert fit_residual_db(supplies, amplitudes) == pytest.approx(target, abs=1e-6)
    figures, notes = Sweep(tmp_path, supplies, amplitudes).run()
    # past 1 dB the whole sweep is no range; without its bottom step the line fits again, whichever end was bent
    assert figures["range_steps"] == (15 if whole else 14)
    assert notes[-1].endswith("outside the range") != whole


def test_phase_wrapping_through_180_degrees(tmp_path):
    supplies, amplitudes = linear(top=1.05, count=15, offset=-0.05)
    phases = [170 + 3 * index for index in range(15)]
    phases = [(phase + 180) % 360 - 180 for phase in phases]
    assert min(phases) < -150 and max(phases) > 150
    figures, _ = Sweep(tmp_path, supplies, amplitudes, phases).run()
    assert figures["ampm_deg"] == pytest.approx(42, abs=0.01)


def test_ampm_only_over_the_range(tmp_path):
    supplies, amplitudes = linear(top=1.05, count=15, offset=-0.05)
    # the bottom step falls off the line, and its phase with it
    amplitudes[-1] *= 0.7
    phases = [10.0] * 14 + [60.0]
    phases[3] = 4.0
    figures, _ = Sweep(tmp_path, supplies, amplitudes, phases).run()
    assert figures["range_steps"] == 14 and figures["ampm_deg"] == pytest.approx(6, abs=0.01)


def test_range_ends_inside_the_sweep_by_hand(tmp_path):
    # exactly on a line for ten steps, then halving at every step: the range is the first ten steps, and its
    # figure is the top amplitude over the tenth's, not over the sweep's last
    supplies = ladder(1.05, 14)
    amplitudes = [2 * supply - 0.1 for supply in supplies[:10]]
    amplitudes += [amplitudes[-1] * 0.5 ** (index + 1) for index in range(4)]
    assert fit_residual_db(supplies[:10], amplitudes[:10]) < 1e-9 and fit_residual_db(supplies[:11],
                                                                                      amplitudes[:11]) > 1
    figures, notes = Sweep(tmp_path, supplies, amplitudes).run()
    assert figures["range_steps"] == 10 and figures["past_range_steps"] == 4
    assert figures["range_db"] == pytest.approx(20 * math.log10(amplitudes[0] / amplitudes[9]), abs=1e-3)
    assert figures["range_db"] == pytest.approx(9.83, abs=0.01)
    assert figures["depth_db"] == pytest.approx(20 * math.log10(amplitudes[0] / amplitudes[-1]), abs=1e-3)
    assert figures["range_bottom_v"] == pytest.approx(supplies[9], rel=1e-6)
    assert notes[9].endswith("dB") and notes[10].endswith("outside the range")


def test_step_supply_is_the_mean_of_its_last_two_groups(tmp_path):
    # each listed step holds its ramp from the step before, and its supply droops by 0.2 % a period over the
    # hold: over the last two groups of 5 periods the mean is its level times (1 - 0.002 x 5)
    supplies, amplitudes = linear(top=1.05, count=15, offset=-0.05)
    sweep = Sweep(tmp_path, supplies, amplitudes)
    sweep.ramp_inside, sweep.droop = True, 0.002
    assert sweep.setup()["steps"][3]["start"] == sweep.holds()[2][1]
    found = sweep.steps()
    assert [step["supply"] for step in found] == pytest.approx([supply * 0.99 for supply in supplies], rel=1e-6)
    figures, _ = sweep.run()
    assert figures["top_supply_v"] == pytest.approx(1.05 * 0.99, rel=1e-6)
    assert figures["range_bottom_v"] == pytest.approx(supplies[-1] * 0.99, rel=1e-6)


def test_phase_is_taken_against_each_steps_drive(tmp_path):
    # the drive moves by up to 14 points of the 128-point grid (39.4 degrees) from step to step, and the output
    # with it, while the phase against the drive turns by 0.5 degrees a step: AM-PM is 7 degrees by hand
    supplies, amplitudes = linear(top=1.05, count=15, offset=-0.05)
    phases = [0.5 * index for index in range(15)]
    sweep = Sweep(tmp_path, supplies, amplitudes, phases)
    sweep.shifts = [0, 7, 3, 12, 5, 9, 1, 14, 4, 10, 2, 8, 6, 11, 13]
    found = sweep.steps()
    assert [step["phase"] - found[0]["phase"] for step in found] == pytest.approx(phases, abs=0.01)
    figures, _ = sweep.run()
    assert figures["ampm_deg"] == pytest.approx(7.0, abs=0.01)


@pytest.mark.parametrize("first, second", [(0.04, 0.02), (0.02, 0.04)])
def test_worst_settling_in_both_orders(tmp_path, first, second):
    supplies, amplitudes = linear(top=1.05, count=15, offset=-0.05)
    drifts = [0.0] * 15
    drifts[2], drifts[9] = first, second
    figures, _ = Sweep(tmp_path, supplies, amplitudes, drifts=drifts).run()
    assert figures["settling_db"] == pytest.approx(0.04, abs=1e-4)


# Sweeps the measurement refuses

# a step that still grows (positive drift) or still falls (negative) between its last two groups
@pytest.mark.parametrize("drift, fails", [(0.049, False), (0.051, True), (-0.049, False), (-0.051, True)])
def test_range_step_settled_just_inside_and_past(tmp_path, drift, fails):
    supplies, amplitudes = linear(top=1.05, count=15, offset=-0.05)
    drifts = [0.0] * 15
    drifts[6] = drift
    sweep = Sweep(tmp_path, supplies, amplitudes, drifts=drifts)
    if fails:
        with pytest.raises(measure.MeasureError, match=r"step 6 of the range changes by 0\.051 dB"):
            sweep.run()
    else:
        assert sweep.run()[0]["settling_db"] == pytest.approx(0.049, abs=1e-4)


@pytest.mark.parametrize("drift", [0.2, -0.2])
def test_unsettled_step_outside_the_range_is_the_figure(tmp_path, drift):
    supplies, amplitudes = linear(top=1.05, count=15, offset=-0.05)
    amplitudes[-1] *= 0.7
    drifts = [0.0] * 14 + [drift]
    figures, _ = Sweep(tmp_path, supplies, amplitudes, drifts=drifts).run()
    assert figures["range_steps"] == 14 and figures["settling_db"] == pytest.approx(0.2, abs=1e-3)


@pytest.mark.parametrize("count", [15, 10], ids=["the whole sweep", "inside the sweep"])
def test_last_step_of_the_range_alone_unsettled_fails(tmp_path, count):
    supplies = ladder(1.05, 15)
    amplitudes = [2 * supply - 0.1 for supply in supplies[:count]]
    amplitudes += [amplitudes[-1] * 0.5 ** (index + 1) for index in range(15 - count)]
    drifts = [0.0] * 15
    drifts[count - 1] = 0.06
    sweep = Sweep(tmp_path, supplies, amplitudes, drifts=drifts)
    with pytest.raises(measure.MeasureError, match=rf"step {count - 1} of the range changes by 0\.06\d* dB"):
        sweep.run()
    # the same drift one step past the range's end is no fault of the range
    if count < 15:
        drifts[count - 1], drifts[count] = 0.0, 0.06
        figures, _ = Sweep(tmp_path, supplies, amplitudes, drifts=drifts).run()
        assert figures["range_steps"] == count and figures["settling_db"] == pytest.approx(0.06, abs=1e-3)


@pytest.mark.parametrize("step_db, fails", [(0.9995, False), (1.001, True), (1.1, True)])
def test_supply_steps_apart(tmp_path, step_db, fails):
    supplies = ladder(1.05, 16)
    ratio = 10 ** (-step_db / 20)
    supplies[8:] = [supplies[7] * ratio ** (index + 1) for index in range(8)]
    sweep = Sweep(tmp_path, supplies, [2 * supply - 0.1 for supply in supplies])
    if fails:
        with pytest.raises(measure.MeasureError, match=rf"steps 7 and 8 are {step_db:.4g} dB of supply apart"):
            sweep.run()
    else:
        sweep.run()


def test_supply_that_does_not_fall_fails(tmp_path):
    supplies = ladder(1.05, 15)
    supplies[4] = supplies[3]
    with pytest.raises(measure.MeasureError, match=r"step 4: its supply of 0\.7\d+ V is not between 0 and step 3"):
        Sweep(tmp_path, supplies, [2 * supply for supply in supplies]).run()


@pytest.mark.parametrize("depth, fails", [(11.99, True), (12.01, False), (11.0, True)])
def test_sweep_depth_just_short_and_past(tmp_path, depth, fails):
    supplies = ladder(1.05, 15)
    amplitudes = list(numpy.linspace(2.0, 2.0 / 10 ** (depth / 20), 15))
    sweep = Sweep(tmp_path, supplies, amplitudes)
    if fails:
        with pytest.raises(measure.MeasureError, match=rf"stops at step 14 with the amplitude {depth:.4g} dB below"):
            sweep.run()
    else:
        assert sweep.run()[0]["depth_db"] == pytest.approx(depth, abs=1e-3)


def test_missing_step_fails(tmp_path):
    supplies, amplitudes = linear(top=1.05, count=15, offset=-0.05)
    sweep = Sweep(tmp_path, supplies, amplitudes)
    sweep.cut = sweep.setup()["steps"][13]["end"] + PERIOD
    with pytest.raises(measure.MeasureError, match=r"step 14 \(.*\) is missing"):
        sweep.run()


@pytest.mark.parametrize("hold, fails", [(10, False), (9.99, True)])
def test_step_too_short_for_two_groups(tmp_path, hold, fails):
    supplies, amplitudes = linear(top=1.05, count=15, offset=-0.05)
    sweep = Sweep(tmp_path, supplies, amplitudes)
    sweep.hold = hold
    if fails:
        with pytest.raises(measure.MeasureError, match=r"step 0 holds 9\.99 cycles, too short for two groups of 5"):
            sweep.run()
    else:
        sweep.run()


@pytest.mark.parametrize("damage, words", [
    (lambda lines: lines.__setitem__(3500, lines[3500].replace("e", "x", 1)), r"step 2: line 3501 holds a word"),
    (lambda lines: lines.__setitem__(3500, " ".join(lines[3500].split()[:3])), r"step 2: line 3501 has 3 numbers"),
    (lambda lines: lines.__setitem__(3500, lines[3500].rsplit(" ", 1)[0] + " nan"), r"step 2: v\(in_n\) is nan"),
    (lambda lines: lines.__setitem__(0, lines[0].replace("v(load_n)", "v(load_m)")), r"no column 'v\(load_n\)'"),
], ids=["word", "short line", "nan", "header"])
def test_garbled_waveform_names_the_step(tmp_path, damage, words):
    supplies, amplitudes = linear(top=1.05, count=15, offset=-0.05)
    sweep = Sweep(tmp_path, supplies, amplitudes)
    sweep.write()
    path = tmp_path / "am.txt"
    lines = path.read_text().splitlines()
    # line 3501 of the file is time point 3499, 27.3 periods in, inside step 2 (25 to 35 periods)
    damage(lines)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match=words):
        measure.run("am", tmp_path / "am.json", tmp_path, {})


@pytest.mark.parametrize("change, words", [
    (lambda setup: setup.pop("steps"), "no key 'steps'"),
    (lambda setup: setup.update(steps=[{"start": 0, "end": 1e-8}]), "two steps or more"),
    (lambda setup: setup["steps"][3].update(end="late"), r"steps\[3\]: end: expected a time"),
    (lambda setup: setup["steps"][3].update(end=setup["steps"][3]["start"]), r"steps\[3\]: ends at"),
    (lambda setup: setup["steps"][3].update(start=setup["steps"][2]["end"] - PERIOD), r"steps\[3\]: starts at"),
    (lambda setup: setup["signals"].update(output=["v(load_p)"]), "output: expected the p and n nodes"),
    (lambda setup: setup["signals"].update(supply="0"), "supply: '0' is the ground node"),
    (lambda setup: setup.update(group=0), "group: expected a whole number of at least 1"),
], ids=["no steps", "one step", "end", "empty", "overlap", "output", "ground", "group"])
def test_garbled_setup_fails(tmp_path, change, words):
    supplies, amplitudes = linear(top=1.05, count=15, offset=-0.05)
    sweep = Sweep(tmp_path, supplies, amplitudes)
    sweep.write()
    setup = json.loads((tmp_path / "am.json").read_text())
    change(setup)
    (tmp_path / "am.json").write_text(json.dumps(setup))
    with pytest.raises(measure.MeasureError, match=words):
        measure.run("am", tmp_path / "am.json", tmp_path, {})


def test_power_setup_is_not_an_am_setup(tmp_path):
    supplies, amplitudes = linear(top=1.05, count=15, offset=-0.05)
    Sweep(tmp_path, supplies, amplitudes).write()
    with pytest.raises(measure.MeasureError, match="written for bench 'am', not 'power'"):
        measure.run("power", tmp_path / "am.json", tmp_path, {})


def test_command_line_prints_figures_and_steps(tmp_path, capsys):
    supplies, amplitudes = linear(top=1.05, count=15, offset=-0.05)
    Sweep(tmp_path, supplies, amplitudes).write()
    assert measure.main(["am", "--setup", str(tmp_path / "am.json"), "--folder", str(tmp_path)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in out[:3]] == ["range_db", "ampm_deg", "settling_db"]
    assert sum(line.startswith("step ") and " = " not in line for line in out) == 15


# Cases from the mutation probe of am_steps, fit_error_db, am_range and am_figures

def by_hand(supplies, amplitudes, settlings=None):
    settlings = settlings if settlings is not None else [0.0] * len(supplies)
    return [{"supply": supply, "amplitude": amplitude, "phase": 0.0, "settling": settling}
            for supply, amplitude, settling in zip(supplies, amplitudes, settlings)]


def rewrite(path, change):
    """The waveform file with its columns changed in place by change(time, columns), or only the rows kept
    that it returns, the header kept."""
    lines = path.read_text().splitlines()
    names = lines[0].split()
    data = numpy.loadtxt(path, skiprows=1, ndmin=2)
    columns = {name: data[:, index] for index, name in enumerate(names)}
    rows = change(columns["time"], columns)
    kept = numpy.column_stack([columns[name] for name in names])
    if rows is not None:
        kept = kept[rows]
    numpy.savetxt(path, kept, fmt="%.12e", header=" ".join(names), comments="")


def test_last_step_one_point_short_is_missing(tmp_path):
    # the file ends one point of the grid, 1/128 of a period, before the last step's end
    supplies, amplitudes = linear(top=1.05, count=15, offset=-0.05)
    sweep = Sweep(tmp_path, supplies, amplitudes)
    sweep.cut = sweep.setup()["steps"][14]["end"] - PERIOD / POINTS
    with pytest.raises(measure.MeasureError, match=r"step 14 \(.*\) is missing"):
        sweep.run()


def test_waveform_starting_inside_the_first_steps_groups_is_missing(tmp_path):
    supplies, amplitudes = linear(top=1.05, count=15, offset=-0.05)
    sweep = Sweep(tmp_path, supplies, amplitudes)
    sweep.write()
    first = sweep.setup()["steps"][0]["end"] - 1.5 * sweep.group * PERIOD
    rewrite(tmp_path / "am.txt", lambda time, columns: time >= first)
    with pytest.raises(measure.MeasureError, match=r"step 0 \(.*\) is missing"):
        measure.run("am", tmp_path / "am.json", tmp_path, {})


def test_drifting_step_amplitude_over_its_last_two_groups(tmp_path):
    # 1 dB a group up to the step's end: the envelope's mean over the last two groups is its end level times
    # (1 - 10^(-2 x 1 / 20)) / (2 x 1 x ln 10 / 20), 0.893, where over the last group alone it would be 0.944
    supplies, amplitudes = linear(top=1.05, count=15, offset=-0.05)
    drifts = [0.0] * 15
    drifts[4] = 1.0
    found = Sweep(tmp_path, supplies, amplitudes, drifts=drifts).steps()
    scale = (1 - 10 ** (-2 / 20)) / (2 * math.log(10) / 20)
    steady = found[3]["amplitude"] / amplitudes[3]
    assert found[4]["amplitude"] / amplitudes[4] == pytest.approx(scale * steady, rel=1e-3)
    assert found[4]["settling"] == pytest.approx(1.0, abs=1e-3)


def test_phase_against_a_drive_that_moves_inside_the_step(tmp_path):
    # over the first of step 5's last two groups the drive and the output come 14 points of the grid (39.4
    # degrees) late, over the second on time: the phase against the drive stays that of the other steps
    supplies, amplitudes = linear(top=1.05, count=15, offset=-0.05)
    sweep = Sweep(tmp_path, supplies, amplitudes)
    sweep.hold = 12
    sweep.write()
    end = sweep.setup()["steps"][5]["end"]

    def delay(time, columns):
        inside = numpy.flatnonzero((time >= end - 2 * sweep.group * PERIOD) & (time < end - sweep.group * PERIOD))
        for name in ("v(load_p)", "v(load_n)", "v(in_p)", "v(in_n)"):
            columns[name][inside] = columns[name][inside - 14]

    rewrite(tmp_path / "am.txt", delay)
    found = measure.am_steps(sweep.setup(), tmp_path)
    assert found[5]["phase"] == pytest.approx(found[4]["phase"], abs=0.05)


def test_output_that_stops_in_the_last_group_fails(tmp_path):
    supplies, amplitudes = linear(top=1.05, count=15, offset=-0.05)
    sweep = Sweep(tmp_path, supplies, amplitudes)
    sweep.write()
    end = sweep.setup()["steps"][6]["end"]

    def stop(time, columns):
        quiet = (time >= end - (sweep.group + 0.1) * PERIOD) & (time <= end + 0.1 * PERIOD)
        columns["v(load_n)"][quiet] = columns["v(load_p)"][quiet]

    rewrite(tmp_path / "am.txt", stop)
    with pytest.raises(measure.MeasureError, match="step 6 has no fundamental in the differential output"):
        measure.am_steps(sweep.setup(), tmp_path)


def test_drive_without_a_fundamental_fails(tmp_path):
    supplies, amplitudes = linear(top=1.05, count=15, offset=-0.05)
    sweep = Sweep(tmp_path, supplies, amplitudes)
    sweep.write()

    def still(time, columns):
        columns["v(in_p)"][:] = 0.6
        columns["v(in_n)"][:] = 0.6

    rewrite(tmp_path / "am.txt", still)
    with pytest.raises(measure.MeasureError, match="step 0 has no fundamental in the drive"):
        measure.am_steps(sweep.setup(), tmp_path)


def test_fit_error_where_the_line_crosses_zero():
    # the line through these falls to -1.25 V at the bottom supply and stays above zero at the other two
    assert measure.fit_error_db([3.0, 2.0, 1.0], [10.0, 1.0, 0.1]) == math.inf


def test_range_of_exactly_three_steps():
    supplies, amplitudes = [1.0, 0.9, 0.8, 0.7], [2.0, 1.8, 1.6, 0.5]
    assert measure.fit_error_db(supplies, amplitudes) > measure.FIT_DB
    assert measure.am_range(supplies, amplitudes) == 3


def test_range_of_two_steps_when_no_three_fit():
    supplies, amplitudes = [1.0, 0.9, 0.8], [2.0, 1.8, 0.2]
    assert measure.fit_error_db(supplies, amplitudes) > measure.FIT_DB
    assert measure.am_range(supplies, amplitudes) == 2
    assert measure.am_range(supplies[:2], amplitudes[:2]) == 2


def test_top_two_steps_too_far_apart():
    supplies = ladder(1.05, 16)
    supplies[1:] = [supply * 10 ** (-0.1 / 20) for supply in supplies[1:]]
    steps = by_hand(supplies, [2 * supply - 0.1 for supply in supplies])
    with pytest.raises(measure.MeasureError, match=r"steps 0 and 1 are 1\.1 dB of supply apart"):
        measure.am_figures({"group": 5}, steps, "am.txt")


def test_step_at_zero_supply_fails():
    supplies = ladder(1.05, 15)
    supplies[-1] = 0.0
    steps = by_hand(supplies, [2 * supply + 0.01 for supply in supplies])
    with pytest.raises(measure.MeasureError, match="step 14: its supply of 0 V is not between 0 and step 13"):
        measure.am_figures({"group": 5}, steps, "am.txt")


@pytest.mark.parametrize("depth, fails", [(12.0, False), (11.999, True)])
def test_depth_at_the_limit_by_hand(depth, fails):
    # the top amplitude is the bottom's 0.5 V times 10^(depth / 20), and at 12 dB that ratio's level comes out
    # as exactly 12.0 in floating point
    supplies = ladder(1.05, 15)
    top, bottom = 0.5 * 10 ** (depth / 20), 0.5
    slope = (top - bottom) / (supplies[0] - supplies[-1])
    amplitudes = [bottom + slope * (supply - supplies[-1]) for supply in supplies]
    amplitudes[0], amplitudes[-1] = top, bottom
    assert 20 * math.log10(top / bottom) == pytest.approx(depth, abs=1e-12)
    steps = by_hand(supplies, amplitudes)
    if fails:
        with pytest.raises(measure.MeasureError, match=r"stops at step 14 with the amplitude 12 dB below"):
            measure.am_figures({"group": 5}, steps, "am.txt")
    else:
        figures, _ = measure.am_figures({"group": 5}, steps, "am.txt")
        assert figures["depth_db"] == measure.DEPTH_DB and figures["range_steps"] == 15


def test_range_step_settled_to_exactly_the_limit_by_hand():
    supplies = ladder(1.05, 15)
    settlings = [0.0] * 15
    settlings[6] = measure.SETTLED_DB
    figures, _ = measure.am_figures({"group": 5}, by_hand(supplies, [2 * supply for supply in supplies], settlings),
                                    "am.txt")
    assert figures["settling_db"] == measure.SETTLED_DB


@pytest.mark.parametrize("offset, fails", [(0.11, True), (0.09, False)])
def test_am_body_off_its_source_at_t0(tmp_path, offset, fails):
    supplies, amplitudes = linear(top=1.05, count=15, offset=-0.05)
    sweep = Sweep(tmp_path, supplies, amplitudes)
    sweep.write()
    path = tmp_path / "am.txt"
    lines = path.read_text().splitlines()
    first = lines[1].split()
    first[lines[0].split().index("v(b_top_p)")] = f"{offset:.3f}"
    lines[1] = " ".join(first)
    path.write_text("\n".join(lines) + "\n")
    if fails:
        with pytest.raises(measure.MeasureError, match=r"am\.txt: xtop_p has its body at 0\.11 V"):
            measure.run("am", tmp_path / "am.json", tmp_path, {})
    else:
        measure.run("am", tmp_path / "am.json", tmp_path, {})


def test_am_setup_without_bodies_fails(tmp_path):
    supplies, amplitudes = linear(top=1.05, count=15, offset=-0.05)
    Sweep(tmp_path, supplies, amplitudes).write()
    setup = json.loads((tmp_path / "am.json").read_text())
    setup["bodies"] = []
    (tmp_path / "am.json").write_text(json.dumps(setup))
    with pytest.raises(measure.MeasureError, match="bodies: expected"):
        measure.run("am", tmp_path / "am.json", tmp_path, {})
