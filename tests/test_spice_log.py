import pytest

from nahpulsechain.spice import SimulationError, check_log


@pytest.mark.parametrize("log", [
    "Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\n"
    "Note: Transient op started\nNote: Transient op finished successfully\n",
    "Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\nNote: Source stepping completed\n",
], ids=["transient operating point after stepping", "source stepping after gmin stepping"])
def test_operating_point_reached_after_a_failure_passes(log):
    check_log(log)


@pytest.mark.parametrize("log", [
    "Warning: Dynamic gmin stepping failed\nNo. of Data Rows : 1\n",
    "Note: Transient op started\nError: Transient op failed, timestep too small\n",
    "Note: Transient op finished successfully\nWarning: source stepping failed\n",
    "Warning: singular matrix:  check node x\nNo. of Data Rows : 10\n",
], ids=["stepping failure alone", "failed transient operating point",
        "stepping failure after a good operating point", "singular matrix alone"])
def test_operating_point_not_reached_fails(log):
    with pytest.raises(SimulationError):
        check_log(log)
