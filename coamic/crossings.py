#-------------------------------------------------------------------------------
# crossings.py          runs and report of the range crossings
#-------------------------------------------------------------------------------
"""The bench runs of `make crossings`, and doc/crossings.rst from what they left.

`python3 -m coamic.crossings jobs` prints one run a line (corner, bench, samples).
`python3 -m coamic.crossings report FOLDER OUTPUT` reads the runs in FOLDER and writes OUTPUT.
Every verdict is the one that `signoff sim` wrote in the run's table.md."""

import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

CONFIG = Path("crossings/crossings.toml")
LIMITS = Path("signoff/coamic.limits.toml")
DEFAULT_IREF = 10e-6

# ------------------------------------------------------------------------------
# Plan
# ------------------------------------------------------------------------------

EVERY = ("stability", "noise", "pga_gain", "gains")

CROSSINGS = (
    ("ss_cold_bcs",       EVERY + ("thd",), "phase margin, with the MIM capacitors fast"),
    ("ss_hot_bcs",        EVERY + ("thd",), "distortion into the lower feedback resistance"),
    ("ff_hot_wcs",        EVERY + ("thd",), "loop gain and distortion, with the MIM capacitors slow"),
    ("ff_cold_wcs",       EVERY,            "loop gain at the lowest gm per current"),
    ("ff_cold_low",       EVERY + ("thd",), "phase margin at the highest crossover, and swing at 1.08 V"),
    ("ff_hot_low",        EVERY,            "distortion and leakage at 1.08 V"),
    ("ff_hot_mid",        EVERY + ("thd",), "distortion where HD2 and HD3 of the output stages trade"),
    ("tt_bcs",            EVERY,            "typical transistors against fast passives"),
    ("tt_wcs",            EVERY,            "typical transistors against slow passives"),
    ("ss_hot_iref_low",   EVERY + ("thd",), "noise and loop gain with 10 % less bias"),
    ("ss_cold_iref_high", EVERY + ("thd",), "headroom with 10 % more bias"),
    ("ff_cold_iref_high", EVERY,            "phase margin with 10 % more bias"),
)

# THD over fixed-seed mismatch samples at the two locked hot corners, and at
# ff_hot_low, where the output stages' HD3 leads.
MISMATCH = (
    ("ss_hot",     "thd", 5, "distortion over mismatch, slow and hot"),
    ("ff_hot",     "thd", 5, "distortion over mismatch, fast and hot"),
    ("ff_hot_low", "thd", 5, "distortion over mismatch at 1.08 V"),
)


@dataclass
class Job:
    corner: str
    bench: str
    samples: int = 0

    @property
    def folder_name(self):
        return f"{self.corner}.{self.bench}"


def jobs():
    """Every run, the longest first, so that three at a time finish close together."""
    found = [Job(corner, bench, samples) for corner, bench, samples, _ in MISMATCH]
    found += [Job(corner, "thd") for corner, benches, _ in CROSSINGS if "thd" in benches]
    found += [Job(corner, bench) for corner, benches, _ in CROSSINGS
              for bench in benches if bench != "thd"]
    return found


def threats():
    return {corner: text for corner, _, _, text in MISMATCH} | {
        corner: text for corner, _, text in CROSSINGS}


# ------------------------------------------------------------------------------
# Reading a run
# ------------------------------------------------------------------------------

class RunError(RuntimeError):
    """A run's files are missing or do not read as `signoff sim` writes them."""


@dataclass
class Row:
    name: str
    limit: str
    worst: str
    unit: str
    where: str
    status: str


@dataclass
class Run:
    job: Job
    exit_status: int = None
    wall_seconds: float = None
    rows: list = field(default_factory=list)
    analysis_seconds: float = 0.0
    simulations: int = 0
    references: list = field(default_factory=list)
    details: dict = field(default_factory=dict)
    problem: str = ""
    rerun: str = ""


def about_to_name(limits_path=LIMITS):
    """The rows' about texts, which table.md prints, mapped to the rows' names."""
    with open(limits_path, "rb") as stream:
        limits = tomllib.load(stream)
    return {(row.get("about") or row["name"]): row["name"] for row in limits.get("spec", [])}


def read_table(path, names):
    """Rows of a table.md that `signoff sim` wrote, with the verdict as it printed it."""
    if not path.is_file():
        raise RunError(f"{path}: missing")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip().startswith("|")]
    if len(lines) < 3 or not lines[1].startswith("|---"):
        raise RunError(f"{path}: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if header != ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]:
        raise RunError(f"{path}: unknown header {header}")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line.strip("|"))]
        if len(cells) != 8:
            raise RunError(f"{path}: row of {len(cells)} cells: {line}")
        about = cells[0].replace(r"\|", "|")
        if about not in names:
            raise RunError(f"{path}: row {about!r} is not a row of {LIMITS}")
        rows.append(Row(names[about], cells[1], cells[2], cells[3], cells[4], cells[7]))
    return rows


REFERENCE = re.compile(r"^reference current\s+(\S+)\s+A\s*$", re.M)
ANALYSIS = re.compile(r"^Total analysis time \(seconds\)\s*=\s*(\S+)", re.M)


def read_log(path):
    """Reference current and analysis CPU time that one simulation's run.log holds."""
    if not path.is_file():
        raise RunError(f"{path}: missing")
    text = path.read_text(errors="replace")
    references = [float(value) for value in REFERENCE.findall(text)]
    times = [float(value) for value in ANALYSIS.findall(text)]
    if len(references) != 1:
        raise RunError(f"{path}: {len(references)} reference current lines, expected 1")
    return references[0], sum(times)


def read_timing(path):
    """Exit status and wall seconds, written as two integers after each run."""
    if not path.is_file():
        raise RunError(f"{path}: missing")
    words = path.read_text().split()
    if len(words) != 2 or not all(word.lstrip("-").isdigit() for word in words):
        raise RunError(f"{path}: expected the exit status and the seconds, got {words}")
    return int(words[0]), float(words[1])


LOOP = re.compile(r"^(\w+)\s+loop gain at 20 kHz\s+(\S+) dB, phase margin\s+(\S+) deg", re.M)
HARMONIC = re.compile(r"^(hd[23])_db = (\S+)", re.M)
CODE = re.compile(r"^\s*(\d)\s+\S+\s+([-+]\d\S*)\s*$", re.M)
SETTING = re.compile(r"^\s*(\d+ \+\s*\d+ dB)\s+\S+\s+\S+\s+([-+]\d\S*)\s*$", re.M)
SHARE = re.compile(r"^(\w+)\s+\S+ V2 at the input,\s+(\S+) %", re.M)


def _worst(pairs, key):
    return min(pairs, key=key) if pairs else None


def details(bench, post_log):
    """Where in a run each row's worst figure sits, read from the post's own notes."""
    if not post_log.is_file():
        return {}
    text = post_log.read_text(errors="replace")
    if bench == "stability":
        loops = LOOP.findall(text)
        gain = _worst([loop for loop in loops if loop[0] != "vcm"], lambda loop: float(loop[1]))
        margin = _worst(loops, lambda loop: float(loop[2]))
        return {"loop_gain": f"loop {gain[0]}" if gain else "",
                "phase_margin": f"loop {margin[0]}" if margin else ""}
    if bench == "thd":
        text = ", ".join(f"{name.upper()} {value} dB" for name, value in HARMONIC.findall(text))
        return {"thd": text, "thd_mismatch": text}
    if bench == "pga_gain":
        code = _worst(CODE.findall(text), lambda pair: -abs(float(pair[1])))
        text = f"code {code[0]}, {code[1]} dB" if code else ""
        return {"pga_step": text, "pga_step_mismatch": text}
    if bench == "gains":
        setting = _worst(SETTING.findall(text), lambda pair: -abs(float(pair[1])))
        return {"function_tt": f"{setting[0]}, {setting[1]} dB" if setting else ""}
    if bench == "noise":
        shares = sorted(SHARE.findall(text), key=lambda pair: -float(pair[1]))[:2]
        text = ", ".join(f"{name} {share} %" for name, share in shares)
        return {"irn": text, "irn_stretch": text, "irn_a_stretch": text}
    return {}


def folder_of(where):
    """The simulation folder that signoff names after a row's where (corner, sample)."""
    return re.sub(r"[^\w.+-]", "_", where)


def read_run(folder, job, names, iref):
    run = Run(job)
    base = folder / job.folder_name
    rerun = folder / f"{job.folder_name}.rerun"
    if rerun.is_file():
        run.rerun = rerun.read_text().strip()
    try:
        run.exit_status, run.wall_seconds = read_timing(folder / f"{job.folder_name}.time")
        run.rows = read_table(base / "spec" / "table.md", names)
        simulations = sorted((base / "spec" / job.bench).glob(f"{job.corner}*"))
        if not simulations:
            raise RunError(f"{base}: no simulation folder of {job.bench} at {job.corner}")
        for simulation in simulations:
            reference, seconds = read_log(simulation / "run.log")
            run.references.append(reference)
            run.analysis_seconds += seconds
            run.simulations += 1
            run.details[simulation.name] = details(job.bench, simulation / "post.log")
    except RunError as error:
        run.problem = str(error)
        return run
    if any(not math.isclose(reference, iref, rel_tol=1e-6) for reference in run.references):
        run.problem = (f"the reference source held {sorted(set(run.references))} A "
                       f"where the corner sets {iref} A")
    elif run.exit_status != 0 and _binding_met(run):
        run.problem = f"signoff sim exited with status {run.exit_status}"
    return run


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

def corners(config=CONFIG, limits=LIMITS):
    found = {}
    for path in (limits, config):
        with open(path, "rb") as stream:
            for corner in tomllib.load(stream).get("corner", []):
                found[corner["name"]] = corner
    return found


def passives(corner):
    parts = {corner.get(part, "typ") for part in ("res", "cap", "hbt")}
    return parts.pop() if len(parts) == 1 else "/".join(corner.get(part, "typ")
                                                          for part in ("res", "cap", "hbt"))


def reference_of(corner):
    return float(corner.get("params", {}).get("iref", DEFAULT_IREF))


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def list_table(intro, widths, header, rows):
    lines = [intro, "", ".. list-table::", "   :header-rows: 1",
             "   :widths: " + " ".join(str(width) for width in widths), ""]
    for row in [header, *rows]:
        for index, cell in enumerate(row):
            lines.append(("   * - " if index == 0 else "     - ") + (str(cell) or " "))
    return lines + [""]


def title(text, mark):
    return [text, mark * len(text), ""]


def _binding_met(run):
    binding = [row for row in run.rows if "stretch" not in row.status]
    return bool(binding) and all(row.status.startswith("met") for row in binding)


def verdict(run):
    """Short word for a run: met, missed, invalid (its setup or logs are wrong) or did not run."""
    if not run.rows:
        return "did not run"
    if not _binding_met(run):
        return "missed"
    return "invalid" if run.problem else "met"


def report(runs, corner_table, commit, elapsed=None):
    lines = ["..  Generated by coamic/crossings.py (python3 -m coamic.crossings report) from the",
             "    runs of make crossings. Change the generator or rerun the target, not this file.",
             "", "=" * 23, "coamic range crossings", "=" * 23, ""]
    lines += ["The chain is signed off at four locked corners. The corners below cross the",
              "specification's ranges in the ways that the locked ones leave out, and each bench",
              "runs once at each of them, outside CI. Every figure comes from ``make crossings`` on",
              f"commit {commit}, with pre_ota and pre_fb from their netlists extracted by Magic",
              "(capacitance only) and every other cell from its schematic netlist with estimated",
              "wire loads. None comes from a model. Each verdict is the one that",
              "``signoff sim`` printed against the specification's limit.", ""]

    lines += title("1. Crossings", "=")
    threat = threats()
    used = list(dict.fromkeys(run.job.corner for run in runs))
    rows = []
    for name in used:
        corner = corner_table[name]
        rows.append([name, corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C",
                     passives(corner), f"{1e6 * reference_of(corner):g} uA", threat.get(name, "")])
    lines += list_table("The crossings, and the corners of the mismatch runs, are set as the "
                        "table below shows.",
                        [14, 7, 8, 10, 9, 8, 44],
                        ["Corner", "Process", "Supply", "Temperature", "Passives", "IREF",
                         "Threat"], rows)

    lines += title("2. Results", "=")
    rows = []
    for run in runs:
        samples = f", {run.job.samples} samples" if run.job.samples else ""
        label = f"{run.job.corner}{samples}"
        if run.problem:
            rows.append([label, run.job.bench, "", "", "", run.problem, verdict(run)])
        for row in run.rows:
            detail = run.details.get(folder_of(row.where), {}).get(row.name, "")
            if run.job.samples and row.where != run.job.corner:
                detail = ", ".join(filter(None, [row.where, detail]))
            rows.append([label, run.job.bench, row.name, row.limit,
                         f"{row.worst} {row.unit}".strip(), detail, row.status])
    lines += list_table("The worst figure of every row that each run judged is listed below. "
                        "The row function_tt is bound to tt alone, and it is given at the "
                        "crossings against the same limit. Stretch rows gate nothing.",
                        [16, 9, 14, 11, 11, 24, 15],
                        ["Crossing", "Bench", "Row", "Limit", "Worst", "Detail", "Status"], rows)
    missed = [run for run in runs if verdict(run) != "met"]
    if missed:
        lines += ["The runs below missed a binding row, are invalid or did not run."]
        lines += [""] + [f"- {run.job.folder_name}: {verdict(run)}" for run in missed] + [""]
    else:
        lines += ["Every binding row was met at every crossing.", ""]

    reruns = [run for run in runs if run.rerun]
    if reruns:
        lines += ["The runs below were repeated alone after the whole target, at the commit given, "
                  "and their figures above come from the repeat."]
        lines += [""] + [f"- {run.job.folder_name}: {run.rerun}" for run in reruns] + [""]

    lines += title("3. Run times", "=")
    rows = [[run.job.corner, run.job.bench, run.simulations or "",
             f"{run.analysis_seconds:.0f}" if run.simulations else "",
             f"{run.wall_seconds:.0f}" if run.wall_seconds is not None else ""] for run in runs]
    total = sum(run.wall_seconds or 0 for run in runs)
    lines += list_table("Each run used one ngspice thread, and three ran at a time. The analysis "
                        "time is ngspice's own CPU time, summed over the run's simulations.",
                        [20, 12, 12, 16, 14],
                        ["Corner", "Bench", "Simulations", "Analysis (s)", "Wall (s)"], rows)
    lines += [f"The runs took {total / 60:.0f} minutes of wall time one after another"
              + (f", and the whole target {elapsed / 60:.0f} minutes." if elapsed else "."), ""]
    return "\n".join(lines)


def elapsed(folder):
    """Seconds between the start and the end of the runs, if the target wrote both."""
    try:
        start, end = (int((folder / name).read_text()) for name in ("started", "finished"))
    except (OSError, ValueError):
        return None
    return end - start


def main(argv):
    if len(argv) == 2 and argv[1] == "jobs":
        for job in jobs():
            print(job.corner, job.bench, job.samples)
        return 0
    if len(argv) != 4 or argv[1] != "report":
        print("usage: python3 -m coamic.crossings jobs | report FOLDER OUTPUT", file=sys.stderr)
        return 2
    folder, output = Path(argv[2]), Path(argv[3])
    names = about_to_name()
    corner_table = corners()
    commit_file = folder / "commit"
    commit = commit_file.read_text().strip() if commit_file.is_file() else "unknown"
    runs = [read_run(folder, job, names, reference_of(corner_table[job.corner])) for job in jobs()]
    output.write_text(report(runs, corner_table, commit, elapsed(folder)))
    failed = [run for run in runs if verdict(run) != "met"]
    for run in runs:
        print(f"{run.job.folder_name:28s} {verdict(run)}" + (f": {run.problem}" if run.problem else ""))
    print(f"wrote {output}; {len(failed)} of {len(runs)} runs missed a row, are invalid or did not run")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
