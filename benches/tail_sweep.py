"""Tail device sweep by sideband injection at the tail node."""

import concurrent.futures
import csv
import os
import pathlib
import re
import sys

import numpy

from aalic import ngspice, sidebands

ROOT = pathlib.Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "tail_sweep"
DOC = ROOT / "doc"
LIBRARY = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/combined/sky130.lib.spice"

TAIL_A = 3e-3
REPLICA_RATIO = 20
INJECT_HZ = 10e6
INJECT_A = 5e-6
SETTLE_S = 0.2e-6
HEADROOM_MIN_V = 0.0

# width and length of the tail, at the same 3 mA
POINTS = ((120, 0.5), (240, 0.5), (480, 0.5), (960, 0.5), (480, 1.0), (960, 1.0), (1920, 1.0))

TAIL_LINE = re.compile(r"^xmtail .*$", re.MULTILINE)


def tail_device(name, drain, gate, width, length):
    fingers = max(int(round(width / 10)), 1)
    finger = width / fingers
    diffusion = 0.29 * width
    perimeter = 2 * (width + 0.29 * fingers)
    return (f"{name} {drain} {gate} vss vss sky130_fd_pr__nfet_01v8 l={length} w={width:g} "
            f"nf={fingers} ad={diffusion:.4g} as={diffusion:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


def core_variant(width, length):
    """The core's netlist with its tail line replaced."""
    text = (ROOT / "circuits" / "vco_core.spice").read_text()
    if len(TAIL_LINE.findall(text)) != 1:
        raise ngspice.SimulationError("vco_core has no single xmtail line to vary")
    return TAIL_LINE.sub(tail_device("xmtail", "tail", "tail_g", width, length), text)


def deck(width, length, corner, temp, vdd, inject):
    replica = tail_device("xreplica", "tail_g", "tail_g", width / REPLICA_RATIO, length)
    lines = [
        "AALIC tail sweep point",
        f".lib {LIBRARY} {corner}",
        f".temp {temp}",
        f".param vdd={vdd}",
        core_variant(width, length),
        (ROOT / "circuits" / "coil.spice").read_text(),
        "xcore tank_p tank_n vtune vbias 0 vdd vdd vdd tail_g vdd vss vco_core",
        "xcoil tank_p tank_n coil",
        "vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        "vtune tune_src 0 0.9",
        "rtune tune_src vtune 1k",
        "vbias vbias 0 0",
        "* fixture bias: the tail current divided by the replica ratio",
        f"ibias vdd tail_g {TAIL_A / REPLICA_RATIO:g}",
        replica,
        "* buffer input estimate",
        "cload_p tank_p 0 60f",
        "cload_n tank_n 0 60f",
        "ikick tank_n tank_p pulse(0 1m 1n 20p 20p 400p 1)",
    ]
    if inject:
        lines.append(f"iinject 0 xcore.tail sin(0 {INJECT_A:g} {INJECT_HZ:g})")
    stop = SETTLE_S + sidebands.SPAN_S if inject else 1e-9
    lines += [
        ".control",
        "set num_threads=1",
        "save v(tank_p) v(tank_n) v(xcore.tail)",
        "op",
        "let headroom = v(xcore.tail) - @m.xcore.xmtail.msky130_fd_pr__nfet_01v8[vdsat]",
        "let overdrive = @m.xcore.xmtail.msky130_fd_pr__nfet_01v8[vgs] - @m.xcore.xmtail.msky130_fd_pr__nfet_01v8[vth]",
        "let current = @m.xcore.xmtail.msky130_fd_pr__nfet_01v8[id]",
        "echo \"op $&headroom $&overdrive $&current\" > op.txt",
    ]
    if inject:
        lines += [f"tran 5p {stop:.4g} 0 5p", "let tank = v(tank_p) - v(tank_n)", "wrdata tank.txt tank"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_op(folder):
    fields = (folder / "op.txt").read_text().split()
    if len(fields) != 4 or fields[0] != "op":
        raise ngspice.SimulationError(f"{folder}: garbled op.txt")
    return [float(field) for field in fields[1:]]


def run_point(point):
    width, length = point
    label = f"w{width:g}_l{length:g}"
    row = {"width_um": width, "length_um": length}
    try:
        # headroom at ss, -40 C, 1.62 V
        cold = OUT / f"{label}_ss_cold"
        ngspice.run_deck(deck(width, length, "ss", -40, 1.62, False), cold, outputs=["op.txt"])
        row["headroom_ss_cold_v"], row["overdrive_ss_cold_v"], _ = read_op(cold)

        # tail-node injection at tt
        typical = OUT / f"{label}_tt"
        ngspice.run_deck(deck(width, length, "tt", 27, 1.8, True), typical, outputs=["op.txt", "tank.txt"])
        _, row["overdrive_tt_v"], row["tail_ma"] = read_op(typical)
        row["tail_ma"] *= 1e3
        (times, values), = ngspice.read_wrdata(typical / "tank.txt", 1)
        result = sidebands.fit(times, values, [INJECT_HZ], SETTLE_S)
        band = result.sidebands[INJECT_HZ]
        row["ratio_db"] = band.ratio_db
        row["beta"] = band.beta
        row["m"] = band.m
        row["k_hz_per_a"] = band.beta * INJECT_HZ / INJECT_A
        row["status"] = "ok" if row["headroom_ss_cold_v"] > HEADROOM_MIN_V else "fails headroom"
    except (ngspice.SimulationError, ValueError) as error:
        row["status"] = f"failed: {error}"
    ngspice.progress(f"tail sweep {label}: {row['status']}")
    return row


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        rows = list(pool.map(run_point, POINTS))

    # record the table, failures included
    columns = ["width_um", "length_um", "tail_ma", "overdrive_tt_v", "overdrive_ss_cold_v",
               "headroom_ss_cold_v", "ratio_db", "beta", "m", "k_hz_per_a", "status"]
    with open(DOC / "tail_sweep.csv", "w", newline="") as handle:
        handle.write("# Generated by benches/tail_sweep.py (make tail-sweep); do not edit.\n")
        writer = csv.DictWriter(handle, columns, restval="")
        writer.writeheader()
        writer.writerows(rows)

    # keep the best tail-node ratio that meets the headroom budget
    good = [row for row in rows if row["status"] == "ok"]
    if not good:
        print("tail sweep: no point met the headroom budget", file=sys.stderr)
        return 1
    best = max(good, key=lambda row: row["ratio_db"])
    print(f"tail sweep: best w={best['width_um']} l={best['length_um']} at {best['ratio_db']:.2f} dB")
    plot(rows, best)
    return 0


def plot(rows, best):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axis = pyplot.subplots(figsize=(6, 3.6), dpi=100)
    for length in sorted({row["length_um"] for row in rows}):
        points = [row for row in rows if row["length_um"] == length and "ratio_db" in row]
        axis.plot([row["overdrive_tt_v"] for row in points], [row["ratio_db"] for row in points],
                  "o-", label=f"L = {length:g} um")
    axis.plot(best["overdrive_tt_v"], best["ratio_db"], "k*", markersize=12, label="chosen")
    axis.set_xlabel("tail VGS - VT at tt (V)")
    axis.set_ylabel("carrier to 10 MHz sideband (dB)")
    axis.set_title("Tail-node injection, 5 uA, tail 3 mA")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(DOC / "tail_sweep.png")


if __name__ == "__main__":
    sys.exit(main())
