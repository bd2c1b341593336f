#-------------------------------------------------------------------------------
# test_logicbench.py    figures of the Icarus testbenches
#-------------------------------------------------------------------------------
import shutil

import pytest

from coamic.logicbench import BenchError, read_figures, simulate

LOG = """\
FAIL at 20.00 us: time-out: 0101 not applied at edge 2004 (outputs 1001)
checks = 336585
failures = 1
rtl/gain_ctl_tb.sv:399: $finish called at 1699535000000 (1ps)
"""


def test_known_log():
    assert read_figures(LOG, ["checks", "failures"]) == {"checks": 336585, "failures": 1}


def test_log_without_end_fails():
    with pytest.raises(BenchError, match="did not reach its end"):
        read_figures(LOG.split("failures")[0], ["checks", "failures"])


def test_garbled_figure_fails():
    with pytest.raises(BenchError, match="not a count"):
        read_figures(LOG.replace("failures = 1", "failures = x1"), ["failures"])


def test_figure_printed_twice_fails():
    with pytest.raises(BenchError, match="twice"):
        read_figures(LOG + "failures = 0\n", ["failures"])


icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")


@icarus
def test_compile_error_fails(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken; initial begin $display(\"x\") end endmodule\n")
    with pytest.raises(BenchError, match="does not compile"):
        simulate([source], tmp_path, "broken")


@icarus
def test_fatal_stop_fails(tmp_path):
    source = tmp_path / "stops.sv"
    source.write_text("module stops; initial begin #5 $fatal(1); end endmodule\n")
    with pytest.raises(BenchError, match="stopped with status"):
        simulate([source], tmp_path, "stops")
