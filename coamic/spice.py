#-------------------------------------------------------------------------------
# spice.py              ngspice runs at a named kit corner
#-------------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

PDK = "ihp-sg13g2"


class SpiceError(RuntimeError):
    """ngspice failed, reported an error or left an expected output out."""


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name: str
    mos: str
    res: str
    cap: str
    vdd: float
    temp: float


CORNERS = {
    "tt":      Corner("tt",      "mos_tt", "res_typ", "cap_typ", 1.20,  27.0),
    "ss_cold": Corner("ss_cold", "mos_ss", "res_wcs", "cap_wcs", 1.08, -20.0),
    "ss_hot":  Corner("ss_hot",  "mos_ss", "res_wcs", "cap_wcs", 1.08,  85.0),
    "ff_hot":  Corner("ff_hot",  "mos_ff", "res_bcs", "cap_bcs", 1.32,  85.0),
}


def corner(name):
    try:
        return CORNERS[name]
    except KeyError:
        raise SpiceError(f"unknown corner {name!r} (known: {', '.join(CORNERS)})") from None


def pdk_root():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    if not (root / PDK).is_dir():
        raise SpiceError(f"{root / PDK}: kit not found (set PDK_ROOT)")
    return root


def models_dir():
    return pdk_root() / PDK / "libs.tech" / "ngspice" / "models"


def header(name):
    """Model, temperature and supply lines of a corner, built from the kit."""
    c = corner(name)
    models = models_dir()
    return "\n".join([
        f"* corner {c.name}",
        f".lib {models / 'cornerMOSlv.lib'} {c.mos}",
        f".lib {models / 'cornerMOShv.lib'} {c.mos}",
        f".lib {models / 'cornerRES.lib'} {c.res}",
        f".lib {models / 'cornerCAP.lib'} {c.cap}",
        ".option seed=1",
        f".temp {c.temp:g}",
        f".param vdd={c.vdd:g}",
        "",
    ])


def deck(title, corner_name, body):
    """A whole deck: title line, corner header, then the body."""
    return f"* {title}\n{header(corner_name)}{body.rstrip()}\n.end\n"


# ------------------------------------------------------------------------------
# Running
# ------------------------------------------------------------------------------

# Lines that ngspice prints for a failed analysis or a bad netlist. It keeps its exit
# status at zero for most of them in batch mode, so the log must be read. A failed gmin
# step is not listed, because source stepping may still find the operating point, but a
# failed source step is, because ngspice then falls back to a transient operating point.
_FAILURES = re.compile(
    r"error|aborted|timestep too small|singular matrix|no convergence|"
    r"no such vector|unknown subckt|unknown model|could not find|cannot open|"
    r"iteration limit reached|source stepping failed|transient op started",
    re.IGNORECASE)


def prepare(workdir):
    """Work folder with the kit's .spiceinit, limited to one thread."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    source = pdk_root() / PDK / "libs.tech" / "ngspice" / ".spiceinit"
    if not source.is_file():
        raise SpiceError(f"{source}: kit .spiceinit not found")
    text = source.read_text()
    (workdir / ".spiceinit").write_text(text.rstrip() + "\nset num_threads=1\n")
    return workdir


def run(text, workdir, name="deck", outputs=(), benign=None):
    """Run one deck in batch mode and return its log.

    outputs are file names, relative to workdir, that the deck must write. benign is a
    pattern of log lines that the caller accepts although they match a failure."""
    workdir = prepare(workdir)
    path = workdir / f"{name}.sp"
    path.write_text(text)
    for output in outputs:
        (workdir / output).unlink(missing_ok=True)
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on the PATH")

    env = dict(os.environ, PDK=PDK, PDK_ROOT=str(pdk_root()), OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, env=env,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(log)

    if result.returncode != 0:
        raise SpiceError(f"{path}: ngspice exited with {result.returncode}\n{_tail(log)}")
    failures = [line for line in log.splitlines()
                if _FAILURES.search(line) and not (benign and re.search(benign, line))]
    if failures:
        raise SpiceError(f"{path}: ngspice reported\n" + "\n".join(failures[:10]))
    missing = [output for output in outputs if not (workdir / output).is_file()]
    if missing:
        raise SpiceError(f"{path}: no output {', '.join(missing)}\n{_tail(log)}")
    return log


def _tail(log, lines=20):
    return "\n".join(log.splitlines()[-lines:])
