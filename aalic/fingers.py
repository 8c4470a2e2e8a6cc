"""Parallel fingers of an extracted netlist merged into one device each."""

import pathlib
import re
import sys

from aalic import trunk

SIZES = ("w", "ad", "as", "pd", "ps")
MOS = re.compile(r"sky130_fd_pr__[np]fet_01v8\w*$")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
JUNCTION_TOLERANCE = 1e-6


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


class NetlistError(ValueError):
    pass


def spice_number(text):
    """A SPICE value with an optional scale suffix, such as 1.02592k."""
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{text} is not a number")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def parse_device(fields):
    """Nets, model and sizes of one MOS line, or None for any other line."""
    named = [index for index, field in enumerate(fields) if "=" in field]
    if not fields[0].lower().startswith("x") or not named or not MOS.match(fields[named[0] - 1]):
        return None
    model_at = named[0] - 1
    if model_at != 5:
        raise NetlistError(f"{fields[0]}: {model_at - 1} nets, expected 4")
    sizes = {}
    for field in fields[named[0]:]:
        key, _, value = field.partition("=")
        sizes[key.lower()] = spice_number(value)
    if "w" not in sizes or "l" not in sizes:
        raise NetlistError(f"{fields[0]}: no w or l")
    drain, gate, source, body = fields[1:5]
    return {"name": fields[0], "nets": (drain, gate, source, body), "model": fields[5], "sizes": sizes}


def shared_junctions(devices):
    """Give each device whose drain and source are one net its own diffusion on both terminals.

    Magic lists such a device (a dummy, a varactor finger) with the area of one
    terminal only, and puts the net's whole drawn diffusion on the source of
    the first of them. The whole is kept as the net's total, the fingers' own
    areas are subtracted from it, and what is left is shared among the
    devices that lost a terminal in proportion to their width. Returns
    (net, name of the device that held the whole, whole, total before, shared
    area, device count) for each net repaired.
    """
    shorted = {}
    for device in devices:
        drain, _, source, _ = device["nets"]
        if drain == source:
            shorted.setdefault(drain, []).append(device)

    moved = []
    for net, group in shorted.items():
        holders = [device for device in group if device["sizes"].get("as", 0) > 0 or device["sizes"].get("ps", 0) > 0]
        if len(holders) != 1:
            raise NetlistError(f"{net}: {len(holders)} devices with drain and source on it carry a source area, "
                               "expected one holding the net's diffusion")
        holder = holders[0]
        whole = {"area": holder["sizes"].get("as", 0.0), "perimeter": holder["sizes"].get("ps", 0.0)}

        # own terminal areas on the net, the holder's source left out
        own = {"area": 0.0, "perimeter": 0.0}
        for device in devices:
            drain, _, source, _ = device["nets"]
            if drain == net:
                own["area"] += device["sizes"].get("ad", 0.0)
                own["perimeter"] += device["sizes"].get("pd", 0.0)
            if source == net and drain != net:
                own["area"] += device["sizes"].get("as", 0.0)
                own["perimeter"] += device["sizes"].get("ps", 0.0)
        left = {key: whole[key] - own[key] for key in whole}
        if min(left.values()) < -JUNCTION_TOLERANCE * max(whole.values()):
            raise NetlistError(f"{net}: the fingers' own diffusion ({own['area']:.6g} um2) exceeds the "
                               f"{whole['area']:.6g} um2 that {holder['name']} holds for the net")

        width = sum(device["sizes"]["w"] for device in group)
        for device in group:
            device["sizes"]["as"] = max(left["area"], 0.0) * device["sizes"]["w"] / width
            device["sizes"]["ps"] = max(left["perimeter"], 0.0) * device["sizes"]["w"] / width
        moved.append((net, holder["name"], whole["area"], own["area"] + whole["area"], max(left["area"], 0.0), len(group)))
    return moved


def merge(text, report=None):
    """Netlist text with the MOS fingers that share every net, model and length as one device.

    Drain and source may be listed either way round. The merged device keeps
    the first finger's name and orientation, sums w and the junction sizes
    (a reversed finger's drain sizes go to the source), and takes nf from the
    number of fingers. report, if given, is called with each line of progress.
    """
    lines = text.splitlines()
    if any(line.lstrip().startswith("+") for line in lines):
        raise NetlistError("continuation lines are not merged")
    groups, order, kept, devices = {}, [], [], []
    for line in lines:
        fields = line.split()
        device = parse_device(fields) if fields else None
        if device is None:
            kept.append(line)
            continue
        devices.append(device)
        drain, gate, source, body = device["nets"]
        key = (device["model"], device["sizes"]["l"], gate, body, frozenset((drain, source)))
        if key not in groups:
            groups[key] = []
            order.append(key)
            kept.append(key)
        groups[key].append(device)

    # repair the diffusion of devices with drain and source on one net
    for net, holder, whole, before, shared, count in shared_junctions(devices):
        if report:
            report(f"junction on {net}: {whole:.6g} um2 taken off {holder}, {shared:.6g} um2 shared among "
                   f"{count} devices with drain and source on {net}, net total {before:.6g} to {whole:.6g} um2")

    merged = []
    for item in kept:
        if not isinstance(item, tuple):
            merged.append(item)
            continue
        group = groups[item]
        first = group[0]
        total = dict.fromkeys(SIZES, 0.0)
        for device in group:
            reversed_ = device["nets"][0] != first["nets"][0]
            for key in SIZES:
                total[SWAPPED.get(key, key) if reversed_ else key] += device["sizes"].get(key, 0.0)
        fingers = sum(int(device["sizes"].get("nf", 1)) for device in group)
        merged.append(f"{first['name']} {' '.join(first['nets'])} {first['model']} "
                      f"l={first['sizes']['l']:g} w={total['w']:g} nf={fingers} "
                      + " ".join(f"{key}={total[key]:.6g}" for key in SIZES[1:]))
    return "\n".join(merged) + "\n", len(order)


def main(source, target, trunks=None):
    text = pathlib.Path(source).read_text()
    if not re.search(r"^\.subckt\s", text, re.MULTILINE | re.IGNORECASE):
        raise NetlistError(f"{source} holds no subcircuit")
    result, count = merge(text, report=lambda line: print(f"fingers: {line}", flush=True))
    print(f"fingers: {source} merged into {count} devices", flush=True)

    # put each tank trunk's resistance between the core and the bank
    for node, path in (trunk.load(trunks) if trunks else {}).items():
        result, figures = trunk.split(result, node, f"{node}_bank", path)
        print(f"fingers: {node} trunk {figures['squares']:.2f} squares, {figures['ohm']:.4f} ohm, "
              f"{len(figures['moved'])} elements moved to {node}_bank", flush=True)

    pathlib.Path(target).write_text(result)
    print(f"fingers: wrote {target}", flush=True)


if __name__ == "__main__":
    try:
        main(*sys.argv[1:4])
    except (NetlistError, trunk.TrunkError, OSError, TypeError) as error:
        print(f"fingers: {error}", file=sys.stderr)
        sys.exit(1)
