import math

import numpy
import pytest

from aalic import sidebands, waveform

F0 = 2.4413e9
TONES = (6e6, 8e6, 10e6, 12e6, 14e6)
START = 0.18e-6


def carrier(betas, ms, phases=(0.3, 1.1, -0.7, 2.0, -2.4), f0=F0, drift=0.0, seed=7):
    """FM and AM carrier with harmonics on a jittered time grid."""
    generator = numpy.random.default_rng(seed)
    steps = generator.uniform(2.5e-12, 4.5e-12, size=int(0.7e-6 / 3.5e-12))
    times = numpy.concatenate(([0.0], numpy.cumsum(steps)))
    times = times[times <= 0.69e-6]
    phase = 2 * math.pi * f0 * times + 0.4
    envelope = 0.9 * (1 + drift * times / 1e-6)
    for tone, beta, m, offset in zip(TONES, betas, ms, phases):
        angle = 2 * math.pi * tone * times + offset
        phase = phase + beta * numpy.sin(angle)
        envelope = envelope * (1 + m * numpy.cos(angle - 0.5))
    values = envelope * (numpy.cos(phase) + 0.12 * numpy.cos(2 * phase + 0.3)
                         + 0.05 * numpy.cos(3 * phase - 1.0)) + 0.02
    return times, values


def check(betas, ms, drift=0.0):
    times, values = carrier(betas, ms, drift=drift)
    result = sidebands.fit(times, values, TONES, START)
    print(f"f0 {result.f0_hz:.1f} Hz, residual {result.residual_rms:.3g} V")
    assert result.f0_hz == pytest.approx(F0, abs=50)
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
