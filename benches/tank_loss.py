"""Loss split of the passive tank."""

import pathlib
import subprocess
import sys

import numpy

from aalic import harness, ngspice, tank, waveform

ROOT = pathlib.Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "tank_loss"
MERGED = ROOT / "build" / "merged" / "vco_core.spice"
CORNER = "tt"
BLOCKS = ("vco_core", "coil", "cml_buffer", "tail_dac")
SWEEP = "ac lin 1401 1.8e9 3.2e9"
TOLERANCE = 0.005
GROUPS = {
    "coil": "coil",
    "pair": "cross-coupled pair",
    "bank": "band bank",
    "trunk": "tank trunks",
    "buffer": "CML buffer input",
    "varactor": "varactor network",
    "rest": "rest",
}
VARACTOR_NODES = ("vg_p", "vg_n")
BLOCK_GROUPS = {"coil": "coil", "cml_buffer": "buffer", "vco_bank_unit": "bank"}
CANCEL_PREFIXES = ("gcancel_g", "gcancel_s", "rheld_g", "rheld_s")
TRUNK_PREFIX = "rtrunk_"
BANK_SUFFIX = "_bank"
DETAIL_SHARE = 1e-3


def cells_text(core_text):
    return "\n".join([core_text] + [(ROOT / "circuits" / f"{block}.spice").read_text() for block in BLOCKS[1:]])


def pair_nodes(pair):
    return sorted({node for device in pair for node in device["global"].values()} - {"0"})


# operating point, and the pair's gm and gds
def op_deck(header, cells, pair):
    lines = harness.whole_circuit("AALIC tank loss, operating point", [f".include {header}", f".include {cells}"], cells)
    lines += [".control", "op"]
    saved = [f"v({node})" for node in pair_nodes(pair)]
    for quantity in ("gm", "gds"):
        lines += [f"let {quantity}_{device['name']} = {tank.device_vector(device, quantity)}" for device in pair]
        saved += [f"{quantity}_{device['name']}" for device in pair]
    lines += ["wrdata op.txt " + " ".join(saved), ".endc", ".end"]
    return "\n".join(lines) + "\n"


# passive tank with a probe on every branch at the tank
def ac_deck(header, cells, top, pair, vectors):
    lines = harness.whole_circuit("AALIC tank loss, branch currents", [f".include {header}", f".include {cells}"],
                                  cells, top=top)
    lines += ["iac xdut.tank_n xdut.tank_p dc 0 ac 1",
              ".control",
              "op",
              "wrdata tank_op.txt " + " ".join(f"v({node})" for node in pair_nodes(pair)),
              SWEEP,
              "wrdata branches.txt " + " ".join(vectors),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def group_of(element, fields, pair, bank=()):
    """Loss group of an element that meets the tank, and the part it is listed under.

    A pair device's cancelling currents are listed with the device. bank names
    the elements of an extracted core that sit behind a tank trunk.
    """
    for device in pair:
        if element == device["name"] or element in (f"{prefix}_{device['name']}" for prefix in CANCEL_PREFIXES):
            return "pair", device["name"]
    if element.lower().startswith(TRUNK_PREFIX):
        return "trunk", element
    block = fields[-1] if element.startswith("x") and "=" not in fields[-1] else None
    if block in BLOCK_GROUPS:
        return BLOCK_GROUPS[block], element
    if any(node in VARACTOR_NODES for node in fields[1:]):
        return "varactor", element
    if element in bank:
        return "bank", element
    return "rest", element


def bank_nodes(text):
    ports, body = tank.subckt(text, "vco_core")
    nodes = {field for line in body for field in line.split()[1:] if field.endswith(BANK_SUFFIX)}
    return sorted(node for node in nodes if node[:-len(BANK_SUFFIX)] in ports)


def bank_elements(text):
    """Elements of the core that meet a bank node, the trunks left out."""
    _, body = tank.subckt(text, "vco_core")
    nodes = set(bank_nodes(text))
    return {fields[0] for fields in (line.split() for line in body)
            if fields and fields[0][0] not in "*.+" and not fields[0].lower().startswith(TRUNK_PREFIX)
            and nodes & set(fields[1:])}


def without_trunks(text):
    """Core text with each trunk shorted, so its bank sits on the tank node again."""
    joined = {node: node[:-len(BANK_SUFFIX)] for node in bank_nodes(text)}
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith(TRUNK_PREFIX):
            continue
        if fields and fields[0][0] not in "*.+":
            line = " ".join(joined.get(field, field) for field in fields)
        lines.append(line)
    return "\n".join(lines) + "\n"


def element_fields(text, name):
    _, body = tank.subckt(text, name)
    return {line.split()[0]: line.split() for line in body if line.split() and line.split()[0][0] not in "*.+"}


def operating_point(header, pair, core_text):
    folder = OUT / "op"
    cells = OUT / "cells.spice"
    cells.write_text(cells_text(core_text))
    ngspice.run_deck(op_deck(header, cells, pair), folder, outputs=["op.txt"])
    nodes = pair_nodes(pair)
    columns = ngspice.read_wrdata(folder / "op.txt", len(nodes) + 2 * len(pair), min_rows=1)
    values = [float(vector[0]) for _, vector in columns]
    gm = {device["name"]: value for device, value in zip(pair, values[len(nodes):])}
    gds = {device["name"]: value for device, value in zip(pair, values[len(nodes) + len(pair):])}
    for name in gm:
        ngspice.progress(f"{name}: gm {gm[name] * 1e3:.2f} mS, gds {gds[name] * 1e3:.3f} mS")
    return dict(zip(nodes, values)), gm, gds


def probed_netlists(pair, gm, core_text, bank=(), name="passive"):
    """Probed copies of the top level and the core, and the group and part of every probed element.

    Branches are probed at the tank nodes and at the bank's side of each trunk.
    """
    nodes = tank.TANK_NODES + tuple(bank_nodes(core_text))
    core_text = tank.cancel_pair(core_text, pair, gm)
    core_probed, core_probes = tank.probe_branches(core_text, "vco_core", nodes=nodes)
    top_text = harness.TOP.read_text()
    top_probed, top_probes = tank.probe_branches(top_text, "aalic", skip=("xcore",))
    cells, top = OUT / f"{name}_cells.spice", OUT / f"{name}_aalic_probed.spice"
    cells.write_text(cells_text(core_probed))
    top.write_text(top_probed)

    # name each probe's vector, group and part
    probes, groups, parts = [], {}, {}
    for level, text, found in (("xdut.xcore", core_text, core_probes), ("xdut", top_text, top_probes)):
        fields = element_fields(text, "vco_core" if level == "xdut.xcore" else "aalic")
        for probe, element, node in found:
            path = f"{level}.{element}"
            probes.append((f"i(v.{level}.{probe})", path, node))
            groups[path], part = group_of(element, fields[element], pair, bank)
            parts[path] = f"{level}.{part}"
    return cells, top, probes, groups, parts


def loss_split(frequency, voltages, currents, probes, groups, parts):
    """Loaded Q, coil Q and each group's share of the loss at the zero-phase frequency."""
    impedance = voltages["tank_p"] - voltages["tank_n"]
    rp, q_loaded, f_zero = tank.tank_figures(frequency, impedance)
    powers = tank.branch_powers(probes, voltages, currents)
    at_zero = {element: float(numpy.interp(f_zero, frequency, power)) for element, power in powers.items()}
    grouped = {group: 0.0 for group in GROUPS}
    for element, power in at_zero.items():
        grouped[groups[element]] += power
    total = float(numpy.interp(f_zero, frequency, 0.5 * impedance.real))
    shares = tank.loss_shares(grouped, total, TOLERANCE)
    elements = {}
    for element, power in at_zero.items():
        elements[parts[element]] = elements.get(parts[element], 0.0) + power / total

    # take the coil's own Q from its branch current
    coil = [vector for vector, element, node in probes if groups[element] == "coil" and node == "tank_p"]
    if len(coil) != 1:
        raise ngspice.SimulationError(f"found {len(coil)} coil branches at tank_p, expected 1")
    coil_z = impedance / currents[coil[0]]
    q_coil = float(numpy.interp(f_zero, frequency, coil_z.imag / coil_z.real))
    return {"f_zero": f_zero, "rp": rp, "q_loaded": q_loaded, "q_coil": q_coil, "shares": shares,
            "elements": elements}


def commit():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return result.stdout.strip() or "unknown"


def sweep(header, pair, op_voltages, cells, top, probes, banks=(), name="ac"):
    """Tank voltages and branch currents over the sweep, after a check that the bias point held."""
    folder = OUT / name
    nodes = ["tank_p", "tank_n"] + list(banks)
    vectors = ["v(xdut.tank_p)", "v(xdut.tank_n)"] + [f"v(xdut.xcore.{node})" for node in banks]
    vectors += [vector for vector, _, _ in probes]
    ngspice.run_deck(ac_deck(header, cells, top, pair, vectors), folder, outputs=["tank_op.txt", "branches.txt"])
    columns = ngspice.read_wrdata(folder / "tank_op.txt", len(op_voltages), min_rows=1)
    for node, (_, vector) in zip(pair_nodes(pair), columns):
        if abs(vector[0] - op_voltages[node]) > 1e-3:
            raise ngspice.SimulationError(f"passive tank moved {node} from {op_voltages[node]:.4f} to {vector[0]:.4f} V")
    columns = ngspice.read_wrdata(folder / "branches.txt", len(nodes) + len(probes), complex_values=True, min_rows=100)
    voltages = {node: values for node, (_, values) in zip(nodes, columns)}
    currents = {vector: values for (vector, _, _), (_, values) in zip(probes, columns[len(nodes):])}
    return columns[0][0], voltages, currents


def print_split(result):
    print(f"tank loss of the merged extracted core at {CORNER}, band {harness.BAND:04b}, Vtune {harness.VTUNE_V:g} V, "
          f"commit {commit()}")
    print(f"zero phase {result['f_zero'] / 1e9:.4f} GHz, Rp {result['rp']:.1f} ohm, "
          f"loaded Q {result['q_loaded']:.2f}, coil Q {result['q_coil']:.2f}")
    for group, label in GROUPS.items():
        print(f"{label:20s} {100 * result['shares'][group]:6.2f} %")
    print(f"{'sum':20s} {100 * sum(result['shares'].values()):6.2f} %")
    print(f"the pair's gds at the operating point accounts for {100 * result['gds_share']:.2f} %")

    # list the parts above 0.1 %
    for part, share in sorted(result["elements"].items(), key=lambda item: -item[1]):
        if abs(share) >= DETAIL_SHARE:
            print(f"  {part:28s} {100 * share:6.2f} %")


def main():
    if not MERGED.is_file():
        raise ValueError(f"{MERGED} is missing; run make extract")
    core_text = MERGED.read_text()
    banks = bank_nodes(core_text)
    if not banks:
        raise ValueError(f"{MERGED} has no trunk between the tank and the bank")
    bank = bank_elements(core_text)
    header = harness.corner_headers(OUT, (CORNER,))[CORNER]
    pair = tank.find_pair(core_text)

    # bias, cancel the pair's gm and probe every branch at the tank
    op_voltages, gm, gds = operating_point(header, pair, core_text)
    cells, top, probes, groups, parts = probed_netlists(pair, gm, core_text, bank)
    ngspice.progress(f"{len(probes)} branches meet the tank and the bank's side of {len(banks)} trunks")

    # sweep and split the loss
    frequency, voltages, currents = sweep(header, pair, op_voltages, cells, top, probes, banks)
    result = loss_split(frequency, voltages, currents, probes, groups, parts)

    # repeat with the trunks shorted
    ngspice.progress("the same sweep with the trunks shorted")
    shorted = probed_netlists(pair, gm, without_trunks(core_text), bank, name="shorted")
    frequency, voltages, currents = sweep(header, pair, op_voltages, *shorted[:3], name="ac_shorted")
    without = loss_split(frequency, voltages, currents, *shorted[2:])

    # compare the pair's share with its output conductance, a quarter of the four gds across the tank
    result["gds_share"] = result["rp"] * sum(gds.values()) / 4
    print_split(result)
    print(f"trunks shorted: zero phase {without['f_zero'] / 1e9:.4f} GHz, Rp {without['rp']:.1f} ohm, "
          f"loaded Q {without['q_loaded']:.2f}, against {result['q_loaded']:.2f} with the trunks")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, waveform.WaveformError, ValueError, KeyError) as error:
        print(f"tank loss failed: {error}", file=sys.stderr)
        sys.exit(1)
