import numpy as np
import pytest

from nahpulsechain import trim
from nahpulsechain.measure import MeasurementError
from nahpulsechain.spice import SimulationError, read_table


def linear_widths(width_at_zero, step):
    def measure_pulse(code):
        return trim.Pulse(code, 0.3, 1, 1, width_at_zero + step * code)
    return measure_pulse


def counting(measure_pulse):
    calls = []

    def wrapped(code):
        calls.append(code)
        return measure_pulse(code)
    return wrapped, calls


# KNOWN ANSWERS
@pytest.mark.parametrize("expected", [0, 1, 6, 7, 14, 15])
def test_finds_every_kind_of_code(expected):
    measure_pulse = linear_widths(2.7, 0.1)
    target = 2.7 + 0.1 * expected + (0.01 if expected < 15 else -0.01)
    result = trim.search(measure_pulse, target)
    assert result.code == expected
    assert result.status == "in range"


def test_code_zero_at_the_lower_edge():
    result = trim.search(linear_widths(2.7, 0.1), 2.7)
    assert (result.code, result.status) == (0, "in range")


def test_code_fifteen_at_the_upper_edge():
    result = trim.search(linear_widths(2.7, 0.1), 2.7 + 1.5)
    assert (result.code, result.status) == (15, "in range")


def test_out_of_range_below():
    result = trim.search(linear_widths(2.7, 0.1), 2.0)
    assert (result.code, result.status) == (0, "below range")


def test_out_of_range_above():
    result = trim.search(linear_widths(2.7, 0.1), 5.0)
    assert (result.code, result.status) == (15, "above range")


def test_nearer_of_the_bracketing_codes_in_both_orders():
    measure_pulse = linear_widths(2.7, 0.1)
    assert trim.search(measure_pulse, 2.7 + 0.1 * 6 + 0.03).code == 6
    assert trim.search(measure_pulse, 2.7 + 0.1 * 6 + 0.07).code == 7


def test_search_uses_few_measurements():
    measure_pulse, calls = counting(linear_widths(2.7, 0.1))
    trim.search(measure_pulse, 3.33)
    assert len(set(calls)) <= 5
    assert len(calls) == len(set(calls))


# A PULSE THAT IS NOT AN IDEAL CR-RC
def shaped(time, tau_cr, tau_rc, tau_amp):
    """Step response of a CR section, an amplifier pole and an RC section, by convolution."""
    dt = time[1] - time[0]
    response = np.exp(-time / tau_cr)
    for tau in (tau_amp, tau_rc):
        kernel = np.exp(-time / tau) * dt / tau
        response = np.convolve(response, kernel)[: time.size]
    return response


def scaled_tester(peaking_of_code):
    time = np.linspace(0, 20e-6, 8001)

    def measure_pulse(code):
        scale = 0.8 + code / 30
        # Unequal sections and a slow amplifier pole, like the loaded network.
        pulse = shaped(time, 1.55e-6 * scale, 0.45e-6 * scale, 0.08e-6)
        pulse *= 0.3 / pulse.max()
        peaking_of_code[code] = time[np.argmax(pulse)]
        hit = np.where(pulse > 0.15, 1.2, 0.0)
        ph_out = np.maximum.accumulate(pulse)
        return trim.pulse_from_waveforms(code, time, hit, ph_out, 1.2, 0.0)
    return measure_pulse


def test_non_ideal_pulse_found_by_its_own_width():
    peaking = {}
    measure_pulse = scaled_tester(peaking)
    target = measure_pulse(9).width_us
    result = trim.search(measure_pulse, target)
    assert result.code == 9
    ideal_code = trim.search(measure_pulse, 2.45 * peaking[9] * 1e6).code
    assert ideal_code != 9


# REJECTED MEASUREMENTS
def test_no_event_is_rejected():
    def measure_pulse(code):
        return trim.Pulse(code, 0.002, 0, 0, 0.0)
    with pytest.raises(trim.RejectedMeasurement):
        trim.search(measure_pulse, 3.3)


def test_small_amplitude_is_rejected():
    def measure_pulse(code):
        return trim.Pulse(code, 0.099, 1, 1, 3.3)
    with pytest.raises(trim.RejectedMeasurement):
        trim.search(measure_pulse, 3.3)


def test_double_hit_is_rejected():
    def measure_pulse(code):
        return trim.Pulse(code, 0.3, 2, 2, 3.3)
    with pytest.raises(trim.RejectedMeasurement):
        trim.search(measure_pulse, 3.3)


def test_wrong_code_is_rejected():
    def measure_pulse(code):
        return trim.Pulse(code + 1, 0.3, 1, 1, 3.3)
    with pytest.raises(trim.RejectedMeasurement):
        trim.search(measure_pulse, 3.3)


def test_missing_simulation_result_fails(tmp_path):
    def measure_pulse(code):
        read_table(tmp_path / "event.txt")
    with pytest.raises(SimulationError):
        trim.search(measure_pulse, 3.3)


def test_garbled_simulation_result_fails(tmp_path):
    path = tmp_path / "event.txt"
    path.write_text("time v(hit) v(ph_out)\n0 0 0.13\n1e-6 1.2 oops\n")
    with pytest.raises(SimulationError):
        read_table(path)
    path.write_text("time v(hit) v(ph_out)\n0 0 0.13\n1e-6 1.2\n")
    with pytest.raises(SimulationError):
        read_table(path)
    path.write_text("time v(hit)\n0 nan\n1e-6 1.2\n")
    with pytest.raises(SimulationError):
        read_table(path)


def test_garbled_waveform_fails():
    time = np.array([0.0, 2e-6, 1e-6])
    with pytest.raises(MeasurementError):
        trim.pulse_from_waveforms(6, time, np.zeros(3), np.zeros(3), 1.2, 0.0)


def test_code_bits_order():
    assert trim.code_bits(6) == [0, 1, 1, 0]
    assert trim.code_bits(9) == [1, 0, 0, 1]
    with pytest.raises(ValueError):
        trim.code_bits(16)
