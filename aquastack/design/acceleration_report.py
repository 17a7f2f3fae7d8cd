"""doc/charging_acceleration.rst and its waveform figure, from the acceleration study's results."""

import json
import os
from pathlib import Path

import jinja2

from .. import measure
from . import report

ENVIRONMENT = jinja2.Environment(loader=jinja2.PackageLoader("aquastack", "templates"),
                                 undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                                 trim_blocks=True, lstrip_blocks=True)

LABELS = {"conventional": "(a) conventional stack", "uncoupled": "(b) uncoupled inductor",
          "coupled": "(c) coupled winding"}

# Cycles of the typical run that the figure shows
SHOWN_CYCLES = 2


def _mw(watts):
    return f"{watts * 1e3:.2f}"


def table_one(rows):
    """The reference's Table I for our process: one row per (label, result) at typical."""
    return report.table(
        ["Topology", "Candidate", "Supply (V)", "Driver input (mW)", "Pout (dBm)", "Drain eff. (%)",
         "Total eff. (%)", "Top drain peak (V)", "Int peak (V)", "Added inductor area (mm2)", "Inductor loss (mW)",
         "slow_hot (dBm, %)", "Worst pair (V)"],
        [[label, result["name"], f"{result['vdd']:.3f}", _mw(result["typical"]["driver_power_w"]),
          f"{result['typical']['pout_dbm']:.2f}", f"{result['typical']['drain_efficiency_pct']:.1f}",
          f"{result['typical']['total_efficiency_pct']:.1f}", f"{result['typical']['peaks']['drain']:.2f}",
          f"{result['typical']['peaks']['int']:.2f}", f"{2 * result['area'] * 1e6:.4f}",
          _mw(result["typical"]["inductor_loss_w"]),
          f"{result['slow_hot']['pout_dbm']:.2f}, {result['slow_hot']['drain_efficiency_pct']:.1f}",
          f"{result['stress_v']:.3f}"] for label, result in rows])


def _verdict(result, chosen):
    if result is chosen:
        return "chosen"
    if result["status"] == "kept":
        return "kept"
    return result["reason"]


def coupled_table(results, chosen):
    rows = []
    for result in results:
        if result["topology"] != "coupled":
            continue
        ran = "vdd" in result
        rows.append([f"{result['width'] * 1e6:g}", result["turns"], result["place"],
                     f"{result['k']:.3f}" if result.get("k") is not None else "",
                     f"{result['winding_l'] * 1e9:.3f}" if "winding_l" in result else
                     (f"{result['l_int'] * 1e9:.3f}" if "l_int" in result else ""),
                     f"{result['winding_q']:.2f}" if "winding_q" in result else "",
                     f"{result['bridge_width'] * 1e6:.1f}, {result['bridge_cuts']}" if "bridge_width" in result else "",
                     f"{result['vdd']:.3f}" if ran else "", f"{result['stress_v']:.3f}" if ran else "",
                     f"{result['winding_current'] * 1e3:.1f}" if ran else "",
                     f"{result['typical']['pout_dbm']:.2f}, {result['typical']['drain_efficiency_pct']:.1f}" if ran else "",
                     f"{result['slow_hot']['pout_dbm']:.2f}, {result['slow_hot']['drain_efficiency_pct']:.1f}" if ran else "",
                     f"{result['score']:.3f}" if ran else "", _verdict(result, chosen)])
    return report.table(["Width (um)", "Turns", "Place", "k", "L (nH)", "Q", "Bridge (um, cuts)", "Supply (V)",
                         "Worst pair (V)", "I rms (mA)", "Typical (dBm, %)", "slow_hot (dBm, %)", "Score (dB)",
                         "Verdict"], rows)


def uncoupled_table(results, chosen):
    rows = []
    for result in results:
        if result["topology"] != "uncoupled":
            continue
        ran = "vdd" in result
        rows.append([f"{result['inductance'] * 1e9:g}", f"{result['width'] * 1e6:g}", result["turns"],
                     f"{result['winding_diameter'] * 1e6:.1f}" if "winding_diameter" in result else "",
                     f"{result['winding_q']:.2f}" if "winding_q" in result else "",
                     f"{result['area'] * 1e6:.4f}" if "area" in result else "",
                     f"{result['vdd']:.3f}" if ran else "", f"{result['stress_v']:.3f}" if ran else "",
                     f"{result['typical']['pout_dbm']:.2f}, {result['typical']['drain_efficiency_pct']:.1f}" if ran else "",
                     f"{result['slow_hot']['pout_dbm']:.2f}, {result['slow_hot']['drain_efficiency_pct']:.1f}" if ran else "",
                     f"{result['score']:.3f}" if ran else "", _verdict(result, chosen)])
    return report.table(["L (nH)", "Width (um)", "Turns", "d (um)", "Q", "Area (mm2)", "Supply (V)", "Worst pair (V)",
                         "Typical (dBm, %)", "slow_hot (dBm, %)", "Score (dB)", "Verdict"], rows)


def soft_start_table(chosen, extra):
    rows = []
    for topology, result in chosen.items():
        steady = extra[topology, "steady"]
        if steady["status"] != "finished":
            rows.append([LABELS[topology], f"{result['vdd']:.3f}", "", "", steady["reason"]])
            continue
        rows.append([LABELS[topology], f"{result['vdd']:.3f}", f"{steady['vdd']:.3f}",
                     f"{steady['stress_with_windows_v']:.3f}",
                     f"{steady['slow_hot']['pout_dbm'] - result['slow_hot']['pout_dbm']:+.2f} dB, "
                     f"{steady['slow_hot']['drain_efficiency_pct'] - result['slow_hot']['drain_efficiency_pct']:+.1f} points"])
    return report.table(["Topology", "Supply, start-up held (V)", "Supply, steady peak held (V)",
                         "Worst pair there, idle start and typical and slow_hot windows (V)", "slow_hot gain"], rows)


def figure(chosen, out, path):
    """Drain and int of half p against vss over the last cycles of each choice's typical run."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    panels, axes = pyplot.subplots(len(chosen), 1, figsize=(7, 2.2 * len(chosen)), sharex=True)
    for axis, (topology, result) in zip(axes, chosen.items()):
        folder = Path(out) / result["name"] / "typical"
        setup = json.loads((folder / "power.json").read_text())
        named = {device["name"]: device for device in setup["devices"]}
        pair = setup["halves"]["p"]
        drain, middle, vss = named[pair["top"]]["d"], named[pair["bottom"]]["d"], setup["signals"]["vss"]
        record = measure.read(folder / setup["full"], [drain, middle, vss])
        time = record["time"]
        period = 1 / setup["frequency"]
        shown = time >= time[-1] - SHOWN_CYCLES * period
        start = time[shown][0]
        axis.plot((time[shown] - start) * 1e12, (record[drain] - record[vss])[shown], label="drain")
        axis.plot((time[shown] - start) * 1e12, (record[middle] - record[vss])[shown], label="int")
        axis.set_title(f"{LABELS[topology]}, {result['name']}, {result['vdd']:.3f} V", fontsize=9)
        axis.set_ylabel("V")
        axis.grid(True, alpha=0.3)
        axis.legend(loc="upper right", fontsize=8)
    axes[-1].set_xlabel("ps")
    panels.tight_layout()
    staged = Path(path).with_name(Path(path).stem + ".new.png")
    panels.savefig(staged, dpi=110)
    os.replace(staged, path)


def study_margin():
    from .acceleration_study import CURRENT_MARGIN
    return CURRENT_MARGIN


def adopted(results, inputs):
    """The coupled candidate that the description holds, by its width, turns and place, or None."""
    widths = inputs["winding_widths"]
    for result in results:
        if (result["topology"] == "coupled" and len(widths) == 1 and abs(result["width"] - widths[0]) < 1e-9
                and result["turns"] == inputs["winding_turns"] and result["place"] == inputs["winding_place"]):
            return result
    return None


def write(results, chosen, extra, today, shared, made, out, doc, figure_path):
    inputs = shared["inputs"]
    held = adopted(results, inputs)
    if held is None:
        raise ValueError("the description's winding is none of the study's coupled candidates")
    rows_own = [(LABELS[topology], result) for topology, result in chosen.items()]
    rows_today = [(LABELS[topology], extra[topology, "today"]) for topology in chosen
                  if extra[topology, "today"]["status"] == "finished"]
    rows_today.append(("description today", today))
    coupled, conventional = chosen["coupled"], chosen["conventional"]
    feed = shared["inputs"]["choke_feed"]
    ran = [result for result in results if result["topology"] == "coupled" and "score" in result]
    figure(chosen, out, figure_path)
    text = ENVIRONMENT.get_template("charging_acceleration.rst.j2").render(
        made=made, target=inputs["stress"] - inputs["headroom"], k_low=inputs["k_low"], k_high=inputs["k_high"],
        feed=inputs["choke_feed"], vdd=today["vdd"], chosen=chosen, today=today, extra=extra, labels=LABELS,
        own_table=table_one(rows_own), today_table=table_one(rows_today),
        soft_table=soft_start_table(chosen, extra),
        coupled_table=coupled_table(results, coupled), uncoupled_table=uncoupled_table(results, chosen["uncoupled"]),
        beats_today=coupled["score"] > today["score"], behind=coupled["score"] < conventional["score"],
        figure=Path(figure_path).name, results=results, margin=study_margin(),
        coupled_ran=len(ran), held=held, shape=report.SHAPES[held["winding_turns"], held["place"]], detuned=sum(bool(result.get("detuned")) for result in ran),
        followed=sum(abs(result["feed"] - feed) > 1e-15 and not result.get("detuned") for result in ran),
        kept=sum(result["status"] == "kept" for result in results), total=len(results))
    staged = Path(doc).with_name(Path(doc).name + ".new")
    staged.write_text(text)
    os.replace(staged, doc)
