import math

import numpy
import pytest

from aalic import sidebands, waveform

F0 = 2.4413e9
TONES = (6e6, 8e6, 10e6, 12e6, 14e6)
START = 0.18e-6


PHASES = (0.3, 1.1, -0.7, 2.0, -2.4)


def carrier(betas, ms, phases=PHASES, f0=F0, drift=0.0, chirp=0.0, seed=7):
    """FM and AM carrier with harmonics on a jittered time grid.

    chirp is a linear frequency drift in Hz/s, as left by a bias node that
    is still settling.
    """
    generator = numpy.random.default_rng(seed)
    steps = generator.uniform(2.5e-12, 4.5e-12, size=int(0.7e-6 / 3.5e-12))
    times = numpy.concatenate(([0.0], numpy.cumsum(steps)))
    times = times[times <= 0.69e-6]
    phase = 2 * math.pi * f0 * times + 0.4 + math.pi * chirp * (times - START) ** 2
    envelope = 0.9 * (1 + drift * times / 1e-6)
    for tone, beta, m, offset in zip(TONES, betas, ms, phases):
        angle = 2 * math.pi * tone * times + offset
        phase = phase + beta * numpy.sin(angle)
        envelope = envelope * (1 + m * numpy.cos(angle - 0.5))
    values = envelope * (numpy.cos(phase) + 0.12 * numpy.cos(2 * phase + 0.3)
                         + 0.05 * numpy.cos(3 * phase - 1.0)) + 0.02
    return times, values


def check(betas, ms, drift=0.0, chirp=0.0):
    times, values = carrier(betas, ms, drift=drift, chirp=chirp)
    result = sidebands.fit(times, values, TONES, START)
    print(f"f0 {result.f0_hz:.1f} Hz, residual {result.residual_rms:.3g} V")
    assert result.f0_hz == pytest.approx(F0 + chirp * sidebands.SPAN_S / 2, abs=50)
    for tone, beta, m in zip(TONES, betas, ms):
        band = result.sidebands[tone]
        print(f"{tone / 1e6:.0f} MHz: beta {band.beta:.4g} ({beta:.4g}), m {band.m:.4g} ({m:.4g})")
        assert band.beta == pytest.approx(beta, rel=0.03, abs=2e-6)
        assert band.m == pytest.approx(m, rel=0.03, abs=2e-6)
    return result


def test_fm_only():
    check((1e-4, 3e-4, 1e-3, 5e-4, 2e-4), (0, 0, 0, 0, 0))


def test_am_only():
    check((0, 0, 0, 0, 0), (2e-4, 1e-3, 4e-4, 1e-4, 6e-4))


def test_large_beta_small_m():
    check((1e-3, 8e-4, 1e-3, 6e-4, 1e-3), (1e-4, 1e-4, 5e-5, 1e-4, 1e-4))


def test_small_beta_large_m():
    check((1e-4, 1e-4, 5e-5, 1e-4, 1e-4), (1e-3, 8e-4, 1e-3, 6e-4, 1e-3), drift=0.01)


def test_ratio_db():
    result = check((1e-3, 0, 0, 0, 0), (0, 0, 0, 0, 0))
    assert result.sidebands[6e6].ratio_db == pytest.approx(20 * math.log10(2 / 1e-3), abs=0.3)


def test_crossing_phase_agrees():
    betas = (1e-4, 3e-4, 1e-3, 5e-4, 2e-4)
    times, values = carrier(betas, (5e-4, 2e-4, 1e-3, 3e-4, 1e-4))
    result = sidebands.fit(times, values, TONES, START)
    check_phase = sidebands.crossing_phase(times, values, TONES, START)
    for tone, beta in zip(TONES, betas):
        fitted = result.sidebands[tone].phase
        print(f"{tone / 1e6:.0f} MHz: fit {fitted:.4g}, crossings {check_phase[tone]:.4g}")
        assert abs(check_phase[tone] - fitted) < 0.03 * beta


@pytest.mark.parametrize("gain", [2.5e9, -2.5e9])
def test_deviation_sign(gain):
    # drive current i(t) = I sin(2 pi f t) and frequency deviation gain * i(t)
    current, tone = 2e-6, 10e6
    times = numpy.linspace(0, 0.69e-6, 200001)
    angle = 2 * math.pi * tone * times
    phase = 2 * math.pi * F0 * times - gain * current / tone * numpy.cos(angle)
    values = numpy.cos(phase)
    result = sidebands.fit(times, values, (tone,), START)
    drive = -1j * current
    band = result.sidebands[tone]
    measured = band.sensitivity(drive)
    print(f"gain {gain:.3g} Hz/A, measured {measured:.4g} Hz/A")
    assert measured == pytest.approx(gain, rel=0.02)
    assert band.deviation / drive == pytest.approx(gain, rel=0.02)


def test_frequency_and_amplitude():
    times = numpy.linspace(0, 20e-9, 8001)
    values = 0.8 * numpy.sin(2 * math.pi * 2.44e9 * times + 1.0)
    assert waveform.frequency(times, values, 2e-9, 18e-9) == pytest.approx(2.44e9, rel=1e-6)
    assert waveform.peak_amplitude(times, values, 2e-9, 18e-9) == pytest.approx(0.8, rel=1e-4)


def test_falling_edges_not_counted():
    # a sine that starts rising at zero crosses upward on whole nanoseconds
    times = numpy.linspace(0, 10e-9, 4001)
    values = numpy.sin(2 * math.pi * 1e9 * times) + 0.3 * numpy.sin(4 * math.pi * 1e9 * times)
    crossing = waveform.rising_crossings(times, values, 0.5e-9, 9.5e-9)
    assert numpy.allclose(crossing, numpy.arange(1, 10) * 1e-9, atol=1e-15)


def test_window_outside_record_fails():
    times = numpy.linspace(0, 1e-9, 100)
    with pytest.raises(waveform.WaveformError):
        waveform.frequency(times, numpy.sin(times * 1e10), 0, 2e-9)


def test_flat_waveform_fails():
    times = numpy.linspace(0, 1e-6, 1000)
    with pytest.raises(waveform.WaveformError):
        sidebands.fit(times, numpy.ones_like(times), TONES, 0.1e-6)


def test_frequency_drift():
    # 250 kHz of drift over the span, as seen while vbias and tail_g settle
    check((1e-4, 3e-4, 1e-3, 5e-4, 2e-4), (5e-4, 2e-4, 1e-3, 3e-4, 1e-4), chirp=250e3 / 0.5e-6)


def test_crossing_phase_with_drift():
    betas = (1e-4, 3e-4, 1e-3, 5e-4, 2e-4)
    times, values = carrier(betas, (0, 0, 0, 0, 0), chirp=250e3 / 0.5e-6)
    check_phase = sidebands.crossing_phase(times, values, TONES, START)
    for tone, beta in zip(TONES, betas):
        print(f"{tone / 1e6:.0f} MHz: crossings {abs(check_phase[tone]):.4g} ({beta:.4g})")
        assert abs(check_phase[tone]) == pytest.approx(beta, rel=0.03)


def test_phasors_keep_phase_and_side():
    # a swapped pair of sidebands conjugates both phasors, and a sign slip negates them
    betas, ms = (1e-3, 0, 4e-4, 0, 0), (0, 8e-4, 3e-4, 0, 0)
    times, values = carrier(betas, ms)
    result = sidebands.fit(times, values, TONES, START)
    for tone, beta, m, offset in zip(TONES, betas, ms, PHASES):
        band = result.sidebands[tone]
        phase = -1j * beta * numpy.exp(1j * offset)
        amplitude = m * numpy.exp(1j * (offset - 0.5))
        print(f"{tone / 1e6:.0f} MHz: phase {band.phase:.4g} ({phase:.4g}), "
              f"amplitude {band.amplitude:.4g} ({amplitude:.4g})")
        assert abs(band.phase - phase) < 0.03 * beta + 2e-6
        assert abs(band.amplitude - amplitude) < 0.03 * m + 2e-6


@pytest.mark.parametrize("upper, lower", [(2e-3, 1e-3j), (1e-3j, 2e-3)])
def test_ratio_takes_larger_sideband(upper, lower):
    band = sidebands.Sideband(10e6, 0.5 + 0.5j, upper * (0.5 + 0.5j), lower * (0.5 + 0.5j))
    assert band.ratio_db == pytest.approx(20 * math.log10(1 / 2e-3), abs=1e-9)


def test_pure_phase_sidebands():
    # U = C jP/2 and L = C jP*/2 for phase(t) = Re{P exp(j w t)}
    carrier_phasor, phase = 0.9 * numpy.exp(0.7j), 2e-3 * numpy.exp(-1.2j)
    band = sidebands.Sideband(8e6, carrier_phasor, carrier_phasor * 1j * phase / 2,
                              carrier_phasor * 1j * numpy.conj(phase) / 2)
    assert band.beta == pytest.approx(2e-3, rel=1e-9)
    assert band.m == pytest.approx(0, abs=1e-12)
    assert band.phase == pytest.approx(phase, rel=1e-9)
    assert band.deviation == pytest.approx(1j * 8e6 * phase, rel=1e-9)


def test_short_record_fails():
    times, values = carrier((1e-4,) * 5, (0,) * 5)
    with pytest.raises(waveform.WaveformError):
        sidebands.fit(times, values, TONES, 0.3e-6)


def test_garbled_record_fails():
    times, values = carrier((1e-4,) * 5, (0,) * 5)
    with pytest.raises(waveform.WaveformError):
        sidebands.fit(times[::-1], values, TONES, START)
    with pytest.raises(waveform.WaveformError):
        sidebands.fit(times, values[:-5], TONES, START)


def test_legendre_values():
    shapes = sidebands.legendre(numpy.array([0.5, 1.0]), 3)
    assert [list(shape) for shape in shapes] == [[1, 1], [0.5, 1], [-0.125, 1], [-0.4375, 1]]


def test_tone_phasor_under_settling_node():
    # a 0.2 mV tone on a node that drifts 2 mV over the record
    times = numpy.linspace(0, 0.5e-6, 50001)
    values = 0.9 + 4e-3 * times / 1e-6 + 2e-4 * numpy.cos(2 * math.pi * 6e6 * times + 0.8)
    found = waveform.tone_phasors(times, values, [6e6], trend_order=3)[0]
    print(f"tone {found:.4g}")
    assert found == pytest.approx(2e-4 * numpy.exp(0.8j), rel=1e-3)
