import collections

from aalic import tank
from benches import tank_loss


def test_every_branch_at_the_tank_has_a_group(tmp_path, monkeypatch):
    monkeypatch.setattr(tank_loss, "OUT", tmp_path)
    pair = tank.find_pair((tank_loss.ROOT / "circuits" / "vco_core.spice").read_text())
    gm = {device["name"]: 20e-3 for device in pair}
    cells, top, probes, groups, parts = tank_loss.probed_netlists(pair, gm)
    counts = collections.Counter(groups[element] for _, element, _ in probes)
    print(dict(counts))

    # two probes for each two-terminal branch, one for each device terminal at the tank
    assert counts == {"coil": 2, "buffer": 2, "bank": 30, "varactor": 2, "pair": 20, "rest": 6}
    assert groups["xdut.xcoil"] == "coil" and groups["xdut.xbuf"] == "buffer"
    assert groups["xdut.xcore.xcc_p"] == "varactor" and groups["xdut.xcore.xcf_p"] == "rest"
    assert parts["xdut.xcore.gcancel_g_xmn_p"] == "xdut.xcore.xmn_p"
    assert parts["xdut.xcore.rheld_g_xmp_n"] == "xdut.xcore.xmp_n"
    assert "xcore tank_p tank_n vtune" in top.read_text()
    assert "vprobe_xcoil" in top.read_text() and "vprobe_xb3h" in cells.read_text()
    assert all(vector.startswith(("i(v.xdut.xcore.vprobe_", "i(v.xdut.vprobe_")) for vector, _, _ in probes)
