import re

from nahpulsechain.spice import ROOT


def subckt(path, name):
    text = (ROOT / path).read_text()
    match = re.search(rf"^\.subckt {name} .*?^\.ends", text, flags=re.MULTILINE | re.DOTALL)
    assert match, f"{name} not in {path}"
    lines = []
    for line in match.group(0).splitlines():
        line = line.split(";")[0].strip()
        if line and not line.startswith("*"):
            lines.append(line.split())
    return lines


def devices(lines):
    return [line for line in lines if line[0][0].lower() in "xc"]


def test_probed_shaper_has_the_cell_wiring():
    cell = devices(subckt("cells/shaper.sp", "shaper"))
    probed = devices(subckt("benches/probed_channel.sp", "shaper_probed"))
    renamed = [[{"ota_out": "out"}.get(node, node) for node in line] for line in probed]
    assert sorted(map(tuple, renamed)) == sorted(map(tuple, cell))


def test_channel_with_the_probed_shaper_has_the_cell_wiring():
    cell = devices(subckt("cells/channel.sp", "channel"))
    probed = devices(subckt("benches/probed_channel.sp", "channel_shaper_probed"))
    renamed = [[{"shaper_probed": "shaper"}.get(node, node) for node in line] for line in probed]
    assert sorted(map(tuple, renamed)) == sorted(map(tuple, cell))
