import math

import pytest

from aalic import curves, figures


def test_crossing_rising_and_falling():
    assert curves.crossing([0.4, 0.9, 1.4], [2.40e9, 2.44e9, 2.50e9], 2.47e9) == pytest.approx(1.15)
    assert curves.crossing([0.4, 0.9, 1.4], [2.50e9, 2.44e9, 2.40e9], 2.47e9) == pytest.approx(0.65)


def test_crossing_misses_target():
    with pytest.raises(curves.CurveError, match="misses"):
        curves.crossing([0.4, 0.9, 1.4], [2.40e9, 2.42e9, 2.43e9], 2.44e9)


def test_crossing_not_monotonic():
    with pytest.raises(curves.CurveError, match="monotonic"):
        curves.crossing([0.4, 0.9, 1.4], [2.40e9, 2.46e9, 2.43e9], 2.44e9)


def test_first_true_finds_each_code():
    for answer in range(16):
        calls = []

        def predicate(code):
            calls.append(code)
            return code >= answer

        assert curves.first_true(predicate, 0, 15) == answer
        assert len(calls) <= 6


def test_first_true_without_answer():
    with pytest.raises(curves.CurveError):
        curves.first_true(lambda code: False, 0, 15)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    lows = dict(list({"tt": 0.93, "ss_cold": 0.61, "ff_hot": 1.02}.items())[::order])
    assert curves.worst(lows, "min") == ("ss_cold", 0.61)
    assert curves.worst(lows, "max") == ("ff_hot", 1.02)
    highs = dict(list({"low": 1.31, "high": 1.27}.items())[::order])
    assert curves.worst(highs, "max") == ("low", 1.31)


def test_report_line(capsys):
    figures.report("pn_1mhz_dbc", -118.25)
    assert capsys.readouterr().out == "pn_1mhz_dbc = -118.25\n"
    with pytest.raises(figures.FigureError):
        figures.report("a", float("nan"))


def test_smooth_crossing_is_exact_on_a_line():
    xs = [0.25, 0.55, 0.9, 1.2, 1.45]
    ys = [2.50e9 - 0.1e9 * x for x in xs]
    assert curves.smooth_crossing(xs, ys, 2.44e9) == pytest.approx(0.6, abs=1e-9)
    rising = [2.30e9 + 0.1e9 * x for x in xs]
    assert curves.smooth_crossing(xs, rising, 2.40e9) == pytest.approx(1.0, abs=1e-9)


def test_smooth_crossing_follows_an_s_curve():
    # a tanh band sampled as the benches sample it, where the line misses by tens of mV
    def band(x):
        return 2.44e9 - 40e6 * math.tanh((x - 1.0) / 0.3)

    xs = [0.25, 0.55, 0.9, 1.2, 1.45]
    ys = [band(x) for x in xs]
    for answer in (0.4, 0.7, 0.95, 1.3):
        target = band(answer)
        assert curves.smooth_crossing(xs, ys, target) == pytest.approx(answer, abs=0.02)
    assert abs(curves.crossing(xs, ys, band(0.7)) - 0.7) > 0.03


def test_smooth_crossing_at_a_sample():
    xs, ys = [0.4, 0.9, 1.4], [2.50e9, 2.44e9, 2.40e9]
    assert curves.smooth_crossing(xs, ys, 2.44e9) == 0.9
    assert curves.smooth_crossing(xs, ys, 2.50e9) == 0.4
    assert curves.smooth_crossing(xs, ys, 2.40e9) == 1.4


@pytest.mark.parametrize("xs, ys, match", [
    ([0.4, 0.9, 1.4], [2.50e9, 2.46e9, 2.45e9], "misses"),
    ([0.4, 0.9, 1.4], [2.50e9, 2.40e9, 2.43e9], "monotonic"),
    ([0.4, 0.9, 1.4], [2.50e9, 2.44e9, 2.44e9], "monotonic"),
    ([0.4, 0.9], [2.50e9, 2.44e9, 2.40e9], "matching"),
    ([0.4], [2.50e9], "matching"),
    ([0.4, 0.4, 1.4], [2.50e9, 2.45e9, 2.40e9], "increase"),
    ([0.4, 0.9, 1.4], [2.50e9, float("nan"), 2.40e9], "finite"),
])
def test_smooth_crossing_refuses_bad_curves(xs, ys, match):
    with pytest.raises(curves.CurveError, match=match):
        curves.smooth_crossing(xs, ys, 2.44e9)


def test_falling_returns_ends():
    assert curves.falling([0.4, 0.9, 1.4], [2.46e9, 2.44e9, 2.39e9], "band 0111") == (2.39e9, 2.46e9)


@pytest.mark.parametrize("ys", [
    [2.44e9, 2.46e9, 2.39e9],
    [2.46e9, 2.44e9, 2.44e9],
    [2.39e9, 2.44e9, 2.46e9],
])
def test_falling_refuses_a_rise(ys):
    with pytest.raises(curves.CurveError, match="band 0111 does not fall"):
        curves.falling([0.4, 0.9, 1.4], ys, "band 0111")


def test_falling_refuses_garbled_input():
    with pytest.raises(curves.CurveError):
        curves.falling([0.4, 0.9, 1.4], [2.46e9, 2.44e9], "band 0111")
    with pytest.raises(curves.CurveError):
        curves.falling([0.4, 0.9, 1.4], [2.46e9, float("inf"), 2.39e9], "band 0111")


def test_overlap_known_answer_in_both_orders():
    upper, lower = (2.39e9, 2.47e9), (2.36e9, 2.44e9)
    assert curves.overlap_pct(upper, lower) == pytest.approx(62.5)
    assert curves.overlap_pct(lower, upper) == pytest.approx(62.5)

    # the share is of the smaller span, whichever comes first
    wide, narrow = (2.38e9, 2.48e9), (2.36e9, 2.42e9)
    assert curves.overlap_pct(wide, narrow) == pytest.approx(200 / 3)
    assert curves.overlap_pct(narrow, wide) == pytest.approx(200 / 3)


def test_overlap_of_bands_apart_is_negative():
    assert curves.overlap_pct((2.45e9, 2.53e9), (2.37e9, 2.41e9)) == pytest.approx(-100)


@pytest.mark.parametrize("first, second", [
    ((2.44e9, 2.44e9), (2.40e9, 2.46e9)),
    ((2.47e9, 2.39e9), (2.36e9, 2.44e9)),
    ((2.39e9, float("nan")), (2.36e9, 2.44e9)),
])
def test_overlap_refuses_empty_or_garbled_ranges(first, second):
    with pytest.raises(curves.CurveError):
        curves.overlap_pct(first, second)


BAND_TABLE = [2.64e9 - 26.7e6 * code for code in range(16)]


def nearest_by_table(table, target):
    errors = [abs(freq - target) for freq in table]
    return errors.index(min(errors))


@pytest.mark.parametrize("table", [
    BAND_TABLE,
    [2.60e9 - 30e6 * code + 2e6 * code * code / 15 for code in range(16)],
])
def test_nearest_code_matches_every_target(table):
    targets = [table[0] + 5e6, table[-1] - 5e6]
    for code in range(15):
        step = table[code] - table[code + 1]
        targets += [table[code] - 0.3 * step, table[code] - 0.7 * step, table[code]]
    for target in targets:
        calls = []

        def frequency(code):
            calls.append(code)
            return table[code]

        assert curves.nearest_code(frequency, target) == nearest_by_table(table, target)
        assert len(set(calls)) <= 6


def test_nearest_code_keeps_the_nearer_neighbour_either_side():
    # code 7 lies 5 MHz above target and code 8 is 21.7 MHz below: 7 is kept
    assert curves.nearest_code(lambda code: BAND_TABLE[code], BAND_TABLE[7] - 5e6) == 7
    # code 7 lies 21.7 MHz above target and code 8 is 5 MHz below: 8 is kept
    assert curves.nearest_code(lambda code: BAND_TABLE[code], BAND_TABLE[8] + 5e6) == 8


def test_nearest_code_refuses_a_rising_bank():
    rising = BAND_TABLE[::-1]
    with pytest.raises(curves.CurveError, match="does not lower"):
        curves.nearest_code(lambda code: rising[code], 2.44e9)


def test_nearest_code_refuses_a_missing_frequency():
    with pytest.raises(curves.CurveError, match="finite"):
        curves.nearest_code(lambda code: float("nan"), 2.44e9)
    with pytest.raises(curves.CurveError):
        curves.nearest_code(lambda code: 2.44e9, 2.44e9, low=5, high=4)


def test_decision_edges_are_midpoints():
    table = {6: 2.4673e9, 7: 2.4407e9, 8: 2.4148e9}
    edges = curves.decision_edges(table, 7)
    assert edges["upper"] == pytest.approx(2.4540e9)
    assert edges["lower"] == pytest.approx(2.42775e9)

    # the search keeps code 7 just inside each edge and its neighbour just outside
    full = dict(enumerate(BAND_TABLE))
    edges = curves.decision_edges(full, 7)
    for target, answer in ((edges["upper"] - 1e3, 7), (edges["upper"] + 1e3, 6),
                           (edges["lower"] + 1e3, 7), (edges["lower"] - 1e3, 8)):
        assert curves.nearest_code(lambda code: BAND_TABLE[code], target) == answer


def test_decision_edges_at_the_ends_of_the_range():
    full = dict(enumerate(BAND_TABLE))
    step = BAND_TABLE[0] - BAND_TABLE[1]
    assert curves.decision_edges(full, 0) == pytest.approx(
        {"upper": BAND_TABLE[0] + step / 2, "lower": BAND_TABLE[0] - step / 2})
    assert curves.decision_edges(full, 15) == pytest.approx(
        {"upper": BAND_TABLE[15] + step / 2, "lower": BAND_TABLE[15] - step / 2})


def test_decision_edges_refuse_bad_tables():
    with pytest.raises(curves.CurveError, match="neighbour"):
        curves.decision_edges({7: 2.44e9}, 7)
    with pytest.raises(curves.CurveError, match="does not lower"):
        curves.decision_edges({6: 2.42e9, 7: 2.44e9, 8: 2.41e9}, 7)
    with pytest.raises(KeyError):
        curves.decision_edges({6: 2.46e9, 8: 2.41e9}, 7)


def test_falling_branch_starts_above_a_fold():
    vtunes = [0.25, 0.55, 0.9, 1.2, 1.45]
    curve = [2.469e9, 2.472e9, 2.449e9, 2.414e9, 2.393e9]
    assert curves.falling_branch(vtunes, curve) == 1
    assert curves.falling_branch(vtunes, sorted(curve, reverse=True)) == 0


def test_falling_branch_refuses_a_rising_end():
    with pytest.raises(curves.CurveError):
        curves.falling_branch([0.4, 0.9, 1.4], [2.40e9, 2.42e9, 2.44e9])
    with pytest.raises(curves.CurveError):
        curves.falling_branch([0.4, 0.9], [2.40e9])
