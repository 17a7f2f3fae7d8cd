"""The choke study, outside CI: width, turns and feed inductance at diameters the kit's PCell draws, with the winding held."""

import argparse
import concurrent.futures
import json
import math
import os
import shutil
import sys
import tomllib
from dataclasses import replace
from pathlib import Path

import jinja2

from .. import spice
from ..am_study import commit
from ..description import DescriptionError, quantity
from . import check, choke as chokes, classe, devices, pcell, report, sizing
from . import stack as layer_stack
from . import winding as windings

WIDTHS_UM = (6, 8, 10, 12, 13, 16)
TURNS = (1, 2, 3)
FEEDS_NH = (0.75, 0.8, 0.85, 0.9, 0.95, 1.0, 1.1, 1.2, 1.4, 1.7)

# Keep-out of one choke, the transformers' share of the block's area in the plan
AREA_SHARE = 0.055e-6

# Pout within this much of the best counts as a tie, which goes to the higher drain efficiency
TIE_DB = 0.1

RESULT = "result.json"

ENVIRONMENT = jinja2.Environment(loader=jinja2.PackageLoader("aquastack", "templates"),
                                 undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                                 trim_blocks=True, lstrip_blocks=True)


class StudyError(ValueError):
    """A run of the study that is missing or can't be read, naming the candidate."""


def candidates(widths=WIDTHS_UM, turns=TURNS, feeds=FEEDS_NH):
    """Every candidate in the study's fixed order: turns, then width, then feed."""
    return [{"name": f"n{count}_w{width:g}_f{feed:.2f}", "turns": count, "width": width * 1e-6, "feed": feed * 1e-9}
            for count in turns for width in widths for feed in feeds]


def area_reason(keepout, area):
    if keepout > area:
        return f"keep-out of {keepout * 1e6:.4f} mm2 a choke, over the {area * 1e6:.4f} mm2 share"
    return None


def verdict(result, target, area):
    """The reason a finished candidate is refused, or None: a choke over the area share, or the worst terminal
    pair over the stress target."""
    reason = area_reason(result["keepout_area"], area)
    if reason is None and result["stress_v"] > target:
        reason = f"worst pair {result['stress_v']:.3f} V over the {target:.2f} V target"
    return reason


def pick(results):
    """The kept candidate of highest slow_hot Pout; those within TIE_DB of it go to the higher drain efficiency."""
    kept = [result for result in results if result["status"] == "kept"]
    if not kept:
        raise StudyError("no candidate was kept")
    best = max(result["slow_hot"]["pout_dbm"] for result in kept)
    near = [result for result in kept if result["slow_hot"]["pout_dbm"] >= best - TIE_DB]
    return max(near, key=lambda result: result["slow_hot"]["drain_efficiency_pct"])


def read_result(folder, candidate):
    """One candidate's result from its run folder; a missing or garbled file stops the study naming it."""
    path = Path(folder) / candidate["name"] / RESULT
    try:
        result = json.loads(path.read_text())
    except FileNotFoundError:
        raise StudyError(f"{candidate['name']}: no {path}") from None
    except (OSError, ValueError) as error:
        raise StudyError(f"{candidate['name']}: {path} can't be read ({error})") from None
    if not isinstance(result, dict) or result.get("name") != candidate["name"]:
        raise StudyError(f"{candidate['name']}: {path} holds no result of this candidate")
    status = result.get("status")
    if status == "refused":
        if not isinstance(result.get("reason"), str):
            raise StudyError(f"{candidate['name']}: {path}: a refused candidate without its reason")
        return result
    if status != "finished":
        raise StudyError(f"{candidate['name']}: {path}: status {status!r} is neither finished nor refused")
    for key in ("keepout_area", "stress_v"):
        value = result.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise StudyError(f"{candidate['name']}: {path}: {key} = {value!r} is not a number")
    for corner in ("typical", "slow_hot"):
        figures = result.get(corner)
        for key in ("pout_dbm", "drain_efficiency_pct"):
            value = figures.get(key) if isinstance(figures, dict) else None
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise StudyError(f"{candidate['name']}: {path}: {corner}.{key} = {value!r} is not a number")
    return result


def judged(results, target, area):
    """The results with each finished candidate kept or refused by its verdict."""
    made = []
    for result in results:
        if result["status"] == "finished":
            reason = verdict(result, target, area)
            result = dict(result, status="refused" if reason else "kept", reason=reason)
        made.append(result)
    return made


def held(design, limits, path):
    """What every candidate shares: the sizing's inputs, and the held switches, winding, k and N start of the
    study's own file."""
    inputs = sizing.read_inputs(design, limits)
    try:
        table = tomllib.loads(Path(path).read_text())["held"]
        winding = windings.Winding(width=quantity(table["winding_width"], "length", "held.winding_width"),
                                   spacing=windings.minimum_sizes("TopMetal1")[1],
                                   inner_diameter=quantity(table["winding_diameter"], "length", "held.winding_diameter"),
                                   turns=1, layer="TopMetal1", bridges=table["winding_bridges"],
                                   bridge_length=quantity(table["winding_bridge_length"], "length",
                                                          "held.winding_bridge_length"))
        fixed = {"widths": {"bottom": table["bottom_fingers"], "top": table["top_fingers"]},
                 "k": float(table["k"]), "n": float(table["n"])}
    except FileNotFoundError:
        raise StudyError(f"{path}: no such file") from None
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError, DescriptionError) as error:
        raise StudyError(f"{path}: {type(error).__name__} {error}") from None
    return {"inputs": inputs, "winding": winding, **fixed}


def characterised(inputs, folder):
    return {corner: devices.characterise(corner, Path(folder) / "devices" / corner, inputs["vg_top"])
            for corner in sizing.CORNERS}


def _diameter(inputs, leads, winding, k, feed, n):
    """Choke diameter whose turns and leads, with the held winding's coupled share at N, feed like `feed`."""
    li = windings.inductance(winding)

    def excess(diameter):
        choke = windings.Winding(inputs["choke_width"], inputs["choke_spacing"], diameter, inputs["choke_turns"],
                                 "TopMetal2")
        lc = windings.inductance(choke)
        return lc + leads.inductance + k * math.sqrt(lc * li) / n - feed

    low, high = leads.minimum_diameter, sizing.DIAMETER_RANGE[1]
    if excess(low) > 0:
        raise chokes.ChokeError(f"{feed * 1e9:.2f} nH at N = {n:.3f} needs a diameter under the PCell's minimum of "
                                f"{low * 1e6:.2f} um")
    if excess(high) < 0:
        raise chokes.ChokeError(f"{feed * 1e9:.2f} nH is not reached at {high * 1e6:g} um")
    return windings.Winding(inputs["choke_width"], inputs["choke_spacing"],
                            sizing.solve_diameter(excess, low, high, leads.minimum_diameter), inputs["choke_turns"],
                            "TopMetal2")


def _stage(inputs, switches, widths, feed, resistance, previous):
    """The class-E stage at the feed with the choke's resistance, tuned again from the last pass's where there
    is one, as the resistance moves little between passes."""
    if previous is not None:
        try:
            stage = classe.tune(replace(previous, feed_resistance=resistance))
            if classe.usable((stage, classe.figures(stage)), inputs["series_max"]):
                return stage
        except classe.SizingError:
            pass
    return sizing.stage_at(inputs, switches, 2 * math.pi * inputs["frequency"] * feed / resistance, widths, feed)[0]


def _figures(measured):
    return {"pout_dbm": 10 * math.log10(measured.pout_w * 1e3), "drain_efficiency_pct": 100 * measured.drain_efficiency,
            "stress_v": measured.stress_v}


def evaluate(candidate, shared, leads, folder):
    """Size one candidate and run it, writing its result into its folder. A design reason, or a run that ngspice
    can't carry through, refuses it; any other failure stops the study."""
    folder = Path(folder)
    stack = layer_stack.load()
    inputs = dict(shared["inputs"], choke_width=candidate["width"], choke_turns=candidate["turns"],
                  choke_feed=candidate["feed"], choke_leads=leads)
    winding, k = shared["winding"], shared["k"]
    k_span = (inputs["k_low"], inputs["k_high"])
    typical = shared["switches"]["typical"]
    widths = shared["widths"]
    target = inputs["stress"] - inputs["headroom"]
    result = {"name": candidate["name"], "turns": candidate["turns"], "width": candidate["width"],
              "feed": candidate["feed"], "minimum_diameter": leads.minimum_diameter}

    def write(made):
        staged = folder / (RESULT + ".new")
        staged.write_text(json.dumps(made, indent=1) + "\n")
        os.replace(staged, folder / RESULT)
        return made

    folder.mkdir(parents=True, exist_ok=True)
    try:
        # N read on the bench, the stage tuned again at the choke's Q each pass
        n, history, stage = shared["n"], [], None
        for turn in range(sizing.N_PASSES):
            choke = _diameter(inputs, leads, winding, k, candidate["feed"], n)
            model = chokes.model(choke, leads, stack)
            if turn == 0:
                # a choke over the share at the first diameter is not run, as N moves it by a few percent
                reason = area_reason(chokes.confirm(choke, folder / "pcell").keep_out_area, AREA_SHARE)
                if reason:
                    return write(dict(result, status="refused", reason=reason, diameter=choke.inner_diameter))
            stage = _stage(inputs, typical, widths, candidate["feed"], model.resistance, stage)
            values = sizing.stage_values(inputs, widths, stage, choke, winding, 1.0, typical, stack, k)
            measured = check.n_from_run(check.measure(values, k, "typical", folder / f"n{turn}")).n
            history.append([n, measured])
            if abs(measured - n) < sizing.N_SETTLED * n:
                break
            n += sizing.N_RELAXATION * (measured - n)
        else:
            raise classe.SizingError(f"N did not settle in {sizing.N_PASSES} passes ({history})")
        keepout = chokes.confirm(choke, folder / "pcell").keep_out_area
        result.update(diameter=choke.inner_diameter, n=n, n_history=history, shunt=stage.shunt, series=stage.series,
                      keepout_area=keepout, inductance=model.inductance, crowding=model.crowding,
                      resistance=model.resistance, resistance_dc=model.resistance_dc, q=model.q, q_turns=model.q_turns,
                      lead_resistance=model.leads.resistance, lead_inductance=model.leads.inductance)
        reason = area_reason(keepout, AREA_SHARE)
        if reason:
            return write(dict(result, status="refused", reason=reason))

        # supply from the shares' formula and the full runs, then settled with the start-up windows
        ratio = classe.figures(stage).drain_peak / stage.vdd
        c_int = typical.int_capacitance(widths["bottom"] * inputs["finger_width"], widths["top"] * inputs["finger_width"])
        _, worst = sizing.share_sweep(inputs, choke, winding, c_int)
        highest = min(min(target / worst["larger"] if worst else math.inf, inputs["vg_top"] + target) / ratio,
                      inputs["supply"])
        _, runs = sizing.worst_stress(values, k_span, ("fast_cold",), folder / "stress")
        vdd = min(highest, *(check.supply_for(run[0], target, highest) for run in runs))
        vdd, worst_run, _ = sizing.settle_supply(values, vdd, highest, target, k_span, ("fast_cold",), folder / "supply",
                                                 say=lambda line: None)
    except (classe.SizingError, check.CheckError) as error:
        return write(dict(result, status="refused", reason=str(error)))
    except spice.SpiceError as error:
        # a stage that ngspice can't carry through is refused with its reason, not skipped
        return write(dict(result, status="refused", reason=f"ngspice failed: {str(error)[-160:]}"))

    at = dict(values, vdd_main=vdd)
    result.update(status="finished", vdd=vdd, stress_v=worst_run[0], stress_pair=worst_run[1], stress_k=worst_run[3],
                  stress_phase=worst_run[4],
                  typical=_figures(check.measure(at, k, "typical", folder / "typical")),
                  slow_hot=_figures(check.measure(at, k, "slow_hot", folder / "slow_hot")))
    return write(result)


def _leads(width, spacing, turns, frequency, folder):
    try:
        return chokes.leads(width, spacing, turns, frequency, folder)
    except pcell.PcellError as error:
        return str(error)


def short_reason(reason):
    """A refusal's reason in a few words, for the table of refused candidates."""
    for words, short in (("PCell's minimum", "under the PCell's minimum"), ("keep-out", "keep-out over the share"),
                         ("ZVS", "no class-E solution"), ("over the", "stress over the target"),
                         ("did not settle", "did not settle"), ("ngspice failed", "ngspice failed")):
        if words in reason:
            return short
    return reason


def render(results, chosen, shared, made):
    inputs = shared["inputs"]
    ran = [result for result in results if result["status"] == "kept" or "slow_hot" in result]
    run_table = report.table(
        ["Turns", "Width (um)", "Feed (nH)", "d (um)", "L (nH)", "Q", "Q turns", "Series (pF)", "Keep-out (mm2)",
         "V_main (V)", "Stress (V)", "Typical (dBm, %)", "slow_hot (dBm, %)", "Verdict"],
        [[result["turns"], f"{result['width'] * 1e6:g}", f"{result['feed'] * 1e9:.2f}",
          f"{result['diameter'] * 1e6:.1f}", f"{result['inductance'] * 1e9:.3f}", f"{result['q']:.2f}",
          f"{result['q_turns']:.2f}", f"{result['series'] * 1e12:.2f}", f"{result['keepout_area'] * 1e6:.4f}",
          f"{result['vdd']:.3f}",
          f"{result['stress_v']:.3f}",
          f"{result['typical']['pout_dbm']:.2f}, {result['typical']['drain_efficiency_pct']:.1f}",
          f"{result['slow_hot']['pout_dbm']:.2f}, {result['slow_hot']['drain_efficiency_pct']:.1f}",
          "chosen" if result is chosen else ("kept" if result["status"] == "kept" else short_reason(result["reason"]))]
         for result in ran])
    grouped = {}
    for result in results:
        if result in ran:
            continue
        key = (result["turns"], result["width"], short_reason(result["reason"]))
        grouped.setdefault(key, []).append(f"{result['feed'] * 1e9:.2f}")
    refused_table = report.table(["Turns", "Width (um)", "Feeds (nH)", "Reason"],
                                 [[turns, f"{width * 1e6:g}", " ".join(feeds), reason]
                                  for (turns, width, reason), feeds in grouped.items()])
    winding = shared["winding"]
    return ENVIRONMENT.get_template("choke.rst.j2").render(
        chosen=chosen, made=made, area=AREA_SHARE, tie=TIE_DB, held=shared, spacing=inputs["choke_spacing"],
        series_max=inputs["series_max"],
        li=windings.inductance(winding), ri=windings.resistance(winding, inputs["frequency"]),
        k_low=inputs["k_low"], k_high=inputs["k_high"], target=inputs["stress"] - inputs["headroom"],
        run_table=run_table, refused_table=refused_table,
        kept=sum(result["status"] == "kept" for result in results), total=len(results))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m aquastack.design.choke_study")
    parser.add_argument("--design", default="designs/class_e_pa.toml")
    parser.add_argument("--limits", default="signoff/class_e_pa.limits.toml")
    parser.add_argument("--held", default="designs/choke_study.toml")
    parser.add_argument("--out", default="build/choke_study")
    parser.add_argument("--doc", default="doc/choke.rst")
    parser.add_argument("--jobs", type=int, default=3, help="candidates at once, each with one ngspice thread")
    parser.add_argument("--from-results", action="store_true", help="write the document again from OUT, running nothing")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error(f"--jobs: {args.jobs} is not a whole number of at least 1")
    out = Path(args.out)
    listed = candidates()
    try:
        shared = held(args.design, args.limits, args.held)
        inputs = shared["inputs"]
        if args.from_results:
            made = json.loads((out / "made.json").read_text())
        else:
            made = {"commit": commit(), "jobs": args.jobs}
            stage = out.with_name(out.name + ".stage")
            shutil.rmtree(stage, ignore_errors=True)
            stage.mkdir(parents=True)
            shared["switches"] = characterised(inputs, stage)
            frequency = inputs["frequency"]
            spacing = inputs["choke_spacing"]
            with concurrent.futures.ProcessPoolExecutor(args.jobs) as pool:
                # the PCell's leads for each width and turns, then every candidate in the fixed order
                pairs = sorted({(candidate["turns"], candidate["width"]) for candidate in listed})
                drawn = {pair: pool.submit(_leads, pair[1], spacing, pair[0], frequency,
                                           stage / "pcell" / f"n{pair[0]}_w{pair[1] * 1e6:g}") for pair in pairs}
                leads = {pair: job.result() for pair, job in drawn.items()}
                failed = {pair: found for pair, found in leads.items() if isinstance(found, str)}
                if failed:
                    raise StudyError(next(iter(failed.values())))
                jobs = [pool.submit(evaluate, candidate, shared, leads[candidate["turns"], candidate["width"]],
                                    stage / candidate["name"]) for candidate in listed]
                for candidate, job in zip(listed, jobs):
                    try:
                        job.result()
                    except Exception as error:
                        # a failed run is no verdict on the candidate, so the study stops
                        raise StudyError(f"{candidate['name']}: {type(error).__name__}: {error}") from None
            (stage / "made.json").write_text(json.dumps(made, indent=1) + "\n")
            shutil.rmtree(out, ignore_errors=True)
            os.replace(stage, out)
        results = judged([read_result(out, candidate) for candidate in listed],
                         inputs["stress"] - inputs["headroom"], AREA_SHARE)
        chosen = pick(results)
    except (StudyError, sizing.SizingInputError, OSError, ValueError) as error:
        print(f"aquastack: choke study: {error}", file=sys.stderr)
        return 1
    text = render(results, chosen, shared, made)
    staged = Path(args.doc).with_name(Path(args.doc).name + ".new")
    staged.write_text(text)
    os.replace(staged, args.doc)
    print(f"choke study: {chosen['name']} chosen, {10 ** (chosen['slow_hot']['pout_dbm'] / 10):.1f} mW at slow_hot; "
          f"wrote {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
