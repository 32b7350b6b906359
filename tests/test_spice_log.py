import pytest

from nahpulsechain.spice import SimulationError, check_log, check_run_log


@pytest.mark.parametrize("log", [
    "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n",
    "Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\nNote: Source stepping completed\n",
    "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nNo. of Data Rows : 1\n",
], ids=["gmin stepping", "source stepping after gmin stepping", "newton"])
def test_operating_point_reached_passes(log):
    check_log(log)


@pytest.mark.parametrize("log", [
    "Warning: Dynamic gmin stepping failed\nNo. of Data Rows : 1\n",
    "Note: Transient op started\nError: Transient op failed, timestep too small\n",
    "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n",
    "Note: Transient op started\nNote: Transient op finished successfully\nNo. of Data Rows : 276\n",
    "Note: Source stepping completed\nWarning: source stepping failed\n",
    "Warning: singular matrix:  check node x\nNo. of Data Rows : 10\n",
    "Warning: source stepping failed\n\nError: The operating point could not be simulated successfully.\n",
], ids=["stepping failure alone", "failed transient operating point", "transient operating point after stepping",
        "transient operating point alone", "stepping failure after a good operating point", "singular matrix alone",
        "operating point not found"])
def test_operating_point_not_reached_fails(log):
    with pytest.raises(SimulationError):
        check_log(log)


def test_post_reads_the_run_log(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SimulationError):
        check_run_log()
    (tmp_path / "run.log").write_text("Note: Source stepping completed\nNo. of Data Rows : 1\n")
    check_run_log()
    (tmp_path / "run.log").write_text("Note: Transient op started\nNote: Transient op finished successfully\n")
    with pytest.raises(SimulationError):
        check_run_log()
