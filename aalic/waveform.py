"""Carrier frequency, amplitude and phase from transient waveforms."""

import math

import numpy


class WaveformError(ValueError):
    pass


def window(times, values, start, stop):
    times = numpy.asarray(times, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if times.shape != values.shape or times.ndim != 1:
        raise WaveformError("time and value vectors differ in shape")
    if start < times[0] or stop > times[-1] or stop <= start:
        raise WaveformError(
            f"window {start:.4g} to {stop:.4g} s is outside {times[0]:.4g} to {times[-1]:.4g} s")
    if numpy.any(numpy.diff(times) <= 0):
        raise WaveformError("time vector does not increase")
    return times, values


def resample(times, values, step, start, stop):
    """Cubic (four-point Lagrange) resampling onto a uniform grid."""
    times, values = window(times, values, start, stop)
    count = int(math.floor((stop - start) / step + 1e-9))
    grid = start + step * numpy.arange(count)
    return grid, cubic_at(times, values, grid)


def cubic_at(times, values, points):
    # pick four neighbours, two on each side where the record allows
    index = numpy.searchsorted(times, points, side="right") - 2
    index = numpy.clip(index, 0, len(times) - 4)
    x = [times[index + k] for k in range(4)]
    y = [values[index + k] for k in range(4)]

    # sum the Lagrange terms
    result = numpy.zeros_like(points, dtype=float)
    for j in range(4):
        term = y[j].astype(float)
        for k in range(4):
            if k != j:
                term = term * (points - x[k]) / (x[j] - x[k])
        result += term
    return result


def rising_crossings(times, values, start, stop, level=0.0):
    """Times of rising crossings of level, each refined on a local cubic."""
    times, values = window(times, values, start, stop)
    shifted = values - level
    inside = numpy.nonzero((times[:-1] >= start) & (times[1:] <= stop))[0]
    edges = inside[(shifted[inside] < 0) & (shifted[inside + 1] >= 0)]
    if len(edges) < 2:
        raise WaveformError(f"fewer than two rising crossings between {start:.4g} and {stop:.4g} s")

    # start from the chord and refine with a few Newton steps on the cubic
    left, right = times[edges], times[edges + 1]
    crossing = left - shifted[edges] * (right - left) / (shifted[edges + 1] - shifted[edges])
    delta = 1e-3 * (right - left)
    for _ in range(4):
        value = cubic_at(times, shifted, crossing)
        slope = (cubic_at(times, shifted, crossing + delta)
                 - cubic_at(times, shifted, crossing - delta)) / (2 * delta)
        crossing = numpy.clip(crossing - value / slope, left, right)
    return crossing


def frequency(times, values, start, stop):
    """Mean frequency over the whole periods between the first and last rising crossing."""
    crossing = rising_crossings(times, values, start, stop)
    return (len(crossing) - 1) / (crossing[-1] - crossing[0])


def peak_amplitude(times, values, start, stop, step=0.5e-12):
    """Half the peak-to-peak value in the window, from a cubic resampling."""
    grid, fine = resample(times, values, step, start, stop)
    return 0.5 * (fine.max() - fine.min())


def phase_deviation(times, values, start, stop):
    """Phase at each rising crossing against a carrier fitted to the crossings.

    A positive value is a phase lead (the crossing came early).
    """
    crossing = rising_crossings(times, values, start, stop)
    cycles = numpy.arange(len(crossing), dtype=float)
    slope, offset = numpy.polyfit(cycles, crossing, 1)
    phase = 2 * math.pi * (offset + slope * cycles - crossing) / slope
    return crossing, phase, 1.0 / slope


def crossing_phasors(times, values, start, stop, tones, drift_order=1):
    """Phase modulation phasors at each tone from the rising-crossing times.

    The carrier's period and offset are fitted jointly with the tones,
    because a sine over whole periods is not orthogonal to a linear trend.
    A drift_order above 1 adds curvature terms for a drifting frequency.
    The crossings are taken at the window's mean, so that a constant offset
    does not turn amplitude modulation into timing.
    """
    times, values = window(times, values, start, stop)
    inside = (times >= start) & (times <= stop)
    crossing = rising_crossings(times, values, start, stop, level=float(numpy.mean(values[inside])))
    cycles = numpy.arange(len(crossing), dtype=float)
    center = 2 * cycles / cycles[-1] - 1
    trend = [numpy.ones_like(cycles), cycles] + [center ** power for power in range(2, drift_order + 1)]
    solution = _tone_fit(crossing, crossing, tones, trend)
    period = solution[1]
    lags = tone_pairs(solution[len(trend):])
    return [-2 * math.pi * lag / period for lag in lags]


def tone_phasors(times, values, frequencies, trend_order=0):
    """Least-squares phasors X with values = Re{X exp(j 2 pi f t)} plus a trend.

    The trend is a polynomial of trend_order over the record, which takes up
    a node that is still settling.
    """
    times = numpy.asarray(times, dtype=float)
    center = 2 * (times - times[0]) / (times[-1] - times[0]) - 1
    trend = [center ** power for power in range(trend_order + 1)]
    solution = _tone_fit(times, values, frequencies, trend)
    return tone_pairs(solution[len(trend):])


def tone_pairs(coefficients):
    return [coefficients[2 * k] - 1j * coefficients[2 * k + 1] for k in range(len(coefficients) // 2)]


def _tone_fit(times, values, frequencies, columns):
    columns = list(columns)
    for tone in frequencies:
        angle = 2 * math.pi * tone * times
        columns += [numpy.cos(angle), numpy.sin(angle)]
    return numpy.linalg.lstsq(numpy.column_stack(columns), values, rcond=None)[0]
