import pytest

from aalic import search


def test_crossing_rising_and_falling():
    assert search.crossing([0.4, 0.9, 1.4], [2.40e9, 2.44e9, 2.50e9], 2.47e9) == pytest.approx(1.15)
    assert search.crossing([0.4, 0.9, 1.4], [2.50e9, 2.44e9, 2.40e9], 2.47e9) == pytest.approx(0.65)


def test_crossing_misses_target():
    with pytest.raises(search.SearchError, match="misses"):
        search.crossing([0.4, 0.9, 1.4], [2.40e9, 2.42e9, 2.43e9], 2.44e9)


def test_crossing_not_monotonic():
    with pytest.raises(search.SearchError, match="monotonic"):
        search.crossing([0.4, 0.9, 1.4], [2.40e9, 2.46e9, 2.43e9], 2.44e9)


def test_first_true_finds_each_code():
    for answer in range(16):
        calls = []

        def predicate(code):
            calls.append(code)
            return code >= answer

        assert search.first_true(predicate, 0, 15) == answer
        assert len(calls) <= 6


def test_first_true_without_answer():
    with pytest.raises(search.SearchError):
        search.first_true(lambda code: False, 0, 15)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    lows = dict(list({"tt": 0.93, "ss_cold": 0.61, "ff_hot": 1.02}.items())[::order])
    assert search.worst(lows, "min") == ("ss_cold", 0.61)
    assert search.worst(lows, "max") == ("ff_hot", 1.02)
    highs = dict(list({"low": 1.31, "high": 1.27}.items())[::order])
    assert search.worst(highs, "max") == ("low", 1.31)


def test_report_line(capsys):
    search.report("pn_1mhz_dbc", -118.25)
    assert capsys.readouterr().out == "pn_1mhz_dbc = -118.25\n"
    with pytest.raises(search.SearchError):
        search.report("a", float("nan"))
