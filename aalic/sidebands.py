"""Joint least-squares fit of a carrier and its injected sidebands."""

import dataclasses
import math

import numpy

from aalic import waveform

SPAN_S = 0.5e-6
STEP_S = 5e-12
HARMONICS = 3
DRIFT_ORDER = 3
REFINE_COUNT = 6


@dataclasses.dataclass
class Sideband:
    tone_hz: float
    carrier: complex
    upper: complex
    lower: complex

    @property
    def phase(self):
        """Phase modulation phasor: phase(t) = Re{P exp(j 2 pi f_m t)}."""
        return -1j * (self.upper / self.carrier - numpy.conj(self.lower / self.carrier))

    @property
    def amplitude(self):
        """Amplitude modulation phasor: envelope = |C| (1 + Re{M exp(j 2 pi f_m t)})."""
        return self.upper / self.carrier + numpy.conj(self.lower / self.carrier)

    @property
    def beta(self):
        return abs(self.phase)

    @property
    def m(self):
        return abs(self.amplitude)

    @property
    def deviation(self):
        """Frequency deviation phasor in Hz: df(t) = Re{D exp(j 2 pi f_m t)}."""
        return 1j * self.tone_hz * self.phase

    @property
    def ratio_db(self):
        """Carrier to the larger sideband, in dB."""
        return 20 * math.log10(abs(self.carrier) / max(abs(self.upper), abs(self.lower)))

    def sensitivity(self, drive):
        """Frequency deviation per unit of the drive phasor, in Hz per unit.

        The magnitude is beta f_m / |drive|, and its sign is that of the
        in-phase part, so a drive that lowers the frequency gives a negative K.
        """
        ratio = self.deviation / drive
        return math.copysign(abs(ratio), ratio.real)


@dataclasses.dataclass
class Fit:
    f0_hz: float
    carrier: complex
    sidebands: dict
    baseband: dict
    residual_rms: float


def fit(times, values, tones, start, span=SPAN_S, step=STEP_S, f0_guess=None):
    """Fit the carrier frequency, then every tone's sidebands jointly.

    No window is applied: the span holds a whole number of periods of every
    tone, so the tones are orthogonal to each other there. A linear ramp on
    the carrier absorbs a residual frequency error and a slow amplitude drift,
    and its phase part refines f0 over a bounded count of passes.

    Slow bias nodes still settle during the span, and a frequency drift of
    a few hundred kHz puts a phase curve on the carrier whose Fourier terms
    fall on the low tones. The carrier therefore also carries Legendre terms
    up to DRIFT_ORDER, fitted jointly with the sidebands.
    """
    stop = start + span
    grid, samples = waveform.resample(times, values, step, start, stop)
    f0 = f0_guess or waveform.frequency(times, values, start, stop)
    half = 0.5 * span
    center = (grid - start - half) / half

    # refine the carrier frequency
    for _ in range(REFINE_COUNT):
        solution, labels = _solve(grid, center, samples, f0, tones)
        carrier = solution["c1"]
        ramp = solution["ramp"]
        error = (ramp / carrier).imag / (2 * math.pi * half)
        f0 += error
        if abs(error) < 1e-3:
            break
    else:
        raise waveform.WaveformError(f"carrier frequency did not settle (last step {error:.3g} Hz)")

    solution, labels = _solve(grid, center, samples, f0, tones)
    sidebands = {tone: Sideband(tone, solution["c1"], solution[("u", tone)], solution[("l", tone)])
                 for tone in tones}
    baseband = {tone: solution[("b", tone)] for tone in tones}
    return Fit(f0, solution["c1"], sidebands, baseband, solution["residual"])


def _solve(grid, center, samples, f0, tones):
    columns, labels = [numpy.ones_like(grid)], ["dc"]

    # carrier, harmonics and the carrier ramp
    for harmonic in range(1, HARMONICS + 1):
        angle = 2 * math.pi * harmonic * f0 * grid
        columns += [numpy.cos(angle), numpy.sin(angle)]
        labels.append(f"c{harmonic}")
    angle = 2 * math.pi * f0 * grid
    for order, shape in enumerate(legendre(center, DRIFT_ORDER)[1:], start=1):
        columns += [shape * numpy.cos(angle), shape * numpy.sin(angle)]
        labels.append("ramp" if order == 1 else f"drift{order}")

    # sidebands of each tone, and the tone itself at baseband
    for tone in tones:
        for kind, frequency in (("u", f0 + tone), ("l", f0 - tone), ("b", tone)):
            angle = 2 * math.pi * frequency * grid
            columns += [numpy.cos(angle), numpy.sin(angle)]
            labels.append((kind, tone))

    matrix = numpy.column_stack(columns)
    coefficients = numpy.linalg.lstsq(matrix, samples, rcond=None)[0]
    residual = samples - matrix @ coefficients
    solution = {"dc": coefficients[0], "residual": float(numpy.sqrt(numpy.mean(residual ** 2)))}
    for index, label in enumerate(labels[1:]):
        solution[label] = coefficients[1 + 2 * index] - 1j * coefficients[2 + 2 * index]
    return solution, labels


def legendre(x, order):
    """Legendre polynomials P0 to P_order at x, by the three-term recurrence."""
    shapes = [numpy.ones_like(x), x]
    for degree in range(1, order):
        shapes.append(((2 * degree + 1) * x * shapes[degree] - degree * shapes[degree - 1]) / (degree + 1))
    return shapes[:order + 1]


def crossing_phase(times, values, tones, start, span=SPAN_S):
    """Phase modulation phasors from zero-crossing times, as a check on the fit."""
    return dict(zip(tones, waveform.crossing_phasors(times, values, start, start + span, tones, DRIFT_ORDER)))
