import math
import pathlib

import numpy
import pytest

from aalic import ngspice, tank

ROOT = pathlib.Path(__file__).resolve().parents[1]


def parallel_tank(resistance, inductance, capacitance, frequency):
    admittance = 1 / resistance + 1 / (1j * 2 * math.pi * frequency * inductance) \
        + 1j * 2 * math.pi * frequency * capacitance
    return 1 / admittance


def test_tank_figures_of_parallel_rlc():
    # 180 ohm, 2 nH and 2.1 pF: f0 2.4559 GHz and Q = R / (w0 L) = 5.83
    frequency = numpy.linspace(1.8e9, 3.2e9, 1401)
    rp, q_loaded, f_zero = tank.tank_figures(frequency, parallel_tank(180.0, 2e-9, 2.1e-12, frequency))
    print(f"f0 {f_zero / 1e9:.4f} GHz, Rp {rp:.2f} ohm, Q_L {q_loaded:.3f}")
    assert f_zero == pytest.approx(2.4559e9, rel=1e-4)
    assert rp == pytest.approx(180.0, rel=1e-3)
    assert q_loaded == pytest.approx(180.0 / (2 * math.pi * 2.4559e9 * 2e-9), rel=2e-3)


def test_tank_without_resonance_fails():
    frequency = numpy.linspace(1.8e9, 3.2e9, 1401)
    with pytest.raises(ngspice.SimulationError):
        tank.tank_figures(frequency, parallel_tank(180.0, 2e-9, 0.5e-12, frequency))


def test_active_tank_fails():
    frequency = numpy.linspace(1.8e9, 3.2e9, 1401)
    with pytest.raises(ngspice.SimulationError):
        tank.tank_figures(frequency, parallel_tank(-180.0, 2e-9, 2.1e-12, frequency))


def test_pair_found_in_core():
    pair = tank.find_pair((ROOT / "circuits" / "vco_core.spice").read_text())
    names = sorted(device["name"] for device in pair)
    print(f"pair {names}")
    assert len(pair) == 4
    for device in pair:
        assert {device["global"]["d"], device["global"]["g"]} == {"xdut.tank_p", "xdut.tank_n"}
        assert device["global"]["s"] in ("vdd", "xdut.xcore.tail")


def test_pair_missing_fails():
    text = (ROOT / "circuits" / "vco_core.spice").read_text().replace("pfet_01v8_lvt", "pfet_01v8")
    with pytest.raises(ngspice.SimulationError):
        tank.find_pair(text)


def test_cancel_pair_adds_opposing_currents():
    text = (ROOT / "circuits" / "vco_core.spice").read_text()
    pair = tank.find_pair(text)
    gm = {device["name"]: 1e-3 * (index + 1) for index, device in enumerate(pair)}
    cancelled = tank.cancel_pair(text, pair, gm)
    for device in pair:
        drain, gate, source = (device["local"][role] for role in "dgs")
        name = device["name"]
        assert f"gcancel_g_{name} {source} {drain} {gate} held_g_{name} {gm[name]:.9e}" in cancelled
        assert f"gcancel_s_{name} {drain} {source} {source} held_s_{name} {gm[name]:.9e}" in cancelled
    assert cancelled.count("gcancel_") == 8
