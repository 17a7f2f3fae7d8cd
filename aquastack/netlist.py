"""Schematic netlists of the cells, rendered by Jinja2 from the design description."""

import jinja2

from . import block
from .layout import plan

ENVIRONMENT = jinja2.Environment(loader=jinja2.PackageLoader("aquastack", "templates"),
                                 undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                                 trim_blocks=True, lstrip_blocks=True)


def switch_cell(switch):
    return f"isolated_switch_{switch.name}"


def _switch_context(description, switch):
    p = plan(description, switch)
    iso_l, iso_w = p.isolbox_size
    return {"width": switch.width, "length": switch.length, "fingers": switch.fingers,
            "resistor_width": description.body_resistor.width, "resistor_length": description.body_resistor.length,
            "isolbox_l": iso_l, "isolbox_w": iso_w}


def render(description, cell):
    source = description.path.name
    if cell.primitive == "isolated_switch":
        return ENVIRONMENT.get_template("isolated_switch.spice.j2").render(
            name=cell.name, source=source, **_switch_context(description, cell.parts["switch"]))
    if cell.primitive == "stacked_pair":
        return ENVIRONMENT.get_template("stacked_pair.spice.j2").render(
            name=cell.name, source=source, bottom=switch_cell(cell.parts["bottom"]), top=switch_cell(cell.parts["top"]))
    if cell.primitive == "driver":
        stages, length = block.driver_stages(description)
        return ENVIRONMENT.get_template("driver.spice.j2").render(name=cell.name, source=source, stages=stages,
                                                                 length=length)
    if cell.primitive == "pa_core":
        groups, damping = block.decoupling(description)
        return ENVIRONMENT.get_template("pa_core.spice.j2").render(
            name=cell.name, source=source, pair=cell.parts["pair"], driver=cell.parts["driver"],
            decoupling=groups, damping=damping, **block.filter_parts(description))
    if cell.primitive == "class_e_pa":
        windings, _, core = block.windings(description)
        return ENVIRONMENT.get_template("class_e_pa.spice.j2").render(
            name=cell.name, source=source, core=cell.parts["core"], windings=windings,
            core_nets=" ".join(core[port] for port in block.CORE_WINDING_PORTS))
    raise ValueError(f"no schematic template for {cell.primitive}")
