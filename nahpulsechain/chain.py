from dataclasses import dataclass

import numpy as np

from . import measure
from .tester import ELECTRON

LINEARITY_SHARE = 0.01
RESET_TOLERANCE_V = 1e-3
RESET_SETTLE_S = 2e-6
CAL_EDGE_V = 0.5e-3
CAL_EDGE_S = 50e-9


@dataclass
class Event:
    time: float
    electrons: float
    hits: int
    held_v: float
    reset_ok: bool
    expected_hit: bool
    error_v: float = 0.0
    ok: bool = False


def cal_edges(time, cal):
    """Start times of the falling steps of cal."""
    earlier = np.interp(time - CAL_EDGE_S, time, cal)
    drop = np.nonzero(earlier - cal > CAL_EDGE_V)[0]
    edges = []
    for index in drop:
        if not edges or time[index] - edges[-1] > 1e-6:
            edges.append(time[index])
    return np.array(edges)


def events_of(table, expected_hits, reset_level=None):
    """Events of one transient, each with its charge, hits, held value and return to reset."""
    time = table["time"]
    vdd = float(np.median(table["v(vdd)"]))
    hit, ph_out = table["v(hit)"], table["v(ph_out)"]
    edges = cal_edges(time, table["v(cal)"])
    if edges.size != len(expected_hits):
        raise measure.MeasurementError(f"{edges.size} cal steps, expected {len(expected_hits)}")
    resets = measure.crossings(time, table["v(ph_rst)"], vdd / 2, 1)
    hit_rises = measure.crossings(time, hit, vdd / 2, 1)
    if reset_level is None:
        reset_level = measure.value_at(time, ph_out, edges[0] - 1e-6)
    events = []
    for k, edge in enumerate(edges):
        stop = edges[k + 1] if k + 1 < edges.size else time[-1]
        after = resets[(resets > edge) & (resets < stop)]
        if after.size != 1:
            raise measure.MeasurementError(f"event at {edge:.6g} s is followed by {after.size} ph_rst pulses")
        clear = after[0]
        electrons = measure.integral(time, table["i(vcal)"], edge - 0.5e-6, clear) / ELECTRON
        hits = int(np.sum((hit_rises > edge) & (hit_rises < stop)))
        held = measure.value_at(time, ph_out, clear - 0.1e-6) - reset_level
        next_hit = hit_rises[hit_rises > clear]
        quiet_stop = min(stop, next_hit[0]) if next_hit.size else stop
        _, quiet = measure.window(time, ph_out, clear + RESET_SETTLE_S, quiet_stop)
        reset_ok = bool(np.max(np.abs(quiet - reset_level)) <= RESET_TOLERANCE_V)
        if not expected_hits[k]:
            _, before = measure.window(time, ph_out, edge, clear)
            reset_ok = reset_ok and bool(np.max(np.abs(before - reset_level)) <= RESET_TOLERANCE_V)
        events.append(Event(edge, electrons, hits, held, reset_ok, expected_hits[k]))
    return events, reset_level


def judge(events, low, high):
    """Marks each event correct against the endpoint line through events low and high."""
    slope = (high.held_v - low.held_v) / (high.electrons - low.electrons)
    intercept = low.held_v - slope * low.electrons
    full_scale = slope * high.electrons
    for event in events:
        event.error_v = event.held_v - (intercept + slope * event.electrons)
        linear = abs(event.error_v) <= LINEARITY_SHARE * full_scale
        if event.expected_hit:
            event.ok = event.hits == 1 and linear and event.reset_ok
        else:
            event.ok = event.hits == 0 and event.reset_ok
    return sum(event.ok for event in events)
