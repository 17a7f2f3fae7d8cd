"""Transistors and reported passives of a SPICE hierarchy, terminals named as ngspice names the nodes."""

import re

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

# Passives whose peak voltages are reported, with their terminals in port order
PASSIVES = {"cap_cmim": ("plus", "minus"), "inductor2": ("la", "lb", "sub")}
GROUND = ("0", "gnd")


class HierarchyError(ValueError):
    """A netlist that can't be walked: an unknown subcircuit, a wrong node count, a loop."""


def _cards(text):
    """Lines of a netlist with continuations joined, comments and blank lines dropped, in lower case."""
    joined = []
    for line in text.lower().splitlines():
        line = re.split(r"\s;|\$ ", line)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and joined:
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return joined


def subcircuits(*texts):
    """{name: (ports, instance lines)} of every .subckt in the texts."""
    found, current = {}, None
    for text in texts:
        for card in _cards(text):
            words = card.split()
            if words[0] == ".subckt":
                ports = [word for word in words[2:] if "=" not in word]
                current = (words[1], ports, [])
            elif words[0] == ".ends":
                if current is None:
                    raise HierarchyError(".ends without .subckt")
                found[current[0]] = (current[1], current[2])
                current = None
            elif current is not None and words[0][0] in "x":
                current[2].append(words)
    return found


def instance(words):
    """(name, nodes, model) of an X line split into words."""
    plain = [word for word in words[1:] if "=" not in word]
    if not plain:
        raise HierarchyError(f"{words[0]}: no model")
    return words[0], plain[:-1], plain[-1]


def leaves(line, cells):
    """Every instance below one X line of the top level whose model is no subcircuit of cells (the kit's devices
    and the windings), with its nodes in port order as ngspice names them."""
    found = []

    def walk(words, path, mapping, depth):
        name, nodes, model = instance(words)
        full = f"{path}.{name}" if path else name
        outer = [mapping.get(node, node if node in GROUND or not path else f"{path}.{node}") for node in nodes]
        if model not in cells or model in MOS_MODELS or model in PASSIVES:
            found.append({"name": full, "model": model, "nodes": outer})
            return
        if depth > 20:
            raise HierarchyError(f"{full}: the hierarchy is deeper than 20 levels; is a cell its own child?")
        ports, lines = cells[model]
        if len(ports) != len(outer):
            raise HierarchyError(f"{full}: {model} has {len(ports)} ports, the instance gives {len(outer)} nodes")
        inner = dict(zip(ports, outer))
        for child in lines:
            walk(child, full, inner, depth + 1)

    walk(line.lower().split(), "", {}, 0)
    return found


def devices(line, cells):
    """The MOS devices and the reported passives below one X line of the top level, each with its terminals
    as node names."""
    found = []
    for leaf in leaves(line, cells):
        model, nodes = leaf["model"], leaf["nodes"]
        if model in MOS_MODELS:
            if len(nodes) != 4:
                raise HierarchyError(f"{leaf['name']}: a {model} takes 4 nodes, got {len(nodes)}")
            found.append({"name": leaf["name"], "model": model, **dict(zip("dgsb", nodes))})
        elif model in PASSIVES:
            if len(nodes) != len(PASSIVES[model]):
                raise HierarchyError(f"{leaf['name']}: a {model} takes {len(PASSIVES[model])} nodes, got {len(nodes)}")
            found.append({"name": leaf["name"], "model": model, **dict(zip(PASSIVES[model], nodes))})
    return found
