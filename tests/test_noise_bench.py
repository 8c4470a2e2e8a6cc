import math
import pathlib

import numpy
import pytest

from aalic import ngspice
from benches import noise, tail_sweep

ROOT = pathlib.Path(__file__).resolve().parents[1]


def parallel_tank(resistance, inductance, capacitance, frequency):
    admittance = 1 / resistance + 1 / (1j * 2 * math.pi * frequency * inductance) \
        + 1j * 2 * math.pi * frequency * capacitance
    return 1 / admittance


def test_tank_figures_of_parallel_rlc():
    # 180 ohm, 2 nH and 2.1 pF: f0 2.4559 GHz and Q = R / (w0 L) = 5.83
    frequency = numpy.linspace(1.8e9, 3.2e9, 1401)
    rp, q_loaded, f_zero = noise.tank_figures(frequency, parallel_tank(180.0, 2e-9, 2.1e-12, frequency))
    print(f"f0 {f_zero / 1e9:.4f} GHz, Rp {rp:.2f} ohm, Q_L {q_loaded:.3f}")
    assert f_zero == pytest.approx(2.4559e9, rel=1e-4)
    assert rp == pytest.approx(180.0, rel=1e-3)
    assert q_loaded == pytest.approx(180.0 / (2 * math.pi * 2.4559e9 * 2e-9), rel=2e-3)


def test_tank_without_resonance_fails():
    frequency = numpy.linspace(1.8e9, 3.2e9, 1401)
    with pytest.raises(ngspice.SimulationError):
        noise.tank_figures(frequency, parallel_tank(180.0, 2e-9, 0.5e-12, frequency))


def test_active_tank_fails():
    frequency = numpy.linspace(1.8e9, 3.2e9, 1401)
    with pytest.raises(ngspice.SimulationError):
        noise.tank_figures(frequency, parallel_tank(-180.0, 2e-9, 2.1e-12, frequency))


def test_pair_found_in_core():
    pair = noise.find_pair((ROOT / "circuits" / "vco_core.spice").read_text())
    names = sorted(device["name"] for device in pair)
    print(f"pair {names}")
    assert len(pair) == 4
    for device in pair:
        assert {device["global"]["d"], device["global"]["g"]} == {"xdut.tank_p", "xdut.tank_n"}
        assert device["global"]["s"] in ("vdd", "xdut.xcore.tail")


def test_pair_missing_fails():
    text = (ROOT / "circuits" / "vco_core.spice").read_text().replace("pfet_01v8_lvt", "pfet_01v8")
    with pytest.raises(ngspice.SimulationError):
        noise.find_pair(text)


def test_missing_blocks_fill_the_top(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((ROOT / "circuits" / "vco_core.spice").read_text())
    lines = ngspice.missing_blocks(netlist, ROOT / "circuits" / "aalic.spice")
    print(lines)
    assert sorted(pathlib.Path(line.split()[1]).name for line in lines) == \
        ["cml_buffer.spice", "coil.spice", "tail_dac.spice"]


def test_tail_device_matches_core_line():
    # the hand-written tail of vco_core, 48 fingers of 10 um
    line = tail_sweep.device("xmtail", "tail", "tail_g", "vss", 480, 0.5)
    assert line == ("xmtail tail tail_g vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=480 nf=48 "
                    "ad=69.6 as=72.5 pd=493.9 ps=514.5")
    odd = tail_sweep.device("xodd", "d", "g", "s", 30, 1.0)
    assert "nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16" in odd
