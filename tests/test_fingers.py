import pathlib

import pytest

from aalic import fingers

ROW = (pathlib.Path(__file__).parent / "cases" / "finger_row.spice").read_text()

EXTRACTED = """* vco_core, extracted by Magic
.subckt vco_core tank_p tank_n tail tail_g vdd vss
X0 tail tank_p tank_n vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.15
X1 tank_n tank_p tail vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=0 ps=0 w=10 l=0.15
X2 tank_p tank_n tail vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.15
X3 vss tail_g tail vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=1.02592k w=10 l=1
X4 vss tail_g tail vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=2
C0 tank_p vss 12.5f
.ends
"""


def test_parallel_fingers_merge_either_way_round():
    text, count = fingers.merge(EXTRACTED)
    print(text)
    assert count == 4
    assert ("X0 tail tank_p tank_n vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=20 nf=2 "
            "ad=1.45 as=2.9 pd=10.29 ps=20.58") in text
    assert "X2 tank_p tank_n tail vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=10 nf=1" in text
    assert "X3 vss tail_g tail vss sky130_fd_pr__nfet_01v8 l=1 w=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=1025.92" in text
    assert "X4 vss tail_g tail vss sky130_fd_pr__nfet_01v8 l=2 w=10 nf=1" in text
    assert "C0 tank_p vss 12.5f" in text and text.index(".subckt") < text.index("X0") < text.index(".ends")


def junction_totals(text):
    """Junction area and perimeter on each net of a merged netlist."""
    totals = {}
    for line in text.splitlines():
        device = fingers.parse_device(line.split()) if line.split() else None
        if device is None:
            continue
        drain, _, source, _ = device["nets"]
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            total = totals.setdefault(net, [0.0, 0.0])
            total[0] += device["sizes"][area]
            total[1] += device["sizes"][perimeter]
    return totals


def test_dummies_carry_their_own_diffusion():
    progress = []
    text, count = fingers.merge(ROW, report=progress.append)
    print(text, *progress, sep="\n")
    assert count == 3

    # tail holds four strips of 1 um2 and 5 um, each dummy an outer strip and half an inner one
    assert "X0 tail tail tail vss sky130_fd_pr__nfet_01v8 l=0.5 w=4 nf=2 ad=1.5 as=1.5 pd=7.5 ps=7.5" in text
    assert junction_totals(text)["tail"] == pytest.approx([4.0, 20.0])
    assert progress == ["junction on tail: 4 um2 taken off X0, 1.5 um2 shared among 2 devices with drain and "
                        "source on tail, net total 6.5 to 4 um2"]


def test_reversed_finger_gives_its_drain_to_the_source():
    text, _ = fingers.merge(ROW)

    # X5 lists mid as its drain, so its drain sizes join X4's source sizes
    assert "X4 vss bias mid vss sky130_fd_pr__nfet_01v8 l=0.5 w=4 nf=2 ad=2 as=1 pd=10 ps=5" in text
    assert "X1 out bias tail vss sky130_fd_pr__nfet_01v8 l=0.5 w=4 nf=2 ad=1 as=1 pd=5 ps=5" in text
    totals = junction_totals(text)
    assert totals["vss"] == pytest.approx([2.0, 10.0]) and totals["mid"] == pytest.approx([1.0, 5.0])


@pytest.mark.parametrize("text", [
    ROW.replace("as=0 ps=0 w=2", "as=4 ps=20 w=2"),
    ROW.replace("as=4 ps=20", "as=0 ps=0"),
    ROW.replace("as=4 ps=20", "as=1.2 ps=20"),
])
def test_unknown_diffusion_split_fails(text):
    with pytest.raises(fingers.NetlistError):
        fingers.merge(text)


def test_suffixes():
    assert fingers.spice_number("1.02592k") == pytest.approx(1025.92)
    assert fingers.spice_number("2meg") == pytest.approx(2e6)
    assert fingers.spice_number("0.5u") == pytest.approx(5e-7)


@pytest.mark.parametrize("text", [
    EXTRACTED.replace("w=10 l=1", "w=10x l=1"),
    EXTRACTED.replace("X3 vss tail_g tail vss", "X3 vss tail_g tail"),
    EXTRACTED.replace("X4 vss", "+ X4 vss"),
])
def test_garbled_netlist_fails(text):
    with pytest.raises(fingers.NetlistError):
        fingers.merge(text)


def test_file_without_subcircuit_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* nothing\n")
    with pytest.raises(fingers.NetlistError):
        fingers.main(source, tmp_path / "out.spice")
