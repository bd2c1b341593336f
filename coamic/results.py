#-------------------------------------------------------------------------------
# results.py            results table of the typical run
#-------------------------------------------------------------------------------
"""Join the tables that `make tt` left for its benches at the typical corner.

`python3 -m coamic.results BENCH ...` prints one line for every row of those benches that a run
without mismatch samples gives, in the order of the benches, and exits with 1 once the table is
printed if a binding row was missed, not measured or not run."""

import sys
import tomllib
from pathlib import Path

RUNS = Path("build/tt")
CONFIG = Path("signoff/coamic.toml")
HEADER = "| Bench | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
PASSED = ("met", "measured")


def spec_rows(config):
    """The [[spec]] entries of a configuration and of the files that it includes."""
    settings = tomllib.loads(Path(config).read_text())
    included = settings.get("include", [])
    rows = []
    for path in [included] if isinstance(included, str) else included:
        rows += spec_rows(path)
    return rows + settings.get("spec", [])


def label(row):
    return (row.get("about") or row["name"]).replace("|", r"\|")


def limits(row):
    words = [f"at least {row['min']:g}"] if "min" in row else []
    words += [f"at most {row['max']:g}"] if "max" in row else []
    return " and ".join(words) or "no limit"


def expected(benches, config=CONFIG):
    """(bench, row) for every row of these benches that has no mismatch samples."""
    rows = [row for row in spec_rows(config) if not row.get("samples")]
    return [(bench, row) for bench in benches for row in rows
            if row["figure"].partition(".")[0] == bench]


def measured(runs=RUNS):
    """{row label: cells of its line} from every table under the runs folder."""
    lines = {}
    for path in sorted(Path(runs).glob("*/spec/table.md")):
        for line in path.read_text().splitlines()[2:]:
            cells = [cell.strip() for cell in line.strip().strip("|").split(" | ")]
            if len(cells) == 8:
                lines[cells[0]] = cells
    return lines


def table(benches, runs=RUNS, config=CONFIG):
    """The lines of the table, and the labels of the binding rows that failed."""
    found = measured(runs)
    lines = [HEADER, "|---" * 9 + "|"]
    failed = []
    for bench, row in expected(benches, config):
        cells = found.get(label(row)) or [label(row), limits(row), "", row.get("unit", ""),
                                          "", "", "", "not run"]
        lines.append(f"| {bench} | " + " | ".join(cells) + " |")
        if not row.get("stretch") and not cells[-1].startswith(PASSED):
            failed.append(f"{row['name']} ({cells[-1]})")
    return lines, failed


def main(benches):
    if not benches:
        print(__doc__, file=sys.stderr)
        return 2
    lines, failed = table(benches)
    print("\n".join(lines))
    if failed:
        print("rows missed, not measured or not run: " + ", ".join(failed))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
