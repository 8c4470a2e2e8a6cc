import math

import numpy
import pytest

from aalic import ngspice
from benches import tail_split


def write_split(path, f0, node_amplitude, branches, periods=60):
    """A wrdata file of the two tank nodes and the branch currents, all sinusoids at f0."""
    times = numpy.linspace(0, tail_split.STOP_S, 40001)
    omega = 2 * math.pi * f0
    columns = [node_amplitude * numpy.cos(omega * times), -node_amplitude * numpy.cos(omega * times)]
    for sign, admittance in branches:
        current = sign * node_amplitude * admittance
        columns.append(abs(current) * numpy.cos(omega * times + numpy.angle(current)))
    with open(path, "w") as handle:
        for row in range(len(times)):
            handle.write(" ".join(f"{times[row]:.9e} {column[row]:.9e}" for column in columns) + "\n")


def test_unknown_group_fails():
    with pytest.raises(ngspice.SimulationError):
        tail_split.group_of("xstrange")


def test_capacitance_of_each_group(tmp_path):
    f0 = 2.44e9
    omega = 2 * math.pi * f0
    pair = complex(-2e-3, omega * 600e-15)
    fixed = complex(0, omega * 900e-15)
    coil = -(pair + fixed)
    probes = [("p1", "xmp_p", "tank_p"), ("p2", "xcf_p", "tank_p"), ("p3", "xcoil", "tank_p"),
              ("n1", "xmp_n", "tank_n"), ("n2", "xcf_n", "tank_n"), ("n3", "xcoil", "tank_n")]
    branches = [(1, pair), (1, fixed), (1, coil), (-1, pair), (-1, fixed), (-1, coil)]
    write_split(tmp_path / "split.txt", f0, 0.5, branches)
    found, admittance = tail_split.susceptances(tmp_path / "split.txt", probes)
    assert found == pytest.approx(f0, rel=1e-5)
    split = tail_split.summarise(probes, admittance, found)
    assert split["pfet pair"] == pytest.approx(600e-15, rel=1e-3)
    assert split["fixed MIM"] == pytest.approx(900e-15, rel=1e-3)
    assert split["coil"] == pytest.approx(-1500e-15, rel=1e-3)


def test_currents_that_do_not_add_up_fail(tmp_path):
    f0 = 2.44e9
    omega = 2 * math.pi * f0
    probes = [("p1", "xcf_p", "tank_p"), ("p2", "xcoil", "tank_p"),
              ("n1", "xcf_n", "tank_n"), ("n2", "xcoil", "tank_n")]
    fixed = complex(0, omega * 900e-15)
    branches = [(1, fixed), (1, -0.5 * fixed), (-1, fixed), (-1, -0.5 * fixed)]
    write_split(tmp_path / "split.txt", f0, 0.5, branches)
    _, admittance = tail_split.susceptances(tmp_path / "split.txt", probes)
    with pytest.raises(ngspice.SimulationError):
        tail_split.summarise(probes, admittance, f0)


def test_garbled_file_fails(tmp_path):
    (tmp_path / "split.txt").write_text("time tank\n1 2 3\n")
    with pytest.raises(ngspice.SimulationError):
        tail_split.susceptances(tmp_path / "split.txt", [("p1", "xcf_p", "tank_p")])
