import math
import pathlib

import numpy
import pytest

from aalic import ngspice, tank

ROOT = pathlib.Path(__file__).resolve().parents[1]
NFET, PFET = tank.PAIR_MODELS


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


EXTRACTED = """.subckt vco_core tank_p tank_n vtune vbias band3 band2 band1 band0 tail_g vdd vss
X0 tail tank_p tank_n vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.15
X1 tank_p tank_n tail vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.15
X2 vdd tank_p tank_n vdd sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.35
X3 tank_p tank_n vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.35
X4 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.35
X5 tail tail_g vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1
.ends
"""


def test_pair_found_in_extracted_fingers():
    pair = tank.find_pair(EXTRACTED)
    roles = {device["name"]: (device["local"]["d"], device["local"]["s"]) for device in pair}
    print(f"pair {roles}")
    assert roles == {"X0": ("tank_n", "tail"), "X1": ("tank_p", "tail"),
                     "X2": ("tank_n", "vdd"), "X3": ("tank_p", "vdd")}


def test_pair_with_unequal_sides_fails():
    with pytest.raises(ngspice.SimulationError):
        tank.find_pair(EXTRACTED.replace("X1 tank_p tank_n tail", "X1 tank_n tank_p tail"))


def test_pair_missing_fails():
    text = (ROOT / "circuits" / "vco_core.spice").read_text().replace("pfet_01v8_lvt", "pfet_01v8")
    with pytest.raises(ngspice.SimulationError):
        tank.find_pair(text)


def pair_of(gm_n, gm_p):
    pair = [{"name": name, "model": model} for name, model in
            (("xmn_p", NFET), ("xmn_n", NFET), ("xmp_p", PFET), ("xmp_n", PFET))]
    return pair, {"xmn_p": gm_n, "xmn_n": gm_n, "xmp_p": gm_p, "xmp_n": gm_p}


def test_gm_margin_matches_cross_coupled_conductance(tmp_path):
    # ideal cross-coupled transconductors of each polarity across 180 ohm
    rp, gm_n, gm_p = 180.0, 30e-3, 12e-3
    deck = "\n".join([
        "cross-coupled transconductors",
        f"rp p n {rp}",
        f"gn_p p 0 n 0 {gm_n}", f"gn_n n 0 p 0 {gm_n}",
        f"gp_p p 0 n 0 {gm_p}", f"gp_n n 0 p 0 {gm_p}",
        "rdc_p p 0 1e9", "rdc_n n 0 1e9",
        "iac n p dc 0 ac 1",
        ".control", "ac lin 1 1e6 1e6", "let z = v(p) - v(n)", "wrdata z.txt z", ".endc", ".end"]) + "\n"
    ngspice.run_deck(deck, tmp_path, outputs=["z.txt"])
    (_, impedance), = ngspice.read_wrdata(tmp_path / "z.txt", 1, complex_values=True, min_rows=1)
    negative = 1 / rp - 1 / impedance[0].real
    pair, gm = pair_of(gm_n, gm_p)
    margin = tank.gm_margin(rp, pair, gm)
    print(f"Z {impedance[0]:.4g} ohm, margin {margin:.4f}, from the circuit {rp * negative:.4f}")
    assert margin == pytest.approx(rp * negative, rel=1e-6)
    assert margin == pytest.approx(3.78, rel=1e-6)


@pytest.mark.parametrize("rp, gm_n, gm_p", [(180.0, 0.0, 12e-3), (180.0, 30e-3, -1e-3), (0.0, 30e-3, 12e-3)])
def test_gm_margin_refuses_bad_values(rp, gm_n, gm_p):
    pair, gm = pair_of(gm_n, gm_p)
    with pytest.raises(ngspice.SimulationError):
        tank.gm_margin(rp, pair, gm)


def test_gm_margin_needs_every_device():
    pair, gm = pair_of(30e-3, 12e-3)
    with pytest.raises(ngspice.SimulationError):
        tank.gm_margin(180.0, pair[:3], gm)
    with pytest.raises(KeyError):
        tank.gm_margin(180.0, pair, {"xmn_p": 30e-3})


CELL = """* test tank
.subckt cell tank_p tank_n vss
r_shunt tank_p tank_n 400
l_coil tank_p mid 2n
r_coil mid tank_n 3
c_tank tank_p tank_n 1.8p
xload tank_p tank_n vss load
.ends cell
.subckt load a b vss
r_a a vss 1k
r_b b vss 1k
.ends load
"""


def test_probes_split_the_loss(tmp_path):
    text, probes = tank.probe_branches(CELL, "cell")
    print(text)
    assert [element for _, element, _ in probes] == ["r_shunt", "r_shunt", "l_coil", "r_coil", "c_tank", "c_tank",
                                                     "xload", "xload"]
    deck = "\n".join(["probed tank", text, "xdut tank_p tank_n 0 cell", "iac tank_n tank_p dc 0 ac 1",
                      ".control", "ac lin 3 2.3e9 2.5e9",
                      "wrdata branches.txt v(tank_p) v(tank_n) "
                      + " ".join(f"i(v.xdut.{probe})" for probe, _, _ in probes),
                      ".endc", ".end"]) + "\n"
    ngspice.run_deck(deck, tmp_path, outputs=["branches.txt"])
    columns = ngspice.read_wrdata(tmp_path / "branches.txt", 2 + len(probes), complex_values=True, min_rows=3)
    frequency = columns[0][0]
    voltages = {"tank_p": columns[0][1], "tank_n": columns[1][1]}
    currents = {probe: values for (probe, _, _), (_, values) in zip(probes, columns[2:])}
    powers = tank.branch_powers(probes, voltages, currents)

    # compare with the powers of the same parts from the node voltages
    across = voltages["tank_p"] - voltages["tank_n"]
    coil_current = across / (3 + 2j * math.pi * frequency * 2e-9)
    powers["coil"] = powers.pop("l_coil") + powers.pop("r_coil")
    expected = {"r_shunt": abs(across) ** 2 / 800, "coil": 1.5 * abs(coil_current) ** 2, "c_tank": 0 * frequency,
                "xload": (abs(voltages["tank_p"]) ** 2 + abs(voltages["tank_n"]) ** 2) / 2e3}
    total = 0.5 * across.real
    for element, power in expected.items():
        print(f"{element}: {powers[element]} W, expected {power} W")
        assert powers[element] == pytest.approx(power, rel=1e-6, abs=1e-8 * total.max())
    shares = tank.loss_shares({element: power[1] for element, power in powers.items()}, float(total[1]))
    assert sum(shares.values()) == pytest.approx(1, abs=1e-6)
    assert shares["coil"] > 0.3


def test_unprobed_branch_fails_the_sum():
    with pytest.raises(ngspice.SimulationError, match="add up"):
        tank.loss_shares({"coil": 0.57, "pair": 0.2}, 1.0)
    with pytest.raises(ngspice.SimulationError, match="not passive"):
        tank.loss_shares({"coil": -1.0}, -1.0)


def test_probes_skip_and_refuse():
    text, probes = tank.probe_branches(CELL, "cell", skip=("xload", "c_tank"))
    assert "xload tank_p tank_n vss load" in text
    assert {element for _, element, _ in probes} == {"r_shunt", "l_coil", "r_coil"}
    with pytest.raises(ngspice.SimulationError):
        tank.probe_branches(CELL, "cell", nodes=("absent",))
    with pytest.raises(ngspice.SimulationError):
        tank.probe_branches(CELL.replace("r_shunt tank_p tank_n 400", "r_shunt tank_p\n+ tank_n 400"), "cell")
    with pytest.raises(ngspice.SimulationError):
        tank.probe_branches(CELL, "other")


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
