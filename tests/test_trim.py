import math

import pytest

from aalic import curves
from benches import trim


class FakeBand:
    """A band of code 0111 that falls as tanh, or folds below a peak Vtune."""

    def __init__(self, shift=0.0, peak_v=None):
        self.shift = shift
        self.peak_v = peak_v
        self.swept = []

    def condition(self):
        return "a test condition"

    def frequency(self, vtune):
        if self.peak_v is not None and vtune < self.peak_v:
            vtune = 2 * self.peak_v - vtune
        return 2.44e9 + self.shift - 40e6 * math.tanh((vtune - 0.9) / 0.4)

    def band(self, code, vtunes):
        self.swept.append(tuple(vtunes))
        curve = [self.frequency(vtune) for vtune in vtunes]
        start = curves.falling_branch(vtunes, curve)
        return tuple(vtunes[start:]), curve[start:]


def test_needed_vtunes_inside_the_sweep():
    runs = FakeBand()
    found = trim.needed_vtunes(runs, 7, {"nominal": 2.44e9, "upper": 2.4533e9, "lower": 2.4267e9})
    print(found)
    assert found["nominal"] == pytest.approx(0.9, abs=1e-6)
    assert found["upper"] < found["nominal"] < found["lower"]
    assert found["upper"] == pytest.approx(0.9 - 0.4 * math.atanh(13.3 / 40), abs=0.01)
    assert runs.swept == [trim.SWEEP_V]


@pytest.mark.parametrize("shift, side", [(-25e6, "below"), (25e6, "above")])
def test_needed_vtunes_widens_on_the_missing_side(shift, side):
    runs = FakeBand(shift)
    target = 2.44e9 + 13e6 if shift < 0 else 2.44e9 - 13e6
    found = trim.needed_vtunes(runs, 7, {"edge": target})
    wide = trim.BELOW_V + trim.SWEEP_V if side == "below" else trim.SWEEP_V + trim.ABOVE_V
    assert runs.swept[-1] == wide
    answer = 0.9 + 0.4 * math.atanh((shift - (target - 2.44e9)) / 40e6)
    assert found["edge"] == pytest.approx(answer, abs=0.02)
    assert (found["edge"] < trim.SWEEP_V[0]) == (side == "below")


def test_needed_vtunes_uses_the_branch_above_a_fold():
    found = trim.needed_vtunes(FakeBand(peak_v=0.45), 7, {"nominal": 2.44e9})
    assert found["nominal"] == pytest.approx(0.9, abs=0.01)


def test_needed_vtunes_refuses_a_target_above_the_fold():
    runs = FakeBand(shift=-30e6, peak_v=0.6)
    with pytest.raises(curves.CurveError):
        trim.needed_vtunes(runs, 7, {"nominal": 2.44e9})


def test_tags_name_each_crossing():
    assert [trim.tag(*condition) for condition in trim.CROSSINGS] == [
        "m40c_162", "m40c_198", "105c_162", "105c_198"]
