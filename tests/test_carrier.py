import math
import pathlib

import numpy
import pytest

from aalic import waveform
from benches import carrier

CASES = pathlib.Path(__file__).parent / "cases"
STEP_S = 2e-12


def record(envelope, freq=2.44e9, stop=carrier.STOP_S):
    times = numpy.arange(0.0, stop + STEP_S / 2, STEP_S)
    return times, envelope(times) * numpy.sin(2 * math.pi * freq * times + 0.3)


def test_measure_steady_carrier():
    for freq in (2.3871e9, 2.4407e9, 2.5192e9):
        times, values = record(lambda t: 0.754 + 0 * t, freq)
        measured, swing = carrier.measure(times, values)
        print(f"{freq / 1e6:.1f} MHz measured as {measured / 1e6:.4f} MHz, {swing:.4f} V")
        assert measured == pytest.approx(freq, rel=1e-6)
        assert swing == pytest.approx(0.754, rel=1e-3)


def test_measure_refuses_a_dying_kick():
    # a 0.2 V kick decaying with the tank's 1 ns time constant
    times, values = record(lambda t: 0.2 * numpy.exp(-t / 1e-9))
    with pytest.raises(carrier.CarrierError, match="no oscillation"):
        carrier.measure(times, values)


def test_measure_refuses_a_flat_record():
    times = numpy.arange(0.0, carrier.STOP_S + STEP_S / 2, STEP_S)
    with pytest.raises(carrier.CarrierError, match="no oscillation"):
        carrier.measure(times, numpy.zeros_like(times))


def test_measure_refuses_a_growing_swing():
    times, values = record(lambda t: 0.2 + 0.02 * (t / 1e-9))
    with pytest.raises(carrier.CarrierError, match="swing not settled"):
        carrier.measure(times, values)


def test_measure_refuses_a_drifting_frequency():
    times = numpy.arange(0.0, carrier.STOP_S + STEP_S / 2, STEP_S)
    chirp = 2.44e9 + 1e6 * (times / 1e-9)
    phase = 2 * math.pi * numpy.cumsum(chirp) * STEP_S
    with pytest.raises(carrier.CarrierError, match="frequency not settled"):
        carrier.measure(times, 0.75 * numpy.sin(phase))


def test_measure_refuses_a_short_record():
    times, values = record(lambda t: 0.754 + 0 * t, stop=carrier.STOP_S - 5e-9)
    with pytest.raises(waveform.WaveformError):
        carrier.measure(times, values)


def test_deck_sets_code_bits_and_conditions(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "corner_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "core_only.spice"))
    text = carrier.deck(0b0111, 0.55, temp=-40.0, vdd=1.62)
    assert ".param band3=0 band2=1 band1=1 band0=1" in text
    assert carrier.deck(0b1000, 0.9).count(".param band3=1 band2=0 band1=0 band0=0") == 1
    assert ".param vtune_v=0.5500" in text
    assert ".temp -40" in text and ".param vdd=1.62" in text
    assert ".temp 27" not in text
    assert "set num_threads=1" in text
