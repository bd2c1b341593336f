#-------------------------------------------------------------------------------
# test_records.py       start-up time and record summaries
#-------------------------------------------------------------------------------
import numpy as np
import pytest

from coamic.post import BenchError
from coamic.records import read_figures, settle_time


def test_settle_time_of_a_decay():
    time = np.linspace(0, 1, 1001)
    error = 0.1 * np.exp(-time / 0.1)
    # 0.1 exp(-t/0.1) falls to 5 mV at t = 0.1 ln(20) = 0.2996 s
    assert settle_time(time, [error], 5e-3) == pytest.approx(0.2996, abs=2e-3)


def test_settle_time_takes_the_slowest_node():
    time = np.linspace(0, 1, 1001)
    fast, slow = 0.1 * np.exp(-time / 0.05), -0.1 * np.exp(-time / 0.2)
    for errors in ([fast, slow], [slow, fast]):
        assert settle_time(time, errors, 5e-3) == pytest.approx(0.2 * np.log(20), abs=2e-3)


def test_record_that_ends_unsettled_fails():
    time = np.linspace(0, 1, 101)
    with pytest.raises(BenchError):
        settle_time(time, [0.1 * np.exp(-time / 1.0)], 5e-3)


def test_summary_line(tmp_path):
    log = tmp_path / "tt.psrr.log"
    log.write_text("psrr tt: psrr_high_217hz_db=80.1, supply_gain_high_217hz_db=-33.13\nmore\n")
    assert read_figures(log) == {"psrr_high_217hz_db": 80.1, "supply_gain_high_217hz_db": -33.13}


@pytest.mark.parametrize("text", ["", "ngspice had not finished\n",
                                  "startup tt: ngspice had not finished after 60 minutes\n"])
def test_log_without_summary_fails(tmp_path, text):
    log = tmp_path / "tt.startup.log"
    log.write_text(text)
    with pytest.raises(BenchError):
        read_figures(log)
