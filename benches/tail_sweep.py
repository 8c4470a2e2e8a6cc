"""Tail device sweep by sideband injection at the tail node."""

import concurrent.futures
import csv
import math
import pathlib
import re
import sys

from aalic import harness, ngspice, sidebands

ROOT = pathlib.Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "tail_sweep"
DOC = ROOT / "doc"
CORNERS = ("tt", "ss_cold")

TAIL_A = 3e-3
TAIL_TOLERANCE = 0.005
SERVO_COUNT = 6
FINGER_UM = 10.0
DIFFUSION_UM = 0.29
INJECT_HZ = 10e6
INJECT_A = 5e-6
SETTLE_S = 170e-9
STEP_S = 2e-12
VDSAT_MAX_V = 0.15
WORKERS = 2

# tail width and length (um) at the same 3 mA, around the VDSAT budget at ss_cold
POINTS = ((240, 0.5), (480, 0.5), (960, 0.5), (1920, 0.5), (480, 1.0), (960, 1.0), (1920, 1.0), (1920, 2.0))

TAIL_LINE = re.compile(r"^xmtail\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+).*$", re.MULTILINE)
TAIL_DEVICE = "@m.xdut.xcore.xmtail.msky130_fd_pr__nfet_01v8"


def device(name, drain, gate, source, width, length):
    """An nfet_01v8 of 10 um fingers with its junction areas."""
    fingers = max(int(round(width / FINGER_UM)), 1)
    finger = width / fingers
    drains = fingers // 2 if fingers % 2 == 0 else (fingers + 1) // 2
    sources = fingers - drains + 1 if fingers % 2 == 0 else drains
    return (f"{name} {drain} {gate} {source} {source} sky130_fd_pr__nfet_01v8 l={length:g} w={width:g} nf={fingers} "
            f"ad={drains * finger * DIFFUSION_UM:.4g} as={sources * finger * DIFFUSION_UM:.4g} "
            f"pd={drains * 2 * (finger + DIFFUSION_UM):.4g} ps={sources * 2 * (finger + DIFFUSION_UM):.4g}")


def core_variant(width, length):
    """vco_core with its tail resized and its gate moved to a fixture node."""
    text = (ROOT / "circuits" / "vco_core.spice").read_text()
    found = TAIL_LINE.findall(text)
    if len(found) != 1 or found[0][4] != "sky130_fd_pr__nfet_01v8":
        raise ngspice.SimulationError("vco_core has no single nfet_01v8 xmtail line to vary")
    drain, _, source, _, _ = found[0]
    return TAIL_LINE.sub(device("xmtail", drain, "tail_fixture", source, width, length), text)


def deck(header, width, length, fixture_a, inject):
    """The whole circuit with the tail gate on a replica fixture, and an .op of the tail."""
    folder = OUT / "cells"
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / f"vco_core_w{width:g}_l{length:g}.spice"
    cells.write_text(core_variant(width, length))
    lines = harness.whole_circuit("AALIC tail sweep point", [f".include {header}", f".include {cells}"], cells)
    lines += [
        "* tail gate fixture: one finger of the tail as a diode, behind the tail_dac filter parts",
        f"ifixture vdd fixture_d dc {fixture_a:.6e}",
        device("xreplica", "fixture_d", "fixture_d", "0", FINGER_UM, length),
        "xfixture_res fixture_d xdut.xcore.tail_fixture 0 sky130_fd_pr__res_high_po w=0.35 l=1000",
        "xfixture_cap xdut.xcore.tail_fixture 0 sky130_fd_pr__cap_mim_m3_1 w=45 l=45",
    ]
    if inject:
        lines += ["* large kick, because this run does not judge start-up",
                  "ikick xdut.tank_n xdut.tank_p pulse(0 1m 1n 20p 20p 200p 1)",
                  f"iinject 0 xdut.xcore.tail sin(0 {INJECT_A:g} {INJECT_HZ:g})"]
    quantities = ("id", "vgs", "vth", "vds", "vdsat", "gm")
    lines += [".control", "op"]
    lines += [f"let tail_{quantity} = {TAIL_DEVICE}[{quantity}]" for quantity in quantities]
    lines.append("echo \"op " + " ".join(f"$&tail_{quantity}" for quantity in quantities) + "\" > op.txt")
    if inject:
        stop = SETTLE_S + sidebands.SPAN_S + 2e-9
        lines += ["save v(xdut.tank_p) v(xdut.tank_n)",
                  f"tran {STEP_S:g} {stop:.6e} {SETTLE_S - 5e-9:.6e} {STEP_S:g}",
                  "let tank = v(xdut.tank_p) - v(xdut.tank_n)",
                  "wrdata tank.txt tank"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_op(folder):
    fields = (folder / "op.txt").read_text().split()
    if len(fields) != 7 or fields[0] != "op":
        raise ngspice.SimulationError(f"{folder}: garbled op.txt")
    values = dict(zip(("id", "vgs", "vth", "vds", "vdsat", "gm"), map(float, fields[1:])))
    if not all(math.isfinite(value) for value in values.values()):
        raise ngspice.SimulationError(f"{folder}: op.txt holds a value that is not finite")
    return values


def servo(header, width, length, folder):
    """Fixture current that puts 3 mA in the tail, by a bounded count of .op runs."""
    fixture_a = TAIL_A / max(int(round(width / FINGER_UM)), 1)
    previous = None
    for count in range(SERVO_COUNT):
        run = folder / f"op{count}"
        ngspice.run_deck(deck(header, width, length, fixture_a, False), run, outputs=["op.txt"])
        values = read_op(run)
        if abs(values["id"] / TAIL_A - 1) < TAIL_TOLERANCE:
            return fixture_a, values

        # step by the secant once two points are known
        if previous and values["id"] != previous[1]:
            slope = (values["id"] - previous[1]) / (fixture_a - previous[0])
            previous, fixture_a = (fixture_a, values["id"]), fixture_a + (TAIL_A - values["id"]) / slope
        else:
            previous, fixture_a = (fixture_a, values["id"]), fixture_a * TAIL_A / values["id"]
    raise ngspice.SimulationError(f"tail current {values['id'] * 1e3:.3f} mA after {SERVO_COUNT} .op runs")


def run_point(point, paths):
    width, length = point
    label = f"w{width:g}_l{length:g}"
    row = {"width_um": width, "length_um": length}
    try:
        # measure the headroom at ss, -40 C, 1.62 V
        _, cold = servo(paths["ss_cold"], width, length, OUT / label / "ss_cold")
        row.update({"vdsat_ss_cold_v": cold["vdsat"], "headroom_ss_cold_v": cold["vds"] - cold["vdsat"],
                    "overdrive_ss_cold_v": cold["vgs"] - cold["vth"]})

        # bias and inject at the tail node at tt
        fixture_a, typical = servo(paths["tt"], width, length, OUT / label / "tt")
        row.update({"tail_ma": typical["id"] * 1e3, "overdrive_tt_v": typical["vgs"] - typical["vth"],
                    "gm_overdrive_tt_v": 2 * typical["id"] / typical["gm"],
                    "vdsat_tt_v": typical["vdsat"], "headroom_tt_v": typical["vds"] - typical["vdsat"],
                    "gm_ms": typical["gm"] * 1e3})
        folder = OUT / label / "inject"
        ngspice.run_deck(deck(paths["tt"], width, length, fixture_a, True), folder, outputs=["op.txt", "tank.txt"])
        (times, values), = ngspice.read_wrdata(folder / "tank.txt", 1, min_rows=1000)
        result = sidebands.fit(times, values, [INJECT_HZ], SETTLE_S)
        band = result.sidebands[INJECT_HZ]
        row.update({"f0_ghz": result.f0_hz / 1e9, "amplitude_v": abs(result.carrier), "ratio_db": band.ratio_db,
                    "beta": band.beta, "m": band.m, "k_hz_per_a": band.sensitivity(-1j * INJECT_A)})

        # judge the headroom budget
        faults = []
        if row["vdsat_ss_cold_v"] >= VDSAT_MAX_V:
            faults.append(f"VDSAT {row['vdsat_ss_cold_v']:.3f} V at ss_cold")
        if row["headroom_ss_cold_v"] <= 0:
            faults.append(f"out of saturation at ss_cold by {-row['headroom_ss_cold_v']:.3f} V")
        row["status"] = "ok" if not faults else "fails: " + ", ".join(faults)
    except (ngspice.SimulationError, ValueError) as error:
        row["status"] = f"run failed: {error}"
    ngspice.progress(f"tail sweep {label}: {row['status']}")
    return row


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    DOC.mkdir(exist_ok=True)
    paths = harness.corner_headers(OUT, CORNERS)

    # simulate every point, two at a time
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        rows = list(pool.map(lambda point: run_point(point, paths), POINTS))

    # record the table, failures included
    columns = ["width_um", "length_um", "tail_ma", "gm_ms", "overdrive_tt_v", "gm_overdrive_tt_v",
               "vdsat_tt_v", "headroom_tt_v",
               "overdrive_ss_cold_v", "vdsat_ss_cold_v", "headroom_ss_cold_v", "f0_ghz", "amplitude_v",
               "ratio_db", "beta", "m", "k_hz_per_a", "status"]
    with open(DOC / "tail_sweep.csv", "w", newline="") as handle:
        handle.write("# Generated by benches/tail_sweep.py (make tail-sweep); do not edit.\n")
        writer = csv.DictWriter(handle, columns, restval="")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.6g}" if isinstance(value, float) else value for key, value in row.items()})
    for row in rows:
        print(f"w={row['width_um']:g} l={row['length_um']:g}: " + ", ".join(
            f"{key} {row[key]:.4g}" for key in ("overdrive_tt_v", "vdsat_ss_cold_v", "ratio_db", "k_hz_per_a")
            if key in row) + f", {row['status']}", flush=True)

    # keep the best tail-node ratio that meets the headroom budget
    good = [row for row in rows if row["status"] == "ok"]
    plot(rows, max(good, key=lambda row: row["ratio_db"]) if good else None)
    if not good:
        print("tail sweep: no point met the headroom budget", file=sys.stderr)
        return 1
    best = max(good, key=lambda row: row["ratio_db"])
    print(f"tail sweep: chosen w={best['width_um']:g} l={best['length_um']:g} um, "
          f"ratio {best['ratio_db']:.2f} dB, K {best['k_hz_per_a']:.4g} Hz/A, "
          f"VDSAT {best['vdsat_ss_cold_v']:.3f} V at ss_cold", flush=True)
    failed = [row for row in rows if row["status"].startswith("run failed")]
    return 1 if failed else 0


def plot(rows, best):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axis = pyplot.subplots(figsize=(6, 3.6), dpi=100)
    for length in sorted({row["length_um"] for row in rows}):
        points = sorted((row for row in rows if row["length_um"] == length and "ratio_db" in row),
                        key=lambda row: row["overdrive_tt_v"])
        axis.plot([row["overdrive_tt_v"] for row in points], [row["ratio_db"] for row in points],
                  "o-", label=f"L = {length:g} um")
        for row in points:
            if row["status"] != "ok":
                axis.plot(row["overdrive_tt_v"], row["ratio_db"], "rx", markersize=9)
    if best:
        axis.plot(best["overdrive_tt_v"], best["ratio_db"], "k*", markersize=12, label="chosen")
    axis.plot([], [], "rx", label="fails headroom")
    axis.set_xlabel("tail VGS - VT at tt (V)")
    axis.set_ylabel("carrier to 10 MHz sideband (dB)")
    axis.set_title("Tail-node injection, 5 uA at 10 MHz, tail 3 mA")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(DOC / "tail_sweep.png")


if __name__ == "__main__":
    sys.exit(main())
