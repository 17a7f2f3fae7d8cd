"""The sizing report, doc/sizing.rst, rendered from one run of the sizing."""

import math

import jinja2

from . import coupled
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


def tables(result, lc, li, top_drain, figures):
    inputs, chosen, stage = result["inputs"], result["chosen"], result["stage"]
    simulated, corners = result["simulated"], result["corners"]
    finger = inputs["finger_width"] * 1e6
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
    made["corners"] = table(
        ["Corner", "Pout model (dBm)", "Pout bench (dBm)", "Efficiency model (%)", "Efficiency bench (%)",
         "Quarter width model (%)", "Quarter width bench (%)"],
        [[name, _f(row["pout_dbm"], 2), _f(dbm(simulated[name]["whole"].pout_w), 2),
          _f(100 * row["drain_efficiency"], 1), _f(100 * simulated[name]["whole"].drain_efficiency, 1),
          _f(100 * row["quarter_efficiency"], 1), _f(100 * simulated[name]["quarter"].drain_efficiency, 1)]
         for name, row in corners.items()])
    made["peaks"] = table(
        ["Corner", "Drain (V)", "int (V)", "Drain to int (V)", "M2 drain to gate (V)"],
        [[name, _f(row["whole"].drain_peak_v, 3), _f(row["whole"].int_peak_v, 3), _f(row["whole"].top_vds_peak_v, 3),
          _f(row["whole"].drain_peak_v - inputs["vg_top"], 3)] for name, row in simulated.items()])
    made["candidates"] = table(
        ["Width (um)", "Choke d (um)", "Li (nH)", "k", "N", "Larger share", "V_main,max (V)",
         "Efficiency (%)", "int peak (V)", "Drain to int (V)"],
        [[f"{row['width'] * 1e6:g}", _f(row["choke"].inner_diameter * 1e6, 1), _f(row["filament"]["winding"] * 1e9, 3),
          _f(row["filament"]["k"], 3), _f(row["n"], 2), _f(row["worst"]["larger"], 3), _f(row["vdd"], 3),
          _f(100 * row["bench"].drain_efficiency, 1), _f(row["bench"].int_peak_v, 3),
          _f(row["bench"].top_vds_peak_v, 3)] for row in result["candidates"]])
    whole = simulated["typical"]["whole"]
    made["reference"] = table(
        ["Stage at typical", "Pout (dBm)", "Efficiency (%)", "int peak (V)", "Drain to int (V)"],
        [[name, _f(dbm(row.pout_w), 2), _f(100 * row.drain_efficiency, 1), _f(row.int_peak_v, 3),
          _f(row.top_vds_peak_v, 3)] for name, row in [*result["reference"].items(), ("drawn, coupled", whole)]])
    made["shares"] = table(
        ["k", "r", "M1 share", "M2 share", "Larger share x peak (V)"],
        [[_f(row["k"], 2), _f(row["r"], 3), _f(row["bottom"], 3), _f(row["top"], 3),
          _f(row["larger"] * result["peak"], 3)] for row in chosen["sweep"][::5]])
    return made


def context(result):
    inputs, chosen, stack = result["inputs"], result["chosen"], result["stack"]
    frequency = inputs["frequency"]
    choke, winding = chosen["choke"], chosen["winding"]
    choke_figures = windings.report(choke, frequency, stack)
    winding_figures = windings.report(winding, frequency, stack, other=choke)
    figures = result["figures"]
    top_drain = result["switches"]["typical"].drain_cap_f_per_um * result["widths"]["top"] * inputs["finger_width"] * 1e6
    lc, li = windings.inductance(choke), windings.inductance(winding)
    made = tables(result, lc, li, top_drain, figures)
    made["transformer"] = table(
        ["Figure", "Choke", "Winding", "Unit"],
        [["Inner diameter", _f(choke.inner_diameter * 1e6, 1), _f(winding.inner_diameter * 1e6, 1), "um"],
         ["Width", f"{choke.width * 1e6:g}", f"{winding.width * 1e6:g}", "um"],
         ["Turns", choke.turns, winding.turns, ""],
         ["L, closed form", _f(lc * 1e9, 3), _f(li * 1e9, 3), "nH"],
         ["L, filament sum", _f(chosen["filament"]["choke"] * 1e9, 3), _f(chosen["filament"]["winding"] * 1e9, 3), "nH"],
         ["R at 2.4 GHz", _f(choke_figures["resistance"], 3), _f(winding_figures["resistance"], 3), "ohm"],
         ["Q at 2.4 GHz", _f(choke_figures["q"], 1), _f(winding_figures["q"], 1), ""],
         ["C to the substrate", _f(choke_figures["substrate_capacitance"] * 1e15, 1),
          _f(winding_figures["substrate_capacitance"] * 1e15, 1), "fF"],
         ["C between the windings", "", _f(winding_figures["overlap_capacitance"] * 1e15, 1), "fF"]])
    made["operating"] = table(
        ["Quantity", "Value"],
        [["V_main,max", f"{_f(result['vdd'], 3)} V"], ["vg_top", f"{_f(inputs['vg_top'], 2)} V"],
         ["Drain peak at V_main,max", f"{_f(result['peak'], 2)} V ({_f(result['peak_ratio'], 3)} times the supply)"],
         ["Larger share, worst k", f"{_f(chosen['worst']['larger'], 3)} at k = {_f(chosen['worst']['k'], 2)} "
                                   f"({'M1' if chosen['worst']['bottom'] > chosen['worst']['top'] else 'M2'})"],
         ["Larger share times peak", f"{_f(chosen['worst']['larger'] * result['peak'], 3)} V"],
         ["M2 drain to gate at the peak", f"{_f(result['peak'] - inputs['vg_top'], 2)} V"],
         ["Pout, model", f"{_f(dbm(2 * figures.pout_fundamental), 2)} dBm"],
         ["Drain efficiency, model", f"{_f(100 * figures.drain_efficiency, 1)} %"],
         ["Pout, bench", f"{_f(dbm(result['simulated']['typical']['whole'].pout_w), 2)} dBm"],
         ["Drain efficiency, bench", f"{_f(100 * result['simulated']['typical']['whole'].drain_efficiency, 1)} %"]])
    made["checks"] = table(
        ["Figure", "Compared with", "Test file"],
        [["Class-E load", "Sokal's closed form with a near-infinite choke", "tests/test_classe.py"],
         ["Class-E power", "the sum of the losses", "tests/test_classe.py"],
         ["Winding L", "the filament sum over the same rings, within 15 %", "tests/test_winding.py"],
         ["Filament sum", "Maxwell's formula for coaxial loops and the thin ring, 2 %", "tests/test_filament.py"],
         ["Winding R and C", "hand calculations from the kit's layer stack", "tests/test_winding.py"],
         ["inductor2 model", "an ngspice AC run against the Python closed form", "tests/test_inductor2_model.py"],
         ["Coupled inductances", "sympy's solution of equations (1) and (2)", "tests/test_coupled.py"],
         ["Follow ratio r", "a hand calculation", "tests/test_coupled.py"],
         ["Switch Ron and charge", "AC admittance integrated over the swing", "tests/test_devices.py"],
         ["Winding voltages after coupling", "the uncoupled and coupled ngspice runs", "tests/test_coupling_check.py"],
         ["Shares against 2.4 V", "the sized shape at k = 0.6 and 0.8, and a peak just past", "tests/test_sizing.py"]])
    whole = result["simulated"]["typical"]["whole"]
    quarter = max(row["quarter"].drain_efficiency for row in result["simulated"].values())
    return {"inputs": inputs, "result": result, "stage": result["stage"], "figures": figures, "chosen": chosen,
            "choke": choke, "winding": winding, "check": result["coupling"], "reference": REFERENCE,
            "reference_n": coupled.implied_n(REFERENCE["choke_uncoupled"], REFERENCE["int_uncoupled"],
                                             REFERENCE["choke"], REFERENCE["int"], REFERENCE["k"]),
            "tables": made, "pout_dbm": dbm(2 * figures.pout_fundamental), "whole": whole, "dbm": dbm,
            "bench_pout_dbm": dbm(whole.pout_w), "quarter_worst": quarter, "trap": result["trap"],
            "stress": inputs["stress"], "headroom": inputs["headroom"], "finger_um": inputs["finger_width"] * 1e6,
            "r_filament": coupled.follow_ratio(result["k_filament"], li, lc, result["c_int"], frequency),
            "feed_low": result["feed_range"][0], "feed_high": result["feed_range"][1]}


def render(result):
    return ENVIRONMENT.get_template("sizing.rst.j2").render(**context(result))
