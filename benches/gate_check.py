"""Varactor gate sensitivity at 1 and 10 MHz."""

import concurrent.futures
import math
import pathlib
import sys

from aalic import ngspice, sidebands, waveform
from benches import noise, tail_sweep

ROOT = pathlib.Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "gate_check"
GATE = "xdut.xcore.vg_p"
SETTLE_S = 170e-9
STEP_S = 2e-12
LIMIT_DB = 0.5
WORKERS = 2

# Each tone spans whole periods, and gets about 1 mV on the gate.
TONES = ((1e6, 80e-9, 1e-6), (10e6, 0.3e-6, 0.5e-6))


def deck(header, tone_hz, current, span):
    core = ROOT / "circuits" / "vco_core.spice"
    lines = noise.fixture("AALIC varactor gate injection", [f".include {header}", f".include {core}"], core)
    lines += ["* large kick, because this run does not judge start-up",
              "ikick xdut.tank_n xdut.tank_p pulse(0 1m 1n 20p 20p 200p 1)",
              f"iinject 0 {GATE} sin(0 {current:.6e} {tone_hz:.6e})",
              ".control",
              f"save v(xdut.tank_p) v(xdut.tank_n) v({GATE})",
              f"tran {STEP_S:g} {SETTLE_S + span + 2e-9:.6e} {SETTLE_S - 5e-9:.6e} {STEP_S:g}",
              "let tank = v(xdut.tank_p) - v(xdut.tank_n)",
              f"wrdata tank.txt tank v({GATE})",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(job):
    """Phase and gate phasors of one run."""
    header, tone_hz, current, span = job
    folder = OUT / f"{tone_hz / 1e6:g}mhz_{'plus' if current > 0 else 'minus'}"
    ngspice.run_deck(deck(header, tone_hz, current, span), folder, outputs=["tank.txt"])
    (times, values), (gate_times, gate_values) = ngspice.read_wrdata(folder / "tank.txt", 2, min_rows=1000)
    fit = sidebands.fit(times, values, [tone_hz], SETTLE_S, span=span)
    grid, samples = waveform.resample(gate_times, gate_values, sidebands.STEP_S, SETTLE_S, SETTLE_S + span)
    frequencies = [tone_hz] + [harmonic * fit.f0_hz for harmonic in range(1, sidebands.HARMONICS + 1)]
    frequencies += [fit.f0_hz + tone_hz, fit.f0_hz - tone_hz]
    gate = waveform.tone_phasors(grid, samples, frequencies, sidebands.DRIFT_ORDER)[0]
    return fit.sidebands[tone_hz].phase, gate, fit


def signed(ratio):
    return math.copysign(abs(ratio), ratio.real)


def main():
    header = tail_sweep.headers(OUT, ("tt",))["tt"]

    # run each tone with both signs, so that the drift of the settling bias cancels
    jobs = [(header, tone_hz, sign * current, span) for tone_hz, current, span in TONES for sign in (1, -1)]
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(run, jobs))

    sensitivity = {}
    for index, (tone_hz, _, _) in enumerate(TONES):
        (phase_plus, gate_plus, fit), (phase_minus, gate_minus, _) = results[2 * index:2 * index + 2]
        phase = (phase_plus - phase_minus) / 2
        gate = (gate_plus - gate_minus) / 2
        single = signed(1j * tone_hz * phase_plus / gate_plus)
        sensitivity[tone_hz] = signed(1j * tone_hz * phase / gate)
        print(f"gate at {tone_hz / 1e6:g} MHz: {abs(gate) * 1e3:.4g} mV, beta {abs(phase):.4g}, "
              f"K {sensitivity[tone_hz]:.4g} Hz/V (one sign alone {single:.4g}), f0 {fit.f0_hz / 1e9:.6f} GHz",
              flush=True)
        print(f"k_gate_{tone_hz / 1e6:g}mhz = {sensitivity[tone_hz]:.6g}", flush=True)

    low, high = (sensitivity[tone_hz] for tone_hz, _, _ in TONES)
    if low * high <= 0:
        print(f"gate check fails: K changes sign between {TONES[0][0] / 1e6:g} and {TONES[1][0] / 1e6:g} MHz")
        return 1
    difference = 20 * math.log10(abs(low) / abs(high))
    print(f"gate_check_db = {difference:.4g}", flush=True)
    verdict = "passes" if abs(difference) <= LIMIT_DB else "fails"
    print(f"gate check {verdict}: Hz/V at 1 MHz is {difference:+.2f} dB from 10 MHz (limit {LIMIT_DB:g} dB)")
    return 0 if verdict == "passes" else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, waveform.WaveformError, ValueError) as error:
        print(f"gate check failed: {error}", file=sys.stderr)
        sys.exit(1)
