import collections

from aalic import tank, trunk
from benches import tank_loss


def test_every_branch_at_the_tank_has_a_group(tmp_path, monkeypatch):
    monkeypatch.setattr(tank_loss, "OUT", tmp_path)
    core_text = (tank_loss.ROOT / "circuits" / "vco_core.spice").read_text()
    pair = tank.find_pair(core_text)
    gm = {device["name"]: 20e-3 for device in pair}
    cells, top, probes, groups, parts = tank_loss.probed_netlists(pair, gm, core_text)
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


def test_trunk_and_bank_groups_and_the_shorted_trunk():
    case = (tank_loss.ROOT / "tests" / "cases" / "trunk_core.spice").read_text()
    path = trunk.load(tank_loss.ROOT / "tests" / "cases" / "trunk_path.json")["tank_p"]
    text, _ = trunk.split(case, "tank_p", "tank_p_bank", path)
    bank = tank_loss.bank_elements(text)
    print(sorted(bank))
    assert tank_loss.bank_nodes(text) == ["tank_p_bank"]
    assert bank == {"X2", "X4", "Cw0"}
    fields = {line.split()[0]: line.split() for line in text.splitlines() if line[:1] in "XCR"}
    groups = {name: tank_loss.group_of(name, fields[name], [], bank)[0] for name in fields}
    assert groups == {"X0": "rest", "X1": "rest", "X2": "bank", "X3": "rest", "X4": "varactor", "Cw0": "bank",
                      "Cw1": "rest", "Cw2": "rest", "Rtrunk_tank_p_met4": "trunk", "Rtrunk_tank_p_met5": "trunk"}

    # shorting the trunk gives back the netlist before the split
    shorted = tank_loss.without_trunks(text)
    assert "tank_p_bank" not in shorted and "Rtrunk" not in shorted
    assert [line.split() for line in shorted.splitlines() if line[:1] in "XC"] == \
        [line.split() for line in case.splitlines() if line[:1] in "XC"]
