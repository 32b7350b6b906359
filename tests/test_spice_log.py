import pytest

from nahpulsechain.spice import SimulationError, check_log


def test_stepping_failure_then_transient_operating_point_passes():
    check_log("Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\n"
              "Note: Transient op started\nNote: Transient op finished successfully\n")


def test_stepping_failure_alone_fails():
    with pytest.raises(SimulationError):
        check_log("Warning: Dynamic gmin stepping failed\nNo. of Data Rows : 1\n")


def test_failed_transient_operating_point_fails():
    with pytest.raises(SimulationError):
        check_log("Note: Transient op started\nError: Transient op failed, timestep too small\n")


def test_stepping_failure_after_a_good_operating_point_fails():
    with pytest.raises(SimulationError):
        check_log("Note: Transient op finished successfully\nWarning: source stepping failed\n")


def test_singular_matrix_without_a_later_operating_point_fails():
    with pytest.raises(SimulationError):
        check_log("Warning: singular matrix:  check node x\nNo. of Data Rows : 10\n")


def test_gmin_failure_then_source_stepping_passes():
    check_log("Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\n"
              "Note: Source stepping completed\n")
