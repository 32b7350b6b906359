import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# ngspice prints these when an analysis has not produced a trustworthy result. A transient
# operating point ends wherever the slow leakage loop has got to, so it fails the run even when
# ngspice says that it finished.
FAILURE_PATTERNS = (
    r"^\s*error\b",
    r"simulation interrupted",
    r"timestep too small",
    r"could not find a valid modelname",
    r"unknown subckt",
    r"measure .* failed",
    r"transient op",
)

# One way of reaching the operating point may fail before another succeeds. A failure stands unless
# a later stepping then completes.
STEPPING_FAILURES = (r"gmin stepping failed", r"source stepping failed", r"singular matrix")
OPERATING_POINT_DONE = (r"stepping completed",)


class SimulationError(RuntimeError):
    pass


def channel_wiring():
    """The channel subcircuit from cells/channel.sp without its includes.

    The leaf blocks come from the netlist that signoff hands over, which may be extracted.
    """
    lines = (ROOT / "cells" / "channel.sp").read_text().splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".include"))


CHANNEL_INSTANCE = "xchan in cal ibias vref vth trim3 trim2 trim1 trim0 ph_rst hit ph_out vdd 0 channel"


def fixture():
    """The channel with the pins' sources and the operating point that every deck starts from."""
    benches = ROOT / "benches"
    operating_point = (benches / "operating_point.sp").read_text()
    operating_point = operating_point.replace(".include benches/nodesets.sp", (benches / "nodesets.sp").read_text())
    operating_point = operating_point.replace("source benches/", f"source {benches}/")
    return "\n".join([CHANNEL_INSTANCE, (benches / "fixture.sp").read_text(), operating_point])


class Simulator:
    """Runs decks in one folder on the corner header and cell netlist that signoff provides."""

    def __init__(self, folder=None, header=None, netlist=None):
        self.folder = Path(folder or os.environ.get("SIGNOFF_DIR") or ".").resolve()
        self.header = Path(header or _required("SIGNOFF_HEADER"))
        self.netlist = Path(netlist or _required("SIGNOFF_NETLIST"))
        self.count = 0
        self.last_log = None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} does not exist")

    def deck(self, title, body, temp=None, vdd=None, channel=True):
        """A deck on the corner header; temp and vdd override the corner's own."""
        parts = [title, f".include {self.header}", f".include {self.netlist}"]
        if channel:
            parts.append(channel_wiring())
        if temp is not None:
            parts.append(f".temp {temp}")
        if vdd is not None:
            parts.append(f".param vdd={vdd}")
        parts += [body, ".end", ""]
        return "\n".join(parts)

    def run(self, name, deck, outputs):
        """Run one deck and return the wrdata tables that it wrote, by file name."""
        self.count += 1
        stem = f"{self.count:02d}_{name}"
        deck_path = self.folder / f"{stem}.sp"
        log_path = self.folder / f"{stem}.log"
        for output in outputs:
            (self.folder / output).unlink(missing_ok=True)
        deck_path.write_text(deck)
        result = subprocess.run(
            ["ngspice", "-b", deck_path.name],
            cwd=self.folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
        )
        log_path.write_text(result.stdout)
        self.last_log = log_path
        check_log(result.stdout, f"{stem}.log")
        if result.returncode != 0:
            raise SimulationError(f"ngspice exited with {result.returncode}, see {log_path}")
        return {output: read_table(self.folder / output) for output in outputs}


def _required(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set; run this through signoff")
    return value


def check_log(text, where="log"):
    """Raises SimulationError on a log line that voids the run, a transient operating point among them."""
    pending_stepping = None
    for line in text.splitlines():
        for pattern in FAILURE_PATTERNS:
            if re.search(pattern, line, flags=re.IGNORECASE):
                raise SimulationError(f"{where}: {line.strip()}")
        if any(re.search(pattern, line, flags=re.IGNORECASE) for pattern in STEPPING_FAILURES):
            pending_stepping = pending_stepping or line.strip()
        elif any(re.search(pattern, line, flags=re.IGNORECASE) for pattern in OPERATING_POINT_DONE):
            pending_stepping = None
    if pending_stepping:
        raise SimulationError(f"{where}: {pending_stepping}, and no way to the operating point finished after it")


def check_run_log(folder=None):
    """The log check on the run.log that signoff keeps beside a deck's outputs, for the deck's post."""
    folder = Path(folder or os.environ.get("SIGNOFF_DIR") or ".")
    log = folder / "run.log"
    if not log.is_file():
        raise SimulationError(f"{log} does not exist")
    check_log(log.read_text(errors="replace"), "run.log")


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path.name} was not written")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise SimulationError(f"{path.name} holds no data")
    names = lines[0].split()
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise SimulationError(f"{path.name}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SimulationError(f"{path.name}: rows do not match the {len(names)} named columns")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path.name} holds a value that is not finite")
    return {name: data[:, i] for i, name in enumerate(names)}


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
