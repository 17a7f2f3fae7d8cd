"""Class-E half circuit with finite DC feed, switch on-resistance and the real package network.

The switch (the stack seen from the top drain, one on-resistance) closes for half of each period. The drain
has the shunt capacitance to ground, the DC feed (choke) from the supply and the series filter capacitor to
the pad, and the pad sees cpad, the bond wire and the load. The circuit is linear in each switch state, so the
periodic steady state follows exactly from the two state propagators, and the shunt and series capacitors are
solved for zero voltage and zero slope at turn-on (ZVS and ZDS) by Newton's method.
"""

import math
from dataclasses import dataclass, replace

import numpy


class SizingError(ValueError):
    """A class-E stage that can't be solved or has a bad value, naming it."""


@dataclass(frozen=True)
class Network:
    cpad: float
    lbond: float
    rbond: float
    rload: float


@dataclass(frozen=True)
class Stage:
    frequency: float
    vdd: float
    feed: float              # DC-feed inductance at the drain
    feed_resistance: float   # its series resistance
    on_resistance: float     # the whole stack's, switch closed
    shunt: float             # all capacitance from the drain to ground
    series: float            # series filter capacitor, drain to pad
    network: Network
    duty: float = 0.5
    trap: float = 0.0             # series inductance of a 2f trap from the drain to ground, none at 0
    trap_resistance: float = 0.0

    @property
    def trap_capacitance(self):
        return 1.0 / ((4 * math.pi * self.frequency) ** 2 * self.trap)


@dataclass(frozen=True)
class Figures:
    pout_fundamental: float  # W, one half, fundamental in the load
    pout_load: float         # W, one half, every harmonic in the load
    pdc: float               # W, one half, from the supply
    drain_peak: float        # V
    drain_efficiency: float  # fundamental over supply power
    harmonic_fraction: float # load power above the fundamental, over the fundamental
    second_harmonic_dbc: float
    switch_loss: float       # W
    feed_loss: float         # W
    zvs_voltage: float       # V, drain voltage at turn-on
    time: numpy.ndarray
    drain: numpy.ndarray
    load_current: numpy.ndarray


def _check(stage):
    for name in ("frequency", "vdd", "feed", "shunt", "series", "on_resistance"):
        value = getattr(stage, name)
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SizingError(f"{name}: must be a positive number, got {value!r}")
    if not 0 <= stage.feed_resistance < math.inf:
        raise SizingError(f"feed_resistance: must be zero or positive, got {stage.feed_resistance!r}")
    for name in ("cpad", "lbond", "rload"):
        value = getattr(stage.network, name)
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SizingError(f"network.{name}: must be a positive number, got {value!r}")
    if not 0 <= stage.network.rbond < math.inf:
        raise SizingError(f"network.rbond: must be zero or positive, got {stage.network.rbond!r}")
    if not 0 <= stage.trap < math.inf or not 0 <= stage.trap_resistance < math.inf:
        raise SizingError(f"trap: inductance and resistance must be zero or positive, got {stage.trap!r}, "
                          f"{stage.trap_resistance!r}")
    if not 0.1 <= stage.duty <= 0.9:
        raise SizingError(f"duty: {stage.duty!r} is outside 0.1 to 0.9")


STATES = 6


def expm(matrix):
    """Matrix exponential by scaling and squaring of a Taylor series."""
    norm = numpy.abs(matrix).sum(axis=1).max()
    squarings = max(0, math.ceil(math.log2(norm / 0.25))) if norm > 0.25 else 0
    scaled = matrix / 2.0 ** squarings
    result = numpy.eye(len(matrix))
    term = numpy.eye(len(matrix))
    for order in range(1, 20):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def _systems(stage):
    """Augmented state matrices, switch closed and open.

    State: feed current, drain, pad, bond current, trap current and trap capacitor, and 1 for the sources.
    Without a trap its two states stay at zero. The trap's current leaves the drain node.
    """
    net = stage.network
    capacitance = numpy.array([[stage.shunt + stage.series, -stage.series],
                               [-stage.series, stage.series + net.cpad]])
    inverse = numpy.linalg.inv(capacitance)
    systems = []
    for conductance in (1.0 / stage.on_resistance, 0.0):
        a = numpy.zeros((STATES + 1, STATES + 1))
        a[0, 0] = -stage.feed_resistance / stage.feed
        a[0, 1] = -1.0 / stage.feed
        a[0, STATES] = stage.vdd / stage.feed
        # node currents into drain and pad, through the capacitance matrix
        currents = numpy.zeros((2, STATES + 1))
        currents[0, 0] = 1.0
        currents[0, 1] = -conductance
        currents[0, 4] = -1.0
        currents[1, 3] = -1.0
        a[1:3, :] = inverse @ currents
        a[3, 2] = 1.0 / net.lbond
        a[3, 3] = -(net.rbond + net.rload) / net.lbond
        if stage.trap > 0:
            a[4, 1] = 1.0 / stage.trap
            a[4, 4] = -stage.trap_resistance / stage.trap
            a[4, 5] = -1.0 / stage.trap
            a[5, 4] = 1.0 / stage.trap_capacitance
        else:
            # idle trap states decay to zero, so the periodic solution stays unique
            a[4, 4] = a[5, 5] = -stage.frequency
        systems.append(a)
    return systems


def _periodic_start(stage, steps):
    """State at turn-on in periodic steady state, and the one-step propagators of both phases."""
    period = 1.0 / stage.frequency
    closed, opened = _systems(stage)
    on_time, off_time = stage.duty * period, (1 - stage.duty) * period
    step_on = expm(closed * on_time / steps)
    step_off = expm(opened * off_time / steps)
    cycle = numpy.linalg.matrix_power(step_off, steps) @ numpy.linalg.matrix_power(step_on, steps)
    state = numpy.linalg.solve(numpy.eye(STATES) - cycle[:STATES, :STATES], cycle[:STATES, STATES])
    return numpy.append(state, 1.0), step_on, step_off, opened


def _turn_on_error(stage, steps=64):
    start, _, _, opened = _periodic_start(stage, steps)
    slope = (opened @ start)[1]
    period = 1.0 / stage.frequency
    return numpy.array([start[1] / stage.vdd, slope * period / stage.vdd])


def tune(stage, iterations=60):
    """The stage with shunt and series capacitors solved for ZVS and ZDS, from the stage's values as a start."""
    _check(stage)
    unknowns = numpy.log([stage.shunt, stage.series])

    def error(values):
        return _turn_on_error(replace(stage, shunt=math.exp(values[0]), series=math.exp(values[1])))

    residual = error(unknowns)
    for _ in range(iterations):
        if numpy.abs(residual).max() < 1e-7:
            break
        jacobian = numpy.empty((2, 2))
        for column in range(2):
            moved = unknowns.copy()
            moved[column] += 1e-6
            jacobian[:, column] = (error(moved) - residual) / 1e-6
        try:
            change = numpy.linalg.solve(jacobian, -residual)
        except numpy.linalg.LinAlgError:
            raise SizingError("ZVS and ZDS can't be solved: the Jacobian is singular") from None
        # damped and backtracking, so a far start can't throw a capacitor to zero or infinity
        scale = min(1.0, 0.5 / max(numpy.abs(change).max(), 1e-30))
        for _ in range(12):
            trial = unknowns + scale * change
            trial_residual = error(trial)
            if numpy.abs(trial_residual).sum() < numpy.abs(residual).sum():
                break
            scale /= 2
        unknowns, residual = trial, trial_residual
    else:
        raise SizingError(f"ZVS and ZDS not reached in {iterations} steps (turn-on error {residual})")
    return replace(stage, shunt=math.exp(unknowns[0]), series=math.exp(unknowns[1]))


def figures(stage, steps=256):
    """Waveforms over one period in steady state, and the power figures of one half."""
    _check(stage)
    start, step_on, step_off, _ = _periodic_start(stage, steps)
    states = [start]
    for step in [step_on] * steps + [step_off] * steps:
        states.append(step @ states[-1])
    states = numpy.array(states)
    period = 1.0 / stage.frequency
    time = numpy.concatenate([numpy.linspace(0, stage.duty * period, steps + 1),
                              numpy.linspace(stage.duty * period, period, steps + 1)[1:]])
    feed, drain, bond = states[:, 0], states[:, 1], states[:, 3]
    net = stage.network

    def mean(values, t=time):
        return numpy.trapezoid(values, t) / period

    closed = slice(0, steps + 1)
    switch_loss = numpy.trapezoid(drain[closed] ** 2 / stage.on_resistance, time[closed]) / period
    # fundamental and second harmonic of the load current, on the uniform grid of each phase
    uniform = numpy.linspace(0, period, 4 * steps, endpoint=False)
    current = numpy.interp(uniform, time, bond)
    spectrum = numpy.fft.rfft(current) / len(uniform) * 2
    first, second = abs(spectrum[1]), abs(spectrum[2])
    pout = first ** 2 * net.rload / 2
    load = mean(bond ** 2) * net.rload
    pdc = stage.vdd * mean(feed)
    if pdc <= 0 or pout <= 0:
        raise SizingError(f"no power delivered (supply {pdc:g} W, output {pout:g} W)")
    return Figures(pout_fundamental=pout, pout_load=load, pdc=pdc, drain_peak=drain.max(),
                   drain_efficiency=pout / pdc, harmonic_fraction=(load - pout) / pout,
                   second_harmonic_dbc=20 * math.log10(second / first) if second > 0 else -math.inf,
                   switch_loss=switch_loss, feed_loss=mean(feed ** 2) * stage.feed_resistance,
                   zvs_voltage=start[1], time=time, drain=drain, load_current=bond)


def _solved(stage):
    try:
        tuned = tune(stage, iterations=25)
    except SizingError:
        return None
    return tuned, figures(tuned, steps=128)


def usable(found, series_max):
    """A solution whose drain stays above ground (no reverse conduction) and whose filter is drawable."""
    if found is None:
        return False
    stage, result = found
    return stage.series <= series_max and result.drain.min() >= -0.02 * stage.vdd


def solutions(stage, series_max, grid=24):
    """ZVS and ZDS solutions at the stage's feed, by Newton from each local minimum of the turn-on error
    over a grid of shunt and series values. The branches are narrow, so the best few points of the grid
    would all sit in one basin."""
    scale = 2 * math.pi * stage.frequency * stage.network.rload
    shunts = numpy.geomspace(0.05 / scale, 4.0 / scale, grid)
    series_values = numpy.geomspace(0.2 / scale, series_max, grid)
    error = numpy.empty((grid, grid))
    for row, shunt in enumerate(shunts):
        for column, series in enumerate(series_values):
            turn_on = _turn_on_error(replace(stage, shunt=shunt, series=series))
            error[row, column] = abs(turn_on[0]) + 0.3 * abs(turn_on[1])
    padded = numpy.pad(error, 1, constant_values=numpy.inf)
    found = {}
    for row in range(grid):
        for column in range(grid):
            if error[row, column] > padded[row:row + 3, column:column + 3].min():
                continue
            solved = _solved(replace(stage, shunt=shunts[row], series=series_values[column]))
            if usable(solved, series_max):
                found[(round(math.log(solved[0].shunt), 3), round(math.log(solved[0].series), 3))] = solved
    return list(found.values())


def _feed_quality(stage):
    return 2 * math.pi * stage.frequency * stage.feed / stage.feed_resistance if stage.feed_resistance else math.inf


def _with_feed(stage, feed, quality):
    """The stage at another feed inductance, its resistance scaled so that the feed keeps its Q."""
    resistance = 2 * math.pi * stage.frequency * feed / quality if math.isfinite(quality) else 0.0
    return replace(stage, feed=feed, feed_resistance=resistance)


def best_feed(stage, series_max, feeds, refine=0.02, walk=40):
    """The ZVS and ZDS solution of highest drain efficiency over the feed inductances given.

    The feed's Q is kept: its resistance scales with the feed. The best coarse point is refined by
    continuation in steps of `refine` times the feed until the efficiency falls, the branch ends or `walk`
    steps are taken.
    """
    quality = _feed_quality(stage)

    def at(feed):
        return _with_feed(stage, feed, quality)

    found = [solved for feed in feeds for solved in solutions(at(feed), series_max)]
    if not found:
        raise SizingError(f"no ZVS and ZDS solution for a feed of {min(feeds):.3g} to {max(feeds):.3g} H "
                          f"with a series filter up to {series_max:.3g} F")
    best = max(found, key=lambda solved: solved[1].drain_efficiency)
    for direction in (1 + refine, 1 - refine):
        current = best
        for _ in range(walk):
            solved = _solved(replace(at(current[0].feed * direction), shunt=current[0].shunt,
                                     series=current[0].series))
            if not usable(solved, series_max) or solved[1].drain_efficiency <= current[1].drain_efficiency:
                break
            current = solved
        if current[1].drain_efficiency > best[1].drain_efficiency:
            best = current
    return best


def follow_feed(stage, feed, series_max, refine=0.02):
    """A solved stage carried along its own branch to another feed inductance, in steps of at most `refine`
    of the feed, the feed's Q kept. The branches are narrow, so a solve from scratch at the new feed can land
    on another one."""
    if not feed > 0:
        raise SizingError(f"feed: {feed!r} H is not positive")
    quality = _feed_quality(stage)
    count = max(1, math.ceil(abs(math.log(feed / stage.feed)) / math.log(1 + refine)))
    for value in numpy.geomspace(stage.feed, feed, count + 1)[1:]:
        stage = tune(_with_feed(stage, float(value), quality))
    result = figures(stage)
    if not usable((stage, result), series_max):
        raise SizingError(f"the branch at {feed * 1e9:.3f} nH needs {stage.series * 1e12:.2f} pF of series filter "
                          f"or takes the drain {-result.drain.min():.3f} V under ground")
    return stage, result
