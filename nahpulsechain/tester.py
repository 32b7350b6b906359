import os
import re

import numpy as np

from . import measure, trim
from .spice import ROOT, SimulationError, fixture

CINJ_NOMINAL = 110e-15
ELECTRON = 1.602176634e-19
CAL_IDLE = 0.8
# Every deck starts from the operating point that the fixture takes. ph_rst sets the hold's latch
# before the event.
CLEAR_TIME = 2e-6
EVENT_TIME = 5e-6
RUN_TIME = 15e-6
SEARCH_CHARGE_E = 300e3  # near full scale, below the slow corner's headroom


def cal_step(electrons):
    return electrons * ELECTRON / CINJ_NOMINAL


class Tester:
    """A production tester on the channel's pins: cal, vth, ph_rst, trim, hit and ph_out."""

    def __init__(self, simulator, temp=None, vdd=None, leakage=1e-9):
        self.simulator = simulator
        self.temp = temp
        self.vdd = vdd
        self.leakage = leakage

    def _deck(self, title, params, stimulus, control):
        body = "\n".join([
            ".param " + " ".join(f"{name}={value}" for name, value in params.items()),
            # The event and noise decks idle ph_rst low, and at the slow process the settle sweep's
            # first point then lost the hold latch, so the sweep holds the hold in reset by its pin.
            ".control",
            "set settle_hold_reset",
            ".endc",
            fixture(),
            "btemperature temperature_probe 0 v=temper",
            stimulus,
            ".control",
            control,
            ".endc",
        ])
        return self.simulator.deck(title, body, temp=self.temp, vdd=self.vdd)

    def conditions(self):
        """Temperature and supply that the last deck really ran at."""
        table = self.last
        return {"temp": float(np.median(table["v(temperature_probe)"])), "vdd": float(np.median(table["v(vdd)"]))}

    def _run(self, name, deck, output):
        self.last = self.simulator.run(name, deck, [output])[output]
        return self.last

    def trip_point(self, code=trim.NOMINAL_CODE):
        """vth at which hit rises as vth is ramped down with no input, by the decks' own scan."""
        params = {"code": code, "leakage": self.leakage, "vth": 0.3}
        stimulus = "\n".join([
            f"vcal cal_source 0 {CAL_IDLE}",
            "vph_rst ph_rst_source 0 pwl(0 {vdd} 5.105u {vdd} 5.11u 0)",
            (ROOT / "benches" / "threshold.sp").read_text(),
        ])
        control = "wrdata conditions.txt v(vdd) v(temperature_probe)"
        self._run("trip", self._deck("* trip point scan", params, stimulus, control), "conditions.txt")
        log = self.simulator.last_log.read_text()
        match = re.search(r"^vth_trip = (\S+)$", log, flags=re.MULTILINE)
        if not match:
            raise SimulationError("the trip scan printed no vth_trip")
        return float(match.group(1))

    def event(self, code, vth, electrons):
        """One calibration pulse after a ph_rst that clears the hold."""
        step = cal_step(electrons)
        params = {"code": code, "leakage": self.leakage, "vth": vth}
        stimulus = "\n".join([
            f"vcal cal_source 0 pwl(0 {CAL_IDLE} {EVENT_TIME} {CAL_IDLE} {EVENT_TIME + 5e-9} {CAL_IDLE - step})",
            # ph_rst starts low: held high from time zero, it left sh_out's baseline still rising at the
            # event, because the reset current pulls vref, and the gain read 17% high.
            f"vph_rst ph_rst_source 0 pwl(0 0 {CLEAR_TIME} 0 {CLEAR_TIME + 5e-9} {{vdd}} "
            f"{CLEAR_TIME + 105e-9} {{vdd}} {CLEAR_TIME + 110e-9} 0)",
        ])
        control = "\n".join([
            f"tran 2n {RUN_TIME} 0 10u",
            "wrdata event.txt v(hit) v(ph_out) v(cal) v(vdd) i(vcal) v(xchan.sh_out) v(temperature_probe)",
        ])
        return self._run(f"event_code{code}", self._deck("* calibration event", params, stimulus, control),
                         "event.txt")

    def pulse(self, code, vth, electrons=SEARCH_CHARGE_E):
        table = self.event(code, vth, electrons)
        vdd = float(np.median(table["v(vdd)"]))
        return trim.pulse_from_waveforms(code, table["time"], table["v(hit)"], table["v(ph_out)"],
                                         vdd, EVENT_TIME)

    def held_amplitude(self, code, trip):
        pulse = self.pulse(code, trip + 5e-3)
        if not pulse.amplitude_v > trim.MIN_AMPLITUDE_V:
            raise trim.RejectedMeasurement(
                f"code {code}: held amplitude {pulse.amplitude_v * 1e3:.1f} mV with vth 5 mV above the trip point")
        return pulse.amplitude_v

    def noise(self, code, vth):
        """ENC from .noise at sh_out over the peak of a 4,000 e- event in the same corner."""
        kelvin = (self.temp if self.temp is not None else self.corner_temp()) + 273.15
        shot = 2 * 1.380649e-23 * kelvin / (ELECTRON * self.leakage)
        params = {"code": code, "leakage": self.leakage, "vth": vth}
        stimulus = "\n".join([
            f"vcal cal_source 0 dc {CAL_IDLE} ac 1",
            "vph_rst ph_rst_source 0 0",
            "* The leakage current source is silent, so its shot noise comes from this resistor.",
            f"rshot in shot_node {shot:.6g}",
            "cshot shot_node 0 1u",
        ])
        control = "\n".join([
            "* The integrated plot is the current one after the analysis, whatever its number.",
            "noise v(xchan.sh_out) vcal dec 20 1 100meg",
            "wrdata noise.txt onoise_total",
            "setplot const",
            "op",
            "wrdata conditions.txt v(vdd) v(temperature_probe)",
        ])
        deck = self._deck("* output noise", params, stimulus, control)
        tables = self.simulator.run("noise", deck, ["noise.txt", "conditions.txt"])
        self.last = tables["conditions.txt"]
        onoise = float(tables["noise.txt"]["onoise_total"][0])
        event = self.event(code, vth, 4e3)
        edge = measure.crossings(event["time"], event["v(cal)"], CAL_IDLE - cal_step(4e3) / 2, -1)
        if edge.size != 1:
            raise SimulationError(f"cal crossed its midpoint {edge.size} times")
        baseline = measure.value_at(event["time"], event["v(xchan.sh_out)"], edge[0] - 0.1e-6)
        _, top = measure.peak(event["time"], event["v(xchan.sh_out)"], start=edge[0])
        electrons = injected_electrons(event, edge[0] - 0.5e-6, event["time"][-1])
        gain = (top - baseline) / electrons
        return {"onoise_uv": onoise * 1e6, "gain_uv_per_e": gain * 1e6, "enc_e": onoise / gain,
                "noise_temp_c": self.conditions()["temp"]}

    def corner_temp(self):
        return float(os.environ["SIGNOFF_TEMP"])

    def search(self, target_us):
        """The production trim: trip point, amplitude, then a binary search on the hit width."""
        trip = self.trip_point()
        amplitude = self.held_amplitude(trim.NOMINAL_CODE, trip)
        vth = trip + amplitude / 2
        result = trim.search(lambda code: self.pulse(code, vth), target_us)
        return result, trip, amplitude


def peaking_time(table):
    """Time from the cal edge to the sh_out maximum."""
    time = table["time"]
    cal = table["v(cal)"]
    edge = measure.crossings(time, cal, (cal[0] + cal[-1]) / 2, -1)
    if edge.size != 1:
        raise SimulationError(f"cal crossed its midpoint {edge.size} times")
    t_peak, _ = measure.peak(time, table["v(xchan.sh_out)"], start=edge[0])
    return float(t_peak - edge[0])


def injected_electrons(table, start, stop):
    """Charge into Cinj from the integral of the cal source current."""
    # The source current is positive into its plus node, so a falling cal gives a positive integral.
    return measure.integral(table["time"], table["i(vcal)"], start, stop) / ELECTRON
