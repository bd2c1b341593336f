#-------------------------------------------------------------------------------
# records.py            supply rejection, start-up and distortion figures
#-------------------------------------------------------------------------------
"""Figures of the datasheet that are not rows of the specification.

`python3 -m coamic.records psrr|startup|thd_level|thd_1khz|thd_10khz` runs in a bench's folder
and prints its figures.
`python3 -m coamic.records report FOLDER OUTPUT` writes the table of `make records`."""

import math
import re
import sys
from pathlib import Path

import numpy as np

from . import measure
from .post import (BenchError, _differential, _folder, _plots, _vector, _supply, dc_check,
                   distortion, figure, note)

SETTINGS = (("20 dB + 21 dB", 41.0), ("10 dB + 0 dB", 10.0))
RIPPLE_HZ = (217.0, 1e3)
SETTLED_V = 5e-3
THD_PLOT = "thd_level_tt.png"


# ------------------------------------------------------------------------------
# Supply rejection
# ------------------------------------------------------------------------------

def _differential_gain(plot, f):
    freq = np.real(_vector(plot, "frequency"))
    out = _vector(plot, "v(xboard.outp)") - _vector(plot, "v(xboard.outn)")
    magnitude = np.interp(math.log(f), np.log(freq), np.abs(out))
    return 20 * math.log10(magnitude)


def psrr(folder):
    """Supply gain to the differential output, and its ratio to the signal gain."""
    plots = _plots(folder / "psrr.raw", "ac", 4)
    for index, (label, _) in enumerate(SETTINGS):
        signal, supply = plots[2 * index], plots[2 * index + 1]
        tag = "high" if index == 0 else "low"
        for f in RIPPLE_HZ:
            gain = _differential_gain(signal, f)
            leak = _differential_gain(supply, f)
            note(f"{label} at {f:.0f} Hz: signal {gain:.2f} dB, supply {leak:.2f} dB")
            figure(f"supply_gain_{tag}_{f:.0f}hz_db", leak, 2)
            figure(f"psrr_{tag}_{f:.0f}hz_db", gain - leak, 2)


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

def settle_time(time, errors, tolerance):
    """Last time at which any error is outside the tolerance; the record must end inside it."""
    outside = np.zeros_like(time, dtype=bool)
    for error in errors:
        outside |= np.abs(error) > tolerance
    if outside[-1]:
        raise BenchError("the record ends before the chain has settled")
    if not outside.any():
        return float(time[0])
    return float(time[np.nonzero(outside)[0][-1] + 1])


def startup(folder):
    """Time from the start of the supply ramp until VCM, RET, PREOUT, OUTN and OUTP settle."""
    plot = _plots(folder / "startup.raw", "transient")[-1]
    time = np.real(_vector(plot, "time"))
    vcm = np.real(_vector(plot, "v(xboard.xdut.vcm)"))
    errors = [vcm - 0.375 * _supply()]
    for node in ("ret", "preout", "outn", "outp"):
        errors.append(np.real(_vector(plot, f"v(xboard.{node})")) - vcm)
    for node, error in zip(("vcm", "ret", "preout", "outn", "outp"), errors):
        note(f"{node:7s} settles at {settle_time(time, [error], SETTLED_V):.3f} s")
    figure("startup_s", settle_time(time, errors, SETTLED_V), 3)


# ------------------------------------------------------------------------------
# Distortion against level
# ------------------------------------------------------------------------------

PEAKS_V = (0.05, 0.1, 0.2, 0.4, 0.5, 0.6)


def thd_level(folder):
    """THD of the last four periods at each differential output peak of the sweep."""
    plots = _plots(folder / "thd_level.raw", "transient", len(PEAKS_V))
    for peak, plot in zip(PEAKS_V, plots):
        amplitude, total, second, third = distortion(*_differential(plot), 1e3)
        note(f"{2 * peak:.1f} Vpp: fundamental {2 * amplitude[0]:.4f} Vpp, THD {total:.2f} dB, "
             f"HD2 {second:.2f} dB, HD3 {third:.2f} dB")
        figure(f"thd_{round(2000 * peak)}mvpp_db", total, 2)


# ------------------------------------------------------------------------------
# Distortion at the lowest and highest gain
# ------------------------------------------------------------------------------

def thd_settings(folder, name, fundamental):
    """THD at 0.8 Vpp differential, one plot a setting, highest gain first."""
    plots = _plots(folder / f"{name}.raw", "transient", len(SETTINGS))
    khz = round(fundamental / 1e3)
    for index, ((label, _), plot) in enumerate(zip(SETTINGS, plots)):
        tag = "high" if index == 0 else "low"
        dc_check(plot)
        amplitude, total, second, third = distortion(*_differential(plot), fundamental)
        note(f"{label} at {khz} kHz: fundamental {2 * amplitude[0]:.4f} Vpp, THD {total:.2f} dB, "
             f"HD2 {second:.2f} dB, HD3 {third:.2f} dB")
        figure(f"thd_{tag}_{khz}khz_db", total, 2)


def thd_1khz(folder):
    thd_settings(folder, "thd_1khz", 1e3)


def thd_10khz(folder):
    thd_settings(folder, "thd_10khz", 10e3)


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

SUMMARY = re.compile(r"^(\w+) (\w+): (.+)$")
ITEM = re.compile(r"^(\w+)=([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)$")


def read_figures(path):
    """The figures of the summary line that `signoff sim` prints first: BENCH CORNER: a=1, b=2."""
    lines = Path(path).read_text().splitlines()
    match = SUMMARY.match(lines[0]) if lines else None
    if not match:
        raise BenchError(f"{path}: no summary line")
    figures = {}
    for item in match.group(3).split(", "):
        figure_match = ITEM.match(item)
        if not figure_match:
            raise BenchError(f"{path}: {item!r} is not a figure")
        figures[figure_match.group(1)] = float(figure_match.group(2))
    return figures


CHANGES = ("fullscale", "small")
UNITS = {"s": "s", "db": "dB", "us": "us", "deg": "deg"}


def read_post(folder):
    """Figures that the post of a run printed, each name with its values in order."""
    logs = sorted(Path(folder).glob("spec/*/*/post.log"))
    if len(logs) != 1:
        raise BenchError(f"{folder}: {len(logs)} post logs, one expected")
    figures = {}
    for line in logs[0].read_text().splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            try:
                figures.setdefault(name, []).append(float(value))
            except ValueError:
                raise BenchError(f"{logs[0]}: {line!r} is not a figure") from None
    return figures


def change_figures(folder, tone):
    """Time and phase of the chain bench's two gain changes after the output's crossing."""
    figures = read_post(folder)
    delays, phases = figures.get("change_us", []), figures.get("change_deg", [])
    if len(delays) != len(CHANGES) or len(phases) != len(CHANGES):
        raise BenchError(f"{folder}: {len(delays)} changes, {len(CHANGES)} expected")
    khz = round(float(tone) / 1e3)
    named = {}
    for change, delay, phase in zip(CHANGES, delays, phases):
        named[f"change_{change}_{khz}khz_us"] = delay
        named[f"change_{change}_{khz}khz_deg"] = phase
    return named


def report(folder, output):
    folder = Path(folder)
    commit = (folder / "commit").read_text().strip()
    runs = sorted(path for path in folder.glob("*.log"))
    if not runs:
        raise BenchError(f"{folder}: no runs")
    lines = [
        "..",
        "   Generated by `make records` (coamic/records.py); do not edit.",
        "",
        f"The figures below come from `make records` at commit {commit}, on the schematic chain",
        "with the extracted preamp core. Supply gain is from VDD to OUTP minus OUTN, and supply",
        "rejection is the signal gain less the supply gain, at the same setting. THD is taken at",
        "0.8 Vpp differential output, at 10 dB + 0 dB (low) and 20 dB + 21 dB (high). The",
        "chain bench, with the logic acting, gives the time and phase of its full-scale change",
        "and of its change 20 dB below full scale (3 mV of comparator offset) after the nearest",
        "crossing of OUTN, with 1 kHz and 5 kHz tones.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Figure",
        "     - Value",
    ]
    for path in runs:
        corner, bench = path.stem.split(".")
        try:
            if bench.startswith("chain_"):
                figures = change_figures(folder / path.stem, bench.partition("_")[2])
            else:
                figures = read_figures(path)
        except BenchError:
            lines += [f"   * - {corner}", f"     - {bench}", "     - not measured, the run failed"]
            continue
        for name, value in figures.items():
            unit = UNITS[name.rpartition("_")[2]]
            lines += [f"   * - {corner}", f"     - {name}", f"     - {value:.3g} {unit}"]
    thd_log = folder / "tt.thd_level.log"
    if thd_log.is_file():
        try:
            plot_thd(read_figures(thd_log), Path(output).parent / THD_PLOT, commit)
        except BenchError:
            pass
        else:
            lines += ["", "The curve below shows THD at 1 kHz against the differential output level "
                      "at 20 dB + 21 dB and tt.", "", f".. image:: {THD_PLOT}"]
    Path(output).write_text("\n".join(lines) + "\n")


def plot_thd(figures, path, commit):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    levels = [2 * peak for peak in PEAKS_V]
    values = [figures[f"thd_{round(2000 * peak)}mvpp_db"] for peak in PEAKS_V]
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.semilogx(levels, values, "o-")
    axes.axhline(-80, color="grey", lw=0.8)
    axes.set_xlabel("differential output (Vpp)")
    axes.set_ylabel("THD (dB)")
    axes.set_title(f"1 kHz, 20 dB + 21 dB, tt, thd_level bench, {commit}")
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def main(argv):
    if len(argv) == 2 and argv[1] in ("psrr", "startup", "thd_level", "thd_1khz", "thd_10khz"):
        globals()[argv[1]](_folder())
        return 0
    if len(argv) == 4 and argv[1] == "report":
        report(argv[2], argv[3])
        return 0
    print(__doc__, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
