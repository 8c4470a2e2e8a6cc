"""Joint least-squares fit of a carrier and its injected sidebands."""

import dataclasses
import math

import numpy

from aalic import waveform

SPAN_S = 0.5e-6
STEP_S = 5e-12
HARMONICS = 3
DRIFT_ORDER = 3
REFINE_COUNT = 10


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
    a few hundred kHz bends the carrier phase by about 0.1 rad, whose
    Fourier terms fall on the low tones. The carrier phase therefore carries
    Legendre terms up to DRIFT_ORDER, refined in the same passes, and the
    harmonics and sidebands ride on that phase. The f0 returned is the mean
    frequency over the span.
    """
    stop = start + span
    grid, samples = waveform.resample(times, values, step, start, stop)
    f0 = f0_guess or waveform.frequency(times, values, start, stop)
    half = 0.5 * span
    shapes = legendre((grid - start - half) / half, DRIFT_ORDER)
    bend = numpy.zeros(DRIFT_ORDER + 1)

    # refine the carrier frequency and the bend of its phase
    for _ in range(REFINE_COUNT):
        phase = 2 * math.pi * f0 * grid + sum(bend[order] * shapes[order] for order in range(2, DRIFT_ORDER + 1))
        solution = _solve(grid, shapes, samples, phase, tones)
        steps = [(solution[("drift", order)] / solution["c1"]).imag for order in range(1, DRIFT_ORDER + 1)]
        f0 += steps[0] / (2 * math.pi * half)
        bend[2:] += steps[1:]
        if abs(steps[0]) / (2 * math.pi * half) < 1e-3 and max(map(abs, steps), default=0) < 1e-9:
            break
    else:
        raise waveform.WaveformError(f"carrier phase did not settle (last steps {steps})")

    phase = 2 * math.pi * f0 * grid + sum(bend[order] * shapes[order] for order in range(2, DRIFT_ORDER + 1))
    solution = _solve(grid, shapes, samples, phase, tones)
    mean_hz = f0 + sum(bend[order] for order in range(3, DRIFT_ORDER + 1, 2)) / (math.pi * span)
    sidebands = {tone: Sideband(tone, solution["c1"], solution[("u", tone)], solution[("l", tone)])
                 for tone in tones}
    baseband = {tone: solution[("b", tone)] for tone in tones}
    return Fit(mean_hz, solution["c1"], sidebands, baseband, solution["residual"])


def _solve(grid, shapes, samples, phase, tones):
    columns, labels = [numpy.ones_like(grid)], ["dc"]

    # model the carrier, its harmonics and its drift
    for harmonic in range(1, HARMONICS + 1):
        columns += [numpy.cos(harmonic * phase), numpy.sin(harmonic * phase)]
        labels.append(f"c{harmonic}")
    for order in range(1, DRIFT_ORDER + 1):
        columns += [shapes[order] * numpy.cos(phase), shapes[order] * numpy.sin(phase)]
        labels.append(("drift", order))

    # add each tone's sidebands, and the tone itself at baseband
    for tone in tones:
        offset = 2 * math.pi * tone * grid
        for kind, angle in (("u", phase + offset), ("l", phase - offset), ("b", offset)):
            columns += [numpy.cos(angle), numpy.sin(angle)]
            labels.append((kind, tone))

    matrix = numpy.column_stack(columns)
    coefficients = numpy.linalg.lstsq(matrix, samples, rcond=None)[0]
    residual = samples - matrix @ coefficients
    solution = {"dc": coefficients[0], "residual": float(numpy.sqrt(numpy.mean(residual ** 2)))}
    for index, label in enumerate(labels[1:]):
        solution[label] = coefficients[1 + 2 * index] - 1j * coefficients[2 + 2 * index]
    return solution


def legendre(x, order):
    """Legendre polynomials P0 to P_order at x, by the three-term recurrence."""
    shapes = [numpy.ones_like(x), x]
    for degree in range(1, order):
        shapes.append(((2 * degree + 1) * x * shapes[degree] - degree * shapes[degree - 1]) / (degree + 1))
    return shapes[:order + 1]


def crossing_phase(times, values, tones, start, span=SPAN_S):
    """Phase modulation phasors from zero-crossing times, as a check on the fit."""
    return dict(zip(tones, waveform.crossing_phasors(times, values, start, start + span, tones, DRIFT_ORDER)))
