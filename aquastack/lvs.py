"""LVS with the kit's KLayout deck of cells that hold an isolbox, which signoff can't take."""

import os
import re
import shutil
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

KIT_DEVICES = {"sg13_lv_nmos": "M", "sg13_lv_pmos": "M", "rhigh": "R", "rppd": "R", "rsil": "R",
               "cap_cmim": "C", "isolbox": "D"}


class LvsError(RuntimeError):
    """The check could not be run or read; never a pass."""


def _cards(text):
    """Lines with continuations joined, comments dropped."""
    out = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise LvsError(f"a continuation with nothing before it: {raw!r}")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def read_subcircuits(paths):
    """{name: (ports, [(instance, nets, model, parameters)])} from SPICE files."""
    circuits, origins, inside = {}, {}, None
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise LvsError(f"no schematic {path}")
        ended = False
        for line in _cards(path.read_text()):
            words = line.split()
            head = words[0].lower()
            if ended:
                raise LvsError(f"{path}: {line} follows .end")
            if head == ".subckt":
                if inside is not None or len(words) < 2:
                    raise LvsError(f"{path}: a .subckt inside another or without a name")
                inside = words[1]
                if inside in circuits:
                    raise LvsError(f"{path}: subcircuit {inside} is defined again, first in {origins[inside]}")
                origins[inside] = path
                circuits[inside] = ([w for w in words[2:] if "=" not in w], [])
            elif head == ".ends":
                if inside is None:
                    raise LvsError(f"{path}: .ends without .subckt")
                inside = None
            elif head.startswith("x"):
                if inside is None:
                    raise LvsError(f"{path}: an instance outside any subcircuit: {line}")
                plain = [w for w in words[1:] if "=" not in w]
                parameters = dict(w.split("=", 1) for w in words[1:] if "=" in w)
                if not plain:
                    raise LvsError(f"{path}: an instance without a model: {line}")
                circuits[inside][1].append((words[0], plain[:-1], plain[-1], parameters))
            elif head == ".end":
                if inside is not None:
                    raise LvsError(f"{path}: .end inside {inside}")
                ended = True
            elif head.startswith("."):
                raise LvsError(f"{path}: {line} is not read; the LVS reader takes only .subckt and .ends")
            else:
                raise LvsError(f"{path}: unexpected line {line!r}")
        if inside is not None:
            raise LvsError(f"{path} ends inside {inside}")
    return circuits


def flatten(circuits, top):
    """(ports, [(path, nets, model, parameters)]) of kit devices, with top-level net names kept."""
    if top not in circuits:
        raise LvsError(f"no subcircuit {top} in the schematic")
    found = []

    def expand(name, prefix, nets):
        ports, instances = circuits[name]
        if len(ports) != len(nets):
            raise LvsError(f"{prefix or top} connects {len(nets)} nets to the {len(ports)} ports of {name}")
        bound = dict(zip(ports, nets))
        for instance, wires, model, parameters in instances:
            local = [bound.get(w, f"{prefix}{w}") for w in wires]
            if model in circuits:
                expand(model, f"{prefix}{instance}.", local)
            elif model in KIT_DEVICES:
                found.append((f"{prefix}{instance}", local, model, parameters))
            else:
                raise LvsError(f"{prefix}{instance} uses {model}, neither a subcircuit nor a kit device")

    expand(top, "", list(circuits[top][0]))
    return circuits[top][0], found


def deck_view(circuits, top):
    """The schematic as the kit's deck reads it: one flat subcircuit, kit devices by letter, isolbox wells private."""
    # The deck joins an isolbox's nBuLay terminal to no NWell, so the ring over it never carries the isolbox's
    # well net. Each isolbox gets a net of its own here, and well_ties() traces the rings instead.
    ports, devices = flatten(circuits, top)
    lines = [f"* {top} for the kit's LVS deck, written by aquastack.lvs", f".subckt {top} {' '.join(ports)}"]
    for n, (path, nets, model, parameters) in enumerate(devices):
        name = KIT_DEVICES[model] + re.sub(r"\W", "_", path)
        if model == "isolbox":
            nets = [nets[0], f"isolbox_nwell_{n}", nets[2]]
        values = " ".join(f"{key}={value}" for key, value in parameters.items())
        lines.append(f"{name} {' '.join(nets)} {model} {values}".rstrip())
    lines += [f".ends {top}", ""]
    return "\n".join(lines)


# Layers of the well trace
NWELL, ACTIV, PSD, POLY, CONT, NBULAY = (31, 0), (1, 0), (14, 0), (5, 0), (6, 0), (32, 0)
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0)]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0)]
TEXTS = [(8, 25), (10, 25), (30, 25), (50, 25), (67, 25)]


def _trace(gds, top):
    layout = db.Layout()
    layout.read(str(gds))
    if not layout.has_cell(top):
        raise LvsError(f"{gds} holds no cell {top}")
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, layout.cell(top), []))

    def layer(spec, name):
        return l2n.make_layer(layout.layer(*spec), name)

    nwell, activ, psd, poly = layer(NWELL, "nwell"), layer(ACTIV, "activ"), layer(PSD, "psd"), layer(POLY, "poly")
    cont = layer(CONT, "cont")
    ntap = (activ & nwell) - psd
    ndiff = activ - nwell - psd - poly
    l2n.register(ntap, "ntap")
    l2n.register(ndiff, "ndiff")
    metals = [layer(spec, f"metal{n}") for n, spec in enumerate(METALS)]
    vias = [layer(spec, f"via{n}") for n, spec in enumerate(VIAS)]
    texts = [l2n.make_text_layer(layout.layer(*spec), f"text{n}") for n, spec in enumerate(TEXTS)]
    l2n.connect(nwell)
    l2n.connect(nwell, ntap)
    for part in (ntap, ndiff):
        l2n.connect(part)
        l2n.connect(part, cont)
    l2n.connect(cont, metals[0])
    for n, via in enumerate(vias):
        l2n.connect(metals[n], via)
        l2n.connect(via, metals[n + 1])
    for metal, text in zip(metals, texts):
        l2n.connect(metal)
        l2n.connect(metal, text)
    l2n.extract_netlist()

    def drawn(spec):
        return db.Region(layout.cell(top).begin_shapes_rec(layout.layer(*spec))).merged()

    gates = drawn(ACTIV) & drawn(POLY)
    return l2n, nwell, ndiff, drawn(NBULAY), gates


def _names(l2n, net):
    return {name for name in re.split(r",", net.expanded_name()) if name and not name.startswith("$")}


def _net_at(l2n, layer, region):
    """The nets of layer's shapes that touch region."""
    found = []
    for circuit in l2n.netlist().each_circuit():
        for net in circuit.each_net():
            shapes = l2n.shapes_of_net(net, layer, True)
            if not shapes.is_empty() and not (shapes & region).is_empty():
                found.append(net)
    return found


def well_ties(gds, top, circuits):
    """Lines on each isolbox whose NWell ring is not on the net that the schematic gives it, or whose transistor
    has another number of fingers than the schematic's ng (which the deck does not compare); empty when all hold."""
    _, devices = flatten(circuits, top)
    sides, fingers = defaultdict(set), defaultdict(int)
    for path, nets, model, values in devices:
        if model == "sg13_lv_nmos":
            sides[nets[3]] |= {nets[0], nets[2]}
            try:
                fingers[nets[3]] += int(values.get("ng", "1"))
            except ValueError:
                raise LvsError(f"{path}: ng={values['ng']} is no whole number") from None
    wanted = []
    for path, nets, model, _ in devices:
        if model == "isolbox":
            if not sides[nets[0]]:
                raise LvsError(f"{path}: no sg13_lv_nmos has its body on {nets[0]}")
            wanted.append((path, frozenset(sides[nets[0]]), nets[1], fingers[nets[0]]))

    l2n, nwell, ndiff, buried, gates = _trace(gds, top)
    lines, drawn = [], []
    for polygon in buried.each():
        area = db.Region(polygon)
        wells = _net_at(l2n, nwell, area)
        around = set().union(*(_names(l2n, net) for net in _net_at(l2n, ndiff, area)))
        drawn.append((polygon.bbox(), frozenset(around), set().union(*(_names(l2n, net) for net in wells)), len(wells),
                      (gates & area).count()))
    if len(drawn) != len(wanted):
        lines.append(f"the layout has {len(drawn)} nBuLay regions, the schematic {len(wanted)} isolbox devices")
    for path, nets, well, count in wanted:
        matches = [one for one in drawn if one[1] == nets]
        if len(matches) != 1:
            lines.append(f"{path}: {len(matches)} nBuLay regions hold a transistor on {', '.join(sorted(nets))}")
            continue
        box, _, names, rings, gate_count = matches[0]
        found = ", ".join(sorted(names)) or "no labelled net"
        if rings == 0:
            lines.append(f"{path}: the nBuLay region at {box} has no NWell ring")
        elif rings > 1:
            lines.append(f"{path}: the NWell ring at {box} is split over {rings} nets, on {found}")
        elif well not in names:
            lines.append(f"{path}: the NWell ring at {box} is on {found}, not on {well}")
        if gate_count != count:
            lines.append(f"{path}: the nBuLay region at {box} holds {gate_count} gate fingers, the schematic {count}")
    return lines


def run_deck(gds, view, top, folder):
    """Compare with the kit's deck; True on a match. Raises when the deck did not run or said nothing."""
    # The runner reads every log left in its folder, so each run starts in an empty one.
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    script = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py"
    if not script.is_file():
        raise LvsError(f"the kit's LVS runner {script} is missing")
    command = [sys.executable, str(script), f"--layout={Path(gds).resolve()}", f"--netlist={Path(view).resolve()}",
               f"--topcell={top}", f"--run_dir={folder.resolve()}"]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired:
        raise LvsError(f"the kit's deck took over 600 s on {top}") from None
    said = done.stdout + done.stderr
    (folder / "deck.log").write_text(said)
    verdict = deck_verdict(said)
    if verdict is None:
        raise LvsError(f"the kit's deck gave no verdict on {top}; see {folder / 'deck.log'}")
    return verdict


def deck_verdict(said):
    """True or False by the deck's own lines, None where they say neither or both."""
    # run_lvs.py's closing summary can say PASS after the deck's own "Netlists don't match", so it is not read.
    matched = "Congratulations! Netlists match." in said
    differs = "ERROR : Netlists don't match" in said
    return matched if matched != differs else None


def top_labels_only(gds, top, target):
    """A flat copy in which only the top cell's labels name nets, as the level above sees the cell."""
    layout = db.Layout()
    layout.read(str(gds))
    if not layout.has_cell(top):
        raise LvsError(f"{gds} holds no cell {top}")
    cell = layout.cell(top)
    for child in cell.called_cells():
        for layer in layout.layer_indexes():
            shapes = layout.cell(child).shapes(layer)
            for text in list(shapes.each(db.Shapes.STexts)):
                shapes.erase(text)
    cell.flatten(-1, True)
    cell.write(str(target))
    return target


def check(gds, schematics, top, folder):
    """(passed, lines) for one cell."""
    circuits = read_subcircuits(schematics)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not Path(gds).is_file():
        raise LvsError(f"no layout {gds}")
    gds = top_labels_only(gds, top, folder / f"{top}.flat.gds")
    view = folder / f"{top}.deck.spice"
    view.write_text(deck_view(circuits, top))
    lines = [] if run_deck(gds, view, top, folder / "deck") else [f"the kit's deck finds {top} unlike its schematic"]
    lines += well_ties(gds, top, circuits)
    return not lines, lines


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(prog="python3 -m aquastack.lvs")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--gds", default="build/gds/{cell}.gds")
    parser.add_argument("--schematics", default="build/schematics")
    parser.add_argument("--out", default="build/lvs")
    args = parser.parse_args(argv)
    failed = False
    schematics = sorted(Path(args.schematics).glob("*.spice"))
    for cell in args.cells:
        try:
            passed, lines = check(args.gds.format(cell=cell), schematics, cell, Path(args.out) / cell)
        except LvsError as error:
            passed, lines = False, [f"cannot run: {error}"]
        print(f"{'PASS' if passed else 'FAIL'}  lvs {cell}" + "".join(f"\n      {line}" for line in lines))
        failed |= not passed
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
