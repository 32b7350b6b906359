import re

import pytest

from nahpulsechain import nodesets
from nahpulsechain.spice import ROOT, SimulationError

CASE = ROOT / "tests" / "cases" / "nodesets_two_levels.sp"
EXTRACTED_CASE = ROOT / "tests" / "cases" / "nodesets_extracted.sp"
EXTRACTION = ROOT / "build" / "extracted" / "preamp.spice"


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


def test_extracted_nodes_with_the_capacitor_plate():
    found = nodesets.extracted_nets(EXTRACTED_CASE, "preamp")
    assert found == ["xamp_fold", "net_1_2_3", "x2.1", "xsource_ogate"]


def test_extracted_subcircuit_missing_fails():
    with pytest.raises(SimulationError, match="no subcircuit shaper"):
        nodesets.extracted_nets(EXTRACTED_CASE, "shaper")


def test_extracted_unknown_element_fails(tmp_path):
    netlist = tmp_path / "odd.spice"
    netlist.write_text(".subckt preamp in vss\nV1 in vss 0\n.ends preamp\n")
    with pytest.raises(SimulationError, match="unexpected element V1"):
        nodesets.extracted_nets(netlist, "preamp")


def test_committed_files_follow_the_preamp():
    assert EXTRACTION.is_file(), "run make extracted first"
    found = nodesets.nets(EXTRACTION)
    netlist = nodesets.NETLIST.read_text()
    script = nodesets.SCRIPT.read_text()
    listed = re.findall(rf"^\.nodeset v\({re.escape(nodesets.PREFIX)}\.(\S+)\)=", netlist, flags=re.MULTILINE)
    assert listed == found, "run make nodesets after changing the cells or the preamp's layout"
    assert script == nodesets.script_text(found)
