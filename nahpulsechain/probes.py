import re
from dataclasses import dataclass, field

from .spice import ROOT, SimulationError

PREAMP = "preamp"
PROBED = "preamp_probed"
KIT_RESISTOR = "rppd"

# NETS OF THE PROBES
# Inner nets of the extraction are the schematic's, with the hierarchy joined by an underscore.
OUTPUT = "csa_out"
AMP_OUT = "amp_out"
STAGE = "xamp_stage"
FOLD_GATE = "nfold"
ZERO = "xamp_zero"
VINT = "vint"
SOURCE_VINT = "source_vint"
OGATE = "xsource_ogate"
VTAIL = "xsource_vtail"
LEAKAGE_DRAIN = "in"


class ProbeError(SimulationError):
    pass


@dataclass
class Device:
    name: str
    nodes: list
    model: str = ""
    params: list = field(default_factory=list)
    path: str = ""  # instance path below the preamp, as ngspice names it

    def line(self):
        return " ".join([self.name, *self.nodes, *([self.model] if self.model else []), *self.params])

    def fingers(self):
        for param in self.params:
            key, _, value = param.partition("=")
            if key.lower() == "ng":
                return int(float(value))
        return 1


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: list
    parametrized: bool = False


def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def parse_device(line):
    words = line.split()
    name = words[0]
    if name[0].lower() == "x":
        positional = [word for word in words[1:] if "=" not in word]
        params = [word for word in words[1:] if "=" in word]
        return Device(name, [net.lower() for net in positional[:-1]], positional[-1].lower(), params)
    return Device(name, [net.lower() for net in words[1:3]], "", words[3:])


def subcircuits(text):
    """Every subcircuit of a netlist by its lower-case name."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = Subcircuit(words[1].lower(), [net.lower() for net in words[2:] if "=" not in net], [],
                                 any("=" in word for word in words[2:]))
            found[current.name] = current
        elif keyword == ".ends":
            current = None
        elif current is not None and not keyword.startswith("."):
            current.devices.append(parse_device(line))
    return found


def flatten(cells, name, prefix="", nets=None, path=""):
    """Devices of subcircuit name with ours expanded, inner nets named as in the extraction."""
    cell = cells[name]
    nets = nets or {port: port for port in cell.ports}

    def outer(net):
        if net in nets:
            return nets[net]
        if net == "0":
            return net
        return f"{prefix}{net}"

    devices = []
    for device in cell.devices:
        connected = [outer(net) for net in device.nodes]
        if device.model in cells:
            inner = cells[device.model]
            if inner.parametrized:
                raise ProbeError(f"subcircuit {inner.name} takes parameters, which the probe rewrite cannot flatten")
            if len(inner.ports) != len(connected):
                raise ProbeError(f"{device.name} gives {len(connected)} nets to {inner.name} of {len(inner.ports)} ports")
            instance = device.name.lower()
            devices += flatten(cells, device.model, f"{prefix}{instance}_", dict(zip(inner.ports, connected)),
                               f"{path}{instance}.")
        else:
            devices.append(Device(f"{device.name[0]}{prefix}{device.name[1:]}" if prefix else device.name,
                                  connected, device.model, list(device.params), f"{path}{device.name.lower()}"))
    return devices


def flat_preamp(text):
    """The preamp's ports and its devices as one flat list, from an extraction or from the schematic."""
    cells = subcircuits(text)
    if PREAMP not in cells:
        raise ProbeError(f"the netlist holds no subcircuit {PREAMP}")
    return cells[PREAMP].ports, flatten(cells, PREAMP)


# DEVICES BY THEIR NETS
def mos_between(devices, model, gate, one, other):
    """MOS of the model whose gate is on gate and whose channel joins one and other, either way round."""
    return [device for device in devices
            if device.model == model and len(device.nodes) == 4 and device.nodes[1] == gate
            and sorted(device.nodes[::2][:2]) == sorted([one, other])]


def chain_end(devices, segment, start):
    """Net where a chain of series rppd segments ends, walking from start through segment.

    A chain's inner nets touch two segments and wiring capacitance only. The walk stops on a net
    that touches a transistor or a kit capacitor, or fewer or more than one further segment.
    """
    resistors = [device for device in devices if device.model == KIT_RESISTOR]
    previous, net = segment, segment.nodes[1] if segment.nodes[0] == start else segment.nodes[0]
    for _ in range(len(resistors)):
        others = [device for device in devices if device.name[0].lower() == "x" and device is not previous
                  and net in device.nodes[:2 if device.model == KIT_RESISTOR else None]]
        following = [device for device in others if device.model == KIT_RESISTOR]
        if len(following) != 1 or len(others) != 1:
            return net
        previous = following[0]
        net = previous.nodes[1] if previous.nodes[0] == net else previous.nodes[0]
    raise ProbeError(f"the rppd chain from {segment.name} closes on itself")


def zero_segments(devices):
    """Segments of the Miller zero's resistor that touch the output, told from the clamp's by their far end."""
    touching = [device for device in devices if device.model == KIT_RESISTOR and OUTPUT in device.nodes[:2]]
    return [device for device in touching if chain_end(devices, device, OUTPUT) == ZERO]


def fingers(found):
    return sum(device.fingers() for device in found)


def expect(found, count, what):
    if fingers(found) != count:
        names = ", ".join(device.name for device in found) or "none"
        raise ProbeError(f"{what}: found {fingers(found)} fingers ({names}), expected {count}")
    return found


def schematic_counts(path=ROOT / "cells" / "preamp.sp"):
    """Fingers of each probed device in the schematic, which the extraction must hold as well."""
    _, devices = flat_preamp(path.read_text())
    return {
        "output_pmos": fingers(mos_between(devices, "sg13_lv_pmos", STAGE, OUTPUT, "vdd")),
        "output_nmos": fingers(mos_between(devices, "sg13_lv_nmos", FOLD_GATE, OUTPUT, "vss")),
        "zero": len(zero_segments(devices)),
        "vint_gate": fingers(mos_between(devices, "sg13_lv_nmos", VINT, OGATE, VTAIL)),
        "leakage_source": fingers(mos_between(devices, "sg13_lv_pmos", OGATE, LEAKAGE_DRAIN, "vdd")),
    }


# PROBED PREAMP
def probed_preamp(text, counts=None):
    """The preamp of a netlist as subcircuit preamp_probed, with the loop probes in place.

    Vamp_probe and Iamp_inject sit between the amplifier's output devices and csa_out, and Vint_probe
    between vint and the gate of the voltage-to-current stage's input device.
    """
    counts = counts or schematic_counts()
    ports, devices = flat_preamp(text)
    nets = {net for device in devices for net in device.nodes}
    for net in (AMP_OUT, SOURCE_VINT):
        if net in nets:
            raise ProbeError(f"the preamp already has a net {net}")
    for net in (OUTPUT, VINT, STAGE, FOLD_GATE, ZERO, OGATE, VTAIL):
        if net not in nets:
            raise ProbeError(f"the preamp has no net {net}")
    output = (expect(mos_between(devices, "sg13_lv_pmos", STAGE, OUTPUT, "vdd"), counts["output_pmos"],
                     "output PMOS on xamp_stage and csa_out")
              + expect(mos_between(devices, "sg13_lv_nmos", FOLD_GATE, OUTPUT, "vss"), counts["output_nmos"],
                       "output NMOS on nfold and csa_out")
              + expect(zero_segments(devices), counts["zero"], "Miller zero resistor segment on csa_out"))
    for device in output:
        device.nodes = [AMP_OUT if net == OUTPUT else net for net in device.nodes]
    for device in expect(mos_between(devices, "sg13_lv_nmos", VINT, OGATE, VTAIL), counts["vint_gate"],
                         "voltage-to-current input NMOS on vint"):
        device.nodes[1] = SOURCE_VINT
    lines = [f".subckt {PROBED} {' '.join(ports)}"]
    lines += [device.line() for device in devices]
    lines += [
        f"Vamp_probe {OUTPUT} {AMP_OUT} dc 0 ac 0",
        f"Iamp_inject 0 {OUTPUT} dc 0 ac 0",
        f"Vint_probe {SOURCE_VINT} {VINT} dc 0 ac 0",
        f".ends {PROBED}",
    ]
    return "\n".join(lines) + "\n"


def leakage_source(text, counts=None):
    """Instance path of the leakage source's PMOS in the preamp of a netlist: gate xsource_ogate, source vdd, drain in."""
    counts = counts or schematic_counts()
    _, devices = flat_preamp(text)
    found = expect(mos_between(devices, "sg13_lv_pmos", OGATE, LEAKAGE_DRAIN, "vdd"), counts["leakage_source"],
                   "leakage source PMOS on xsource_ogate and in")
    if len(found) != 1:
        raise ProbeError(f"the leakage source is split into {len(found)} devices")
    return found[0].path


def channel_with(preamp, name):
    """cells/channel.sp's channel, renamed name, with preamp in place of the preamp."""
    text = (ROOT / "cells" / "channel.sp").read_text()
    lines = []
    for line in text.splitlines():
        words = line.split()
        if line.lower().startswith(".include"):
            continue
        if words and words[0].lower() == ".subckt":
            line = re.sub(r"^\.subckt channel\b", f".subckt {name}", line)
        elif words and words[0].lower() == ".ends":
            line = f".ends {name}"
        elif words and words[0].lower() == "xpreamp":
            if words[-1] != PREAMP:
                raise ProbeError("the channel's xpreamp is not a preamp")
            line = " ".join(words[:-1] + [preamp])
        lines.append(line)
    return "\n".join(lines) + "\n"
