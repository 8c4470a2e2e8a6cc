"""Whole-circuit carrier runs for the search benches."""

import concurrent.futures
import os
import pathlib

from aalic import ngspice, waveform

ROOT = pathlib.Path(__file__).resolve().parents[1]
TARGET_HZ = 2.44e9
WORKERS = 2

# A 0.4 pC kick puts about 0.2 V on the tank, so 30 ns is enough to settle.
# These benches judge frequency only; start-up is judged from a thermal kick.
STOP_S = 30e-9
MEASURE_FROM_S = 22e-9


def bits(code):
    return [(code >> bit) & 1 for bit in (3, 2, 1, 0)]


def deck(code, vtune, temp=None, vdd=None):
    band3, band2, band1, band0 = bits(code)
    lines = ["AALIC carrier run"]
    lines += ngspice.model_header(temp=temp, vdd=vdd)
    lines += [
        f".include {ROOT / 'circuits' / 'aalic.spice'}",
        f".include {ROOT / 'benches' / 'fixtures.spice'}",
        f".param band3={band3} band2={band2} band1={band1} band0={band0}",
        ".param tail2=1 tail1=0 tail0=0",
        f".param vtune_v={vtune:.4f}",
        f".include {ROOT / 'benches' / 'harness.spice'}",
        "ven en_src 0 {vdd}",
        "ren en_src en 1k",
        "ikick xdut.tank_n xdut.tank_p pulse(0 1m 1n 20p 20p 400p 1)",
        ".control",
        "set num_threads=1",
        "save v(lo_p) v(lo_n)",
        f"tran 2p {STOP_S:.3e} 0 2p",
        "let lo = v(lo_p) - v(lo_n)",
        "wrdata carrier.txt lo",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


class Carrier:
    """Frequency of the whole circuit at a code and Vtune, cached by point."""

    def __init__(self, folder, temp=None, vdd=None):
        self.folder = pathlib.Path(folder)
        self.temp = temp
        self.vdd = vdd
        self.known = {}

    def label(self, code, vtune):
        temp = "corner" if self.temp is None else f"{self.temp:g}C"
        vdd = "corner" if self.vdd is None else f"{self.vdd:g}V"
        return f"code{code:02d}_vt{vtune:.3f}_{temp}_{vdd}"

    def _run(self, code, vtune):
        folder = self.folder / self.label(code, vtune)
        ngspice.run_deck(deck(code, vtune, self.temp, self.vdd), folder, outputs=["carrier.txt"])
        (times, values), = ngspice.read_wrdata(folder / "carrier.txt", 1)
        freq = waveform.frequency(times, values, MEASURE_FROM_S, STOP_S)
        ngspice.progress(f"{self.label(code, vtune)}: {freq / 1e6:.2f} MHz")
        return freq

    def frequencies(self, points):
        """Frequencies at (code, vtune) points, two simulations at a time."""
        missing = sorted({point for point in points if point not in self.known})
        with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
            results = pool.map(lambda point: self._run(*point), missing)
            for point, freq in zip(missing, results):
                self.known[point] = freq
        return [self.known[point] for point in points]

    def frequency(self, code, vtune):
        return self.frequencies([(code, vtune)])[0]


def nearest_code(carrier, vtune=0.9, target=TARGET_HZ):
    """Binary search of the band code whose carrier lies nearest target at vtune.

    Raising the code lowers the frequency. The search finds the lowest code at
    or below target, then keeps it or its upper neighbour, whichever is nearer.
    """
    low, high = 0, 15
    for _ in range(5):
        if low == high:
            break
        middle = (low + high) // 2
        if carrier.frequency(middle, vtune) <= target:
            high = middle
        else:
            low = middle + 1
    code = low
    candidates = [code] + ([code - 1] if code > 0 else [])
    freqs = carrier.frequencies([(candidate, vtune) for candidate in candidates])
    errors = [abs(freq - target) for freq in freqs]
    return candidates[errors.index(min(errors))]


def signoff_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ngspice.SimulationError("SIGNOFF_DIR is not set; run this bench through signoff")
    return pathlib.Path(folder)
