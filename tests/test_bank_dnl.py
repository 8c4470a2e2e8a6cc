"""Bank step table tests."""

import pathlib
import subprocess
import sys

import pytest

from benches import bank_dnl

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "bank_table.log"


def test_table_of_a_log():
    print("bank_dnl: the case log's table")
    table = bank_dnl.read_table(CASE.read_text())
    assert len(table) == 16
    assert table[0] == 2652.8 and table[15] == 2239.4


def test_shares_of_the_case():
    shares = bank_dnl.step_shares(bank_dnl.read_table(CASE.read_text()))
    mean = (2652.8 - 2239.4) / 15
    assert len(shares) == 15
    assert shares[7] == pytest.approx((2447.6 - 2412.5) / mean)
    assert sum(shares) == pytest.approx(15)
    assert "monotone" in bank_dnl.summary(shares) and "NOT" not in bank_dnl.summary(shares)


def test_a_step_up_is_not_monotone():
    print("bank_dnl: a bank whose carrier rises at one code")
    shares = bank_dnl.step_shares([2600 - 30 * code + (70 if code == 8 else 0) for code in range(16)])
    assert min(shares) < 0
    assert "NOT monotone" in bank_dnl.summary(shares)


def test_missing_code_fails():
    text = "".join(line for line in CASE.read_text().splitlines(keepends=True) if "bank_table 1001" not in line)
    with pytest.raises(bank_dnl.TableError, match="1001"):
        bank_dnl.read_table(text)


def test_command_fails_without_a_table(tmp_path):
    print("bank_dnl: a log without the table")
    log = tmp_path / "command.log"
    log.write_text("cover_vtune_v = 0.9\n")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "bank_dnl.py"), str(log)],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "failed" in done.stdout
