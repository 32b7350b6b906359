import pytest

from nahpulsechain import benches, nodesets, probes
from nahpulsechain.spice import ROOT

CASE = ROOT / "tests" / "cases" / "probes_extracted.sp"
CASE_COUNTS = {"output_pmos": 2, "output_nmos": 2, "zero": 1, "vint_gate": 1, "leakage_source": 1}


def devices_of(text, name=probes.PROBED):
    return {device.name: device for device in probes.subcircuits(text)[name].devices}


def test_probes_of_a_small_extraction():
    probed = devices_of(probes.probed_preamp(CASE.read_text(), CASE_COUNTS))
    on_amp_out = sorted(name for name, device in probed.items() if probes.AMP_OUT in device.nodes)
    assert on_amp_out == ["Vamp_probe", "X0", "X1", "X2", "X3", "X5"]
    assert probed["X11"].nodes == ["xsource_ogate", "source_vint", "xsource_vtail", "vss"]
    assert probed["Vamp_probe"].nodes == ["csa_out", "amp_out"]
    assert probed["Iamp_inject"].nodes == ["0", "csa_out"]
    assert probed["Vint_probe"].nodes == ["source_vint", "vint"]
    for name in ("X7", "X15", "X16", "Cw0", "X12"):
        assert probes.AMP_OUT not in probed[name].nodes and probes.SOURCE_VINT not in probed[name].nodes


def test_leakage_source_of_a_small_extraction():
    assert probes.leakage_source(CASE.read_text(), CASE_COUNTS) == "x14"


def without(text, name):
    return "\n".join(line for line in text.splitlines() if line.split()[:1] != [name])


def doubled(text, name, copy):
    lines = []
    for line in text.splitlines():
        lines.append(line)
        if line.split()[:1] == [name]:
            lines.append(copy + line[len(name):])
    return "\n".join(lines)


@pytest.mark.parametrize("name", ["X1", "X3", "X5", "X11"])
def test_a_missing_device_fails(name):
    with pytest.raises(probes.ProbeError):
        probes.probed_preamp(without(CASE.read_text(), name), CASE_COUNTS)


@pytest.mark.parametrize("name", ["X0", "X2", "X11"])
def test_a_doubled_device_fails(name):
    with pytest.raises(probes.ProbeError):
        probes.probed_preamp(doubled(CASE.read_text(), name, "X99"), CASE_COUNTS)


def test_the_leakage_source_missing_or_doubled_fails():
    with pytest.raises(probes.ProbeError):
        probes.leakage_source(without(CASE.read_text(), "X14"), CASE_COUNTS)
    with pytest.raises(probes.ProbeError):
        probes.leakage_source(doubled(CASE.read_text(), "X14", "X99"), CASE_COUNTS)


def test_a_zero_segment_moved_to_the_clamp_chain_fails():
    text = CASE.read_text().replace("X4 xamp_zero net_26_14", "X4 xstartup_clamp_source net_26_14")
    with pytest.raises(probes.ProbeError):
        probes.probed_preamp(text, CASE_COUNTS)


def test_schematic_counts():
    assert probes.schematic_counts() == {
        "output_pmos": 4, "output_nmos": 2, "zero": 1, "vint_gate": 1, "leakage_source": 1,
    }


def test_probed_schematic_is_the_cell_with_the_probes():
    text = (ROOT / "cells" / "preamp.sp").read_text()
    _, flat = probes.flat_preamp(text)
    probed = devices_of(probes.probed_preamp(text))
    renamed = {name: [{"amp_out": "csa_out", "source_vint": "vint"}.get(net, net) for net in device.nodes]
               for name, device in probed.items() if name[0] in "Xx"}
    assert renamed == {device.name: device.nodes for device in flat}
    on_amp_out = sorted(name for name, device in probed.items() if probes.AMP_OUT in device.nodes)
    assert on_amp_out == ["Vamp_probe", "Xxamp_Nout", "Xxamp_Pout", "Xxamp_Rzero"]
    assert probes.leakage_source(text) == "xsource.xpsource"


def test_channel_with_the_probed_preamp():
    cell = probes.subcircuits((ROOT / "cells" / "channel.sp").read_text())["channel"]
    probed = probes.subcircuits(probes.channel_with(probes.PROBED, "channel_preamp_probed"))["channel_preamp_probed"]
    assert probed.ports == cell.ports
    models = {device.name: device.model for device in probed.devices}
    assert models["xpreamp"] == probes.PROBED
    assert [device.nodes for device in probed.devices] == [device.nodes for device in cell.devices]


def test_committed_probes_script_names_one_device():
    script = nodesets.PROBES.read_text()
    device = [line.split()[-1] for line in script.splitlines() if line.startswith("set source_device")]
    assert len(device) == 1
    assert script == nodesets.probes_text(device[0].split(".")[-2])


def test_probed_decks_inline_their_bench_files():
    for name in ("csa_loop", "leakage_loop"):
        text = benches.bench_text(ROOT / "benches" / f"{name}.sp")
        assert ".include" not in text
        assert "source benches/" not in text
        assert f"source {ROOT / 'benches'}/settle.spiceinit" in text
        assert "channel_preamp_probed" in text


def test_echoed_figures():
    log = "Doing analysis\nmargin_deg_at_1na = 75.6\ncrossover              =  1.5e+01\nphase_margin_deg = 7.5e+01\n"
    assert benches.echoed_figures(log) == {"margin_deg_at_1na": 75.6, "phase_margin_deg": 75.0}
