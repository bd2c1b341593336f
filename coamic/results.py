#-------------------------------------------------------------------------------
# results.py            results table of the typical run
#-------------------------------------------------------------------------------
"""Join the tables that `signoff sim` left for each bench at the typical corner."""

import sys
from pathlib import Path

BUILD = Path("build/signoff")


def table(bench):
    path = BUILD / f"coamic.sim.{bench}" / "spec" / "table.md"
    if not path.is_file():
        raise FileNotFoundError(f"{path}: bench {bench} has not run")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise ValueError(f"{path}: no rows")
    return lines[0], lines[2:]


def main(benches):
    header = None
    body = []
    for bench in benches:
        head, rows = table(bench)
        header = header or head
        body += [f"| {bench} {row}" for row in rows]
    print(f"| Bench {header}")
    print("|---" * (header.count("|")) + "|")
    print("\n".join(body))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
