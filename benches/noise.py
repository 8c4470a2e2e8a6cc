"""Phase-noise estimate from sideband injection."""

import concurrent.futures
import dataclasses
import math
import os
import pathlib
import re
import sys

import numpy

from aalic import leeson, ngspice, sidebands, waveform
from aalic.search import SearchError, report

ROOT = pathlib.Path(__file__).resolve().parents[1]
OFFSET_HZ = 1e6
SETTLE_S = 170e-9
STOP_S = SETTLE_S + sidebands.SPAN_S + 2e-9
MAX_STEP_S = 2e-12
GAMMA_HZ = 200e6
HARMONICS = 3
CHECK_PCT = 10.0
MAX_DRIVE_A = 20e-6
VARACTOR_DRIVE = "v(xdut.xcore.vg_p) + v(xdut.xcore.vg_n) - 2 * v(vtune)"


@dataclasses.dataclass
class Injection:
    name: str
    node: str
    drive: str
    tone_hz: float
    run: int
    amplitude: float
    varactor: bool = False


@dataclasses.dataclass
class Source:
    name: str
    node: str
    drive: str
    sensitivity: str


# Currents at the tank and tail are fixed. A bias node gets the current that
# puts `amplitude` volts of its own tone on it at this corner.
INJECTIONS = [
    Injection("tank", "xdut.tank_p", "current", 10e6, 1, 3e-6),
    Injection("vg", "xdut.xcore.vg_p", "voltage", 6e6, 1, 0.2e-3, varactor=True),
    Injection("vbias", "xdut.vbias", "voltage", 8e6, 1, 0.2e-3, varactor=True),
    Injection("tail_g", "xdut.tail_g", "voltage", 12e6, 1, 50e-6),
    Injection("vtune", "vtune", "voltage", 14e6, 1, 0.2e-3, varactor=True),
    Injection("tail", "xdut.xcore.tail", "current", 10e6, 2, 5e-6),
    Injection("tail_6m", "xdut.xcore.tail", "current", 6e6, 2, 5e-6),
]

# Noise is read where it acts. The gates, vbias and vtune all act through the
# varactors, whose drive (both gates against vtune) is one node with one K.
# vbias is soft at 1 MHz, so a gate's own noise also moves the other gate,
# and Hz/V at a single node would depend on the offset.
SOURCES = [
    Source("tank", "xdut.tank_p", "current", "tank"),
    Source("tank_n", "xdut.tank_n", "current", "tank"),
    Source("tail", "xdut.xcore.tail", "current", "tail"),
    Source("tail_g", "xdut.tail_g", "voltage", "tail_g"),
    Source("varactor", "varactor_drive", "voltage", "varactor"),
]
PAIR_MODELS = ("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt")


def injected(run):
    return [node for node in INJECTIONS if node.run == run]


def probes():
    """Nodes that get an .ac and .noise probe, each named once."""
    nodes = {node.node: node.name for node in INJECTIONS if node.name != "tail_6m"}
    nodes.update({source.node: source.name for source in SOURCES if source.drive == "current"})
    return {name: node for node, name in nodes.items()}


def fixture(title, header, netlist):
    return [title, *header, *ngspice.missing_blocks(netlist, ROOT / "circuits" / "aalic.spice"),
            f".include {ROOT / 'circuits' / 'aalic.spice'}",
            f".include {ROOT / 'benches' / 'fixtures.spice'}",
            ".param band3=0 band2=1 band1=1 band0=1",
            ".param tail2=1 tail1=0 tail0=0",
            ".param vtune_v=0.9",
            f".include {ROOT / 'benches' / 'harness.spice'}",
            "ven en_src 0 {vdd}",
            "ren en_src en 1k"]


def device_vector(device, quantity):
    return f"@m.xdut.xcore.{device['name']}.m{device['model']}[{quantity}]"


# operating point, node noise and node impedance
def bias_deck(header, netlist, pair, pair_nodes):
    lines = fixture("AALIC bias point and node noise", header, netlist)
    for name, node in probes().items():
        lines.append(f"iprobe_{name} 0 {node} dc 0 ac 1")
    lines.append(f"bvaractor varactor_drive 0 v = {VARACTOR_DRIVE}")
    lines += [".control", "set filetype=ascii", "op"]
    for device in pair:
        lines.append(f"let gm_{device['name']} = {device_vector(device, 'gm')}")
    saved = [f"v({name})" for name in pair_nodes] + [f"gm_{device['name']}" for device in pair]
    lines.append("wrdata op.txt " + " ".join(saved))

    # save every generator at the offset, and the node impedance at the tone
    for source in SOURCES:
        probe = source.name if source.drive == "current" else "tank"
        lines += [f"noise v({source.node}) iprobe_{probe} lin 1 {OFFSET_HZ:.6e} {OFFSET_HZ:.6e} 1",
                  f"write noise_{source.name}.raw all",
                  "destroy all"]
    for node in INJECTIONS:
        if node.name in probes():
            lines += [f"noise v({node.node}) iprobe_{node.name} lin 1 {node.tone_hz:.6e} {node.tone_hz:.6e}",
                      f"wrdata tone_{node.name}.txt onoise_spectrum inoise_spectrum",
                      "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# injection transient
def injection_deck(header, netlist, run, currents):
    lines = fixture(f"AALIC sideband injection, run {run}", header, netlist)
    lines.append("* a large kick, because this bench does not judge start-up")
    lines.append("ikick xdut.tank_n xdut.tank_p pulse(0 1m 1n 20p 20p 200p 1)")
    nodes = injected(run)
    for index, node in enumerate(nodes):
        lines.append(f"iinj{index} 0 {node.node} sin(0 {currents[node.name]:.6e} {node.tone_hz:.6e})")
    voltages = [node for node in nodes if node.drive == "voltage"]
    saves = {"v(xdut.tank_p)", "v(xdut.tank_n)"} | {f"v({node.node})" for node in voltages}
    lets = ["let tank = v(xdut.tank_p) - v(xdut.tank_n)"]
    written = ["tank"] + [f"v({node.node})" for node in voltages]
    if any(node.varactor for node in nodes):
        saves |= {"v(xdut.xcore.vg_p)", "v(xdut.xcore.vg_n)", "v(vtune)"}
        lets.append(f"let varactor = {VARACTOR_DRIVE}")
        written.append("varactor")
    lines += [".control",
              "save " + " ".join(sorted(saves)),
              f"tran {MAX_STEP_S:.3e} {STOP_S:.6e} {SETTLE_S - 5e-9:.6e} {MAX_STEP_S:.3e}",
              *lets,
              "wrdata tank.txt " + " ".join(written),
              ".endc", ".end"]
    return "\n".join(lines) + "\n", voltages


# passive tank: the pair with its small-signal gm taken out
def tank_deck(header, netlist, pair, pair_nodes, gm):
    cells = cancel_pair(netlist, pair, gm)
    lines = fixture("AALIC passive tank", header[:-1] + [f".include {cells}"], netlist)
    lines += ["iac xdut.tank_n xdut.tank_p dc 0 ac 1",
              ".control",
              "op",
              "wrdata tank_op.txt " + " ".join(f"v({name})" for name in pair_nodes),
              "ac lin 1401 1.8e9 3.2e9",
              "let tank = v(xdut.tank_p) - v(xdut.tank_n)",
              "wrdata tank_ac.txt tank",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# each pair device alone, at its operating point
def gamma_deck(header, pair, op_voltages):
    lines = ["AALIC pair device noise", *header[:-1]]
    for index, device in enumerate(pair):
        terminal = {role: op_voltages[device["global"][role]] for role in ("d", "g", "s", "b")}
        lines += [f"vd{index} d{index} 0 dc {terminal['d']:.6f}",
                  f"vsense{index} d{index} dd{index} dc 0",
                  f"vg{index} g{index} 0 dc {terminal['g']:.6f} ac 1",
                  f"vs{index} s{index} 0 dc {terminal['s']:.6f}",
                  f"vb{index} b{index} 0 dc {terminal['b']:.6f}",
                  f"hsense{index} out{index} 0 vsense{index} 1",
                  f"xdev{index} dd{index} g{index} s{index} b{index} {device['model']} {device['params']}"]
    lines += [".control"]
    for index in range(len(pair)):
        lines.append(f"noise v(out{index}) vg{index} lin 1 {GAMMA_HZ:.6e} {GAMMA_HZ:.6e}")
        lines.append(f"wrdata gamma{index}.txt onoise_spectrum inoise_spectrum")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def subckt(netlist_text, name):
    match = re.search(rf"^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", netlist_text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise ngspice.SimulationError(f"no subcircuit {name} in the netlist")
    return match.group(1).split(), match.group(2).splitlines()


def find_pair(netlist_text):
    """Cross-coupled devices of vco_core, with their terminals at the top level."""
    ports, body = subckt(netlist_text, "vco_core")
    top_ports, top_body = subckt((ROOT / "circuits" / "aalic.spice").read_text(), "aalic")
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
        drain, gate = fields[1], fields[2]
        if {drain, gate} == {"tank_p", "tank_n"}:
            pair.append({"name": fields[0], "model": fields[5], "params": " ".join(fields[6:]),
                         "local": dict(zip("dgsb", fields[1:5])),
                         "global": {role: global_name(node) for role, node in zip("dgsb", fields[1:5])}})
    if len(pair) != 4:
        raise ngspice.SimulationError(f"found {len(pair)} cross-coupled devices in vco_core, expected 4")
    return pair


def cancel_pair(netlist, pair, gm):
    """Copy of the cell netlist with a current beside each pair device that undoes its gm.

    Each current is driven by the gate and source voltages against copies
    that follow them at DC only (1 Gohm into 1 F), so it is zero at any
    bias point and can't move the solver to another one. The devices keep
    their capacitance and output conductance, so the tank resonates near the
    carrier.
    """
    text = pathlib.Path(netlist).read_text()
    ports, body = subckt(text, "vco_core")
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
    target = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "passive_cells.spice"
    target.write_text(text.replace(old, "\n".join(new_body)))
    return target


def read_tone(folder, name):
    (_, output), (_, inputs) = ngspice.read_wrdata(folder / f"{name}.txt", 2, min_rows=1)
    return float(output[0]), float(inputs[0])


def node_tone(times, values, tone_hz, run_tones, f0):
    """Phasor of one tone on a node, fitted with the carrier, the other tones and a trend."""
    grid, samples = waveform.resample(times, values, sidebands.STEP_S, SETTLE_S, SETTLE_S + sidebands.SPAN_S)
    frequencies = [tone_hz] + [tone for tone in run_tones if tone != tone_hz]
    frequencies += [harmonic * f0 for harmonic in range(1, HARMONICS + 1)]
    frequencies += [f0 + sign * tone for tone in run_tones for sign in (1, -1)]
    return waveform.tone_phasors(grid, samples, frequencies, sidebands.DRIFT_ORDER)[0]


def main():
    folder = signoff_folder()
    temp_k = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    header = ngspice.model_header()
    netlist = os.environ["SIGNOFF_NETLIST"]
    pair = find_pair(pathlib.Path(netlist).read_text())
    pair_nodes = sorted({node for device in pair for node in device["global"].values()} - {"0"})

    # find the bias point, node noise and impedance
    bias_folder = folder / "bias"
    outputs = ["op.txt"] + [f"noise_{source.name}.raw" for source in SOURCES]
    outputs += [f"tone_{node.name}.txt" for node in INJECTIONS if node.name in probes()]
    ngspice.run_deck(bias_deck(header, netlist, pair, pair_nodes), bias_folder, outputs=outputs)
    columns = ngspice.read_wrdata(bias_folder / "op.txt", len(pair_nodes) + len(pair), min_rows=1)
    values = [float(vector[0]) for _, vector in columns]
    op_voltages = dict(zip(pair_nodes, values))
    op_voltages["0"] = 0.0
    gm = {device["name"]: value for device, value in zip(pair, values[len(pair_nodes):])}
    ngspice.progress("operating point: " + ", ".join(f"{key} {value:.3f} V" for key, value in op_voltages.items()))
    if min(gm.values()) <= 0:
        raise ngspice.SimulationError(f"a pair device has no gain at the operating point: {gm}")

    sources = {}
    for source in SOURCES:
        frequency, output, inputs, generators = leeson.read_noise_summary(bias_folder / f"noise_{source.name}.raw")
        if abs(frequency / OFFSET_HZ - 1) > 1e-6 or inputs <= 0:
            raise ngspice.SimulationError(f"noise at {source.name}: frequency {frequency:.6g} Hz, input {inputs:.4g}")
        scale = output / inputs if source.drive == "current" else 1.0
        sources[source.name] = {name: value / scale for name, value in generators.items()}
        unit = "A" if source.drive == "current" else "V"
        ngspice.progress(f"{source.name}: {output / scale:.4g} {unit}/rtHz at 1 MHz")

    currents = {}
    for node in INJECTIONS:
        if node.drive == "current":
            currents[node.name] = node.amplitude
            continue
        tone_output, tone_input = read_tone(bias_folder, f"tone_{node.name}")
        impedance = tone_output / tone_input
        currents[node.name] = min(node.amplitude / impedance, MAX_DRIVE_A)
        ngspice.progress(f"{node.name}: |Z| {impedance:.4g} ohm at {node.tone_hz / 1e6:g} MHz, "
                         f"drive {currents[node.name] * 1e6:.4g} uA")

    # run the injections and the small-signal decks, two at a time
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        for run in (1, 2):
            text, voltages = injection_deck(header, netlist, run, currents)
            jobs[run] = (pool.submit(ngspice.run_deck, text, folder / f"run{run}", ["tank.txt"]), voltages)
        tank = pool.submit(ngspice.run_deck, tank_deck(header, netlist, pair, pair_nodes, gm),
                           folder / "tank", ["tank_op.txt", "tank_ac.txt"])
        gamma = pool.submit(ngspice.run_deck, gamma_deck(header, pair, op_voltages),
                            folder / "gamma", [f"gamma{index}.txt" for index in range(len(pair))])
        for future in [tank, gamma] + [job for job, _ in jobs.values()]:
            future.result()

    # check that the passive tank kept the bias point of its gm
    columns = ngspice.read_wrdata(folder / "tank" / "tank_op.txt", len(pair_nodes), min_rows=1)
    for name, (_, vector) in zip(pair_nodes, columns):
        if abs(vector[0] - op_voltages[name]) > 1e-3:
            raise ngspice.SimulationError(f"passive tank moved {name} from {op_voltages[name]:.4f} "
                                          f"to {vector[0]:.4f} V")
    (frequency, impedance), = ngspice.read_wrdata(folder / "tank" / "tank_ac.txt", 1, complex_values=True, min_rows=100)
    rp_ohm, q_loaded, f_tank = tank_figures(frequency, impedance)
    ngspice.progress(f"passive tank: {f_tank / 1e9:.4f} GHz, Rp {rp_ohm:.1f} ohm, Q_L {q_loaded:.2f}")

    # find the pair thermal noise factor
    noise_sum = gm_sum = 0.0
    for index, device in enumerate(pair):
        output, inputs = read_tone(folder / "gamma", f"gamma{index}")
        device_gm = output / inputs
        ngspice.progress(f"{device['name']}: gm {device_gm * 1e3:.2f} mS, "
                         f"gamma {output ** 2 / (4 * leeson.BOLTZMANN * temp_k * device_gm):.3f}")
        noise_sum += output ** 2
        gm_sum += device_gm
    gamma_eff = noise_sum / (4 * leeson.BOLTZMANN * temp_k * gm_sum)

    # fit the sidebands of each run
    sensitivity, varactor, results = {}, {}, {}
    for run, (_, voltages) in jobs.items():
        nodes = injected(run)
        count = 1 + len(voltages) + any(node.varactor for node in nodes)
        vectors = ngspice.read_wrdata(folder / f"run{run}" / "tank.txt", count, min_rows=1000)
        times, values = vectors[0]
        tones = [node.tone_hz for node in nodes]
        if len(set(tones)) != len(tones):
            raise ngspice.SimulationError(f"run {run} repeats a tone")
        fit = sidebands.fit(times, values, tones, SETTLE_S)
        check = sidebands.crossing_phase(times, values, tones, SETTLE_S)
        results[run] = fit
        ngspice.progress(f"run {run}: f0 {fit.f0_hz / 1e9:.6f} GHz, carrier {abs(fit.carrier):.4f} V, "
                         f"residual {fit.residual_rms:.3g} V")
        for node in nodes:
            band = fit.sidebands[node.tone_hz]
            if node.drive == "current":
                drive = -1j * currents[node.name]
            else:
                node_times, node_values = vectors[1 + voltages.index(node)]
                drive = node_tone(node_times, node_values, node.tone_hz, tones, fit.f0_hz)
            k = band.sensitivity(drive)
            sensitivity[node.name] = k
            if node.varactor:
                drive_times, drive_values = vectors[-1]
                varactor[node.name] = band.sensitivity(node_tone(drive_times, drive_values, node.tone_hz,
                                                                 tones, fit.f0_hz))
            agreement = abs(check[node.tone_hz]) / band.beta - 1
            unit = "Hz/A" if node.drive == "current" else "Hz/V"
            ngspice.progress(f"{node.name} at {node.tone_hz / 1e6:g} MHz: ratio {band.ratio_db:.1f} dB, "
                             f"beta {band.beta:.4g}, m {band.m:.4g}, drive {abs(drive):.4g}, K {k:.4g} {unit}, "
                             f"crossing beta off by {100 * agreement:+.1f} %")
            report(f"ratio_{node.name}_db", band.ratio_db)
            report(f"beta_{node.name}", band.beta)
            report(f"m_{node.name}", band.m)
            report(f"k_{node.name}", k)

    # compare the tail at two offsets
    tail_error = 100 * (sensitivity["tail_6m"] / sensitivity["tail"] - 1)
    print(f"tail check: K at 6 MHz differs from 10 MHz by {tail_error:+.1f} % (limit {CHECK_PCT:g} %)", flush=True)
    report("tail_check_pct", tail_error)

    # compare the three varactor injections, per volt of varactor drive
    for name, k in varactor.items():
        ngspice.progress(f"{name}: K {k:.4g} Hz/V of varactor drive")
    sensitivity["varactor"] = sum(varactor.values()) / len(varactor)
    spread = 100 * (max(varactor.values()) - min(varactor.values())) / abs(sensitivity["varactor"])
    print(f"varactor check: the gate, vbias and vtune injections span {spread:.1f} % (limit {CHECK_PCT:g} %)",
          flush=True)
    report("k_varactor", sensitivity["varactor"])
    report("varactor_check_pct", spread)

    # count each generator once, at one node
    weights = {source.name: sensitivity[source.sensitivity] for source in SOURCES}
    node_density, owner = leeson.assign_sources(sources, weights)
    for source in SOURCES:
        own = sorted((generator for generator, place in owner.items() if place == source.name),
                     key=lambda generator: -sources[source.name][generator])
        ngspice.progress(f"{source.name}: {math.sqrt(node_density[source.name]):.4g} per rtHz of its own, "
                         f"mostly {', '.join(own[:3]) or 'none'}")

    # estimate by Leeson's formula
    f0 = results[1].f0_hz
    amplitude = abs(results[1].carrier)
    p_signal = leeson.signal_power(amplitude, rp_ohm)
    terms_in = {name: (weights[name], node_density[name]) for name in weights}
    excess, terms = leeson.excess_noise(gamma_eff, terms_in, p_signal, q_loaded, f0, temp_k)
    for name in weights:
        if node_density[name] > 0:
            own = leeson.node_dbc(weights[name], node_density[name], OFFSET_HZ)
            ngspice.progress(f"{name}: A share {terms[name]:.4g}, own term {own:.1f} dBc/Hz")
            report(f"term_{name}_dbc", own)
        else:
            ngspice.progress(f"{name}: no generator is counted here")
    estimate = leeson.leeson_dbc(f0, q_loaded, p_signal, excess, OFFSET_HZ, temp_k)
    tank_only = leeson.leeson_dbc(f0, q_loaded, p_signal, 0.0, OFFSET_HZ, temp_k)
    ngspice.progress(f"tank alone {tank_only:.1f} dBc/Hz, with the pair {tank_only + 10 * math.log10(1 + gamma_eff):.1f}")

    print("phase noise below is a model estimate (Leeson with injected sensitivities), "
          "because ngspice devices are silent in transient", flush=True)
    report("pn_1mhz_dbc", estimate)
    report("A", excess)
    report("gamma_eff", gamma_eff)
    report("rp_ohm", rp_ohm)
    report("q_loaded", q_loaded)
    report("p_sig_mw", p_signal * 1e3)
    report("f_tank_ghz", f_tank / 1e9)
    report("f0_ghz", f0 / 1e9)
    report("amplitude_v", amplitude)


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


def signoff_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ngspice.SimulationError("SIGNOFF_DIR is not set; run this bench through signoff")
    return pathlib.Path(folder)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, waveform.WaveformError, SearchError, ValueError, KeyError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
