"""Command line of the flow: schematics, Magic scripts and finished GDS from the design description."""

import argparse
import sys
from pathlib import Path

from . import description as described
from . import gds, layout, netlist


def drawings(description):
    """Every cell's drawing, children first."""
    made = {}
    for cell in description.cells:
        if cell.primitive == "isolated_switch":
            made[cell.name] = layout.isolated_switch(description, cell.name, cell.parts["switch"])
    for cell in description.cells:
        if cell.primitive == "stacked_pair":
            children = []
            for role in ("top", "bottom"):
                child = netlist.switch_cell(cell.parts[role])
                if child not in made:
                    raise described.DescriptionError(f"{cell.name}.{role}: needs the cell {child}, which is not described")
                children.append(made[child])
            made[cell.name] = layout.stacked_pair(cell.name, *children)
    return made


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m aquastack.build")
    parser.add_argument("step", choices=["cells", "schematics", "tcl", "finish"])
    parser.add_argument("--design", default="designs/class_e_pa.toml")
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    try:
        description = described.load(args.design)
    except described.DescriptionError as error:
        print(f"aquastack: {error}", file=sys.stderr)
        return 2
    out = Path(args.out)
    try:
        if args.step == "cells":
            print(" ".join(drawings(description)))
        elif args.step == "schematics":
            (out / "schematics").mkdir(parents=True, exist_ok=True)
            for cell in description.cells:
                (out / "schematics" / f"{cell.name}.spice").write_text(netlist.render(description, cell))
        elif args.step == "tcl":
            (out / "magic").mkdir(parents=True, exist_ok=True)
            for name, drawing in drawings(description).items():
                (out / "magic" / f"{name}.tcl").write_text(layout.tcl(drawing, f"{name}.gds"))
        else:
            (out / "gds").mkdir(parents=True, exist_ok=True)
            for name in drawings(description):
                count = gds.finish(out / "magic" / f"{name}.gds", out / "gds" / f"{name}.gds", name)
                print(f"{name}: {count} isolbox")
    except described.DescriptionError as error:
        print(f"aquastack: {description.locate(error)}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
