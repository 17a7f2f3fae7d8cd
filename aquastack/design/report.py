"""The sizing report, doc/sizing.rst, rendered from one run of the sizing."""

import math

import jinja2

from .. import spice
from . import choke as chokes
from . import coupled
from . import stack as layer_stack
from . import winding as windings

ENVIRONMENT = jinja2.Environment(loader=jinja2.PackageLoader("aquastack", "templates"),
                                 undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                                 trim_blocks=True, lstrip_blocks=True)

# The reference's transformer, section III: uncoupled and coupled choke and intermediary inductance at k 0.7
REFERENCE = {"choke_uncoupled": 1.21e-9, "int_uncoupled": 700e-12, "choke": 890e-12, "int": 363e-12, "k": 0.7}


def dbm(watts):
    return 10 * math.log10(watts * 1e3)


def table(headers, rows):
    """A reStructuredText simple table, each column as wide as its widest cell."""
    cells = [[str(cell) for cell in row] for row in [headers, *rows]]
    widths = [max(len(row[column]) for row in cells) for column in range(len(headers))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()

    return "\n".join([rule, line(cells[0]), rule, *(line(row) for row in cells[1:]), rule])


def _f(value, digits):
    return f"{value:.{digits}f}"


def tables(result, top_drain, figures):
    inputs, chosen, stage = result["inputs"], result["chosen"], result["stage"]
    simulated, corners = result["simulated"], result["corners"]
    k_span = (inputs["k_low"], inputs["k_high"])
    made = {}
    made["switches"] = table(
        ["Corner", "M1 Ron (ohm um)", "M2 Ron (ohm um)", "Gate charge (fC/um)", "Off drain C (fF/um)",
         "C at int (fF/um)"],
        [[name, _f(row.ron_bottom_ohm_um, 0), _f(row.ron_top_ohm_um, 0), _f(row.gate_charge_c_per_um * 1e15, 2),
          _f(row.drain_cap_f_per_um * 1e15, 3), _f((row.bottom_int_cap_f_per_um + row.top_source_cap_f_per_um) * 1e15, 3)]
         for name, row in result["switches"].items()])
    best = sorted(result["width_table"], key=lambda row: -row["total_efficiency"])[:5]
    made["widths"] = table(
        ["M1 fingers", "M2 fingers", "Drain efficiency (%)", "Total efficiency (%)"],
        [[row["bottom"], row["top"], _f(100 * row["figures"].drain_efficiency, 1),
          _f(100 * row["total_efficiency"], 1)] for row in best])
    made["stage"] = table(
        ["Element", "Value"],
        [["DC feed (uncoupled choke)", f"{_f(stage.feed * 1e9, 3)} nH"],
         ["Shunt capacitance at the drain", f"{_f(stage.shunt * 1e12, 3)} pF"],
         ["of which M2's drain", f"{_f(top_drain * 1e12, 3)} pF"],
         ["Shunt cmim to add", f"{_f((stage.shunt - top_drain) * 1e12, 3)} pF"],
         ["Series filter cmim", f"{_f(stage.series * 1e12, 3)} pF"],
         ["Stack on-resistance", f"{_f(stage.on_resistance, 3)} ohm"],
         ["Harmonic power in each load", f"{_f(100 * figures.harmonic_fraction, 0)} % of the fundamental"],
         ["Second harmonic on each load", f"{_f(figures.second_harmonic_dbc, 1)} dBc (common mode)"]])
    made["candidates"] = table(
        ["M1", "M2", "Winding (um)", "Choke d (um)", "Li (nH)", "k", "N", "Worst pair at 1 V (V)",
         "V_main,max (V)", "Pout slow_hot (dBm)", "Efficiency slow_hot (%)", "Score (dB)"],
        [[row["widths"]["bottom"], row["widths"]["top"], f"{row['width'] * 1e6:g}",
          _f(row["choke"].inner_diameter * 1e6, 1), _f(row["filament"]["winding"] * 1e9, 3),
          _f(row["filament"]["k"], 3), _f(row["n"], 2), _f(row["stress_per_volt"], 3), _f(row["vdd"], 3),
          _f(dbm(row["slow"].pout_w), 2), _f(100 * row["slow"].drain_efficiency, 1), _f(row["score"], 2)]
         for row in result["candidates"]])
    made["corners"] = table(
        ["Corner", "Pout model (dBm)", "Pout bench (dBm)", "Efficiency model (%)", "Efficiency bench (%)",
         "Quarter width model (%)", "Quarter width bench (%)"],
        [[name, _f(row["pout_dbm"], 2), _f(dbm(simulated[name]["whole"].pout_w), 2),
          _f(100 * row["drain_efficiency"], 1), _f(100 * simulated[name]["whole"].drain_efficiency, 1),
          _f(100 * row["quarter_efficiency"], 1), _f(100 * simulated[name]["quarter"].drain_efficiency, 1)]
         for name, row in corners.items()])
    made["k_span"] = table(
        ["Corner", "k", "Pout (dBm)", "Efficiency (%)", "Worst pair (V)", "Pair"],
        [[name, _f(k, 2), _f(dbm(row[k].pout_w), 2), _f(100 * row[k].drain_efficiency, 1), _f(row[k].stress_v, 3),
          row[k].stress_pair] for name, row in simulated.items() for k in k_span])
    made["peaks"] = table(
        ["Corner", "Drain (V)", "int (V)", "Drain to int (V)", "Worst pair (V)", "Pair"],
        [[name, _f(row["whole"].drain_peak_v, 3), _f(row["whole"].int_peak_v, 3), _f(row["whole"].top_vds_peak_v, 3),
          _f(row["whole"].stress_v, 3), row["whole"].stress_pair] for name, row in simulated.items()])
    made["faults"] = table(
        ["Corner", "Quarter width: efficiency (%)", "Winding shorted: worst pair (V)", "Pair"],
        [[name, _f(100 * row["quarter"].drain_efficiency, 1), _f(row["shorted"].stress_v, 3), row["shorted"].stress_pair]
         for name, row in simulated.items()])
    windows = sorted(result["windows"], key=lambda run: -run[0].stress_v)[:6]
    made["windows"] = table(
        ["Corner", "k", "Enable phase (eighths)", "Worst pair (V)", "Pair"],
        [[corner, _f(k, 2), "idle start, drive at 0" if phase is None else phase, _f(run.stress_v, 3), run.stress_pair]
         for run, corner, k, phase in windows])
    whole = simulated["typical"]["whole"]
    made["reference"] = table(
        ["Stage at typical", "Pout (dBm)", "Efficiency (%)", "int peak (V)", "Drain to int (V)", "Worst pair (V)"],
        [[name, _f(dbm(row.pout_w), 2), _f(100 * row.drain_efficiency, 1), _f(row.int_peak_v, 3),
          _f(row.top_vds_peak_v, 3), _f(row.stress_v, 3)]
         for name, row in [*result["reference"].items(), ("drawn, coupled", whole)]])
    made["shares"] = table(
        ["k", "r", "M1 share", "M2 share", "Larger share x peak (V)"],
        [[_f(row["k"], 2), _f(row["r"], 3), _f(row["bottom"], 3), _f(row["top"], 3),
          _f(row["larger"] * result["peak"], 3)] if row["larger"] is not None else
         [_f(row["k"], 2), _f(row["r"], 3), "outside", "outside", "bench only"] for row in chosen["sweep"][::5]])
    return made


def context(result):
    inputs, chosen, stack = result["inputs"], result["chosen"], result["stack"]
    frequency = inputs["frequency"]
    choke, winding = chosen["choke"], chosen["winding"]
    model = result["choke_model"]
    winding_figures = windings.report(winding, frequency, stack, other=choke)
    figures = result["figures"]
    top_drain = result["switches"]["typical"].drain_cap_f_per_um * result["widths"]["top"] * inputs["finger_width"] * 1e6
    lc, li = windings.inductance(choke), windings.inductance(winding)
    made = tables(result, top_drain, figures)
    made["transformer"] = table(
        ["Figure", "Choke", "Winding", "Unit"],
        [["Inner diameter", _f(choke.inner_diameter * 1e6, 1), _f(winding.inner_diameter * 1e6, 1), "um"],
         ["Width", f"{choke.width * 1e6:g}", f"{winding.width * 1e6:g}", "um"],
         ["Turns", choke.turns, winding.turns, ""],
         ["L, closed form", _f(lc * 1e9, 3), _f(li * 1e9, 3), "nH"],
         ["L, filament sum", _f(chosen["filament"]["choke"] * 1e9, 3), _f(chosen["filament"]["winding"] * 1e9, 3), "nH"],
         ["L with the leads", _f(model.inductance * 1e9, 3), _f(li * 1e9, 3), "nH"],
         ["R at DC", _f(model.resistance_dc, 3), _f(windings.resistance(winding, 0.0, stack), 3), "ohm"],
         ["R at 2.4 GHz", _f(model.resistance, 3), _f(winding_figures["resistance"], 3), "ohm"],
         ["Q at 2.4 GHz", _f(model.q, 2), _f(winding_figures["q"], 2), ""],
         ["C to the substrate", _f(windings.substrate_capacitance(choke, stack) * 1e15, 1),
          _f(winding_figures["substrate_capacitance"] * 1e15, 1), "fF"],
         ["C between the windings", "", _f(winding_figures["overlap_capacitance"] * 1e15, 1), "fF"]])
    leads = model.leads
    made["choke"] = table(
        ["Part", "R at DC (ohm)", "R at 2.4 GHz (ohm)"],
        [["Turns, even current (closed form)", _f(model.turns_dc, 3), _f(model.turns_even, 3)],
         [f"Turns' crowding, x {model.crowding:.3f}", "", _f(model.turns_resistance - model.turns_even, 3)],
         ["Leads, both", _f(leads.leads_dc, 3), _f(leads.leads_ac, 3)],
         ["Crossovers, TopMetal1 in place of TopMetal2", _f(leads.crossovers_dc - leads.replaced_dc, 3),
          _f(leads.crossovers_ac - leads.replaced_ac, 3)],
         [f"TopVia2 arrays, {len(leads.via_arrays)} of {'/'.join(str(cuts) for cuts in sorted(set(leads.via_arrays)))} cuts",
          _f(leads.vias, 3), _f(leads.vias, 3)],
         ["Whole instance", _f(model.resistance_dc, 3), _f(model.resistance, 3)]])
    heated = {}
    for name in result["corners"]:
        temperature = spice.CORNERS[name][1]
        stack_at = stack.at(temperature)
        whole_at = chokes.model(choke, inputs["choke_leads"], stack_at)
        heated[name] = (temperature, layer_stack.metal_factor(temperature), whole_at,
                        windings.resistance(winding, 0.0, stack_at), windings.resistance(winding, frequency, stack_at))
    made["metal"] = table(
        ["Corner", "T (C)", "Metal factor", "Choke crowding", "Choke R at DC (ohm)", "Choke R at 2.4 GHz (ohm)",
         "Choke Q", "Winding R at DC (ohm)", "Winding R at 2.4 GHz (ohm)", "Winding Q"],
        [[name, f"{temperature:g}", _f(factor, 3), _f(whole_at.crowding, 3), _f(whole_at.resistance_dc, 3),
          _f(whole_at.resistance, 3), _f(whole_at.q, 2), _f(winding_dc, 3), _f(winding_ac, 3),
          _f(2 * math.pi * frequency * li / winding_ac, 2)]
         for name, (temperature, factor, whole_at, winding_dc, winding_ac) in heated.items()])
    worst = result["worst_run"]
    made["operating"] = table(
        ["Quantity", "Value"],
        [["V_main,max", f"{_f(result['vdd'], 3)} V"],
         ["V_main,max by the shares' formula", f"{_f(result['vdd_formula'], 3)} V"],
         ["V_main,max of the candidate's runs from the idle start", f"{_f(result['vdd_candidate'], 3)} V"],
         ["Worst pair on the bench, start-up included",
          f"{_f(worst[0], 3)} V ({worst[1]}, {worst[2]}, k = {worst[3]:.2f})"],
         ["vg_top", f"{_f(inputs['vg_top'], 2)} V"],
         ["Drain peak, model", f"{_f(result['peak'], 2)} V ({_f(result['peak_ratio'], 3)} times the supply)"],
         ["Larger share by the formula, worst k",
          f"{_f(chosen['worst']['larger'], 3)} at k = {_f(chosen['worst']['k'], 2)} "
          f"({'M1' if chosen['worst']['bottom'] > chosen['worst']['top'] else 'M2'})" if chosen["worst"] else
          "no k of the span lies inside the formula"],
         ["Pout at typical, model and bench",
          f"{_f(dbm(2 * figures.pout_fundamental), 2)} and {_f(dbm(result['simulated']['typical']['whole'].pout_w), 2)} dBm"],
         ["Drain efficiency at typical, model and bench",
          f"{_f(100 * figures.drain_efficiency, 1)} and "
          f"{_f(100 * result['simulated']['typical']['whole'].drain_efficiency, 1)} %"],
         ["DC current of one half, worst on the bench", f"{_f(result['dc_current'] * 1e3, 1)} mA"]])
    made["checks"] = table(
        ["Figure", "Compared with", "Test file"],
        [["Class-E load", "Sokal's closed form with a near-infinite choke", "tests/test_classe.py"],
         ["Class-E power", "the sum of the losses", "tests/test_classe.py"],
         ["Winding L", "the filament sum over the same rings, within 15 %", "tests/test_winding.py"],
         ["Filament sum", "Maxwell's formula for coaxial loops and the thin ring, 2 %", "tests/test_filament.py"],
         ["Winding R and C", "hand calculations from the kit's layer stack", "tests/test_winding.py"],
         ["inductor2 model", "ngspice DC and AC runs against the Python closed form", "tests/test_inductor2_model.py"],
         ["Metal at temperature", "hand values of a lead at 125 and -40 C, the model's AC run at 125 C against the "
          "closed form with the crowding solve", "tests/test_metal_temperature.py"],
         ["Choke's leads, crossover and arrays", "hand values and a Laplace solve of the drawn crossover",
          "tests/test_pcell.py"],
         ["Turns' crowding", "a solve with twice the filaments and a two-filament hand case", "tests/test_crowding.py"],
         ["Coupled inductances", "sympy's solution of equations (1) and (2)", "tests/test_coupled.py"],
         ["Follow ratio r", "a hand calculation", "tests/test_coupled.py"],
         ["Switch Ron and charge", "AC admittance integrated over the swing", "tests/test_devices.py"],
         ["Winding voltages after coupling", "the uncoupled and coupled ngspice runs", "tests/test_coupling_check.py"],
         ["Shares against 2.4 V", "the sized shape at k = 0.6 and 0.8, and a peak just past", "tests/test_sizing.py"]])
    whole = result["simulated"]["typical"]["whole"]
    quarter = max(row["quarter"].drain_efficiency for row in result["simulated"].values())
    shorted = max(row["shorted"].stress_v for row in result["simulated"].values())
    k_inside = inputs["k_low"] <= result["k_filament"] <= inputs["k_high"]
    return {"inputs": inputs, "result": result, "stage": result["stage"], "figures": figures, "chosen": chosen,
            "choke": choke, "winding": winding, "model": model, "via_cut": stack.via("TopVia2").resistance,
            "check": result["coupling"], "reference": REFERENCE,
            "reference_n": coupled.implied_n(REFERENCE["choke_uncoupled"], REFERENCE["int_uncoupled"],
                                             REFERENCE["choke"], REFERENCE["int"], REFERENCE["k"]),
            "tables": made, "whole": whole, "dbm": dbm, "quarter_worst": quarter, "shorted_worst": shorted,
            "trap": result["trap"], "stress": inputs["stress"], "headroom": inputs["headroom"],
            "finger_um": inputs["finger_width"] * 1e6, "k_inside": k_inside,
            "drawn_change": result["drawn_change"][1],
            "r_filament": coupled.follow_ratio(result["k_filament"], li, lc, result["c_int"], frequency),
            "feed_low": result["feed_range"][0], "feed_high": result["feed_range"][1],
            "shape": SHAPES[inputs.get("winding_turns", 1), inputs.get("winding_place", "outer")],
            "winding_current": result.get("winding_current"),
            "metal_coefficients": layer_stack.metal_coefficients(), "metal_model": layer_stack.PARASITIC_MODEL,
            "metal_library": layer_stack.resistor_library_path().name}


# The intermediary winding's place under the choke, in words
SHAPES = {(1, "outer"): "one TopMetal1 turn centred under the choke's outer turn",
          (1, "inner"): "one TopMetal1 turn centred under the choke's inner turn",
          (1, "gap"): "one TopMetal1 turn centred under the gap between the choke's two turns",
          (2, "outer"): "two TopMetal1 turns at the least spacing, centred under the choke's outer turn",
          (2, "both"): "two TopMetal1 turns, one under each of the choke's turns"}


def render(result):
    return ENVIRONMENT.get_template("sizing.rst.j2").render(**context(result))
