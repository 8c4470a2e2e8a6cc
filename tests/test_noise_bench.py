import pytest

from aalic import ngspice
from benches import noise

STATIC = noise.STATIC_A


def run(pair_a, freq_hz, swing_v=0.79):
    return {"pair_a": pair_a, "freq_hz": freq_hz, "swing_v": swing_v}


def test_static_slope_in_the_sense_of_k_tail():
    # the carrier falls 62 MHz per mA of pair current, so current added at the tail raises it
    slope = 62e6 / 1e-3
    plus = run(3e-3 - STATIC, 2.439e9 + slope * STATIC)
    minus = run(3e-3 + STATIC, 2.439e9 - slope * STATIC)
    value = noise.static_slope(plus, minus)
    print(f"static slope {value:.4g} Hz/A")
    assert value == pytest.approx(6.2e10, rel=1e-6)


def test_static_slope_is_per_amp_at_the_tail_node():
    # a tail near triode takes 15 % of the added current, and the slope stays per A at the node
    plus = run(3e-3 - 0.85 * STATIC, 2.439e9 + 1.9e6)
    minus = run(3e-3 + 0.85 * STATIC, 2.439e9 - 1.9e6)
    assert noise.static_slope(plus, minus) == pytest.approx(3.8e6 / (2 * STATIC), rel=1e-6)


@pytest.mark.parametrize("plus, minus", [
    (run(3e-3 + STATIC, 2.4409e9), run(3e-3 - STATIC, 2.4371e9)),   # pair current moved the wrong way
    (run(3e-3 - STATIC / 4, 2.4409e9), run(3e-3 + STATIC / 4, 2.4371e9)),   # pair took a quarter
    (run(3e-3 - STATIC, 2.43901e9), run(3e-3 + STATIC, 2.43899e9)),  # step below resolution
])
def test_static_slope_refuses(plus, minus):
    with pytest.raises(ngspice.SimulationError):
        noise.static_slope(plus, minus)


def test_read_static(tmp_path):
    path = tmp_path / "static.txt"
    path.write_text("pair_a = 2.969873000000e-03\nfreq_hz = 2.440912345678e+09\nswing_v = 7.912000000000e-01\n")
    found = noise.read_static(path)
    assert found == {"pair_a": 2.969873e-3, "freq_hz": 2.440912345678e9, "swing_v": 0.7912}


@pytest.mark.parametrize("text", [
    "pair_a = 2.969873000000e-03\nswing_v = 7.912000000000e-01\n",                               # no carrier
    "pair_a = 2.969873000000e-03\nfreq_hz = nan\nswing_v = 7.912000000000e-01\n",                # not finite
    "pair_a = 2.969873000000e-03\nfreq_hz = 2.4409e+09x\nswing_v = 7.912000000000e-01\n",        # garbled
    "pair_a = 2.969873000000e-03\nfreq_hz = 2.440912345678e+09\nswing_v = 1.2e-02\n",           # no oscillation
    "",
])
def test_read_static_refuses(tmp_path, text):
    path = tmp_path / "static.txt"
    path.write_text(text)
    with pytest.raises(ngspice.SimulationError):
        noise.read_static(path)


def test_static_deck_adds_current_into_the_tail(monkeypatch):
    pair = [{"name": "xmn_p", "model": "sky130_fd_pr__nfet_01v8_lvt", "global": {"s": noise.TAIL_NODE}},
            {"name": "xmn_n", "model": "sky130_fd_pr__nfet_01v8_lvt", "global": {"s": noise.TAIL_NODE}},
            {"name": "xmp_p", "model": "sky130_fd_pr__pfet_01v8_lvt", "global": {"s": "vdd"}},
            {"name": "xmp_n", "model": "sky130_fd_pr__pfet_01v8_lvt", "global": {"s": "vdd"}}]
    text = noise.static_deck([".include header.spice"], noise.harness.TOP.parent / "vco_core.spice", pair, STATIC)
    print(text)
    assert f"istatic 0 {noise.TAIL_NODE} dc {STATIC:.6e}" in text
    assert "let pair_a = abs(@m.xdut.xcore.xmn_p.msky130_fd_pr__nfet_01v8_lvt[id]) + " \
           "abs(@m.xdut.xcore.xmn_n.msky130_fd_pr__nfet_01v8_lvt[id])" in text
    assert "tran 3p 37n 0 3p" in text and ".param vtune_v=0.9000" in text


def test_tone_near_2f0_lands_at_its_offset_from_the_carrier():
    tone = next(node for node in noise.INJECTIONS if node.name == "tail_2f0_lower")
    injected = tone.injected_hz(2.44e9)
    assert injected == pytest.approx(4.88e9 - 18e6)
    # a carrier 1 kHz below the guess puts the phase modulation 2 kHz further out
    assert tone.offset_hz(2.44e9, 2.44e9 - 1e3) == pytest.approx(18e6 - 2e3)
    with pytest.raises(ngspice.SimulationError):
        tone.injected_hz(None)


def test_tail_k_scaled_to_its_1_mhz_figure():
    sensitivity = {"tail": -2.0e10, "tail_1m": -2.2e10, "tail_g": 3.0e8}
    noise.tail_at_offset(sensitivity)
    assert sensitivity["tail"] == pytest.approx(-2.2e10)
    assert sensitivity["tail_g"] == pytest.approx(3.0e8 * 1.1)
    # a smaller figure at 1 MHz lowers both
    sensitivity = {"tail": -2.0e10, "tail_1m": -1.9e10, "tail_g": 3.0e8}
    noise.tail_at_offset(sensitivity)
    assert sensitivity["tail"] == pytest.approx(-1.9e10) and sensitivity["tail_g"] == pytest.approx(3.0e8 * 0.95)


def test_tail_k_refuses_a_sign_change_at_1_mhz():
    with pytest.raises(ngspice.SimulationError):
        noise.tail_at_offset({"tail": -2.0e10, "tail_1m": 1.0e9, "tail_g": 3.0e8})
