"""Leeson's phase-noise estimate and the excess noise factor."""

import math
import re

BOLTZMANN = 1.380649e-23


def signal_power(v_peak, rp):
    return v_peak ** 2 / (2 * rp)


def leeson_dbc(f0, q_loaded, p_signal, excess, offset, temp=300.0):
    noise = 2 * BOLTZMANN * temp * (1 + excess) / p_signal
    return 10 * math.log10(noise * (f0 / (2 * q_loaded * offset)) ** 2)


def excess_term(k, density, p_signal, q_loaded, f0, temp=300.0):
    """One node's share of A from its sensitivity k and noise density at the offset."""
    return k ** 2 * density * p_signal * (2 * q_loaded) ** 2 / (4 * BOLTZMANN * temp * f0 ** 2)


def excess_noise(gamma_eff, nodes, p_signal, q_loaded, f0, temp=300.0):
    """A = gamma_eff plus every node's term; nodes maps a name to (k, density)."""
    terms = {name: excess_term(k, density, p_signal, q_loaded, f0, temp)
             for name, (k, density) in nodes.items()}
    return gamma_eff + sum(terms.values()), terms


def node_dbc(k, density, offset):
    """A node's own phase noise, K^2 S / (2 df^2), in dBc/Hz."""
    return 10 * math.log10(k ** 2 * density / (2 * offset ** 2))


def effective_resistance_dbc(f0, r_eff, excess, v_peak, offset, temp=290.0):
    """Phase noise from the tank's series resistance, with the signal taken as
    the carrier's mean square, v_peak^2 / 2.

    This form reads 3 dB above leeson_dbc for the same tank (Rp = Q^2 Reff).
    """
    p_signal = v_peak ** 2 / 2
    return 10 * math.log10(BOLTZMANN * temp * r_eff * (1 + excess) * (f0 / offset) ** 2 / p_signal)


class NoiseFileError(ValueError):
    pass


def read_noise_summary(path):
    """Output noise of every generator at one frequency, from an ascii raw file.

    The file is what `write` saves after a one-point .noise with a summary.
    Returns the frequency, the total output and input densities, and a map
    from each generator to its output density (per rtHz). A generator's
    parts (its flicker, thermal and terminal sources) are folded into its
    own total, and the totals must add up to the output density.
    """
    text = _read_text(path)
    if "Values:" not in text or "Variables:" not in text:
        raise NoiseFileError(f"{path}: not an ascii raw file")
    head, body = text.split("Values:", 1)
    counts = {}
    for key in ("Variables", "Points"):
        found = re.search(rf"^No\. {key}:\s*(\d+)\s*$", head, re.MULTILINE)
        if not found:
            raise NoiseFileError(f"{path}: no count of {key.lower()}")
        counts[key] = int(found.group(1))
    if counts["Points"] != 1:
        raise NoiseFileError(f"{path}: {counts['Points']} points, expected one frequency")
    names = re.findall(r"^\s*\d+\s+(\S+)\s+\S+\s*$", head.split("Variables:", 1)[1], re.MULTILINE)
    fields = body.split()
    if len(names) != counts["Variables"] or len(fields) != counts["Variables"] + 1 or fields[0] != "0":
        raise NoiseFileError(f"{path}: {len(names)} names and {len(fields) - 1} values, "
                             f"expected {counts['Variables']} of each")
    try:
        table = dict(zip(names, (float(field) for field in fields[1:])))
    except ValueError:
        raise NoiseFileError(f"{path}: a value is not a number") from None
    for key in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if key not in table:
            raise NoiseFileError(f"{path}: no {key}")
    if not all(math.isfinite(value) and value >= 0 for value in table.values()):
        raise NoiseFileError(f"{path}: a density is negative or not finite")

    # keep each generator's total and drop its parts
    entries = {name[len("onoise") + 1:]: value for name, value in table.items()
               if name.startswith(("onoise.", "onoise_")) and name != "onoise_spectrum"}
    generators = {name: value for name, value in entries.items()
                  if not any(stem in entries for stem in _stems(name))}
    total = table["onoise_spectrum"]
    summed = math.sqrt(sum(value ** 2 for value in generators.values()))
    if not generators or abs(summed - total) > 0.01 * total:
        raise NoiseFileError(f"{path}: generators add up to {summed:.4g}, not the total {total:.4g}")
    return table["frequency"], total, table["inoise_spectrum"], generators


def _stems(name):
    """Every shorter name, cut at a dot or an underscore, that name could be a part of."""
    return [name[:index] for index, character in enumerate(name) if character in "._"]


def _read_text(path):
    try:
        with open(path, errors="replace") as handle:
            return handle.read()
    except OSError as error:
        raise NoiseFileError(f"cannot read {path}: {error}") from None


def assign_sources(densities, sensitivities):
    """Give each noise generator to the one node where it moves the frequency most.

    densities maps a node to {generator: density at that node}, in the node's
    own unit per rtHz (A at a current node, V at a voltage node), and
    sensitivities maps the same nodes to K. A generator shows at every node
    that its noise reaches, so it is counted once, at the node with the
    largest |K| times density. Returns each node's density S (unit^2/Hz) and
    the node of each generator.
    """
    if set(densities) != set(sensitivities):
        raise ValueError("densities and sensitivities name different nodes")
    owner = {}
    for node in densities:
        for generator, density in densities[node].items():
            weight = abs(sensitivities[node]) * density
            if generator not in owner or weight > owner[generator][1]:
                owner[generator] = (node, weight)
    totals = {node: 0.0 for node in densities}
    for generator, (node, _) in owner.items():
        totals[node] += densities[node][generator] ** 2
    return totals, {generator: node for generator, (node, _) in owner.items()}
