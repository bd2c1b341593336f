#-------------------------------------------------------------------------------
# flowbench.py          slack and violations of the routed gain_ctl
#-------------------------------------------------------------------------------
"""Slack at the slow and fast corners and route violations of the routed gain_ctl.

    python3 -m coamic.flowbench
"""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "ihp-sg13g2" / "gain_ctl" / "base"
LOGS = WORK / "logs" / "ihp-sg13g2" / "gain_ctl" / "base"
REPORT_TCL = ROOT / "flow" / "report.tcl"
SDC = ROOT / "flow" / "constraint.sdc"

# The platform's SLOW_LIB_FILES and FAST_LIB_FILES, as flow/config.mk takes them.
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class ReportError(RuntimeError):
    """A flow report is missing, incomplete or not in the expected form."""


def read_session(text):
    """Endpoints, worst setup and hold slack (ns) and antenna nets of one session."""
    if re.search(r"^Warning: There (are|is) \d+ .*(unconstrained|missing)", text, re.MULTILINE):
        raise ReportError("check_setup finds unconstrained paths or missing delays")
    patterns = {
        "endpoints": r"^endpoints (\d+)$",
        "setup": r"^worst setup (\S+)$",
        "hold": r"^worst hold (\S+)$",
        "antenna": r"^antenna nets (\d+)$",
    }
    found = {}
    for name, pattern in patterns.items():
        hits = re.findall(pattern, text, re.MULTILINE)
        if len(hits) != 1:
            raise ReportError(f"the session printed {len(hits)} lines of {name}, not one")
        try:
            found[name] = float(hits[0])
        except ValueError:
            raise ReportError(f"{name} {hits[0]} is not a number") from None
    if found["endpoints"] == 0:
        raise ReportError("no timing endpoint; the design is empty or unconstrained")
    for name in ("setup", "hold"):
        if not math.isfinite(found[name]) or abs(found[name]) > 1e6:
            raise ReportError(f"{name} slack {found[name]} ns: no path was timed")
    return found


def read_route_errors(path):
    """The detailed router's DRC count after its last iteration."""
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ReportError(f"{path}: {error}") from None
    value = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(value, int) or value < 0:
        raise ReportError(f"{path}: no detailed-route DRC count")
    return value


def read_cells(path):
    """Standard-cell count and area (um2) of the final design."""
    try:
        metrics = json.loads(Path(path).read_text())
        return (int(metrics["finish__design__instance__count__stdcell"]),
                float(metrics["finish__design__instance__area__stdcell"]))
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ReportError(f"{path}: no cell count or area ({error})") from None


# OpenSTA in one OpenROAD session a corner, on the final database and SPEF with
# that corner's Liberty and the flow's SDC, which holds the 5 % derate.
def run_session(corner, work):
    library = Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2" / "lib" / CORNERS[corner]
    inputs = {"FINAL_ODB": RESULTS / "6_final.odb", "FINAL_SPEF": RESULTS / "6_final.spef",
              "FLOW_SDC": SDC, "CORNER_LIB": library}
    for path in inputs.values():
        if not Path(path).is_file():
            raise ReportError(f"{path} is missing; run make flow")
    environment = dict(os.environ, **{name: str(path) for name, path in inputs.items()})
    session = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(REPORT_TCL)],
                             capture_output=True, text=True, env=environment)
    log = work / f"sta_{corner}.log"
    log.write_text(session.stdout + session.stderr)
    if session.returncode != 0:
        raise ReportError(f"OpenROAD stopped with status {session.returncode}; see {log}")
    return read_session(session.stdout)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", WORK))
    work.mkdir(parents=True, exist_ok=True)
    try:
        antenna = set()
        for corner in CORNERS:
            figures = run_session(corner, work)
            antenna.add(int(figures["antenna"]))
            print(f"{corner}: {int(figures['endpoints'])} endpoints")
            print(f"setup_slack_ns = {figures['setup']:.3f}")
            print(f"hold_slack_ns = {figures['hold']:.3f}")
        route_errors = read_route_errors(LOGS / "5_2_route.json")
        cells, area = read_cells(LOGS / "6_report.json")
    except (ReportError, OSError, KeyError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"detailed-route DRC {route_errors}, antenna nets {max(antenna)}")
    print(f"route_violations = {route_errors + max(antenna)}")
    print(f"cells = {cells}")
    print(f"cell_area_um2 = {area:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
