from benches import tail_sweep


def test_tail_device_matches_core_line():
    # the hand-written tail of vco_core, 48 fingers of 10 um
    line = tail_sweep.device("xmtail", "tail", "tail_g", "vss", 480, 0.5)
    assert line == ("xmtail tail tail_g vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=480 nf=48 "
                    "ad=69.6 as=72.5 pd=493.9 ps=514.5")
    odd = tail_sweep.device("xodd", "d", "g", "s", 30, 1.0)
    assert "nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16" in odd
