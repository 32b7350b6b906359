from dataclasses import dataclass, field

from . import measure

CODES = 16
NOMINAL_CODE = 6
MIN_AMPLITUDE_V = 0.100


class RejectedMeasurement(ValueError):
    pass


@dataclass(frozen=True)
class Pulse:
    """What the tester reads from the pins for one calibration pulse."""

    code: int
    amplitude_v: float
    rises: int
    falls: int
    width_us: float


def width_of(pulse):
    if not pulse.amplitude_v > MIN_AMPLITUDE_V:
        raise RejectedMeasurement(
            f"code {pulse.code}: held amplitude {pulse.amplitude_v * 1e3:.1f} mV is not above "
            f"{MIN_AMPLITUDE_V * 1e3:.0f} mV")
    if pulse.rises != 1 or pulse.falls != 1:
        raise RejectedMeasurement(
            f"code {pulse.code}: hit rose {pulse.rises} and fell {pulse.falls} times, expected once each")
    if not pulse.width_us > 0:
        raise RejectedMeasurement(f"code {pulse.code}: width {pulse.width_us} us")
    return pulse.width_us


@dataclass
class TrimResult:
    code: int
    width_us: float
    target_us: float
    status: str  # "in range", "below range" or "above range"
    widths: dict = field(default_factory=dict)


def search(measure_pulse, target_us, codes=CODES):
    """Binary search for the code whose hit width is nearest the target.

    The width rises with the code. measure_pulse(code) returns a Pulse. Of the two codes
    that bracket the target the nearer one is returned, the lower one on a tie.
    """
    if not target_us > 0:
        raise ValueError(f"target width {target_us} us")
    widths = {}

    def width(code):
        if code not in widths:
            pulse = measure_pulse(code)
            if pulse.code != code:
                raise RejectedMeasurement(f"asked for code {code}, measured code {pulse.code}")
            widths[code] = width_of(pulse)
        return widths[code]

    low, high = 0, codes - 1
    while low < high:
        middle = (low + high) // 2
        if width(middle) < target_us:
            low = middle + 1
        else:
            high = middle

    if width(low) < target_us:
        return TrimResult(low, widths[low], target_us, "above range", widths)
    if low == 0:
        status = "below range" if widths[0] > target_us else "in range"
        return TrimResult(0, widths[0], target_us, status, widths)
    below = low - 1
    if abs(width(below) - target_us) <= abs(widths[low] - target_us):
        low = below
    return TrimResult(low, widths[low], target_us, "in range", widths)


def code_bits(code):
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} outside 0 to {CODES - 1}")
    return [(code >> bit) & 1 for bit in (3, 2, 1, 0)]


def pulse_from_waveforms(code, time, hit, ph_out, vdd, event_time):
    """Tester view of one event: hit edges and held amplitude after the event."""
    level = vdd / 2
    rises, falls = measure.pulses(time, hit, level)
    rises = rises[rises > event_time]
    falls = falls[falls > event_time]
    reset_level = measure.value_at(time, ph_out, event_time)
    held = measure.value_at(time, ph_out, time[-1])
    width = float(falls[0] - rises[0]) * 1e6 if rises.size == 1 and falls.size == 1 else 0.0
    return Pulse(code, held - reset_level, int(rises.size), int(falls.size), width)
