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
