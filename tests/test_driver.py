import re

import pytest

from aquastack import description, netlist, spice
from conftest import DESIGN

PERIOD = 1 / 2.4e9


def _run(tmp_path, enable):
    """The driver on an ideal 1.2 V supply into both bottom switches, at a 2.4 GHz differential drive."""
    design = description.load(DESIGN)
    cells = "\n".join(netlist.render(design, design.cell(name))
                      for name in ("isolated_switch_bottom", "driver"))
    deck = "\n".join([
        "* driver into the bottom switches", spice.corner_lines("typical"), cells,
        "Xdriver in_p in_n en g_p g_n vdd_drv 0 driver",
        "Xload_p 0 g_p 0 vg 0 isolated_switch_bottom", "Xload_n 0 g_n 0 vg 0 isolated_switch_bottom",
        "vdrv vdd_drv 0 dc 1.2", "vg vg 0 dc 2.0", f"ven en 0 dc {1.2 if enable else 0}",
        f"vin_p in_p 0 pulse(0 1.2 0 20p 20p {PERIOD / 2 - 20e-12} {PERIOD})",
        f"vin_n in_n 0 pulse(0 1.2 {PERIOD / 2} 20p 20p {PERIOD / 2 - 20e-12} {PERIOD})",
        ".control", spice.osdi_lines(), f"tran 1p {6 * PERIOD}",
        f"meas tran high_p max v(g_p) from={4 * PERIOD} to={6 * PERIOD}",
        f"meas tran low_p min v(g_p) from={4 * PERIOD} to={6 * PERIOD}",
        f"meas tran high_n max v(g_n) from={4 * PERIOD} to={6 * PERIOD}",
        "quit", ".endc", ".end"])
    log = spice.run(deck, tmp_path, "driver")
    return {name: float(value) for name, value in re.findall(r"(?m)^(high_p|low_p|high_n)\s*=\s*(\S+)", log)}


def test_enable_low_holds_both_gates_low(tmp_path):
    levels = _run(tmp_path, enable=False)
    assert levels["high_p"] < 0.05 and levels["high_n"] < 0.05, levels


def test_enable_high_drives_the_gates_rail_to_rail(tmp_path):
    levels = _run(tmp_path, enable=True)
    assert levels["high_p"] > 1.15 and levels["low_p"] < 0.05 and levels["high_n"] > 1.15, levels
