import re

from nahpulsechain import nodesets
from nahpulsechain.spice import ROOT

CASE = ROOT / "tests" / "cases" / "nodesets_two_levels.sp"


def test_nets_of_our_subcircuits_and_the_capacitor_plate():
    cells = nodesets.subcircuits([CASE])
    found = nodesets.internal_nets(cells, "preamp")
    assert sorted(found) == sorted([
        "xfirst.mid", "xfirst.xc1.1", "node", "xsecond.mid", "xsecond.xc1.1",
    ])


def test_script_sets_each_nodeset_from_the_sweep():
    found = ["vint", "xsource.ogate"]
    script = nodesets.script_text(found)
    for net in found:
        assert f"v({nodesets.PREFIX}.{net})[settle_last]" in script
        assert f"alterparam {nodesets.parameter(net)} = $&settle_value" in script
    assert script.rstrip().splitlines()[-2:] == ["reset", "op"]


def test_drawn_cell_flat_without_capacitor_plate():
    cells = nodesets.subcircuits([CASE])
    found = nodesets.internal_nets(cells, "preamp", drawn={"inner"})
    assert sorted(found) == sorted(["xfirst.mid", "node", "xsecond.mid"])


def test_committed_files_follow_the_preamp():
    found = nodesets.nets()
    netlist = nodesets.NETLIST.read_text()
    script = nodesets.SCRIPT.read_text()
    listed = re.findall(rf"^\.nodeset v\({re.escape(nodesets.PREFIX)}\.(\S+)\)=", netlist, flags=re.MULTILINE)
    assert listed == found, "run make nodesets after changing the cells or the preamp's layout"
    assert script == nodesets.script_text(found)
