import pathlib

import pytest

from aalic import harness, ngspice

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = pathlib.Path(__file__).parent / "cases"


def test_bits_of_codes():
    assert harness.bits(0b0111, 4) == [0, 1, 1, 1]
    assert harness.bits(0b100, 3) == [1, 0, 0]
    for code, width in ((16, 4), (-1, 3), (8, 3)):
        with pytest.raises(ValueError):
            harness.bits(code, width)


def test_whole_circuit_sets_codes_and_tune(tmp_path):
    netlist = CASES / "all_blocks.spice"
    lines = harness.whole_circuit("AALIC test", [".include header.spice"], netlist, band=0b1000, vtune=0.55,
                                  tail=0b011)
    print("\n".join(lines))
    assert lines[0] == "AALIC test" and lines[1] == ".include header.spice"
    assert ".param band3=1 band2=0 band1=0 band0=0" in lines
    assert ".param tail2=0 tail1=1 tail0=1" in lines
    assert ".param vtune_v=0.5500" in lines
    assert lines.index(f".include {harness.TOP}") < lines.index(f".include {ROOT / 'benches' / 'harness.spice'}")
    assert "ven en_src 0 {vdd}" in lines
    typical = harness.whole_circuit("AALIC test", [], netlist)
    assert ".param band3=0 band2=1 band1=1 band0=1" in typical
    assert ".param tail2=1 tail1=0 tail0=0" in typical
    assert ".param vtune_v=0.9000" in typical


def test_whole_circuit_includes_missing_blocks():
    lines = harness.whole_circuit("AALIC test", [], CASES / "core_only.spice")
    included = [pathlib.Path(line.split()[1]).stem for line in lines if line.startswith(".include")]
    assert included[:3] == ["coil", "tail_dac", "cml_buffer"]


def test_missing_blocks_fill_the_top(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((ROOT / "circuits" / "vco_core.spice").read_text())
    lines = ngspice.missing_blocks(netlist, ROOT / "circuits" / "aalic.spice")
    print(lines)
    assert sorted(pathlib.Path(line.split()[1]).name for line in lines) == \
        ["cml_buffer.spice", "coil.spice", "tail_dac.spice"]


@pytest.mark.parametrize("netlist", ["core_only.spice", "all_blocks.spice"])
def test_signoff_netlist_with_core(monkeypatch, netlist):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / netlist))
    assert harness.signoff_netlist() == CASES / netlist


def test_signoff_netlist_needs_the_core(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "no_core.spice"))
    with pytest.raises(ngspice.SimulationError, match="no vco_core"):
        harness.signoff_netlist()
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "missing.spice"))
    with pytest.raises(ngspice.SimulationError):
        harness.signoff_netlist()
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(ngspice.SimulationError):
        harness.signoff_netlist()


def test_signoff_folder(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert harness.signoff_folder() == tmp_path
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(ngspice.SimulationError):
        harness.signoff_folder()
