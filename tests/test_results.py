#-------------------------------------------------------------------------------
# test_results.py       results table of the typical run
#-------------------------------------------------------------------------------
from coamic import results

LIMITS = """
[[spec]]
name = "irn"
figure = "noise.irn_dbv"
max = -116
unit = "dBV"
about = "Input-referred noise"

[[spec]]
name = "irn_stretch"
figure = "noise.irn_dbv"
max = -122
unit = "dBV"
stretch = true
about = "Input-referred noise (stretch)"

[[spec]]
name = "thd_mismatch"
figure = "thd.thd_db"
max = -80
samples = 5
about = "THD over mismatch samples"

[[spec]]
name = "function"
figure = "chain.gain_error_db"
max = 0.5
unit = "dB"
about = "Gain change | logic acting"
"""

NOISE_TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Input-referred noise | at most -116 | -118.88 | dBV | tt | -118.88 | -118.88 | met on the schematic |
| Input-referred noise (stretch) | at most -122 | -118.88 | dBV | tt | -118.88 | -118.88 | missed on the schematic (stretch) |
"""


def setup(tmp_path, chain_status=None):
    tmp_path.mkdir(parents=True, exist_ok=True)
    (tmp_path / "limits.toml").write_text(LIMITS)
    config = tmp_path / "coamic.toml"
    config.write_text(f'include = "{tmp_path / "limits.toml"}"\n')
    runs = tmp_path / "tt"
    (runs / "plain" / "spec").mkdir(parents=True)
    (runs / "plain" / "spec" / "table.md").write_text(NOISE_TABLE)
    if chain_status:
        (runs / "logic" / "spec").mkdir(parents=True)
        (runs / "logic" / "spec" / "table.md").write_text(
            NOISE_TABLE.splitlines()[0] + "\n" + NOISE_TABLE.splitlines()[1] + "\n"
            + rf"| Gain change \| logic acting | at most 0.5 | 0.61 | dB | tt | 0.02 | 0.61 | {chain_status} |"
            + "\n")
    return runs, config


def test_every_row_met_passes(tmp_path):
    runs, config = setup(tmp_path, "met on the schematic")
    lines, failed = results.table(["noise", "chain"], runs, config)
    assert failed == []
    assert len(lines) == 2 + 3
    assert lines[2].startswith("| noise | Input-referred noise | at most -116 | -118.88 |")
    assert lines[4].startswith(r"| chain | Gain change \| logic acting |")


def test_bench_that_did_not_run_is_printed_and_fails(tmp_path):
    runs, config = setup(tmp_path)
    lines, failed = results.table(["noise", "chain"], runs, config)
    assert lines[-1] == r"| chain | Gain change \| logic acting | at most 0.5 |  | dB |  |  |  | not run |"
    assert failed == ["function (not run)"]


def test_missed_or_unmeasured_row_fails(tmp_path):
    for status in ("missed on the schematic", "not measured"):
        runs, config = setup(tmp_path / status.replace(" ", "_"), status)
        _, failed = results.table(["chain", "noise"], runs, config)
        assert failed == [f"function ({status})"]


def test_rows_with_samples_are_left_out(tmp_path):
    runs, config = setup(tmp_path, "met")
    lines, failed = results.table(["thd"], runs, config)
    assert lines[2:] == [] and failed == []
