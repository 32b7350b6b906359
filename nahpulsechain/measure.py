import numpy as np


class MeasurementError(ValueError):
    pass


def _check(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasurementError("waveform needs matching time and value arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time does not increase")
    return time, value


def window(time, value, start=None, stop=None):
    time, value = _check(time, value)
    keep = np.ones(time.size, dtype=bool)
    if start is not None:
        keep &= time >= start
    if stop is not None:
        keep &= time <= stop
    if keep.sum() < 2:
        raise MeasurementError(f"no samples between {start} and {stop}")
    return time[keep], value[keep]


def crossings(time, value, level, direction):
    """Interpolated times where value passes level, rising (+1) or falling (-1)."""
    time, value = _check(time, value)
    if direction not in (1, -1):
        raise MeasurementError("direction is +1 or -1")
    above = value > level
    if direction == 1:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def peak(time, value, start=None, stop=None):
    """Time and value of the maximum, refined by a parabola through its neighbours."""
    time, value = window(time, value, start, stop)
    i = int(np.argmax(value))
    if 0 < i < time.size - 1:
        t = time[i - 1:i + 2]
        v = value[i - 1:i + 2]
        a, b, c = np.polyfit(t - t[1], v, 2)
        if a < 0:
            offset = -b / (2 * a)
            if t[0] - t[1] <= offset <= t[2] - t[1]:
                return t[1] + offset, c - b * b / (4 * a)
    return time[i], value[i]


def integral(time, value, start=None, stop=None):
    time, value = window(time, value, start, stop)
    return float(np.trapezoid(value, time))


def value_at(time, value, when):
    time, value = _check(time, value)
    if not time[0] <= when <= time[-1]:
        raise MeasurementError(f"{when} lies outside the waveform")
    return float(np.interp(when, time, value))


def mean(time, value, start, stop):
    time, value = window(time, value, start, stop)
    return integral(time, value) / (time[-1] - time[0])


def settle_time(time, value, final, tolerance, start=None):
    """Time after start when value last leaves final plus or minus tolerance."""
    time, value = window(time, value, start, None)
    outside = np.nonzero(np.abs(value - final) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == time.size - 1:
        raise MeasurementError("value has not settled by the end of the waveform")
    return time[last + 1] - time[0]


def pulses(time, value, level):
    """Rising and falling crossings of level, as two arrays."""
    return crossings(time, value, level, 1), crossings(time, value, level, -1)


def single_pulse_width(time, value, level):
    """Width of exactly one pulse above level; anything else is an error."""
    rises, falls = pulses(time, value, level)
    if rises.size != 1 or falls.size != 1:
        raise MeasurementError(f"{rises.size} rising and {falls.size} falling edges, expected one of each")
    if falls[0] <= rises[0]:
        raise MeasurementError("the pulse falls before it rises")
    return float(falls[0] - rises[0])


def loop_crossover(frequency, gain_db, phase_deg):
    """Crossover and phase margin of a loop gain, taken where it first falls through 0 dB after its plateau.

    The plateau is the largest gain of the sweep. A loop gain that rises through 0 dB again at high
    frequency, or starts below 0 dB at the low end, then does not move the reading. The sweep may
    come in either order. Returns the crossover in Hz, the margin in degrees and the plateau in dB.
    """
    frequency, gain_db, phase_deg = (np.asarray(column, dtype=float) for column in (frequency, gain_db, phase_deg))
    if frequency.ndim != 1 or not frequency.shape == gain_db.shape == phase_deg.shape or frequency.size < 3:
        raise MeasurementError("loop gain needs matching frequency, gain and phase arrays of three points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain_db)) and np.all(np.isfinite(phase_deg))):
        raise MeasurementError("loop gain holds a value that is not finite")
    if np.any(frequency <= 0):
        raise MeasurementError("loop gain holds a frequency that is not positive")
    order = np.argsort(frequency)
    frequency, gain_db, phase_deg = frequency[order], gain_db[order], phase_deg[order]
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("loop gain holds one frequency twice")
    top = int(np.argmax(gain_db))
    if gain_db[top] <= 0:
        raise MeasurementError("loop gain never exceeds 0 dB")
    falls = np.nonzero((gain_db[top:-1] >= 0) & (gain_db[top + 1:] < 0))[0]
    if falls.size == 0:
        raise MeasurementError("loop gain does not fall through 0 dB within the sweep")
    i = top + int(falls[0])
    log_f = np.log10(frequency)
    share = gain_db[i] / (gain_db[i] - gain_db[i + 1])
    crossover = 10 ** (log_f[i] + share * (log_f[i + 1] - log_f[i]))
    # The phase is unwrapped from the low end and referred so that the plateau lies within
    # half a turn of zero, where a loop gain with negative feedback has it.
    phase = np.degrees(np.unwrap(np.radians(phase_deg)))
    phase -= 360 * np.round(phase[top] / 360)
    phase_at = phase[i] + share * (phase[i + 1] - phase[i])
    return float(crossover), float(180 + phase_at), float(gain_db[top])
