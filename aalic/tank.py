"""Cross-coupled pair, passive tank and its losses."""

import pathlib
import re

import numpy

from aalic import ngspice

ROOT = pathlib.Path(__file__).resolve().parents[1]
TOP = ROOT / "circuits" / "aalic.spice"
PAIR_MODELS = ("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt")
TANK_NODES = ("tank_p", "tank_n")


def subckt(netlist_text, name):
    """Ports and body lines of one subcircuit."""
    match = re.search(rf"^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", netlist_text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise ngspice.SimulationError(f"no subcircuit {name} in the netlist")
    return match.group(1).split(), match.group(2).splitlines()


def find_pair(netlist_text, top_text=None):
    """Cross-coupled devices of vco_core, with their terminals at the top level."""
    ports, body = subckt(netlist_text, "vco_core")
    top_ports, top_body = subckt(top_text or TOP.read_text(), "aalic")
    core_line = next(line.split() for line in top_body if line.lower().startswith("xcore "))
    core_map = dict(zip(ports, core_line[1:1 + len(ports)]))
    top_map = {"vdd": "vdd", "vss": "0"}

    def global_name(node):
        if node in core_map:
            upper = core_map[node]
            return top_map.get(upper, upper if upper in top_ports else f"xdut.{upper}")
        return f"xdut.xcore.{node}"

    pair = []
    for line in body:
        fields = line.split()
        if len(fields) < 6 or fields[5] not in PAIR_MODELS:
            continue
        drain, gate, source = fields[1], fields[2], fields[3]
        if source in TANK_NODES and drain not in TANK_NODES:
            drain, source = source, drain
        if gate not in TANK_NODES or {drain, gate} != set(TANK_NODES):
            continue
        local = {"d": drain, "g": gate, "s": source, "b": fields[4]}
        pair.append({"name": fields[0], "model": fields[5], "params": " ".join(fields[6:]),
                     "local": local, "global": {role: global_name(node) for role, node in local.items()}})

    # An extracted core has one device a finger, with drain and source in either order.
    for model in PAIR_MODELS:
        sides = [sum(1 for device in pair if device["model"] == model and device["local"]["d"] == node)
                 for node in TANK_NODES]
        if min(sides) == 0 or sides[0] != sides[1]:
            raise ngspice.SimulationError(f"{model}: {sides[0]} and {sides[1]} cross-coupled devices on "
                                          f"{' and '.join(TANK_NODES)}, expected equal and at least one")
    return pair


def device_vector(device, quantity):
    return f"@m.xdut.xcore.{device['name']}.m{device['model']}[{quantity}]"


def cancel_pair(text, pair, gm):
    """Netlist text with a current beside each pair device that undoes its gm.

    Each current is driven by the gate and source voltages against copies
    that follow them at DC only (1 Gohm into 1 F), so it is zero at any
    bias point and can't move the solver to another one. The devices keep
    their capacitance and output conductance, so the tank resonates near the
    carrier.
    """
    _, body = subckt(text, "vco_core")
    names = {device["name"]: device for device in pair}
    new_body = []
    for line in body:
        new_body.append(line)
        fields = line.split()
        if not fields or fields[0] not in names:
            continue
        device = names[fields[0]]
        drain, gate, source = (device["local"][role] for role in "dgs")
        value = gm[device["name"]]
        held_gate, held_source = f"held_g_{fields[0]}", f"held_s_{fields[0]}"
        new_body += [
            f"rheld_g_{fields[0]} {held_gate} {gate} 1e9",
            f"cheld_g_{fields[0]} {held_gate} vss 1",
            f"rheld_s_{fields[0]} {held_source} {source} 1e9",
            f"cheld_s_{fields[0]} {held_source} vss 1",
            f"gcancel_g_{fields[0]} {source} {drain} {gate} {held_gate} {value:.9e}",
            f"gcancel_s_{fields[0]} {drain} {source} {source} {held_source} {value:.9e}",
        ]
    old = "\n".join(body)
    if old not in text:
        raise ngspice.SimulationError("vco_core body could not be located for the passive tank")
    return text.replace(old, "\n".join(new_body))


def gm_margin(rp, pair, gm):
    """Small-signal negative conductance of the pair over the tank loss.

    rp is the differential parallel resistance and gm maps each pair device
    to its gm. Each polarity's gm is the sum over its devices on one side.
    """
    means = {}
    for model in PAIR_MODELS:
        values = [gm[device["name"]] for device in pair if device["model"] == model]
        if not values or len(values) % 2 or min(values) <= 0:
            raise ngspice.SimulationError(f"{model}: gm {values}, expected an even count of positive values")
        means[model] = sum(values) / 2
    if rp <= 0:
        raise ngspice.SimulationError(f"tank resistance {rp:.4g} ohm is not positive")
    # a cross-coupled device pair of gm draws -gm v_d / 2 at each tank node, so across the tank it is -gm / 2
    return rp * sum(means.values()) / 2


def tank_figures(frequency, impedance):
    """Zero-phase frequency, resistance there and loaded Q from the phase slope."""
    phase = numpy.unwrap(numpy.angle(impedance))
    sign = numpy.sign(phase)
    change = numpy.nonzero((sign[:-1] > 0) & (sign[1:] <= 0))[0]
    if len(change) != 1:
        raise ngspice.SimulationError(f"passive tank has {len(change)} zero-phase points in the sweep")
    k = change[0]
    f_zero = frequency[k] - phase[k] * (frequency[k + 1] - frequency[k]) / (phase[k + 1] - phase[k])
    rp = float(numpy.interp(f_zero, frequency, impedance.real))
    slope = numpy.gradient(phase, frequency)
    q_loaded = -0.5 * f_zero * float(numpy.interp(f_zero, frequency, slope))
    if rp <= 0 or q_loaded <= 0:
        raise ngspice.SimulationError(f"passive tank is not passive: Rp {rp:.4g} ohm, Q_L {q_loaded:.4g}")
    return rp, q_loaded, f_zero


def element_nodes(fields):
    """Indices of the fields of an element line that name nodes carrying its current."""
    kind = fields[0][0].lower()
    if kind == "x":
        end = next((index for index, field in enumerate(fields) if "=" in field), len(fields))
        return list(range(1, end - 1))
    if kind in "rclvibgefh":
        return [1, 2]
    if kind == "m":
        return [1, 2, 3, 4]
    raise ngspice.SimulationError(f"element {fields[0]} is of a kind that branch probes do not know")


def probe_branches(text, name, nodes=TANK_NODES, skip=()):
    """Netlist text with a 0 V probe between each of the nodes and every branch of subcircuit name that meets it.

    Returns the text and a list of (probe, element, node). A probe's current
    flows from the node into the element. Elements named in skip, such as an
    instance probed at a lower level, keep their connection.
    """
    _, body = subckt(text, name)
    if any(line.lstrip().startswith("+") for line in body):
        raise ngspice.SimulationError(f"{name} has continuation lines, which branch probes do not follow")
    probes, new_body = [], []
    for line in body:
        fields = line.split()
        if not fields or fields[0][0] in "*.+" or fields[0] in skip:
            new_body.append(line)
            continue
        for index in element_nodes(fields):
            if fields[index] in nodes:
                probe = f"vprobe_{fields[0]}_{len(probes)}"
                inner = f"{fields[index]}_probe{len(probes)}"
                new_body.append(f"{probe} {fields[index]} {inner} 0")
                probes.append((probe, fields[0], fields[index]))
                fields[index] = inner
        new_body.append(" ".join(fields))
    if not probes:
        raise ngspice.SimulationError(f"no branch of {name} meets {', '.join(nodes)}")
    old = "\n".join(body)
    if old not in text:
        raise ngspice.SimulationError(f"{name} body could not be located for the probes")
    return text.replace(old, "\n".join(new_body)), probes


def branch_powers(probes, voltages, currents):
    """Real power into each element from the nodes it meets.

    probes lists (probe, element, node), voltages maps each node to its
    phasor and currents each probe to its phasor. Arrays of phasors give an
    array of powers.
    """
    powers = {}
    for probe, element, node in probes:
        power = 0.5 * (voltages[node] * numpy.conj(currents[probe])).real
        powers[element] = powers.get(element, 0.0) + power
    return powers


def loss_shares(powers, total, tolerance=0.01):
    """Share of each group's real power in the total, refused unless they add up to it."""
    if total <= 0:
        raise ngspice.SimulationError(f"the drive delivers {total:.4g} W, so the tank is not passive")
    shares = {name: power / total for name, power in powers.items()}
    if abs(sum(shares.values()) - 1) > tolerance:
        raise ngspice.SimulationError(f"branch powers add up to {100 * sum(shares.values()):.2f} % of the drive's")
    return shares
