import pytest

from aalic import leeson

# one-point noise summary in ngspice's ascii layout: three generators of 4, 2
# and 1 nV/rtHz, two of them with their parts, and their total
VARIABLES = [
    ("frequency", "frequency", 1e6),
    ("inoise_spectrum", "current-density", 1e-10),
    ("onoise.m.xdut.xtail.msky130_fd_pr__nfet_01v8", "voltage-density", 4e-9),
    ("onoise.m.xdut.xtail.msky130_fd_pr__nfet_01v8.1overf", "voltage-density", 3e-9),
    ("onoise.m.xdut.xtail.msky130_fd_pr__nfet_01v8.id", "voltage-density", 7 ** 0.5 * 1e-9),
    ("onoise_r.xdut.xbias.rbody", "voltage-density", 2e-9),
    ("onoise_r.xdut.xbias.rbody_thermal", "voltage-density", 2e-9),
    ("onoise_rtune", "voltage-density", 1e-9),
    ("onoise_rtune_thermal", "voltage-density", 1e-9),
    ("onoise_spectrum", "voltage-density", 21 ** 0.5 * 1e-9),
]


def summary_text():
    lines = ["Title: noise summary case", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(VARIABLES)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind, _) in enumerate(VARIABLES)]
    lines += ["Values:", f" 0\t{VARIABLES[0][2]:.15e}"]
    lines += [f"\t{value:.15e}" for _, _, value in VARIABLES[1:]]
    return "\n".join(lines) + "\n"


@pytest.fixture
def summary(tmp_path):
    path = tmp_path / "noise_summary.txt"
    path.write_text(summary_text())
    return path


def test_summary_keeps_generator_totals(summary):
    frequency, output, inputs, generators = leeson.read_noise_summary(summary)
    print(f"{frequency:g} Hz, {output:.4g} V/rtHz, generators {generators}")
    assert frequency == 1e6
    assert output == pytest.approx(4.5826e-9, rel=1e-4)
    assert inputs == 1e-10
    assert generators == {"m.xdut.xtail.msky130_fd_pr__nfet_01v8": 4e-9,
                          "r.xdut.xbias.rbody": 2e-9,
                          "rtune": 1e-9}


def edited(tmp_path, old, new):
    path = tmp_path / "edited.txt"
    text = summary_text()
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
    path = tmp_path / "short.txt"
    path.write_text("\n".join(summary_text().splitlines()[:-2]) + "\n")
    with pytest.raises(leeson.NoiseFileError):
        leeson.read_noise_summary(path)


def test_missing_summary_fails(tmp_path):
    with pytest.raises(leeson.NoiseFileError):
        leeson.read_noise_summary(tmp_path / "absent.txt")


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
