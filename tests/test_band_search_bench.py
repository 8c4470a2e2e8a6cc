import pathlib
import pytest

from benches import band_search

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def typical():
    return band_search.read_table(CASES / "search_typical.txt")


def test_every_search_case_is_a_valid_table():
    tables = band_search.case_tables()
    assert "case_typical" in tables
    assert all(len(values) == 16 for values in tables.values())


def test_missing_table_file_fails():
    with pytest.raises(band_search.BenchError, match="table no_such_table.txt"):
        band_search.read_table(CASES / "no_such_table.txt")


def test_garbled_table_line_fails():
    with pytest.raises(band_search.BenchError, match="line 8"):
        band_search.read_table(CASES / "table_garbled.txt")


def test_short_table_fails():
    with pytest.raises(band_search.BenchError, match="15 frequencies"):
        band_search.read_table(CASES / "table_short.txt")


def test_rising_table_fails():
    with pytest.raises(band_search.BenchError, match="code 9"):
        band_search.read_table(CASES / "table_rising.txt")


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), -1.0, 0.0, "2.4e9 Hz", None])
def test_table_value_that_is_not_a_positive_number_fails(bad):
    values = typical()
    values[15] = bad
    with pytest.raises(band_search.BenchError):
        band_search.check_table(values, "a test table")


def test_nearest_picks_the_nearer_code_in_both_orders():
    values = typical()
    values[7], values[8] = 2.4440e9, 2.4300e9
    assert band_search.nearest(values) == 7
    values[7], values[8] = 2.4540e9, 2.4370e9
    assert band_search.nearest(values) == 8


def test_passing_log_counts_no_failure():
    text = "VCD info: a line of the simulator's own\n" + (CASES / "vvp_search_pass.log").read_text()
    assert band_search.parse_search_log(text, "case_typical", typical()) == 0


def test_fail_lines_are_counted():
    text = (CASES / "vvp_search_fail.log").read_text()
    assert band_search.parse_search_log(text, "case_typical", typical()) == 2


def test_log_without_count_fails():
    text = (CASES / "vvp_search_no_count.log").read_text()
    with pytest.raises(band_search.BenchError, match="no count line"):
        band_search.parse_search_log(text, "case_typical", typical())


def test_log_without_a_check_fails():
    lines = (CASES / "vvp_search_pass.log").read_text().splitlines()
    text = "\n".join(line for line in lines if "check=hold" not in line)
    with pytest.raises(band_search.BenchError, match="no line for hold"):
        band_search.parse_search_log(text, "case_typical", typical())


def test_count_line_that_disagrees_fails():
    text = (CASES / "vvp_search_fail.log").read_text().replace("failures=2", "failures=0")
    with pytest.raises(band_search.BenchError, match="count line"):
        band_search.parse_search_log(text, "case_typical", typical())


def test_unreadable_result_line_fails():
    text = (CASES / "vvp_search_pass.log").read_text().replace("check=hold", "check hold")
    with pytest.raises(band_search.BenchError, match="cannot read"):
        band_search.parse_search_log(text, "case_typical", typical())


def test_testbench_nearest_that_is_not_nearest_fails():
    text = (CASES / "vvp_search_pass.log").read_text().replace("nearest=7", "nearest=6", 1)
    with pytest.raises(band_search.BenchError, match="as nearest"):
        band_search.parse_search_log(text, "case_typical", typical())


def test_reset_log_counts_unknown_outputs():
    assert band_search.parse_reset_log((CASES / "vvp_reset_pass.log").read_text()) == 0
    assert band_search.parse_reset_log((CASES / "vvp_reset_unknown.log").read_text()) == 1


def test_reset_log_without_count_fails():
    lines = (CASES / "vvp_reset_pass.log").read_text().splitlines()
    with pytest.raises(band_search.BenchError, match="no count line"):
        band_search.parse_reset_log("\n".join(lines[:-1]))


def test_reset_log_without_a_phase_fails():
    lines = (CASES / "vvp_reset_pass.log").read_text().splitlines()
    with pytest.raises(band_search.BenchError, match="reset_in_search"):
        band_search.parse_reset_log("\n".join(line for line in lines if "reset_in_search" not in line))


def test_missing_simulator_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(band_search.shutil, "which", lambda tool: None if tool == "vvp" else tool)
    with pytest.raises(band_search.BenchError, match="vvp is not on PATH"):
        band_search.compile_benches(tmp_path)


def test_failed_or_hung_tool_fails(tmp_path):
    with pytest.raises(band_search.BenchError, match="exited with 1"):
        band_search.run(["false"], tmp_path / "false.log")
    with pytest.raises(band_search.BenchError, match="ran past"):
        band_search.run(["sleep", "5"], tmp_path / "sleep.log", limit_s=0.2)
    with pytest.raises(band_search.BenchError, match="did not start"):
        band_search.run(["no-such-simulator"], tmp_path / "none.log")


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(band_search.BenchError, match="no model parameters"):
        band_search.model_tables(tmp_path / "absent.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{"conditions": {"tt_27c_180": ')
    with pytest.raises(band_search.BenchError, match="not a parameter file"):
        band_search.model_tables(path)


def fake_model(monkeypatch, tables):
    monkeypatch.setattr(band_search.model, "search_tables", lambda path: tables)


def test_model_table_that_rises_fails(monkeypatch):
    values = typical()
    values[3], values[4] = values[4], values[3]
    fake_model(monkeypatch, {"tt": values})
    with pytest.raises(band_search.BenchError, match="model table tt"):
        band_search.model_tables()


def test_model_tables_are_named_by_condition(monkeypatch):
    fake_model(monkeypatch, {"27 C, 1.8 V": typical()})
    assert list(band_search.model_tables()) == ["model_27_C__1.8_V"]
