#-------------------------------------------------------------------------------
# test_crossings.py     reading the runs of make crossings
#-------------------------------------------------------------------------------
import shutil
from pathlib import Path

import pytest

from coamic import crossings
from coamic.crossings import Job, Row, Run, RunError

CASE = Path(__file__).parent / "cases" / "crossings"
JOB = Job("ss_hot_iref_low", "stability")
TABLE = Path("ss_hot_iref_low.stability/spec/table.md")
LOG = Path("ss_hot_iref_low.stability/spec/stability/ss_hot_iref_low/run.log")
POST = LOG.with_name("post.log")


@pytest.fixture
def names():
    return crossings.about_to_name()


@pytest.fixture
def folder(tmp_path):
    shutil.copytree(CASE, tmp_path, dirs_exist_ok=True)
    return tmp_path


# ---- a whole run --------------------------------------------------------------

def test_run_reads_verdicts_reference_and_time(folder, names):
    run = crossings.read_run(folder, JOB, names, 9e-6)
    assert run.problem == ""
    assert [(row.name, row.worst, row.status) for row in run.rows] == [
        ("loop_gain", "21.24", "met on the schematic"),
        ("phase_margin", "67.56", "met on the schematic")]
    assert run.references == [pytest.approx(9e-6)]
    assert run.analysis_seconds == pytest.approx(17.0239)
    assert (run.exit_status, run.wall_seconds) == (0, 18.0)
    assert run.details["ss_hot_iref_low"] == {"loop_gain": "loop pre20", "phase_margin": "loop vcm"}
    assert crossings.verdict(run) == "met"


def test_reference_that_missed_the_source_makes_the_run_invalid(folder, names):
    run = crossings.read_run(folder, JOB, names, 10e-6)
    assert "9e-06" in run.problem
    assert len(run.rows) == 2
    assert crossings.verdict(run) == "invalid"


def test_failed_exit_with_every_row_met_makes_the_run_invalid(folder, names):
    (folder / "ss_hot_iref_low.stability.time").write_text("2 18\n")
    run = crossings.read_run(folder, JOB, names, 9e-6)
    assert "status 2" in run.problem
    assert crossings.verdict(run) == "invalid"


# ---- missing and garbled files ------------------------------------------------

def test_missing_table_fails(folder, names):
    (folder / TABLE).unlink()
    with pytest.raises(RunError, match="missing"):
        crossings.read_table(folder / TABLE, names)
    assert crossings.verdict(crossings.read_run(folder, JOB, names, 9e-6)) == "did not run"


def test_truncated_table_fails(folder, names):
    path = folder / TABLE
    path.write_text(path.read_text().splitlines()[0] + "\n")
    with pytest.raises(RunError, match="no table"):
        crossings.read_table(path, names)


def test_short_row_and_unknown_row_fail(folder, names):
    path = folder / TABLE
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:2] + [lines[2].rsplit("|", 3)[0] + "|"]) + "\n")
    with pytest.raises(RunError, match="cells"):
        crossings.read_table(path, names)
    path.write_text("\n".join(lines[:2] + [lines[2].replace("Loop gain", "Loop gian")]) + "\n")
    with pytest.raises(RunError, match="not a row"):
        crossings.read_table(path, names)


def test_log_without_reference_or_with_two_fails(folder):
    path = folder / LOG
    text = path.read_text()
    path.write_text(text.replace("reference current 9E-06 A\n", ""))
    with pytest.raises(RunError, match="0 reference"):
        crossings.read_log(path)
    path.write_text(text + "reference current 1E-05 A\n")
    with pytest.raises(RunError, match="2 reference"):
        crossings.read_log(path)


def test_garbled_timing_fails(folder):
    path = folder / "ss_hot_iref_low.stability.time"
    path.write_text("0\n")
    with pytest.raises(RunError):
        crossings.read_timing(path)


# ---- worst detail and verdict -------------------------------------------------

STABILITY = """\
pre10  loop gain at 20 kHz   {a} dB, phase margin  {c} deg at 0.9 MHz
pre20  loop gain at 20 kHz   {b} dB, phase margin  {d} deg at 0.2 MHz
vcm    loop gain at 20 kHz   10.0 dB, phase margin  90.0 deg at 3.5 MHz
"""


@pytest.mark.parametrize("values, gain, margin", [
    ({"a": 30.0, "b": 21.0, "c": 61.0, "d": 97.0}, "loop pre20", "loop pre10"),
    ({"a": 21.0, "b": 30.0, "c": 97.0, "d": 61.0}, "loop pre10", "loop pre20"),
])
def test_stability_detail_names_the_worst_loop_in_both_orders(tmp_path, values, gain, margin):
    path = tmp_path / "post.log"
    path.write_text(STABILITY.format(**values))
    found = crossings.details("stability", path)
    assert found == {"loop_gain": gain, "phase_margin": margin}


@pytest.mark.parametrize("errors, worst", [(("-0.0100", "+0.0900"), "code 1, +0.0900 dB"),
                                          (("-0.0900", "+0.0100"), "code 0, -0.0900 dB")])
def test_step_detail_takes_the_largest_error_of_either_sign(tmp_path, errors, worst):
    path = tmp_path / "post.log"
    path.write_text("code   gain dB   error dB\n"
                    f"   0    -0.010    {errors[0]}\n   1     3.090    {errors[1]}\n")
    assert crossings.details("pga_gain", path)["pga_step"] == worst


def test_verdict_ignores_stretch_rows_but_not_binding_ones():
    stretch = Row("irn_stretch", "at most -122", "-118.9", "dBV", "tt_wcs",
                  "missed on the schematic (stretch)")
    binding = Row("irn", "at most -116", "-118.9", "dBV", "tt_wcs", "met on the schematic")
    assert crossings.verdict(Run(JOB, rows=[binding, stretch])) == "met"
    binding.status = "missed on the schematic"
    assert crossings.verdict(Run(JOB, rows=[stretch, binding])) == "missed"
    binding.status = "not measured"
    assert crossings.verdict(Run(JOB, rows=[binding])) == "missed"


def test_every_job_corner_is_defined():
    corners = crossings.corners()
    assert all(job.corner in corners for job in crossings.jobs())
    assert crossings.reference_of(corners["ss_hot_iref_low"]) == pytest.approx(9e-6)
    assert crossings.reference_of(corners["tt"]) == pytest.approx(10e-6)
