#-------------------------------------------------------------------------------
# logicbench.py         Icarus testbenches of the gain-control logic
#-------------------------------------------------------------------------------
"""Run gain_ctl's testbenches in Icarus Verilog on the RTL and a gate netlist.

    python3 -m coamic.logicbench [--gates NETLIST]
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "gain_ctl.sv"
BENCH = ROOT / "rtl" / "gain_ctl_tb.sv"
RESET_BENCH = ROOT / "rtl" / "gain_ctl_reset_tb.sv"
KIT_VERILOG = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog")

FIGURE = re.compile(r"^(\w+) = (\S+)$")


class BenchError(RuntimeError):
    """A testbench did not compile, did not reach its end or printed no figures."""


def read_figures(text, names):
    """The named integer figures of a testbench's output, each printed once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{name} is printed twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"{name} = {value} is not a count")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no {', '.join(missing)} printed; the testbench did not reach its end")
    return found


# A testbench that does not compile, stops early or prints no figures ends the
# command with a non-zero status, so it is never read as a pass.
def simulate(sources, work, label):
    """Compile and run one testbench; its output, after a clean end."""
    work.mkdir(parents=True, exist_ok=True)
    image = work / f"{label}.vvp"
    log = work / f"{label}.log"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        log.write_text(compiled.stdout + compiled.stderr)
        raise BenchError(f"{label} does not compile; see {log}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    log.write_text(compiled.stderr + ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"{label} stopped with status {ran.returncode}; see {log}")
    return ran.stdout


def run_design(design, sources, work):
    """Both testbenches on one view of the design: failures and unknown outputs."""
    main = read_figures(simulate([*sources, BENCH], work, f"{design}_bench"),
                        ["checks", "failures"])
    reset = read_figures(simulate([*sources, RESET_BENCH], work, f"{design}_reset"),
                         ["points", "failures", "unknown_outputs"])
    if main["checks"] == 0 or reset["points"] == 0:
        raise BenchError(f"{design}: a testbench checked nothing")
    return {"checks": main["checks"], "points": reset["points"],
            "failures": main["failures"] + reset["failures"],
            "unknown_outputs": reset["unknown_outputs"]}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m coamic.logicbench")
    parser.add_argument("--gates", type=Path, help="gate-level netlist of kit cells")
    arguments = parser.parse_args(argv)
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))

    views = [("rtl", [RTL])]
    if arguments.gates:
        kit = Path(os.environ["PDK_ROOT"]) / KIT_VERILOG
        views.append(("gates", [kit / "sg13g2_stdcell.v", kit / "sg13g2_udp.v", arguments.gates]))

    try:
        for design, sources in views:
            for source in sources:
                if not Path(source).is_file():
                    raise BenchError(f"{design}: {source} is missing")
            figures = run_design(design, sources, work)
            print(f"{design}: {figures['checks']} checks, {figures['points']} reset points")
            print(f"failures = {figures['failures']}")
            print(f"unknown_outputs = {figures['unknown_outputs']}")
    except (BenchError, OSError, KeyError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
