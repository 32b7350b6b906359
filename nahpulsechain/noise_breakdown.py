import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure
from .spice import ROOT, SimulationError, Simulator, fixture, print_figures
from .tester import CAL_IDLE, ELECTRON, cal_step, injected_electrons

BOLTZMANN = 1.380649e-23
LEAKAGE = 1e-9
CODE = 6
CHARGE_E = 4000
STEP_TIME = 2e-6
RUN_TIME = 12e-6
REPORT = ROOT / "doc" / "noise_breakdown.md"

# Densities and their integral agree with onoise_total within these
DENSITY_TOLERANCE = 1e-6
TOTAL_TOLERANCE = 0.02

# BLOCKS
# Device paths below the bench top level; the first group with a matching prefix takes the device.
INPUT_DEVICE = "input device"
SOURCES = "input-branch and fold sources with their bias"
DETECTOR = "detector leakage"
REST = "the rest"
GROUPS = (
    (INPUT_DEVICE, ("xchan.xpreamp.xamp.xpin.",)),
    (SOURCES, ("xchan.xpreamp.xamp.", "xchan.xpreamp.xbias.", "xchan.xbias.")),
    ("leakage loop", ("xchan.xpreamp.xsource.", "xchan.xpreamp.xintegrator.", "xchan.xpreamp.xshift.",
                      "xchan.xpreamp.xstartup.")),
    ("DC transconductor", ("xchan.xpreamp.xreturn.",)),
    ("shaper", ("xchan.xshaper.",)),
    (DETECTOR, ("rshot",)),
)
GROUP_NAMES = tuple(name for name, _ in GROUPS) + (REST,)


# RAW FILE
def read_raw(path):
    """Names and values of an ASCII raw file with one real plot."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path.name} was not written")
    lines = path.read_text().splitlines()
    try:
        variables = int(_header(lines, "No. Variables"))
        points = int(_header(lines, "No. Points"))
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split("\t")[2] for k in range(variables)]
        values = [float(line.split()[-1]) for line in lines[lines.index("Values:") + 1:] if line.strip()]
    except (ValueError, IndexError) as error:
        raise SimulationError(f"{path.name} is not an ASCII raw file: {error}") from None
    if len(values) != variables * points or points < 2:
        raise SimulationError(f"{path.name} holds {len(values)} values, expected {variables} x {points}")
    data = np.array(values).reshape(points, variables)
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path.name} holds a value that is not finite")
    return names, data


def _header(lines, key):
    for line in lines:
        if line.startswith(key + ":"):
            return line.split(":", 1)[1].strip()
    raise ValueError(f"no {key} line")


# DENSITIES
# ngspice's integrated per-device values are wrong for the kit's OSDI devices, but their densities in
# the noise1 plot add up in power to onoise_spectrum, so we integrate the densities ourselves.
def device_columns(names):
    """Column of each device's own total, keyed by its path; components and sums are left out.

    ngspice names a component after its device with a suffix ('_flicker', '_body thermal noise'),
    so a column is a device total unless a shorter column name is its prefix.
    """
    noise = {name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"}
    columns = {}
    for index, name in enumerate(names):
        if name not in noise:
            continue
        cuts = [m.start() for m in re.finditer(r"[_ ]", name) if m.start() > len("onoise")]
        if any(name[:cut] in noise for cut in cuts):
            continue
        path = name[len("onoise_"):]
        path = re.sub(r"^[a-z]\.(?=x)", "", path)
        if path in columns:
            raise SimulationError(f"two noise columns for {path}")
        columns[path] = index
    if not columns:
        raise SimulationError("the noise plot holds no device densities")
    return columns


def integrate(frequency, density_squared):
    """Integral of a power density over frequency, power law between points as ngspice does."""
    f = np.asarray(frequency, dtype=float)
    s = np.asarray(density_squared, dtype=float)
    if f.size < 2 or np.any(np.diff(f) <= 0) or np.any(f <= 0) or np.any(s < 0):
        raise SimulationError("densities need rising positive frequencies and non-negative values")
    total = 0.0
    for f1, f2, s1, s2 in zip(f[:-1], f[1:], s[:-1], s[1:]):
        if s1 == 0 or s2 == 0:
            total += (s1 + s2) / 2 * (f2 - f1)
            continue
        exponent = np.log(s2 / s1) / np.log(f2 / f1)
        if abs(exponent + 1) < 1e-9:
            total += s1 * f1 * np.log(f2 / f1)
        else:
            total += s1 * f1 / (exponent + 1) * ((f2 / f1) ** (exponent + 1) - 1)
    return float(total)


def group_of(path):
    for name, prefixes in GROUPS:
        for prefix in prefixes:
            if path == prefix or (prefix.endswith(".") and path.startswith(prefix)):
                return name
    return REST


def breakdown(names, data, onoise_total):
    """Output noise power by group and by device, after checking that the densities are sound."""
    frequency = data[:, names.index("frequency")]
    spectrum = data[:, names.index("onoise_spectrum")] ** 2
    columns = device_columns(names)
    summed = sum(data[:, index] ** 2 for index in columns.values())
    error = np.max(np.abs(summed - spectrum) / np.maximum(spectrum, np.finfo(float).tiny))
    if error > DENSITY_TOLERANCE:
        raise SimulationError(f"device densities miss onoise_spectrum by up to {error:.2e} of its power")
    devices = {path: integrate(frequency, data[:, index] ** 2) for path, index in columns.items()}
    # An extracted preamp's devices are renumbered and carry no block in their path, so a breakdown
    # of it would put them all in the rest.
    if not any(group_of(path) == INPUT_DEVICE for path in devices):
        raise SimulationError("no device of the input group; the blocks are known only on the schematic")
    total = sum(devices.values())
    if onoise_total <= 0 or abs(total - onoise_total ** 2) > TOTAL_TOLERANCE * onoise_total ** 2:
        raise SimulationError(f"integrated densities give {np.sqrt(total) * 1e6:.2f} uV rms against "
                              f"onoise_total {onoise_total * 1e6:.2f} uV")
    groups = dict.fromkeys(GROUP_NAMES, 0.0)
    for path, power in devices.items():
        groups[group_of(path)] += power
    return groups, devices


# GAIN
def gain_per_electron(table):
    """Peak of sh_out over its baseline, per electron that the cal source drove into Cinj."""
    time = table["time"]
    cal = table["v(cal)"]
    edges = measure.crossings(time, cal, (cal[0] + cal[-1]) / 2, -1)
    if edges.size != 1:
        raise measure.MeasurementError(f"{edges.size} falling cal steps, expected one")
    baseline = measure.value_at(time, table["v(xchan.sh_out)"], edges[0] - 0.1e-6)
    _, top = measure.peak(time, table["v(xchan.sh_out)"], start=edges[0])
    electrons = abs(injected_electrons(table, edges[0] - 0.5e-6, time[-1]))
    if electrons <= 0 or top <= baseline:
        raise measure.MeasurementError("no positive pulse at sh_out after the cal step")
    return (top - baseline) / electrons


# DECKS
def stimulus(kelvin):
    step = cal_step(CHARGE_E)
    shot = 2 * BOLTZMANN * kelvin / (ELECTRON * LEAKAGE)
    return "\n".join([
        f".param leakage={LEAKAGE} vth=0.3 code={CODE}",
        fixture(),
        "btemperature temperature_probe 0 v=temper",
        f"vcal cal_source 0 dc {CAL_IDLE} ac 1 pwl(0 {CAL_IDLE} {STEP_TIME} {CAL_IDLE} "
        f"{STEP_TIME + 5e-9} {CAL_IDLE - step} {RUN_TIME} {CAL_IDLE - step})",
        "vph_rst ph_rst_source 0 0",
        "* The leakage current source is silent, so its shot noise comes from this resistor.",
        f"rshot in shot_node {shot:.6g}",
        "cshot shot_node 0 1u",
    ])


def noise_deck(simulator, kelvin):
    control = "\n".join([
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
        "op",
        "wrdata conditions.txt v(vdd) v(temperature_probe)",
        "noise v(xchan.sh_out) vcal dec 20 1 100meg 1",
        "wrdata noise_total.txt onoise_total",
        "setplot previous",
        "set filetype=ascii",
        "write noise_densities.raw all",
        ".endc",
    ])
    return simulator.deck("* noise densities at sh_out", stimulus(kelvin) + "\n" + control)


def event_deck(simulator, kelvin):
    control = "\n".join([
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
        f"tran 5n {RUN_TIME}",
        "wrdata event.txt v(xchan.sh_out) v(cal) i(vcal)",
        ".endc",
    ])
    return simulator.deck("* 4,000 e- cal event", stimulus(kelvin) + "\n" + control)


# REPORT
def report(conditions, onoise, gain, groups, devices):
    enc = {name: np.sqrt(power) / gain for name, power in groups.items()}
    total = onoise ** 2
    lines = [
        "# Noise breakdown",
        "",
        "Generated by `make noise-breakdown` (nahpulsechain/noise_breakdown.py); do not edit.",
        "",
        f"The run is one `.noise` analysis at sh_out from a Newton operating point, at the {conditions['corner']} "
        f"corner ({conditions['temp']:.1f} C, {conditions['vdd']:.3f} V), 1 nA of detector leakage, trim code "
        f"{CODE}, schematic. The gain comes from a {CHARGE_E:,} e- cal step in a transient from the same "
        "operating point.",
        "",
        "Each block's share is the integral from 1 Hz to 100 MHz of its devices' spectral densities, which "
        "we integrate ourselves. Their sum of squares matches onoise_spectrum at every frequency, and the "
        "integral of that sum matches onoise_total, which the tool checks before it writes this file. "
        "ngspice's own integrated per-device values are not used.",
        "",
        "| figure | value |",
        "|---|---|",
        f"| onoise_total at sh_out | {onoise * 1e6:.1f} uV rms |",
        f"| gain at sh_out | {gain * 1e6:.4f} uV per electron |",
        f"| ENC | {onoise / gain:.0f} e- rms |",
        "",
        "| block | ENC share (e- rms) | share of the noise power |",
        "|---|---|---|",
    ]
    lines += [f"| {name} | {enc[name]:.0f} | {groups[name] / total * 100:.1f}% |" for name in GROUP_NAMES]
    lines += ["", "The ten largest devices:", "", "| device | block | ENC share (e- rms) |", "|---|---|---|"]
    for path, power in sorted(devices.items(), key=lambda item: -item[1])[:10]:
        lines.append(f"| {path} | {group_of(path)} | {np.sqrt(power) / gain:.0f} |")
    return "\n".join(lines) + "\n", enc


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    simulator = Simulator()
    kelvin = temp + 273.15

    tables = simulator.run("noise", noise_deck(simulator, kelvin), ["conditions.txt", "noise_total.txt"])
    onoise = float(tables["noise_total.txt"]["onoise_total"][0])
    names, data = read_raw(simulator.folder / "noise_densities.raw")
    groups, devices = breakdown(names, data, onoise)

    event = simulator.run("event", event_deck(simulator, kelvin), ["event.txt"])["event.txt"]
    gain = gain_per_electron(event)

    conditions = {
        "corner": corner,
        "temp": float(np.median(tables["conditions.txt"]["v(temperature_probe)"])),
        "vdd": float(np.median(tables["conditions.txt"]["v(vdd)"])),
    }
    text, enc = report(conditions, onoise, gain, groups, devices)
    REPORT.write_text(text)
    print(text)
    figures = {"breakdown_onoise_uv": onoise * 1e6, "breakdown_gain_uv_per_e": gain * 1e6,
               "breakdown_enc_e": onoise / gain, "breakdown_temp_c": conditions["temp"],
               "breakdown_vdd": conditions["vdd"]}
    print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasurementError) as error:
        print(f"noise breakdown failed: {error}", file=sys.stderr)
        sys.exit(1)
