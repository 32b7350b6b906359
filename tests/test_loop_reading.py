import numpy as np
import pytest

from nahpulsechain import measure


def two_pole(frequency, dc_db=90.0, first=20.0, second=20e6):
    gain = 10 ** (dc_db / 20) / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))
    return gain


def columns(gain, frequency):
    return frequency, 20 * np.log10(np.abs(gain)), np.degrees(np.unwrap(np.angle(gain)))


def expected(dc_db=90.0, first=20.0, second=20e6):
    frequency = np.logspace(5, 9, 400001)
    magnitude = np.abs(two_pole(frequency, dc_db, first, second))
    crossover = frequency[np.argmin(np.abs(magnitude - 1))]
    margin = 180 - np.degrees(np.arctan(crossover / first) + np.arctan(crossover / second))
    return crossover, margin


def sweep():
    return np.logspace(-1, 9, 201)


def test_two_pole_crossover_and_margin():
    frequency = sweep()
    crossover, margin, plateau = measure.loop_crossover(*columns(two_pole(frequency), frequency))
    want_crossover, want_margin = expected()
    assert crossover == pytest.approx(want_crossover, rel=0.02)
    assert margin == pytest.approx(want_margin, abs=0.5)
    assert plateau == pytest.approx(90.0, abs=0.01)


def test_either_order_of_the_sweep():
    frequency = sweep()
    rising = measure.loop_crossover(*columns(two_pole(frequency), frequency))
    frequency = frequency[::-1]
    falling = measure.loop_crossover(*columns(two_pole(frequency), frequency))
    assert falling == pytest.approx(rising, rel=1e-12)


def test_first_fall_not_a_later_one():
    # A resonance above the crossover brings the gain back over 0 dB at about 300 MHz, which a
    # reading of the last fall would take.
    frequency = sweep()
    resonance = 1 + 3e4 * np.exp(-(((frequency - 3e8) / 3e7) ** 2))
    gain = two_pole(frequency) * resonance
    _, decibels, phase = columns(gain, frequency)
    assert np.count_nonzero((decibels[:-1] >= 0) & (decibels[1:] < 0)) == 2
    crossover, margin, _ = measure.loop_crossover(frequency, decibels, phase)
    want_crossover, want_margin = expected()
    assert crossover == pytest.approx(want_crossover, rel=0.02)
    assert margin == pytest.approx(want_margin, abs=0.5)


def test_low_end_below_unity():
    # A zero at the origin, as a DC servo gives, keeps the gain under 0 dB at the low end.
    frequency = sweep()
    gain = two_pole(frequency) * (1j * frequency / 1e4) / (1 + 1j * frequency / 1e4)
    _, decibels, phase = columns(gain, frequency)
    assert decibels[0] < 0
    crossover, margin, _ = measure.loop_crossover(frequency, decibels, phase)
    want_crossover, want_margin = expected()
    lead = np.degrees(np.arctan(1e4 / want_crossover))
    assert crossover == pytest.approx(want_crossover, rel=0.02)
    assert margin == pytest.approx(want_margin + lead, abs=0.5)


def test_phase_wrapped_by_whole_turns():
    frequency = sweep()
    frequency, decibels, phase = columns(two_pole(frequency), frequency)
    _, margin, _ = measure.loop_crossover(frequency, decibels, phase - 720)
    assert margin == pytest.approx(expected()[1], abs=0.5)


@pytest.mark.parametrize("damage", ["nan", "short", "no crossing", "never above", "repeated", "negative"])
def test_garbled_loop_gain_fails(damage):
    frequency = sweep()
    frequency, decibels, phase = columns(two_pole(frequency), frequency)
    if damage == "nan":
        decibels[50] = np.nan
    elif damage == "short":
        phase = phase[:-1]
    elif damage == "no crossing":
        frequency, decibels, phase = frequency[:100], decibels[:100], phase[:100]
    elif damage == "never above":
        decibels = decibels - 200
    elif damage == "repeated":
        frequency[10] = frequency[11]
    elif damage == "negative":
        frequency[0] = -1
    with pytest.raises(measure.MeasurementError):
        measure.loop_crossover(frequency, decibels, phase)
