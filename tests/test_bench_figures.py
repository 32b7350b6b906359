import numpy as np
import pytest

from nahpulsechain import benches
from nahpulsechain.measure import MeasurementError


def test_endpoint_inl_of_a_known_bend():
    electrons = np.array([4e3, 40e3, 100e3, 200e3, 400e3])
    held = 0.75e-6 * electrons
    held[3] += 3e-3  # 1% of 0.3 V at one point
    assert benches.endpoint_inl_pct(electrons, held) == pytest.approx(1.0, rel=1e-6)
    assert benches.endpoint_inl_pct(electrons[::-1], held[::-1]) == pytest.approx(1.0, rel=1e-6)
    held[3] -= 6e-3
    assert benches.endpoint_inl_pct(electrons, held) == pytest.approx(1.0, rel=1e-6)


def held_run(drift_per_us, start=0.2):
    time = np.linspace(0, 30e-6, 3001)
    cal = np.where(time < 2e-6, 0.8, 0.2)
    sh_out = 0.15 + 0.3 * np.exp(-((time - 3e-6) / 1e-6) ** 2)
    ph_out = np.where(time < 2e-6, 0.13, start + drift_per_us * (time - 3e-6) * 1e6)
    return {"time": time, "v(cal)": cal, "v(xchan.sh_out)": sh_out, "v(ph_out)": ph_out}


def test_droop_counts_both_signs():
    assert benches.droop_mv(held_run(-0.1e-3)) == pytest.approx(2.0, rel=1e-3)
    assert benches.droop_mv(held_run(+0.1e-3)) == pytest.approx(2.0, rel=1e-3)
    assert benches.droop_mv(held_run(+0.05e-3)) == pytest.approx(1.0, rel=1e-3)


def test_droop_needs_the_whole_span():
    table = held_run(0.0)
    for key in table:
        table[key] = table[key][:2000]
    with pytest.raises(MeasurementError):
        benches.droop_mv(table)


def test_return_time_of_a_known_decay():
    time = np.linspace(0, 700e-6, 7001)
    cal = np.where(time < 20e-6, 0.8, 0.2)
    csa_out = 0.35 + np.where(time < 20e-6, 0.0, 0.4 * np.exp(-(time - 20e-6) / 50e-6))
    table = {"time": time, "v(cal)": cal, "v(xchan.csa_out)": csa_out}
    assert benches.return_time(table) == pytest.approx(50e-6 * np.log(0.4 / 5e-3), rel=1e-3)


def test_gain_slope_drops_a_common_offset():
    small, large = (40e3, 0.02 + 0.75e-6 * 40e3), (400e3, 0.02 + 0.75e-6 * 400e3)
    assert benches.gain_slope(small, large) == pytest.approx(0.75e-6, rel=1e-9)
    assert benches.gain_slope((40e3, 0.03), (400e3, 0.21)) == pytest.approx(0.5e-6, rel=1e-9)


def test_gain_slope_rejects_swapped_events():
    with pytest.raises(MeasurementError):
        benches.gain_slope((400e3, 0.3), (40e3, 0.03))


def two_event_run():
    time = np.arange(0, 700e-6, 50e-9)
    cal = 0.8 - 0.05 * (time > 100e-6) - 0.2 * (time > 400e-6)
    return {"time": time, "v(cal)": cal}


def test_event_windows_cut_one_window_per_step():
    windows = benches.event_windows(two_event_run(), 11e-6)
    assert len(windows) == 2
    assert windows[0]["time"][0] == pytest.approx(85e-6, abs=1e-7)
    assert windows[1]["time"][-1] == pytest.approx(411e-6, abs=1e-7)
    assert np.all(np.diff(windows[1]["v(cal)"]) <= 0)


def test_event_windows_need_a_step():
    run = two_event_run()
    run["v(cal)"] = np.full_like(run["time"], 0.8)
    with pytest.raises(MeasurementError):
        benches.event_windows(run, 11e-6)


def source_run(shift):
    time = np.linspace(0, 700e-6, 7001)
    cal = np.where(time < 20e-6, 0.8, 0.2)
    kick = np.where((time > 20e-6) & (time < 20.2e-6), 50 * abs(shift), 0.0)
    move = np.where(time < 20e-6, 0.0, shift * (1 - np.exp(-(time - 20e-6) / 100e-6)))
    return {"time": time, "v(cal)": cal, benches.SOURCE_CURRENT: 1e-9 + kick + move}


def test_source_step_is_the_move_left_after_the_event():
    expected = 6e-12 * (1 - np.exp(-6.8))
    assert benches.source_step(source_run(6e-12)) == pytest.approx(expected, rel=1e-6)
    assert benches.source_step(source_run(-6e-12)) == pytest.approx(expected, rel=1e-6)
    assert benches.source_step(source_run(12e-12)) == pytest.approx(2 * expected, rel=1e-6)


def test_source_step_needs_the_source_current():
    run = source_run(6e-12)
    del run[benches.SOURCE_CURRENT]
    with pytest.raises(MeasurementError):
        benches.source_step(run)
