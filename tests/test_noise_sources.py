import pathlib

import pytest

from aalic import leeson

CASES = pathlib.Path(__file__).parent / "cases"
SUMMARY = CASES / "noise_summary.raw"


def test_summary_keeps_generator_totals():
    frequency, output, inputs, generators = leeson.read_noise_summary(SUMMARY)
    print(f"{frequency:g} Hz, {output:.4g} V/rtHz, generators {generators}")
    assert frequency == 1e6
    assert output == pytest.approx(4.5826e-9, rel=1e-4)
    assert inputs == 1e-10
    assert generators == {"m.xdut.xtail.msky130_fd_pr__nfet_01v8": 4e-9,
                          "r.xdut.xbias.rbody": 2e-9,
                          "rtune": 1e-9}


def edited(tmp_path, old, new):
    path = tmp_path / "edited.raw"
    text = SUMMARY.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new", [
    ("4.582575694955840e-09", "6.0e-09"),              # parts do not add up to the total
    ("\t2.000000000000000e-09\n\t2.0", "\tnan\n\t2.0"),  # value not a number
    ("No. Variables: 10", "No. Variables: 11"),        # count and names disagree
    ("No. Points: 1", "No. Points: 2"),                 # a sweep, not one frequency
    ("Values:", "Vals:"),                               # no values section
    ("onoise_spectrum", "onoise_total"),                # no total
    ("\t1.000000000000000e-10\n", "\t-1.000000000000000e-10\n"),  # negative density
])
def test_garbled_summary_fails(tmp_path, old, new):
    with pytest.raises(leeson.NoiseFileError):
        leeson.read_noise_summary(edited(tmp_path, old, new))


def test_truncated_summary_fails(tmp_path):
    path = tmp_path / "short.raw"
    path.write_text("\n".join(SUMMARY.read_text().splitlines()[:-2]) + "\n")
    with pytest.raises(leeson.NoiseFileError):
        leeson.read_noise_summary(path)


def test_missing_summary_fails(tmp_path):
    with pytest.raises(leeson.NoiseFileError):
        leeson.read_noise_summary(tmp_path / "absent.raw")


@pytest.mark.parametrize("tail_k, owner", [(1e11, "tail"), (4e10, "tail_g")])
def test_shared_generator_counted_once(tail_k, owner):
    # the filter resistor shows at the tail gate (V) and at the tail (A)
    densities = {"tail_g": {"filter": 3.5e-9, "replica": 4e-10},
                 "tail": {"filter": 1.2e-10, "device": 1.1e-10}}
    sensitivities = {"tail_g": -2.6e9, "tail": tail_k}
    totals, owners = leeson.assign_sources(densities, sensitivities)
    print(f"K_tail {tail_k:.3g}: {owners}")
    assert owners["filter"] == owner
    assert owners["replica"] == "tail_g" and owners["device"] == "tail"
    if owner == "tail":
        assert totals["tail"] == pytest.approx(1.2e-10 ** 2 + 1.1e-10 ** 2)
        assert totals["tail_g"] == pytest.approx(4e-10 ** 2)
    else:
        assert totals["tail"] == pytest.approx(1.1e-10 ** 2)
        assert totals["tail_g"] == pytest.approx(3.5e-9 ** 2 + 4e-10 ** 2)


def test_sources_need_matching_nodes():
    with pytest.raises(ValueError):
        leeson.assign_sources({"tail": {"device": 1e-10}}, {"tank": 1e9})
