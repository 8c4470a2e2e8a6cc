"""Leeson's phase-noise estimate and the excess noise factor."""

import math

BOLTZMANN = 1.380649e-23


def signal_power(v_peak, rp):
    return v_peak ** 2 / (2 * rp)


def leeson_dbc(f0, q_loaded, p_signal, excess, offset, temp=300.0):
    noise = 2 * BOLTZMANN * temp * (1 + excess) / p_signal
    return 10 * math.log10(noise * (f0 / (2 * q_loaded * offset)) ** 2)


def excess_term(k, density, p_signal, q_loaded, f0, temp=300.0):
    """One node's share of A from its sensitivity k and noise density at the offset."""
    return k ** 2 * density * p_signal * (2 * q_loaded) ** 2 / (4 * BOLTZMANN * temp * f0 ** 2)


def excess_noise(gamma_eff, nodes, p_signal, q_loaded, f0, temp=300.0):
    """A = gamma_eff plus every node's term; nodes maps a name to (k, density)."""
    terms = {name: excess_term(k, density, p_signal, q_loaded, f0, temp)
             for name, (k, density) in nodes.items()}
    return gamma_eff + sum(terms.values()), terms


def node_dbc(k, density, offset):
    """A node's own phase noise, K^2 S / (2 df^2), in dBc/Hz."""
    return 10 * math.log10(k ** 2 * density / (2 * offset ** 2))


def effective_resistance_dbc(f0, r_eff, excess, v_peak, offset, temp=290.0):
    """Phase noise from the tank's series resistance, with the signal taken as
    the carrier's mean square, v_peak^2 / 2.

    This form reads 3 dB above leeson_dbc for the same tank (Rp = Q^2 Reff).
    """
    p_signal = v_peak ** 2 / 2
    return 10 * math.log10(BOLTZMANN * temp * r_eff * (1 + excess) * (f0 / offset) ** 2 / p_signal)
