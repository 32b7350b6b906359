import numpy as np
import pytest

from nahpulsechain import chain
from nahpulsechain.measure import MeasurementError
from nahpulsechain.tester import CINJ_NOMINAL, ELECTRON

SCHEDULE = [(20e-6, 1e3, False), (120e-6, 4e3, True), (220e-6, 40e3, True),
            (320e-6, 100e3, True), (420e-6, 400e3, True)]
RESET = 0.13
GAIN = 0.75e-6


def synthetic(schedule=SCHEDULE, gain=GAIN, bend=0.0, stuck_hit=False, leak_after_reset=0.0):
    """Tester waveforms of a channel with a known gain and bend, in 10 ns steps."""
    time = np.arange(0, 520e-6, 10e-9)
    cal = np.full(time.size, 0.8)
    current = np.zeros(time.size)
    hit = np.zeros(time.size)
    ph_out = np.full(time.size, RESET)
    ph_rst = np.zeros(time.size)
    ph_rst[(time > 5e-6) & (time < 5.1e-6)] = 1.2
    for start, electrons, fires in schedule:
        step = electrons * ELECTRON / CINJ_NOMINAL
        cal[time >= start] -= step
        current[np.searchsorted(time, start)] = step * CINJ_NOMINAL / 10e-9
        clear = start + 12e-6
        ph_rst[(time > clear) & (time < clear + 0.1e-6)] = 1.2
        held = gain * electrons * (1 + bend * electrons / 400e3 * (1 - electrons / 400e3))
        if fires:
            hit[(time > start + 0.4e-6) & (time < start + 3e-6)] = 1.2
            if stuck_hit:
                hit[(time > start + 4e-6) & (time < start + 5e-6)] = 1.2
            ph_out[(time > start + 1e-6) & (time <= clear)] = RESET + held
        after = time > clear + 3e-6
        ph_out[after & (time < clear + 50e-6)] = RESET + leak_after_reset
    return {"time": time, "v(cal)": cal, "i(vcal)": current, "v(hit)": hit, "v(ph_out)": ph_out,
            "v(ph_rst)": ph_rst, "v(vdd)": np.full(time.size, 1.2)}


def count(table):
    events, _ = chain.events_of(table, [fires for _, _, fires in SCHEDULE])
    return chain.judge(events, events[1], events[4]), events


def test_correct_channel_scores_every_event():
    ok, events = count(synthetic())
    assert ok == 5
    assert events[2].electrons == pytest.approx(40e3, rel=1e-3)
    assert events[4].held_v == pytest.approx(0.3, rel=1e-3)


def test_bend_fails_only_the_event_that_leaves_the_line():
    ok, events = count(synthetic(bend=0.5))
    assert ok == 4
    assert events[2].ok and not events[3].ok
    assert events[3].error_v == pytest.approx(0.5 * 0.25 * 0.75 * 0.075, rel=1e-2)


def test_small_bend_passes():
    ok, _ = count(synthetic(bend=0.1))
    assert ok == 5


def test_double_hit_fails():
    ok, events = count(synthetic(stuck_hit=True))
    assert [event.ok for event in events] == [True, False, False, False, False]


def test_hold_that_creeps_after_reset_fails():
    ok, _ = count(synthetic(leak_after_reset=2e-3))
    assert ok == 0


def test_wrong_number_of_events_is_an_error():
    table = synthetic(schedule=SCHEDULE[:3])
    with pytest.raises(MeasurementError):
        chain.events_of(table, [fires for _, _, fires in SCHEDULE])
