import math

import numpy as np
import pytest

from nahpulsechain import noise_breakdown
from nahpulsechain.measure import MeasurementError
from nahpulsechain.noise_breakdown import (DETECTOR, INPUT_DEVICE, REST, SOURCES, breakdown, gain_per_electron,
                                           group_of, integrate, read_raw)
from nahpulsechain.spice import ROOT, SimulationError

CASE = ROOT / "tests" / "cases" / "noise_two_devices_raw.txt"
# The case holds 2 uV/rtHz from the input device and 1 uV/rtHz from rshot, flat from 1 to 100 Hz.
BAND = 99.0
ONOISE_TOTAL = math.sqrt(5e-12 * BAND)


def test_integral_of_known_densities():
    assert integrate([1, 11], [2, 2]) == pytest.approx(20, rel=1e-12)
    assert integrate([1, 10], [1, 1e-2]) == pytest.approx(0.9, rel=1e-12)
    assert integrate([1, math.e], [1, 1 / math.e]) == pytest.approx(1, rel=1e-12)
    assert integrate([1, 10, 100], [1, 0.1, 0.01]) == pytest.approx(math.log(100), rel=1e-12)


def test_integral_rejects_falling_frequencies():
    with pytest.raises(SimulationError):
        integrate([10, 1], [1, 1])


def test_case_breaks_down_by_block():
    names, data = read_raw(CASE)
    groups, devices = breakdown(names, data, ONOISE_TOTAL)
    assert set(devices) == {"xchan.xpreamp.xamp.xpin.nsg13_lv_pmos", "rshot"}
    assert groups[INPUT_DEVICE] == pytest.approx(4e-12 * BAND, rel=1e-9)
    assert groups[DETECTOR] == pytest.approx(1e-12 * BAND, rel=1e-9)
    assert groups[SOURCES] == 0 and groups[REST] == 0


def test_total_that_disagrees_fails():
    names, data = read_raw(CASE)
    for wrong in (ONOISE_TOTAL * 2, ONOISE_TOTAL / 2, 0.0):
        with pytest.raises(SimulationError):
            breakdown(names, data, wrong)


def test_densities_that_miss_the_spectrum_fail():
    names, data = read_raw(CASE)
    data = data.copy()
    data[:, names.index("onoise_rshot")] *= 2
    with pytest.raises(SimulationError):
        breakdown(names, data, ONOISE_TOTAL)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(SimulationError):
        read_raw(tmp_path / "absent.raw")
    truncated = tmp_path / "truncated.raw"
    truncated.write_text("\n".join(CASE.read_text().splitlines()[:-6]) + "\n")
    with pytest.raises(SimulationError):
        read_raw(truncated)
    garbled = tmp_path / "garbled.raw"
    garbled.write_text(CASE.read_text().replace("No. Points: 3", "No. Points: three"))
    with pytest.raises(SimulationError):
        read_raw(garbled)


def test_devices_fall_into_their_blocks():
    assert group_of("xchan.xpreamp.xamp.xpin.nsg13_lv_pmos") == INPUT_DEVICE
    assert group_of("xchan.xpreamp.xamp.xnfold.nsg13_lv_nmos") == SOURCES
    assert group_of("xchan.xpreamp.xbias.xrpin.nr1") == SOURCES
    assert group_of("xchan.xpreamp.xsource.xpsource.nsg13_lv_pmos") == "leakage loop"
    assert group_of("xchan.xpreamp.xreturn.xnsink.nsg13_lv_nmos") == "DC transconductor"
    assert group_of("xchan.xshaper.xoutput.xr2.xfixed.nr1") == "shaper"
    assert group_of("rshot") == DETECTOR
    assert group_of("rshot_extra") == REST
    assert group_of("xchan.xpeakhold.xhold.xswitch.nsg13_lv_nmos") == REST


def event(step_v=0.0583, pulse_v=3e-3, electrons=4000, falling=True):
    time = np.linspace(0, 12e-6, 2401)
    edge = 2e-6
    cal = np.where(time < edge, 0.8, 0.8 - step_v if falling else 0.8 + step_v)
    current = np.where((time >= edge) & (time < edge + 10e-9), electrons * noise_breakdown.ELECTRON / 10e-9, 0.0)
    after = np.clip(time - edge, 0, None)
    shape = (after / 1e-6) * np.exp(1 - after / 1e-6)
    return {"time": time, "v(cal)": cal, "i(vcal)": current, "v(xchan.sh_out)": 0.15 + pulse_v * shape}


def test_gain_of_a_known_event():
    assert gain_per_electron(event()) == pytest.approx(0.75e-6, rel=2e-3)
    assert gain_per_electron(event(pulse_v=6e-3)) == pytest.approx(1.5e-6, rel=2e-3)
    assert gain_per_electron(event(electrons=8000)) == pytest.approx(0.375e-6, rel=2e-3)


def test_event_without_a_falling_cal_step_fails():
    with pytest.raises(MeasurementError):
        gain_per_electron(event(falling=False))
    with pytest.raises(MeasurementError):
        gain_per_electron(event(pulse_v=-3e-3))
