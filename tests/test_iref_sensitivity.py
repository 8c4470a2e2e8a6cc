"""Reference-current sensitivity tests."""

import pytest

from aalic.run_files import Value
from benches import iref_sensitivity


def runs(carriers_ghz):
    return {iref: [Value("lo_frequency", f"tt iref_a={iref}u", carrier, "GHz"),
                   Value("lo_swing", f"tt iref_a={iref}u", 0.8, "V")]
            for iref, carrier in zip(iref_sensitivity.IREFS_UA, carriers_ghz)}


def test_slope_of_three_runs():
    print("iref_sensitivity: slope of a straight line")
    found = iref_sensitivity.carriers(runs((2.4575, 2.4397, 2.4219)), "tt")
    assert iref_sensitivity.slope_mhz_per_ua(found) == pytest.approx(-3.56)
    assert iref_sensitivity.steps_per_ten_percent(-3.56, 26.7) == pytest.approx(3.56 * 5 / 26.7)


def test_missing_carrier_fails():
    values = runs((2.4575, 2.4397, 2.4219))
    values[55] = values[55][1:]
    with pytest.raises(iref_sensitivity.SensitivityError, match="55 uA"):
        iref_sensitivity.carriers(values, "tt")
