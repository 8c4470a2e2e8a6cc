import pytest

from aalic import fingers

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
            "ad=2.9 as=1.45 pd=20.58 ps=10.29") in text
    assert "X2 tank_p tank_n tail vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=10 nf=1" in text
    assert "X3 vss tail_g tail vss sky130_fd_pr__nfet_01v8 l=1 w=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=1025.92" in text
    assert "X4 vss tail_g tail vss sky130_fd_pr__nfet_01v8 l=2 w=10 nf=1" in text
    assert "C0 tank_p vss 12.5f" in text and text.index(".subckt") < text.index("X0") < text.index(".ends")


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
