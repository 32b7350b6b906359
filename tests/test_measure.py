import numpy as np
import pytest

from nahpulsechain import measure


def triangle():
    time = np.linspace(0, 4e-6, 4001)
    value = np.interp(time, [0, 1e-6, 3e-6, 4e-6], [0, 0, 1.0, 0])
    return time, value


def test_crossings_know_their_edges():
    time, value = triangle()
    assert measure.crossings(time, value, 0.5, 1) == pytest.approx([2e-6], abs=1e-12)
    assert measure.crossings(time, value, 0.5, -1) == pytest.approx([3.5e-6], abs=1e-12)


def test_pulse_width_and_edge_order():
    time, value = triangle()
    assert measure.single_pulse_width(time, value, 0.5) == pytest.approx(1.5e-6, rel=1e-9)
    with pytest.raises(measure.MeasurementError):
        measure.single_pulse_width(time, 1.0 - value, 0.5)


def test_peak_finds_the_maximum_between_samples():
    time = np.linspace(0, 2e-6, 201)
    value = 1 - ((time - 1.003e-6) / 1e-6) ** 2
    t_peak, v_peak = measure.peak(time, value)
    assert t_peak == pytest.approx(1.003e-6, abs=1e-10)
    assert v_peak == pytest.approx(1.0, abs=1e-9)


def test_integral_of_a_known_pulse():
    time, value = triangle()
    assert measure.integral(time, value) == pytest.approx(1.5e-6, rel=1e-6)
    assert measure.integral(time, -value) == pytest.approx(-1.5e-6, rel=1e-6)


def test_settle_time():
    time = np.linspace(0, 10e-3, 10001)
    value = 0.35 + 0.4 * np.exp(-time / 1e-3)
    settle = measure.settle_time(time, value, 0.35, 5e-3)
    assert settle == pytest.approx(1e-3 * np.log(0.4 / 5e-3), rel=1e-3)
    with pytest.raises(measure.MeasurementError):
        measure.settle_time(time, value, 0.30, 5e-3)


def test_garbled_waveforms_fail():
    with pytest.raises(measure.MeasurementError):
        measure.peak([0, 1], [0, np.nan])
    with pytest.raises(measure.MeasurementError):
        measure.peak([0, 1, 2], [0, 1])
    with pytest.raises(measure.MeasurementError):
        measure.value_at([0, 1], [0, 1], 2)
