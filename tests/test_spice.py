import numpy as np
import pytest

from sarcoilrelay.spice import SimulationError, bench_main, check_log, read_raw, require_end

CLEAN_LOG = """Circuit: lane
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
Total analysis time (seconds) = 12.5
"""


# end of run

def test_require_end_full_run():
    require_end({"time": np.linspace(0, 4e-9, 101)}, 4e-9)


def test_require_end_half_run_fails():
    with pytest.raises(SimulationError, match="2e-09"):
        require_end({"time": np.linspace(0, 2e-9, 51)}, 4e-9)


def test_require_end_no_time_fails():
    with pytest.raises(SimulationError):
        require_end({}, 4e-9)
    with pytest.raises(SimulationError):
        require_end({"time": np.array([])}, 4e-9)


# log

def test_clean_log_passes():
    check_log(CLEAN_LOG, 0)


def test_nonzero_exit_fails():
    with pytest.raises(SimulationError, match="exited with 1"):
        check_log(CLEAN_LOG, 1)


def test_collapsed_step_fails():
    text = CLEAN_LOG + "doAnalyses: TRAN:  Timestep too small; time = 1.23e-09, timestep = 1e-22\n"
    with pytest.raises(SimulationError, match="Timestep too small"):
        check_log(text, 0)


def test_error_line_fails():
    with pytest.raises(SimulationError):
        check_log(CLEAN_LOG + "Error: unknown subckt: xdie1 tx_pulse\n", 0)


# raw reader

def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(SimulationError, match="no raw file"):
        read_raw(tmp_path / "absent.raw")


def test_bench_main_exits_one_on_a_failed_simulation(capsys):
    def failing():
        raise SimulationError("time step collapsed")
    with pytest.raises(SystemExit) as stopped:
        bench_main("lane", failing)
    assert stopped.value.code == 1
    assert "lane: time step collapsed" in capsys.readouterr().err


def test_bench_main_exits_zero_when_main_returns_nothing():
    with pytest.raises(SystemExit) as stopped:
        bench_main("lane", lambda: None)
    assert stopped.value.code == 0
