#-------------------------------------------------------------------------------
# records.py            supply rejection, start-up and distortion figures
#-------------------------------------------------------------------------------
"""Figures of the datasheet that are not rows of the specification.

`python3 -m coamic.records psrr|startup|thd_level|thd_1khz|thd_10khz|overload|overload_held`
runs in a bench's folder and prints its figures.
`python3 -m coamic.records report FOLDER OUTPUT` writes the table of `make records`."""

import math
import re
import sys
from pathlib import Path

import numpy as np

from . import measure
from .post import (APPLIED_PINS, BenchError, _differential, _folder, _plots, _vector, _supply,
                   dc_check, distortion, figure, level_steps, note, words)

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
# Recovery from overload
# ------------------------------------------------------------------------------

RECOVERY_V = 1e-3
QUIET_S = 0.1e-3
OVERLOAD_RECORDS_S = {"overload": 6.3e-3, "overload_held": 153.2e-3}


def period_means(time, signal, period, ends):
    """Mean of the signal over the whole period that ends at each of the given times."""
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * (signal[1:] + signal[:-1]) / 2)))
    return (np.interp(ends, time, integral) - np.interp(ends - period, time, integral)) / period


def recovery(time, signal, frequency, overload_end, quiet_dc, tolerance=RECOVERY_V):
    """Return time, offset and record length after an overload, in seconds and volts.

    The DC is the mean over one whole tone period, taken at every hundredth of a period from the
    first whole period after the overload to the end of the record. The return time runs from the
    end of the overload to the end of the first period whose DC, and that of every later one, lies
    within the tolerance of the last period's. The last period's DC counts as settled only if it
    lies within the tolerance of the DC before the tone; otherwise the return time is None. The
    offset is the DC of the first whole period after the overload less the DC before the tone."""
    period = 1 / frequency
    first = overload_end + period
    if time[-1] < first + period:
        raise BenchError(f"the record ends {1e3 * (time[-1] - overload_end):.2f} ms after the "
                         "overload, before two whole periods")
    ends = np.arange(first, time[-1], period / 100)
    ends = np.append(ends[ends < time[-1] - 1e-3 * period], time[-1])
    means = period_means(time, signal, period, ends)
    final = means[-1]
    length = float(time[-1] - overload_end)
    offset = float(means[0] - quiet_dc)
    if abs(final - quiet_dc) > tolerance:
        return None, offset, length
    outside = np.nonzero(np.abs(means - final) > tolerance)[0]
    returned = ends[outside[-1] + 1] if len(outside) else ends[0]
    return float(returned - overload_end), offset, length


def overload_run(folder, name, prefix="xboard.", vcm_node="xdut.vcm", logic=False):
    """Return of OUTP - OUTN to its DC after a tone 20 dB above full scale."""
    plot = _plots(folder / f"{name}.raw", "transient")[-1]
    dc_check(plot, prefix, vcm_node)
    time = np.real(_vector(plot, "time"))
    if time[-1] < OVERLOAD_RECORDS_S[name] * (1 - 1e-6):
        raise BenchError(f"the record stops at {1e3 * time[-1]:.3f} ms, before "
                         f"{1e3 * OVERLOAD_RECORDS_S[name]:.1f} ms")
    _, output = _differential(plot, prefix)
    source = np.real(_vector(plot, "v(src)"))
    onset = time[np.nonzero(np.abs(source) > 0)[0][0]]
    steps, frequency = level_steps(time, source)
    if len(steps) != 1:
        raise BenchError(f"{len(steps)} level steps in the source, one expected")
    overload_end = steps[0]
    quiet = (time >= onset - QUIET_S) & (time < onset)
    if np.count_nonzero(quiet) < 10:
        raise BenchError("too few points before the tone for its DC")
    quiet_dc = np.trapezoid(output[quiet], time[quiet]) / (time[quiet][-1] - time[quiet][0])
    if logic:
        code, _ = words(time, [np.real(_vector(plot, f"v({prefix}xdut.{pin})")) for pin in APPLIED_PINS],
                        _supply())
        if np.any(code[time >= onset - QUIET_S] != 15):
            raise BenchError("the logic does not hold 20 dB + 21 dB from before the tone to the end")
    returned, offset, length = recovery(time, output, frequency, overload_end, quiet_dc)
    note(f"tone {frequency:.1f} Hz from {1e3 * onset:.3f} ms, overload until {1e3 * overload_end:.3f} ms, "
         f"DC before the tone {1e3 * quiet_dc:+.3f} mV")
    note(f"DC of the first whole period after the overload {1e3 * offset:+.2f} mV from the DC "
         "before the tone")
    figure("offset_mv", 1e3 * offset, 2)
    figure("record_ms", 1e3 * length, 1)
    if returned is None:
        note(f"the DC has not returned within {1e3 * RECOVERY_V:g} mV by the end of the record: "
             f"recovery more than {1e3 * length:.1f} ms")
    else:
        figure("recovery_ms", 1e3 * returned, 2)


def overload(folder):
    overload_run(folder, "overload", vcm_node="xdut.xa.vcm", logic=True)


def overload_held(folder):
    overload_run(folder, "overload_held")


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
    overloads = {}
    for path in runs:
        corner, bench = path.stem.split(".")
        if bench in OVERLOAD_RECORDS_S:
            try:
                overloads.setdefault(corner, {})[bench] = read_figures(path)
            except BenchError:
                overloads.setdefault(corner, {})[bench] = None
            continue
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
    if overloads:
        lines += overload_table(overloads)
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


def recovery_text(figures):
    if figures is None:
        return "not measured, the run failed"
    if "recovery_ms" in figures:
        return f"{figures['recovery_ms']:.1f} ms"
    return f"more than {figures['record_ms']:.1f} ms"


def overload_table(overloads):
    lines = [
        "",
        "The table below gives the time that OUTP minus OUTN takes to return within 1 mV of its",
        "settled DC after three periods of a 1 kHz tone 20 dB above full scale, followed by a",
        "tone at -40 dBFS, at 20 dB + 21 dB. The DC is the mean over one whole tone period, and",
        "the settled DC is that of the record's last period, which must lie within 1 mV of the",
        "DC before the tone. The time runs from the end of the overload to the end of the first",
        "period from which on the DC stays within 1 mV. The overload bench runs the chain with",
        "its logic acting for 3 ms after the overload, and the overload_held bench runs it with",
        "the code held (the gain pins tied high, no clock) for 150 ms. The offset is the DC of",
        "the first whole period after the overload less the DC before the tone.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Logic acting",
        "     - Code held",
        "     - Offset, logic acting",
        "     - Offset, code held",
    ]
    for corner, runs in overloads.items():
        acting, held = runs.get("overload", None), runs.get("overload_held", None)
        lines += [f"   * - {corner}", f"     - {recovery_text(acting)}",
                  f"     - {recovery_text(held)} (code held)"]
        for figures in (acting, held):
            lines.append(f"     - {figures['offset_mv']:.1f} mV" if figures else "     -")
    return lines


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
    if len(argv) == 2 and argv[1] in ("psrr", "startup", "thd_level", "thd_1khz", "thd_10khz",
                                      "overload", "overload_held"):
        globals()[argv[1]](_folder())
        return 0
    if len(argv) == 4 and argv[1] == "report":
        report(argv[2], argv[3])
        return 0
    print(__doc__, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
