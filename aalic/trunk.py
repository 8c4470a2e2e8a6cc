"""Tank trunk resistance"""

import json
import math
import pathlib

# Nominal sheet resistance (ohm/sq) and temperature coefficients of the kit's generic metal resistors
METALS = {
    "met4": {"sheet": 0.046, "tc1": 3.424e-3, "tc2": -7.739e-7},
    "met5": {"sheet": 0.0275, "tc1": 3.5e-3, "tc2": -7.5e-7},
}
MIM = "sky130_fd_pr__cap_mim_m3_1"


class TrunkError(ValueError):
    pass


def squares(points, widths):
    """Squares along a centreline of straight segments, each of its own width."""
    if len(points) < 2 or len(widths) != len(points) - 1:
        raise TrunkError(f"{len(points)} points and {len(widths)} widths do not make a path")
    total = 0.0
    for (x0, y0), (x1, y1), width in zip(points, points[1:], widths):
        if width <= 0 or (x0 != x1 and y0 != y1):
            raise TrunkError(f"segment ({x0}, {y0}) to ({x1}, {y1}) of width {width} is not a straight wire")
        total += math.hypot(x1 - x0, y1 - y0) / width
    return total


def resistances(trunk):
    """Resistance of each metal of a trunk along its whole length."""
    count = squares(trunk["points"], trunk["widths"])
    unknown = [layer for layer in trunk["layers"] if layer not in METALS]
    if unknown or not trunk["layers"]:
        raise TrunkError(f"no sheet resistance for {unknown or 'a trunk without layers'}")
    return {layer: count * METALS[layer]["sheet"] for layer in trunk["layers"]}


def parallel(values):
    return 1 / sum(1 / value for value in values)


def load(path):
    try:
        trunks = json.loads(pathlib.Path(path).read_text())
    except json.JSONDecodeError as error:
        raise TrunkError(f"{path}: {error}") from error
    if not isinstance(trunks, dict) or not trunks:
        raise TrunkError(f"{path} holds no trunk")
    return trunks


def node_fields(fields):
    """Indices of the node fields of an element line."""
    if fields[0][0].lower() == "x":
        end = next((index for index, field in enumerate(fields) if "=" in field), len(fields))
        return list(range(1, end - 1))
    return [1, 2]


def split(text, node, far_node, trunk):
    """Netlist text with the bank's side of a tank node moved to far_node, behind the trunk.

    Magic gives the whole trunk one net, so the net is split at the bank. Every
    MIM on the node whose other plate is an internal net (a bank unit's switch
    node, a varactor gate) is taken to belong to the bank, and every element
    between the node and such a plate goes to far_node with it. The pair, the
    fixed MIM and the wiring capacitance stay at the node.
    """
    lines = text.splitlines()
    header = next((index for index, line in enumerate(lines) if line.lower().startswith(".subckt")), None)
    end = next((index for index, line in enumerate(lines) if line.lower().startswith(".ends")), None)
    if header is None or end is None:
        raise TrunkError("no subcircuit to split")
    ports = lines[header].split()[2:]
    body = [(index, line.split()) for index, line in enumerate(lines[header + 1:end], header + 1)
            if line.split() and line[0] not in "*.+"]
    if node not in ports:
        raise TrunkError(f"{node} is not a port of the subcircuit")
    if any(far_node in fields for _, fields in body):
        raise TrunkError(f"{far_node} is already a net of the subcircuit")

    # plates on the bank's side
    plates = set()
    for _, fields in body:
        nodes = [fields[index] for index in node_fields(fields)]
        if fields[0][0].lower() == "x" and MIM in fields and node in nodes:
            plates |= {net for net in nodes if net != node and net not in ports}
    if not plates:
        raise TrunkError(f"no MIM joins {node} to an internal net, so the bank was not found")

    moved = []
    for index, fields in body:
        places = node_fields(fields)
        if any(fields[place] == node for place in places) and any(fields[place] in plates for place in places):
            for place in places:
                if fields[place] == node:
                    fields[place] = far_node
            lines[index] = " ".join(fields)
            moved.append(fields[0])

    # trunk resistors, one for each metal
    values = resistances(trunk)
    count = squares(trunk["points"], trunk["widths"])
    added = [f"* {node} trunk to the bank, {count:.2f} squares of {' and '.join(values)} in parallel"]
    for layer, value in values.items():
        metal = METALS[layer]
        added.append(f"Rtrunk_{node}_{layer} {node} {far_node} {value:.6g} tc1={metal['tc1']:g} tc2={metal['tc2']:g}")
    lines[end:end] = added
    return "\n".join(lines) + "\n", {"squares": count, "ohm": parallel(values.values()), "moved": moved}
