"""The charging-acceleration study, outside CI: the reference's three topologies of the intermediary node on the
power bench, each at its own supply with stress held at the sizing's target."""

import argparse
import concurrent.futures
import copy
import json
import math
import os
import shutil
import sys
from dataclasses import replace
from pathlib import Path

import jinja2
import numpy

from .. import benches, block, measure, spice
from .. import description as described
from ..am_study import commit
from . import bridge as bridges
from . import check, choke as chokes, classe, devices, sizing
from . import stack as layer_stack
from . import winding as windings

# (c), the coupled winding under the choke: widths, and turns with their places
WIDTHS_UM = (1.64, 2, 3, 6)
SHAPES = ((1, "outer"), (1, "gap"), (1, "inner"), (2, "outer"), (2, "both"))


# (b), an uncoupled TopMetal2 inductor beside the choke: inductance, width and turns
UNCOUPLED_NH = (0.75, 1.0, 1.5, 2.0, 3.0)
UNCOUPLED_WIDTHS_UM = (6, 10)
UNCOUPLED_TURNS = (2, 3)

# Keep-out of one inductor, as in the choke study
AREA_SHARE = 0.055e-6

# Supply passes: each aims at half of SETTLED_V under the target, and the search ends with the worst pair
# within SETTLED_V under it or at the supply's limit. A pair with vg_top in it moves little with the supply, so
# some candidates take several passes.
PASSES = 8
SETTLED_V = 0.01
SUPPLY_LOW = 0.3

# The bridges are sized for the winding's rms current scaled to the supply, times this, in at most this many
# passes on the power bench
CURRENT_MARGIN = 1.15
BRIDGE_PASSES = 3

# Scores within this many dB are a tie, which goes to the higher slow_hot Pout
TIE_DB = 0.005

# N passes of a coupled candidate. A wide winding's current, and so N, moves a long way from the sizing's
# start, and the choke may change width on the way, so the study allows more passes than the sizing.
N_PASSES = 12

RESULT = "result.json"
TOPOLOGIES = {"conventional": "(a)", "uncoupled": "(b)", "coupled": "(c)"}

ENVIRONMENT = jinja2.Environment(loader=jinja2.PackageLoader("aquastack", "templates"),
                                 undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                                 trim_blocks=True, lstrip_blocks=True)


class StudyError(ValueError):
    """A run of the study that is missing or can't be read, naming the candidate."""


def candidates():
    """Every candidate in the study's fixed order: (a), then (b) and (c) in the order of their tables."""
    made = [{"name": "a", "topology": "conventional"}]
    made += [{"name": f"b_l{inductance:g}_w{width:g}_n{turns}", "topology": "uncoupled", "inductance": inductance * 1e-9,
              "width": width * 1e-6, "turns": turns}
             for inductance in UNCOUPLED_NH for width in UNCOUPLED_WIDTHS_UM for turns in UNCOUPLED_TURNS]
    made += [{"name": f"c_w{width:g}_n{turns}_{place}", "topology": "coupled", "width": width * 1e-6, "turns": turns,
              "place": place} for width in WIDTHS_UM for turns, place in SHAPES]
    return made


# Geometry

def choke_at(inputs, leads, excess_of):
    """The choke of the description's width, spacing and turns whose excess over the feed crosses zero."""
    def build(diameter):
        return windings.Winding(inputs["choke_width"], inputs["choke_spacing"], diameter, inputs["choke_turns"],
                                "TopMetal2")

    low, high = leads.minimum_diameter, sizing.DIAMETER_RANGE[1]
    if excess_of(build(low)) > 0:
        raise classe.SizingError(f"the feed needs a choke under the PCell's minimum diameter of {low * 1e6:.2f} um")
    if excess_of(build(high)) < 0:
        raise classe.SizingError(f"no choke up to {high * 1e6:g} um feeds {inputs['choke_feed'] * 1e9:.3f} nH")
    return build(sizing.solve_diameter(lambda diameter: excess_of(build(diameter)), low, high,
                                       leads.minimum_diameter))


def uncoupled_inductor(inductance, width, turns):
    """A TopMetal2 winding of the PCell's spacing with the inductance by the closed form, by bisection on the
    inner diameter."""
    spacing = windings.PCELL_MIN_SPACING

    def build(diameter):
        return windings.Winding(width, spacing, diameter, turns, "TopMetal2")

    low, high = 10e-6, 600e-6
    if windings.inductance(build(high)) < inductance:
        raise classe.SizingError(f"{inductance * 1e9:g} nH is not reached at {high * 1e6:g} um")
    while high - low > sizing.DIAMETER_GRID:
        middle = (low + high) / 2
        if windings.inductance(build(middle)) > inductance:
            high = middle
        else:
            low = middle
    return build(round(high / sizing.DIAMETER_GRID) * sizing.DIAMETER_GRID)


def inductor_area(winding):
    """Area of a winding's octagon at its outer diameter."""
    return windings.octagon_area(winding.outer_diameter)


def area_reason(area):
    if area > AREA_SHARE:
        return f"an inductor of {area * 1e6:.4f} mm2, over the {AREA_SHARE * 1e6:.4f} mm2 share"
    return None


def k_reason(k, k_low, k_high):
    """A coupled winding whose filament k lies outside the k rows' span is refused, as the rows would then bound
    no drawn k."""
    if not k_low <= k <= k_high:
        return f"filament k {k:.3f} outside the k rows' {k_low:g} to {k_high:g}"
    return None


# The bench

def variant(description, geometry, vdd):
    """The description with a candidate's choke, intermediary element, coupling and supply."""
    data = copy.deepcopy(description.data)
    data["operating_point"]["vdd_main_max_v"] = round(vdd, 4)
    choke, model = geometry["choke"], geometry["choke_model"]
    data["choke"].update(d_um=round(choke.inner_diameter * 1e6, 4))
    leads = geometry.get("leads") or model.leads
    if abs(choke.width * 1e6 - data["choke"]["w_um"]) > 1e-6:
        data["choke"].update(w_um=round(choke.width * 1e6, 4))
    instance = chokes.instance_values(choke, leads, [spice.CORNERS[corner][1] for corner in spice.CORNERS])
    data["choke"].update({key: float(f"{value:.6g}") if isinstance(value, float) else value
                          for key, value in instance.items()})
    topology = geometry["topology"]
    wiring = data["wiring"]
    if topology == "conventional":
        wiring["windings"] = {name: nets for name, nets in wiring["windings"].items() if nets["drawn"] != "winding"}
    if topology != "coupled":
        wiring["transformers"] = {}
    winding = geometry["winding"]
    if winding is not None:
        table = data["winding"]
        for key in ("wbridge_um", "nvias"):
            table.pop(key, None)
        table.update(w_um=round(winding.width * 1e6, 4), s_um=round(winding.spacing * 1e6, 4),
                     d_um=round(winding.inner_diameter * 1e6, 4), nr_r=winding.turns,
                     layer=windings.LAYERS[winding.layer], bridges=winding.bridges,
                     lbridge_um=round(winding.bridge_length * 1e6, 4))
        if winding.bridge_width:
            table["wbridge_um"] = round(winding.bridge_width * 1e6, 4)
        if winding.bridge_cuts:
            table["nvias"] = winding.bridge_cuts
    if geometry["k"] is not None:
        data["coupling"]["k_filament"] = round(geometry["k"], 4)
    stage = geometry.get("stage")
    if stage is not None and geometry.get("drain") is not None:
        data["class_e"].update(shunt_added_pf=round((stage.shunt - geometry["drain"]) * 1e12, 4),
                               series_pf=round(stage.series * 1e12, 4))
    return replace(description, data=data)


def _window(record, period, cycles):
    time = record["time"]
    return time >= time[-1] - cycles * period


def winding_loss(record, placed, probes, resistance, last):
    """Each winding's DC, AC and rms current over the measured cycles, and the loss of all of them, the DC part
    at R_dc and the rest at R at the carrier. resistance gives (R_dc, R) by drawn kind."""
    currents, loss = {}, 0.0
    for winding, probe in zip(placed, probes):
        current = record[probe][last]
        dc = float(numpy.mean(current))
        rms = float(numpy.sqrt(numpy.mean(current ** 2)))
        ac = math.sqrt(max(rms ** 2 - dc ** 2, 0.0))
        resistance_dc, resistance_ac = resistance[winding["drawn"]]
        currents[winding["name"]] = {"dc": dc, "rms": rms, "ac": ac}
        loss += dc ** 2 * resistance_dc + ac ** 2 * resistance_ac
    return currents, loss


def run_bench(description, geometry, vdd, corner, k, folder, windows=benches.WINDOWS, keep=False):
    """One power-bench run of a candidate, its figures and the study's own: the windings' currents and loss,
    the drain and int peaks and the steady worst pair. Only a kept run leaves its waveforms behind."""
    folder = Path(folder)
    made = variant(description, geometry, vdd)
    placed, _, _ = block.windings(made)
    probes = [f"i(l.xdut.{winding['name']}.lw)" for winding in placed]
    deck, setup = benches.power(made, windows=windows, probes=probes)
    benches.run(deck, corner, folder, {"k": k} if k is not None else {}, benches.schematics(made, folder / "cells"))
    (folder / "power.json").write_text(json.dumps(setup, indent=1) + "\n")
    figures, notes = measure.power(setup, folder)

    period = 1 / setup["frequency"]
    devices_ = setup["devices"]
    names = probes + [device[key] for device in devices_ for key in measure.TERMINALS]
    record = measure.read(folder / setup["full"], names)
    last = _window(record, period, setup["fft_cycles"])
    vss = measure.signal(record, setup["signals"]["vss"])
    found = {"figures": {key: float(value) for key, value in figures.items()}, "note": notes[0], "vdd": vdd,
             "corner": corner, "k": k, "windows": windows,
             "steady_stress_v": measure.worst_pair(record, devices_, record["time"][-1] - setup["fft_cycles"] * period)[0]}
    named = {device["name"]: device for device in devices_}
    peaks = {}
    for half, pair in setup["halves"].items():
        bottom, top = named[pair["bottom"]], named[pair["top"]]
        drain = measure.signal(record, top["d"])[last] - vss[last]
        middle = measure.signal(record, bottom["d"])[last] - vss[last]
        peaks[half] = {"drain": float(drain.max()), "int": float(middle.max()),
                       "m1_vds": float(middle.max()), "m2_vds": float((drain - middle).max())}
    found["peaks"] = {key: max(peaks[half][key] for half in peaks) for key in ("drain", "int", "m1_vds", "m2_vds")}

    found["currents"], found["inductor_loss_w"] = winding_loss(record, placed, probes, geometry["resistance"], last)
    pout = 1e-3 * 10 ** (figures["pout_dbm"] / 10)
    found["driver_power_w"] = pout / (figures["total_efficiency_pct"] / 100) - pout / (figures["drain_efficiency_pct"] / 100)
    if not keep:
        for path in folder.glob("*.txt"):
            path.unlink()
    return found


# Supply

def next_supply(history, target, highest):
    """The next supply to try from the runs so far (supply, worst pair): in proportion from one run, then on the
    secant through the last two, aimed at half of SETTLED_V under the target, within SUPPLY_LOW and highest."""
    vdd, stress = history[-1]
    aim = target - SETTLED_V / 2
    guess = vdd * aim / stress
    if len(history) > 1:
        before, stress_before = history[-2]
        if abs(stress - stress_before) > 1e-6 and abs(vdd - before) > 1e-6:
            guess = vdd + (aim - stress) * (vdd - before) / (stress - stress_before)
    return round(min(max(guess, SUPPLY_LOW), highest), 4)


def settled(history, target, highest):
    """The run that holds the supply: the highest supply whose worst pair meets the target, once the last run
    lies within SETTLED_V under it or at the highest supply; None while the search goes on."""
    vdd, stress = history[-1]
    if stress <= target and (target - stress <= SETTLED_V or vdd >= highest - 1e-9):
        return max((run for run in history if run[1] <= target), key=lambda run: run[0])
    return None


def settle(measure_stress, start, target, highest):
    """The supply at which measure_stress(vdd) meets the target. Returns (supply, worst pair, every pass); fails
    when PASSES passes find none."""
    history, vdd = [], round(min(start, highest), 4)
    for _ in range(PASSES):
        history.append((vdd, measure_stress(vdd)))
        found = settled(history, target, highest)
        if found is not None:
            return found[0], found[1], history
        vdd = next_supply(history, target, highest)
        if any(abs(vdd - run[0]) < 1e-4 for run in history):
            break
    met = [run for run in history if run[1] <= target]
    if met:
        best = max(met, key=lambda run: run[0])
        return best[0], best[1], history
    raise classe.SizingError(f"the supply did not settle in {len(history)} passes: "
                             + ", ".join(f"{vdd:.3f} V gives {stress:.3f} V" for vdd, stress in history))


# A candidate

def score(pout_dbm, efficiency_pct, pout_min, efficiency_min):
    """Smaller margin of Pout and drain efficiency, both in dB over the specification's limits."""
    efficiency = 10 * math.log10(efficiency_pct / efficiency_min) if efficiency_pct > 0 else -math.inf
    return min(pout_dbm - pout_min, efficiency)


def verdict(result, target, k_span=(0.0, 1.0)):
    """The reason a finished candidate is refused, or None: its worst pair over the target, its bridges or its
    TopMetal1 turn over the current rule, or a filament k outside the k rows' span."""
    if result["stress_v"] > target:
        return f"worst pair {result['stress_v']:.3f} V over the {target:.2f} V target"
    if result.get("bridge_reason"):
        return result["bridge_reason"]
    if result.get("topology") == "coupled" and result.get("winding_width"):
        found = bridges.turn_reason(result["winding_width"], result.get("winding_current", 0.0))
        if found:
            return found
    if result.get("k") is not None:
        return k_reason(result["k"], *k_span)
    return None


def pick(results):
    """The kept candidate of highest score; scores within TIE_DB go to the higher slow_hot Pout, then to the
    earlier name."""
    kept = [result for result in results if result["status"] == "kept"]
    if not kept:
        raise StudyError("no candidate was kept")
    best = max(result["score"] for result in kept)
    near = [result for result in kept if result["score"] >= best - TIE_DB]
    return max(sorted(near, key=lambda result: result["name"]), key=lambda result: result["slow_hot"]["pout_dbm"])


def geometry_of(candidate, shared, folder, n=None, bridge=None):
    """The candidate's choke and intermediary element, with the choke fed at the description's feed. For (c) N
    is read on the sizing bench as in the sizing, and the bridges are sized for the current of those runs."""
    inputs, leads, stack = shared["inputs"], shared["leads"][shared["inputs"]["choke_width"]], shared["stack"]
    feed = inputs["choke_feed"]
    topology = candidate["topology"]
    made = {"topology": topology, "winding": None, "k": None, "n": None, "area": 0.0, "stage": shared["stage"],
            "feed": feed}

    if topology != "coupled":
        choke = choke_at(inputs, leads, lambda choke: windings.inductance(choke) + leads.inductance - feed)
        if topology == "uncoupled":
            winding = uncoupled_inductor(candidate["inductance"], candidate["width"], candidate["turns"])
            made.update(winding=winding, area=inductor_area(winding))
    else:
        found = settle_coupled(candidate, shared, folder / ("n" if bridge is None else "n_bridged"),
                               shared["n"] if n is None else n, bridge)
        choke, leads = found.pop("choke"), found.pop("leads")
        made.update(found)
    model = chokes.model(choke, leads, stack)
    made.update(choke=choke, choke_model=model, leads=leads,
                resistance={"choke": (model.resistance_dc, model.resistance)})
    if made["winding"] is not None:
        made["resistance"]["winding"] = _resistance(made["winding"], shared)
    return made


def feed_stage(shared, fed):
    """The class-E stage for a feed: the description's at its own feed, else carried along its branch to the
    feed, and where the branch needs more series filter than the limit, the description's stage as it is, detuned
    by the higher feed. Returns the stage and whether it is detuned."""
    if abs(fed - shared["inputs"]["choke_feed"]) < 1e-15:
        return shared["stage"], False
    return sizing.follow_or_hold(shared["stage"], fed, shared["inputs"]["series_max"])


def settle_coupled(candidate, shared, folder, n, bridge=None):
    """The choke and the coupled winding with N read on the sizing bench, as the sizing does it. With bridge
    (width, cuts) the bridges are held; without, each pass sizes them for its own current scaled to the supply,
    and N has settled only once they stop changing too."""
    inputs, stack = shared["inputs"], shared["stack"]
    own = dict(inputs, winding_turns=candidate["turns"], winding_place=candidate["place"],
               bridge_width=bridge[0] if bridge else 0.0, bridge_cuts=bridge[1] if bridge else 0)
    history, estimate = [], 0.0
    for turn in range(N_PASSES):
        choke, winding, found, fed, leads = transformer_or_least(own, shared, n, candidate["width"])
        k = found["k"]
        if turn == 0:
            reason = k_reason(k, inputs["k_low"], inputs["k_high"])
            if reason:
                raise Refused(reason, {"k": k, "l_int": windings.inductance(winding),
                                       "diameter": choke.inner_diameter})
        stage, detuned = feed_stage(shared, fed)
        values = sizing.stage_values(dict(own, choke_width=choke.width, choke_leads=leads), shared["widths"], stage,
                                     choke, winding, 1.0, shared["typical"], stack, k)
        measured = check.measure(values, k, "typical", folder / f"pass{turn}")
        found_n = check.n_from_run(measured).n
        history.append([n, found_n])
        used = (own["bridge_width"], own["bridge_cuts"])
        estimate = max(estimate, shared["vdd"] * CURRENT_MARGIN * max(
            abs(measured.current[name]) for name in ("int_p", "int_n")) / math.sqrt(2))
        if bridge is None:
            own["bridge_width"], own["bridge_cuts"] = bridges.bridge_for(candidate["width"], estimate)
        if abs(found_n - n) < sizing.N_SETTLED * n and (own["bridge_width"], own["bridge_cuts"]) == used:
            return {"choke": choke, "leads": leads, "winding": winding, "k": k, "n": n, "n_history": history,
                    "current_estimate": estimate, "stage": stage, "feed": fed, "detuned": detuned,
                    "drain": None if stage is shared["stage"] else shared["drain"]}
        n += sizing.N_RELAXATION * (found_n - n)
    raise classe.SizingError(f"N did not settle in {N_PASSES} passes ({history})")


def transformer_or_least(inputs, shared, n, width):
    """The description's choke at the diameter whose turns with the winding's coupled share at N feed the
    description's feed, or where that is under the PCell's smallest diameter, the smallest choke with the feed
    it gives. Returns the choke, the winding, the filament sum, the feed and the choke's leads."""
    (choke_width, leads), = shared["leads"].items()
    own = dict(inputs, choke_width=choke_width, choke_leads=leads)
    try:
        choke, winding, found = sizing.transformer(own, shared["stack"], inputs["choke_feed"], n, width)
        return choke, winding, found, inputs["choke_feed"], leads
    except classe.SizingError as error:
        if "PCell's minimum" not in str(error):
            raise
    return (*sizing.least_transformer(own, shared["stack"], n, width), leads)


def _resistance(winding, shared):
    return (windings.resistance(winding, 0.0, shared["stack"]),
            windings.resistance(winding, shared["inputs"]["frequency"], shared["stack"]))


def with_bridges(geometry, candidate, shared, current):
    """The candidate's coupled winding with bridges sized for an rms current."""
    width, cuts = bridges.bridge_for(candidate["width"], current)
    winding = sizing.winding_under(geometry["choke"], candidate["width"], shared["inputs"]["clearance"],
                                   candidate["turns"], candidate["place"], width, cuts)
    return dict(geometry, winding=winding, current_estimate=current,
                resistance=dict(geometry["resistance"], winding=_resistance(winding, shared)))


def size_bridges(geometry, candidate, shared, folder):
    """Bridges sized again from the winding's current on the power bench at fast_cold and the top of the k span,
    scaled to the supply at which that run's worst pair would meet the target, until they stop changing. A
    lower bridge resistance raises the current, so the first estimate from the N runs is low."""
    inputs = shared["inputs"]
    target = inputs["stress"] - inputs["headroom"]
    history = []
    for attempt in range(BRIDGE_PASSES):
        run = run_bench(shared["description"], geometry, shared["vdd"], "fast_cold", inputs["k_high"],
                        folder / f"bridges{attempt}", windows=0)
        current = max(found["rms"] for name, found in run["currents"].items() if name.startswith("xint"))
        predicted = current * target / run["figures"]["stress_v"] * CURRENT_MARGIN
        history.append([geometry["winding"].bridge_metal_width, geometry["winding"].landing_cuts, current])
        resized = with_bridges(geometry, candidate, shared, max(predicted, geometry["current_estimate"]))
        if (resized["winding"].bridge_metal_width, resized["winding"].landing_cuts) == \
                (geometry["winding"].bridge_metal_width, geometry["winding"].landing_cuts):
            return dict(geometry, bridge_history=history)
        geometry = resized
    return dict(geometry, bridge_history=history)


class Refused(Exception):
    """A candidate refused before its runs, with its reason and what was found."""

    def __init__(self, reason, found):
        super().__init__(reason)
        self.reason, self.found = reason, found


def describe(geometry, frequency):
    """The candidate's geometry as plain numbers for its result."""
    choke, model, winding = geometry["choke"], geometry["choke_model"], geometry["winding"]
    made = {"choke_width": choke.width, "choke_diameter": choke.inner_diameter, "choke_l": model.inductance,
            "choke_r": model.resistance,
            "choke_q": model.q, "k": geometry["k"], "n": geometry["n"], "area": geometry["area"],
            "feed": geometry["feed"], "shunt": geometry["stage"].shunt, "series": geometry["stage"].series,
            "detuned": geometry.get("detuned", False)}
    if winding is not None:
        resistance = geometry["resistance"]["winding"][1]
        inductance = windings.inductance(winding)
        made.update(winding_width=winding.width, winding_turns=winding.turns, winding_diameter=winding.inner_diameter,
                    winding_spacing=winding.spacing, winding_l=inductance, winding_r=resistance,
                    winding_q=2 * math.pi * frequency * inductance / resistance, bridges=winding.bridges,
                    bridge_length=winding.bridge_length, bridge_width=winding.bridge_metal_width,
                    bridge_cuts=winding.landing_cuts if winding.bridges else 0,
                    current_estimate=geometry.get("current_estimate"))
    return made


def evaluate(candidate, shared, folder, mode="held", geometry=None):
    """Size one candidate, hold its supply and run it, writing its result into its folder. mode 'held' holds the
    worst pair with the start-up windows, 'steady' the steady-state peak alone, and 'today' runs at the
    description's supply. A design reason or a run that ngspice can't carry through refuses it; any other
    failure stops the study."""
    folder = Path(folder)
    inputs = shared["inputs"]
    target = inputs["stress"] - inputs["headroom"]
    result = dict(candidate, mode=mode)

    def write(made):
        staged = folder / (RESULT + ".new")
        staged.write_text(json.dumps(made, indent=1) + "\n")
        os.replace(staged, folder / RESULT)
        return made

    folder.mkdir(parents=True, exist_ok=True)
    description = shared["description"]
    try:
        if geometry is None:
            geometry = geometry_of(candidate, shared, folder)
            if candidate["topology"] == "coupled":
                sized = size_bridges(geometry, candidate, shared, folder)
                drawn = (sized["winding"].bridge_metal_width, sized["winding"].landing_cuts)
                if drawn != (geometry["winding"].bridge_metal_width, geometry["winding"].landing_cuts):
                    # wider bridges carry more current and lower N, which moves the choke: settle it again
                    geometry = dict(geometry_of(candidate, shared, folder, geometry["n"], drawn),
                                    bridge_history=sized["bridge_history"])
                else:
                    geometry = sized
        result.update(describe(geometry, inputs["frequency"]))
        result["bridge_history"] = geometry.get("bridge_history")
        reason = area_reason(geometry["area"])
        if reason:
            return write(dict(result, status="refused", reason=reason))
        k = geometry["k"]
        k_span = (inputs["k_low"], inputs["k_high"]) if k is not None else (None,)
        highest = inputs["supply"]

        def stress_at(vdd, steady=False):
            worst = 0.0
            for k_run in k_span:
                tag = f"fast_cold_{vdd:.4f}_k{k_run}" + ("_steady" if steady else "")
                found = run_bench(description, geometry, vdd, "fast_cold", k_run, folder / tag,
                                  windows=0 if steady else benches.WINDOWS)
                runs.append(found)
                worst = max(worst, found["steady_stress_v"] if steady else found["figures"]["stress_v"])
            return worst

        runs = []
        if mode == "today":
            vdd = shared["vdd"]
            stress = stress_at(vdd)
            history = [(vdd, stress)]
        else:
            vdd, stress, history = settle(lambda value: stress_at(value, mode == "steady"), shared["vdd"], target,
                                          highest)
        at = {}
        at["typical"] = run_bench(description, geometry, vdd, "typical", k, folder / "typical", keep=True)
        slow = {}
        for k_run in ((k, *k_span) if k is not None else (None,)):
            key = "filament" if k_run == k else f"k{k_run:g}"
            slow[key] = run_bench(description, geometry, vdd, "slow_hot", k_run, folder / f"slow_hot_{key}")
        at.update({f"slow_hot_{key}": found for key, found in slow.items()})
        runs += list(at.values())
    except Refused as refused:
        return write(dict(result, status="refused", reason=refused.reason, **refused.found))
    except (classe.SizingError, check.CheckError, windings.WindingError, measure.MeasureError,
            described.DescriptionError) as error:
        # a stage whose parts the description can't draw (a series filter over one cmim unit) is a design reason
        return write(dict(result, status="refused", reason=str(error)))
    except spice.SpiceError as error:
        # a stage that ngspice can't carry through is refused with its reason, not skipped
        return write(dict(result, status="refused", reason=f"ngspice failed: {str(error)[-160:]}"))

    held = [run for run in runs if run["vdd"] == vdd]
    worst_run = max(held, key=lambda run: run["figures"]["stress_v"] if run["windows"] else run["steady_stress_v"])
    current = max((found["rms"] for run in held for name, found in run["currents"].items()
                   if name.startswith("xint")), default=0.0)
    bridge_reason = bridges.reason(geometry["winding"], current) if candidate["topology"] == "coupled" else None
    scores = {key: score(found["figures"]["pout_dbm"], found["figures"]["drain_efficiency_pct"], inputs["pout"],
                         inputs["efficiency"]) for key, found in slow.items()}
    result.update(status="finished", vdd=vdd, history=history,
                  stress_v=max(run["figures"]["stress_v"] for run in held if run["windows"]) if mode != "steady"
                  else max(run["steady_stress_v"] for run in held),
                  stress_with_windows_v=max((run["figures"]["stress_v"] for run in held), default=None),
                  steady_stress_v=max(run["steady_stress_v"] for run in held), stress_note=worst_run["note"],
                  winding_current=current, bridge_reason=bridge_reason,
                  typical=summary(at["typical"]), slow_hot=summary(slow["filament"]),
                  slow_hot_k={key: summary(found) for key, found in slow.items()},
                  score=min(scores.values()), scores=scores)
    return write(result)


def summary(run):
    """The figures of one run that the study's tables show."""
    figures = run["figures"]
    return {"pout_dbm": figures["pout_dbm"], "drain_efficiency_pct": figures["drain_efficiency_pct"],
            "total_efficiency_pct": figures["total_efficiency_pct"], "stress_v": figures["stress_v"],
            "steady_stress_v": run["steady_stress_v"], "driver_power_w": run["driver_power_w"],
            "inductor_loss_w": run["inductor_loss_w"], "peaks": run["peaks"], "currents": run["currents"],
            "vdd": run["vdd"], "k": run["k"]}


def read_result(folder, candidate, mode="held"):
    """One candidate's result from its run folder; a missing or garbled file stops the study naming it."""
    path = Path(folder) / candidate["name"] / RESULT
    try:
        result = json.loads(path.read_text())
    except FileNotFoundError:
        raise StudyError(f"{candidate['name']}: no {path}") from None
    except (OSError, ValueError) as error:
        raise StudyError(f"{candidate['name']}: {path} can't be read ({error})") from None
    if not isinstance(result, dict) or result.get("name") != candidate["name"] or result.get("mode") != mode:
        raise StudyError(f"{candidate['name']}: {path} holds no {mode} result of this candidate")
    status = result.get("status")
    if status == "refused":
        if not isinstance(result.get("reason"), str):
            raise StudyError(f"{candidate['name']}: {path}: a refused candidate without its reason")
        return result
    if status != "finished":
        raise StudyError(f"{candidate['name']}: {path}: status {status!r} is neither finished nor refused")
    for key in ("vdd", "stress_v", "score"):
        _number(result.get(key), f"{candidate['name']}: {path}: {key}")
    for corner in ("typical", "slow_hot"):
        figures = result.get(corner)
        for key in ("pout_dbm", "drain_efficiency_pct", "total_efficiency_pct", "inductor_loss_w"):
            _number(figures.get(key) if isinstance(figures, dict) else None, f"{candidate['name']}: {path}: {corner}.{key}")
    return result


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StudyError(f"{where} = {value!r} is not a number")
    return value


def judged(results, target, k_span=(0.0, 1.0)):
    """The results with each finished candidate kept or refused by its verdict."""
    made = []
    for result in results:
        if result["status"] == "finished":
            reason = verdict(result, target, k_span)
            result = dict(result, status="refused" if reason else "kept", reason=reason)
        made.append(result)
    return made


# The study

def shared_inputs(design, limits, folder):
    """What every candidate shares: the description with its sizing, the sizing's inputs, the choke's leads,
    the typical switches for the N runs and the description's class-E stage, switches, supply and N."""
    description = described.load(design)
    inputs = sizing.read_inputs(design, limits)
    stack = layer_stack.load()
    data = description.data
    frequency = inputs["frequency"]
    leads = {inputs["choke_width"]: chokes.leads(inputs["choke_width"], inputs["choke_spacing"], inputs["choke_turns"],
                                                 frequency, Path(folder) / "pcell", stack)}
    inputs = dict(inputs, choke_leads=leads[inputs["choke_width"]])
    typical = devices.characterise("typical", Path(folder) / "devices" / "typical", inputs["vg_top"])
    widths = {role: data["switch"][role]["fingers"] for role in ("bottom", "top")}
    sized = data["class_e"]
    stage = classe.Stage(frequency=frequency, vdd=data["operating_point"]["vdd_main_max_v"],
                         feed=inputs["choke_feed"], feed_resistance=data["choke"]["r_ohm"],
                         on_resistance=sized["on_resistance_ohm"], shunt=sized["shunt_pf"] * 1e-12,
                         series=sized["series_pf"] * 1e-12, network=inputs["network"])
    drain = typical.drain_cap_f_per_um * widths["top"] * inputs["finger_width"] * 1e6
    return {"description": description, "inputs": inputs, "leads": leads, "stack": stack, "typical": typical,
            "drain": drain,
            "widths": widths, "stage": stage, "vdd": data["operating_point"]["vdd_main_max_v"],
            "n": data["coupling"]["n_drawn"]}


def current_point(shared):
    """The description as it stands, for the decision: its choke, winding, k and supply."""
    data, inputs, stack = shared["description"].data, shared["inputs"], shared["stack"]
    choke = windings.Winding(data["choke"]["w_um"] * 1e-6, data["choke"]["s_um"] * 1e-6, data["choke"]["d_um"] * 1e-6,
                             data["choke"]["nr_r"], "TopMetal2")
    table = data["winding"]
    winding = windings.Winding(table["w_um"] * 1e-6, table.get("s_um", 1.64) * 1e-6, table["d_um"] * 1e-6,
                               table["nr_r"], "TopMetal1", table["bridges"], table["lbridge_um"] * 1e-6,
                               table.get("wbridge_um", 0.0) * 1e-6, table.get("nvias", 0))
    leads = shared["leads"][inputs["choke_width"]]
    model = chokes.model(choke, leads, stack)
    return {"topology": "coupled", "choke": choke, "choke_model": model, "winding": winding, "leads": leads,
            "k": data["coupling"]["k_filament"], "n": data["coupling"]["n_drawn"], "area": 0.0,
            "stage": shared["stage"], "feed": inputs["choke_feed"],
            "resistance": {"choke": (model.resistance_dc, model.resistance), "winding": _resistance(winding, shared)}}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m aquastack.design.acceleration_study")
    parser.add_argument("--design", default="designs/class_e_pa.toml")
    parser.add_argument("--limits", default="signoff/class_e_pa.limits.toml")
    parser.add_argument("--out", default="build/acceleration_study")
    parser.add_argument("--doc", default="doc/charging_acceleration.rst")
    parser.add_argument("--figure", default="doc/figures/acceleration_waveforms.png")
    parser.add_argument("--jobs", type=int, default=3, help="candidates at once, each with one ngspice thread")
    parser.add_argument("--from-results", action="store_true", help="write the document again from OUT, running nothing")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error(f"--jobs: {args.jobs} is not a whole number of at least 1")
    out = Path(args.out)
    listed = candidates()
    try:
        if args.from_results:
            made = dict(json.loads((out / "made.json").read_text()), rendered=commit())
            shared = shared_inputs(args.design, args.limits, out)
        else:
            made = {"commit": commit(), "jobs": args.jobs}
            stage = out.with_name(out.name + ".stage")
            shutil.rmtree(stage, ignore_errors=True)
            stage.mkdir(parents=True)
            shared = shared_inputs(args.design, args.limits, stage)
            run_all(shared, listed, stage, args.jobs)
            (stage / "made.json").write_text(json.dumps(made, indent=1) + "\n")
            shutil.rmtree(out, ignore_errors=True)
            os.replace(stage, out)
        target = shared["inputs"]["stress"] - shared["inputs"]["headroom"]
        results = judged([read_result(out, candidate) for candidate in listed], target,
                         (shared["inputs"]["k_low"], shared["inputs"]["k_high"]))
        chosen = {topology: pick([result for result in results if result["topology"] == topology])
                  for topology in TOPOLOGIES}
        extra = {(topology, mode): read_result(out / mode, chosen[topology], mode)
                 for topology in TOPOLOGIES for mode in ("steady", "today")}
        today = read_result(out / "today", {"name": "current"}, "today")
    except (StudyError, sizing.SizingInputError, described.DescriptionError, OSError, ValueError) as error:
        print(f"aquastack: acceleration study: {error}", file=sys.stderr)
        return 1
    from . import acceleration_report
    acceleration_report.write(results, chosen, extra, today, shared, made, out, args.doc, args.figure)
    print(f"acceleration study: {', '.join(chosen[topology]['name'] for topology in TOPOLOGIES)} chosen; "
          f"wrote {args.doc}")
    return 0


def run_all(shared, listed, stage, jobs):
    """Every candidate held, then each topology's choice with the steady peak held and at today's supply, and
    the description's own point at today's supply."""
    target = shared["inputs"]["stress"] - shared["inputs"]["headroom"]
    with concurrent.futures.ProcessPoolExecutor(jobs) as pool:
        work = [pool.submit(evaluate, candidate, shared, stage / candidate["name"]) for candidate in listed]
        _finish(listed, work)
        results = judged([read_result(stage, candidate) for candidate in listed], target,
                         (shared["inputs"]["k_low"], shared["inputs"]["k_high"]))
        chosen = {topology: pick([result for result in results if result["topology"] == topology])
                  for topology in TOPOLOGIES}
        later = [(chosen[topology], mode) for topology in TOPOLOGIES for mode in ("steady", "today")]
        work = [pool.submit(evaluate, next(candidate for candidate in listed if candidate["name"] == result["name"]),
                            shared, stage / mode / result["name"], mode) for result, mode in later]
        work.append(pool.submit(evaluate_current, shared, stage / "today" / "current"))
        _finish([result for result, _ in later] + [{"name": "current"}], work)


def _finish(listed, work):
    for candidate, job in zip(listed, work):
        try:
            job.result()
        except Exception as error:
            # a failed run is no verdict on the candidate, so the study stops
            raise StudyError(f"{candidate['name']}: {type(error).__name__}: {error}") from None


def evaluate_current(shared, folder):
    """The description's own point at its supply, with the runs of a candidate at today's supply."""
    return evaluate({"name": "current", "topology": "coupled"}, shared, folder, "today", current_point(shared))


if __name__ == "__main__":
    sys.exit(main())
