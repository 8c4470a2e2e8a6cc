import math

import pytest

from aalic import leeson


def test_effective_resistance_form_matches_paper():
    # Theoretical Analysis of Low Phase Noise Design of CMOS VCO, Section III:
    # Reff 8.84 ohm, A 2.51, Vpeak 0.92 V at 2 GHz give -114.83 dBc/Hz at 600 kHz
    value = leeson.effective_resistance_dbc(2e9, 8.84, 2.51, 0.92, 600e3, temp=290.0)
    print(f"L(600 kHz) = {value:.2f} dBc/Hz")
    assert value == pytest.approx(-114.83, abs=0.1)


def test_leeson_against_effective_resistance():
    # the same tank written as Rp = Q^2 Reff; the two forms differ by exactly 3 dB
    q_loaded, r_eff, v_peak = 8.0, 8.84, 0.92
    p_signal = leeson.signal_power(v_peak, q_loaded ** 2 * r_eff)
    parallel = leeson.leeson_dbc(2e9, q_loaded, p_signal, 2.51, 600e3, temp=290.0)
    series = leeson.effective_resistance_dbc(2e9, r_eff, 2.51, v_peak, 600e3, temp=290.0)
    assert series - parallel == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_tank_alone():
    # Rp 245 ohm, 0.94 V peak, Q_L 8 at 2.44 GHz and 1 MHz
    p_signal = leeson.signal_power(0.94, 245.0)
    value = leeson.leeson_dbc(2.44e9, 8.0, p_signal, 0.0, 1e6, temp=300.0)
    expected = 10 * math.log10(2 * 1.380649e-23 * 300 / p_signal * (2.44e9 / 16e6) ** 2)
    assert p_signal == pytest.approx(0.94 ** 2 / 490)
    assert value == pytest.approx(expected, abs=1e-9)
    assert leeson.leeson_dbc(2.44e9, 8.0, p_signal, 1.0, 1e6) - value == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_node_term_matches_its_share_of_a():
    f0, q_loaded, offset, temp = 2.44e9, 8.0, 1e6, 300.0
    p_signal = leeson.signal_power(0.9, 245.0)
    k, density = 6e7, 1e-16
    excess, terms = leeson.excess_noise(0.0, {"vtune": (k, density)}, p_signal, q_loaded, f0, temp)
    added = leeson.leeson_dbc(f0, q_loaded, p_signal, excess, offset, temp)
    own = leeson.node_dbc(k, density, offset)
    print(f"A {excess:.4g}, Leeson share {added:.2f} dBc/Hz, own term {own:.2f} dBc/Hz")
    assert terms["vtune"] == excess
    tank = leeson.leeson_dbc(f0, q_loaded, p_signal, 0.0, offset, temp)
    assert 10 * math.log10(10 ** (added / 10) - 10 ** (tank / 10)) == pytest.approx(own, abs=1e-6)


def test_excess_adds_every_node():
    nodes = {"vbias": (1e7, 1e-16), "tail": (1e10, 1e-23)}
    excess, terms = leeson.excess_noise(1.5, nodes, 1.8e-3, 8.0, 2.44e9)
    assert excess == pytest.approx(1.5 + terms["vbias"] + terms["tail"])
    assert terms["vbias"] != terms["tail"]


def test_excess_term_by_hand():
    # K 1e10 Hz/A on 1e-20 A^2/Hz, 1 mW, Q_L 5, 2.5 GHz, 300 K:
    # 1 x 1e-3 x 100 / (1.6567788e-20 x 6.25e18) = 0.96573
    value = leeson.excess_term(1e10, 1e-20, 1e-3, 5.0, 2.5e9, temp=300.0)
    assert value == pytest.approx(0.96573, rel=1e-4)
    assert leeson.excess_term(-1e10, 1e-20, 1e-3, 5.0, 2.5e9, temp=300.0) == value


def test_node_term_by_hand():
    # K 6e7 Hz/V on (8 nV)^2/Hz at 1 MHz: 3.6e15 x 6.4e-17 / 2e12 = 1.152e-13
    assert leeson.node_dbc(6e7, 6.4e-17, 1e6) == pytest.approx(10 * math.log10(1.152e-13), abs=1e-9)
