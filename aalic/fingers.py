"""Parallel fingers of an extracted netlist merged into one device each."""

import pathlib
import re
import sys

SIZES = ("w", "ad", "as", "pd", "ps")
MOS = re.compile(r"sky130_fd_pr__[np]fet_01v8\w*$")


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


def merge(text):
    """Netlist text with the MOS fingers that share every net, model and length as one device.

    Drain and source may be listed either way round. The merged device keeps
    the first finger's name and orientation, sums w and the junction sizes,
    and takes nf from the number of fingers.
    """
    lines = text.splitlines()
    if any(line.lstrip().startswith("+") for line in lines):
        raise NetlistError("continuation lines are not merged")
    groups, order, kept = {}, [], []
    for line in lines:
        fields = line.split()
        device = parse_device(fields) if fields else None
        if device is None:
            kept.append(line)
            continue
        drain, gate, source, body = device["nets"]
        key = (device["model"], device["sizes"]["l"], gate, body, frozenset((drain, source)))
        if key not in groups:
            groups[key] = []
            order.append(key)
            kept.append(key)
        groups[key].append(device)

    merged = []
    for item in kept:
        if not isinstance(item, tuple):
            merged.append(item)
            continue
        devices = groups[item]
        first = devices[0]
        total = {key: sum(device["sizes"].get(key, 0.0) for device in devices) for key in SIZES}
        fingers = sum(int(device["sizes"].get("nf", 1)) for device in devices)
        merged.append(f"{first['name']} {' '.join(first['nets'])} {first['model']} "
                      f"l={first['sizes']['l']:g} w={total['w']:g} nf={fingers} "
                      + " ".join(f"{key}={total[key]:.6g}" for key in SIZES[1:]))
    return "\n".join(merged) + "\n", len(order)


def main(source, target):
    text = pathlib.Path(source).read_text()
    if not re.search(r"^\.subckt\s", text, re.MULTILINE | re.IGNORECASE):
        raise NetlistError(f"{source} holds no subcircuit")
    result, count = merge(text)
    pathlib.Path(target).write_text(result)
    print(f"fingers: {source} merged into {count} devices in {target}", flush=True)


if __name__ == "__main__":
    try:
        main(*sys.argv[1:3])
    except (NetlistError, OSError, TypeError) as error:
        print(f"fingers: {error}", file=sys.stderr)
        sys.exit(1)
