import math
import pathlib

import numpy
import pytest

from aalic import ngspice

CASES = pathlib.Path(__file__).parent / "cases"


def run(name, tmp_path, outputs):
    return ngspice.run_deck((CASES / name).read_text(), tmp_path, outputs=outputs)


def test_rc_lowpass(tmp_path):
    run("rc_lowpass.cir", tmp_path, ["ac.txt", "tran.txt"])
    [(frequency, response)] = ngspice.read_wrdata(tmp_path / "ac.txt", 1, complex_values=True, min_rows=1)
    print(f"response at 1 MHz: {response[0]:.4f}")
    assert frequency[0] == pytest.approx(1e6)
    assert abs(response[0]) == pytest.approx(1 / math.sqrt(2), rel=1e-3)
    assert numpy.angle(response[0]) == pytest.approx(-math.pi / 4, abs=1e-3)
    (time, source), (_, output) = ngspice.read_wrdata(tmp_path / "tran.txt", 2)
    assert time[-1] == pytest.approx(2e-6)
    assert source.max() == pytest.approx(1.0, abs=1e-3)
    settled = output[time > 1e-6]
    assert settled.max() == pytest.approx(1 / math.sqrt(2), rel=0.01)


def test_deck_error_raises(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        run("bad_node.cir", tmp_path, ["op.txt"])


def test_missing_output_raises(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="wrote no"):
        run("no_output.cir", tmp_path, ["op.txt"])


def test_log_faults_raise(tmp_path):
    log = tmp_path / "run.log"
    for line in ("Error: no such vector v(x)", "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
                 "tran simulation(s) aborted"):
        log.write_text(f"Circuit: test\n{line}\n")
        with pytest.raises(ngspice.SimulationError):
            ngspice.check_log(log)
    log.write_text("Circuit: test\nNo. of Data Rows : 208\n")
    ngspice.check_log(log)
    with pytest.raises(ngspice.SimulationError):
        ngspice.check_log(log, returncode=1)


def test_named_columns_read():
    (time, first), (_, second) = ngspice.read_wrdata(CASES / "named.txt", 2)
    assert list(second) == [1.0, 2.0, 3.0]
    assert time[-1] == pytest.approx(2e-10)


def test_garbled_file_raises():
    with pytest.raises(ngspice.SimulationError, match="not a number"):
        ngspice.read_wrdata(CASES / "garbled.txt", 2)


def test_short_row_raises():
    with pytest.raises(ngspice.SimulationError, match="columns"):
        ngspice.read_wrdata(CASES / "short_row.txt", 2)


def test_too_few_rows_raises():
    with pytest.raises(ngspice.SimulationError, match="rows"):
        ngspice.read_wrdata(CASES / "named.txt", 2, min_rows=10)


def test_wrong_vector_count_raises():
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_wrdata(CASES / "named.txt", 3)


def test_missing_file_raises(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="no wrdata"):
        ngspice.read_wrdata(tmp_path / "absent.txt", 1)


def test_header_needs_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(ngspice.SimulationError, match="SIGNOFF_HEADER"):
        ngspice.model_header()


def test_header_override(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.include models.spice\n.temp 27\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt coil p n\n.ends coil\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert ngspice.model_header() == [f".include {header}", f".include {netlist}"]
    lines = ngspice.model_header(temp=-40, vdd=1.62)
    assert ".temp -40" in lines and ".param vdd=1.62" in lines
    assert ".temp 27" not in lines and ".param vdd=1.8" not in lines
    assert ".include models.spice" in lines and lines[-1] == f".include {netlist}"
    header.write_text("* no temperature here\n")
    with pytest.raises(ngspice.SimulationError, match="temp"):
        ngspice.model_header(temp=105)
