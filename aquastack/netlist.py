"""Schematic netlists of the cells, rendered by Jinja2 from the design description."""

import jinja2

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
    raise ValueError(f"no schematic template for {cell.primitive}")
