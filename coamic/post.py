#-------------------------------------------------------------------------------
# post.py               figures from the bench output files
#-------------------------------------------------------------------------------
"""Turn what a bench deck wrote into the figures that sign-off judges.

Run as `python3 -m coamic.post BENCH` in the bench's run folder ($SIGNOFF_DIR). Each figure is
printed as `name = value`. Any missing or unreadable output raises, so the run fails."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from . import measure
from .fingers import logical_lines
from .noisefile import RawFileError, noise_spectrum, read_raw


class BenchError(RuntimeError):
    """The bench output cannot give its figures."""


def figure(name, value, digits=4):
    if value is None or not math.isfinite(value):
        raise BenchError(f"{name}: value {value!r} is not a number")
    print(f"{name} = {value:.{digits}f}")


def note(text):
    print(text)


def _folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def _log_interp(freq, values, f):
    return float(np.exp(np.interp(math.log(f), np.log(freq), np.log(values))))


def gain_at_1k(plot):
    """Gain from the source to the output at 1 kHz, from a .noise run's two densities."""
    freq = np.asarray(plot["frequency"], dtype=float)
    gain = np.abs(np.asarray(plot["onoise_spectrum"], dtype=float)) / np.abs(
        np.asarray(plot["inoise_spectrum"], dtype=float))
    return _log_interp(freq, gain, 1e3)


# Flicker parts by their suffix on a device's total: PSP transistors, r3_cmc resistors.
FLICKER_SUFFIXES = ("_flicker", "_body 1/f noise")


def _device_parts(plot, prefix):
    """Thermal and flicker output densities (V2/Hz) of the devices under an instance path.

    A device's total is the vector whose name, with a flicker suffix added, also exists, so
    transistors and rppd resistors count and capacitors do not."""
    names = {}
    for label, column in plot.matching(lambda name: name.startswith(prefix)):
        # PSP lists its flicker source twice, once as zero, so repeated names add up.
        names[label] = names.get(label, 0.0) + np.abs(np.asarray(column, dtype=float)) ** 2
    parts = [(label, label + suffix) for label in names for suffix in FLICKER_SUFFIXES
             if label + suffix in names]
    if not any(part.endswith("_flicker") for _, part in parts):
        raise BenchError(f"no transistor noise vectors under {prefix}")
    total = sum(names[label] for label, _ in parts)
    flicker = sum(names[part] for _, part in parts)
    return np.maximum(total - flicker, 0.0), flicker


BLOCKS = {"xpre.xota": "pre_ota", "xpre.xfb": "pre_fb", "xpga.xota": "pga_ota",
          "xpga.xfb": "pga_fb", "xpga.xdec": "pga_dec", "xout.xota": "out_ota",
          "xout.xfb": "out_fb", "xvcm": "vcm_buf", "xbias": "bias", "xzc": "zc_cmp",
          "xchop": "chop_drv"}


def block_densities(plot, prefix):
    """Output noise density (V2/Hz) of each leaf block under the chain's instance path.

    A device's total is the vector whose name, followed by an underscore, starts other vectors
    (its parts), so every device is counted once."""
    labels = [label for label in plot.names if label.startswith(prefix)]
    starts = set()
    for label in labels:
        head, sep, _ = label.rpartition("_")
        while sep:
            starts.add(head)
            head, sep, _ = head.rpartition("_")
    densities = {}
    seen = set()
    for label, column in zip(plot.names, plot.columns):
        if label not in starts or label in seen or not label.startswith(prefix):
            continue
        seen.add(label)
        path = label[len(prefix):]
        block = next((name for key, name in BLOCKS.items() if path.startswith(key + ".")), None)
        if block is None:
            raise BenchError(f"noise vector {label} belongs to no known block")
        densities[block] = densities.get(block, 0.0) + np.abs(np.asarray(column, dtype=float)) ** 2
    return densities


def referred_noise(path):
    """The .noise plot, its frequencies and output density, and the source-to-output power
    gain at 1 kHz that refers the output to the input."""
    plot = noise_spectrum(path)
    freq = np.asarray(plot["frequency"], dtype=float)
    onoise = np.abs(np.asarray(plot["onoise_spectrum"], dtype=float))
    if freq[-1] < measure.AUDIO_BAND[1]:
        raise BenchError(f"noise sweep stops at {freq[-1]:g} Hz")
    return plot, freq, onoise, gain_at_1k(plot) ** 2


def block_split(plot, freq, refer, irn, prefix, removed=None):
    """pre_ota's thermal and flicker figures, and each block's part at the input.

    With removed, the density of the chopped devices' flicker, pre_ota's part is given without it."""
    thermal, flicker = _device_parts(plot, prefix + "xpre.xota.")
    band = lambda psd: measure.band_power(freq, np.sqrt(psd)) / refer
    if removed is None:
        figure("pre_ota_thermal_dbv", measure.dbv(band(thermal)), 2)
        figure("pre_ota_flicker_dbv", measure.dbv(band(flicker)), 2)
    densities = block_densities(plot, prefix)
    if removed is not None:
        densities["pre_ota"] = np.maximum(densities["pre_ota"] - removed, 0.0)
    for block, density in sorted(densities.items(), key=lambda item: -band(item[1])):
        note(f"{block:8s} {band(density):.3e} V2 at the input, {100 * band(density) / irn:5.1f} %")


# ---- low-noise mode ----------------------------------------------------------------

# Nets of pre_ota between its input chopper and its demodulator. The flicker of every
# transistor whose drain or source is on one of them (pair, cascodes, mirror) and of
# every resistor that ends on one (the mirror's degeneration) is moved to the chopper
# frequency.
CHOPPED_NETS = ("d1", "d2", "c1", "c2", "s3", "s4")
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
FLICKER_VECTORS = {"sg13_lv_nmos": ".nsg13_lv_nmos_flicker", "sg13_lv_pmos": ".nsg13_lv_pmos_flicker",
                   "rppd": ".nr1_body 1/f noise"}


def subcircuit_devices(path, cell):
    """Instance name (lower case), nets and model of every instance line of a subcircuit."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    devices, inside = {}, False
    for line in logical_lines(path.read_text()):
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == cell:
            inside = True
        elif inside and fields[0].lower() == ".ends":
            return devices
        elif inside and fields[0][0] in "Xx":
            bare = [field for field in fields[1:] if "=" not in field]
            devices[fields[0].lower()] = (bare[:-1], bare[-1])
    raise BenchError(f"{path}: no whole subcircuit {cell}")


def chopped_flicker(plot, cells, prefix, cell="pre_ota"):
    """Output density (V2/Hz) of the flicker of the chopped transistors of a cell."""
    devices = subcircuit_devices(cells, cell)
    nets = {net for terminals, _ in devices.values() for net in terminals}
    missing = [net for net in CHOPPED_NETS if net not in nets]
    if missing:
        raise BenchError(f"{cell} has no net {', '.join(missing)} of its chopped section")
    chopped = [name for name, (terminals, model) in devices.items()
               if (model in MOS_MODELS and len(terminals) == 4
                   and (terminals[0] in CHOPPED_NETS or terminals[2] in CHOPPED_NETS))
               or (model == "rppd" and len(terminals) == 3
                   and (terminals[0] in CHOPPED_NETS or terminals[1] in CHOPPED_NETS))]
    density = 0.0
    for name in chopped:
        label = prefix + name + FLICKER_VECTORS[devices[name][1]]
        # PSP lists its flicker source twice, once as zero, so every vector of the name adds up.
        columns = plot.matching(lambda vector: vector == label)
        if not columns:
            raise BenchError(f"no flicker vector {label}")
        density = density + sum(np.abs(np.asarray(column, dtype=float)) ** 2 for _, column in columns)
    return density, chopped


def noise(folder):
    plot, freq, onoise, refer = referred_noise(folder / "noise.raw")
    note(f"chain gain at 1 kHz {10 * math.log10(refer):.3f} dB (differential, from the source)")

    irn = measure.band_power(freq, onoise) / refer
    irn_a = measure.band_power(freq, onoise, weight=measure.a_weighting_power) / refer
    figure("irn_dbv", measure.dbv(irn), 2)
    figure("irn_dba", measure.dbv(irn_a), 2)
    block_split(plot, freq, refer, irn, "onoise_n.xboard.xdut.")

    # ngspice has no periodic noise analysis, so the low-noise mode's figure is an estimate
    # from this .noise run, whose choppers rest in one phase.
    removed, chopped = chopped_flicker(plot, folder / "cells.spice", "onoise_n.xboard.xdut.xpre.xota.")
    remaining = np.maximum(onoise ** 2 - removed, 0.0)
    irn_chop = measure.band_power(freq, np.sqrt(remaining)) / refer
    irn_chop_a = measure.band_power(freq, np.sqrt(remaining), weight=measure.a_weighting_power) / refer
    note(f"low-noise mode, an estimate: this .noise run, with the choppers resting in one phase, less "
         f"the flicker of the {len(chopped)} chopped devices of pre_ota (pair, cascodes, mirror and "
         f"its degeneration), because ngspice has no periodic noise analysis; every thermal part, "
         f"the switches' among them, is kept")
    figure("irn_chop_dbv", measure.dbv(irn_chop), 2)
    figure("irn_chop_dba", measure.dbv(irn_chop_a), 2)
    block_split(plot, freq, refer, irn_chop, "onoise_n.xboard.xdut.", removed)


def preamp_noise(folder):
    plot, freq, onoise, refer = referred_noise(folder / "noise.raw")
    note(f"preamp gain at 1 kHz {10 * math.log10(refer):.3f} dB (PREOUT, from the source)")

    irn = measure.band_power(freq, onoise) / refer
    figure("irn_dbv", measure.dbv(irn), 2)
    block_split(plot, freq, refer, irn, "onoise_n.")


# ------------------------------------------------------------------------------
# Raw file access
# ------------------------------------------------------------------------------

def _plots(path, kind, count=None):
    plots = [plot for plot in read_raw(path) if plot.name.lower().startswith(kind)]
    if not plots or (count is not None and len(plots) != count):
        raise BenchError(f"{path}: {len(plots)} {kind} plots, {count or 'some'} expected")
    return plots


def _plot(path, kind):
    return _plots(path, kind)[-1]


def _vector(plot, name):
    """A vector by its ngspice name, matched without regard to case."""
    wanted = name.lower()
    for label, column in zip(plot.names, plot.columns):
        if label.lower() == wanted:
            return np.asarray(column)
    raise BenchError(f"{plot.name}: no vector {name}")


def _supply():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise BenchError("SIGNOFF_VDD is not set") from None


# ------------------------------------------------------------------------------
# Gain tables
# ------------------------------------------------------------------------------

DIFFERENTIAL_DB = 20 * math.log10(2.0)


def chain_gains(folder):
    """(preamp dB, PGA code, gain dB, nominal dB) of the 16 settings of a gains run."""
    table = []
    for index, plot in enumerate(_plots(folder / "gains.raw", "ac", 16)):
        preamp_db, code = (10.0, 20.0)[index // 8], index % 8
        source = _vector(plot, "v(src)")[0]
        output = _vector(plot, "v(xboard.outp)")[0] - _vector(plot, "v(xboard.outn)")[0]
        gain_db = 20 * math.log10(abs(output / source))
        table.append((preamp_db, code, gain_db, preamp_db + 3 * code + DIFFERENTIAL_DB))
    return table


def gains(folder):
    table = chain_gains(folder)
    note("setting        gain dB   nominal dB   error dB")
    for preamp_db, code, gain_db, nominal in table:
        note(f"{preamp_db:4.0f} + {3 * code:2d} dB   {gain_db:8.3f}   {nominal:10.3f}   "
             f"{gain_db - nominal:+8.3f}")
    for _, _, gain_db, nominal in table:
        figure("gain_error_db", abs(gain_db - nominal))


def pga_gain(folder):
    plots = _plots(folder / "pga_gain.raw", "ac", 8)
    note("code   gain dB   error dB")
    errors = []
    for code, plot in enumerate(plots):
        pgain = _vector(plot, "v(xboard.pgain)")[0]
        outn = _vector(plot, "v(xboard.outn)")[0]
        gain_db = 20 * math.log10(abs(outn / pgain))
        errors.append(abs(gain_db - 3 * code))
        note(f"{code:4d}   {gain_db:7.3f}   {gain_db - 3 * code:+8.4f}")
    for error in errors:
        figure("step_error_db", error)


# ------------------------------------------------------------------------------
# Transients
# ------------------------------------------------------------------------------

DC_NODES = ("ret", "preout", "outn", "outp")
DC_TOLERANCE = 5e-3


def dc_check(plot, prefix="xboard.", vcm_node="xdut.vcm"):
    """Print the DC that the transient starts from and fail on a node more than 5 mV off.

    VCM is held to 3/8 of the supply, and the other signal nodes to VCM."""
    vcm = float(_vector(plot, f"v({prefix}{vcm_node})")[0])
    expected = {"vcm": 0.375 * _supply()}
    values = {"vcm": vcm}
    for node in DC_NODES:
        values[node] = float(_vector(plot, f"v({prefix}{node})")[0])
        expected[node] = vcm
    failed = []
    for node, value in values.items():
        off = value - expected[node]
        note(f"dc {node:7s} {value:.5f} V  expected {expected[node]:.5f} V  off {1e3 * off:+.2f} mV")
        if abs(off) > DC_TOLERANCE:
            failed.append(node)
    if failed:
        raise BenchError(f"operating point off by more than 5 mV at {', '.join(failed)}")


def _differential(plot, prefix="xboard."):
    time = np.real(_vector(plot, "time"))
    signal = np.real(_vector(plot, f"v({prefix}outp)") - _vector(plot, f"v({prefix}outn)"))
    return time, signal


def distortion(time, signal, fundamental, kept=4, length=5):
    """Harmonic amplitudes, THD, HD2 and HD3 of the last kept periods of a record.

    A transient that stops early still writes what it ran, so a record shorter than length
    periods fails."""
    if time[-1] < length / fundamental * (1 - 1e-6):
        raise BenchError(f"the record stops at {time[-1]:.4g} s, before {length} periods")
    keep = time >= time[-1] - kept / fundamental * (1 + 1e-6)
    amplitude = measure.harmonics(time[keep], signal[keep], fundamental)
    return (amplitude, *measure.distortion_db(amplitude))


def thd(folder):
    plot = _plot(folder / "thd.raw", "transient")
    dc_check(plot)
    amplitude, total, second, third = distortion(*_differential(plot), 1e3)
    note(f"fundamental {2 * amplitude[0]:.4f} Vpp differential")
    figure("thd_db", total, 2)
    figure("hd2_db", second, 2)
    figure("hd3_db", third, 2)


# ---- chain with the logic acting -----------------------------------------------------

APPLIED_PINS = ("pre20a", "ga2", "ga1", "ga0")
REQUEST_PINS = ("pre20", "g2", "g1", "g0")
RAIL_SHARE = 0.1
SETTLE_S = 50e-6
LEVEL_CHANGE = 0.01
SUPPLY_WINDOW_S = 50e-6


def edges(time, wave, level, rising=None):
    """Times at which a waveform crosses a level, interpolated, optionally one direction only."""
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if rising is not None:
        index = index[above[index + 1] == rising]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def words(time, pins, supply):
    """The 4-bit word of PRE20 and G at each sample, and the times at which it changes."""
    bits = [(wave > supply / 2).astype(int) for wave in pins]
    word = bits[0] * 8 + bits[1] * 4 + bits[2] * 2 + bits[3]
    changes = np.nonzero(word[1:] != word[:-1])[0] + 1
    return word, changes


def setting(word):
    preamp_db = 20.0 if word & 8 else 10.0
    return preamp_db, 3 * (word & 7)


def label(word):
    preamp_db, pga_db = setting(word)
    return f"{preamp_db:.0f} dB + {pga_db:d} dB"


def level_steps(time, source):
    """Zero crossings of the source at which its peak changes by more than 1 %, and its frequency."""
    zeros = edges(time, source, 0.0)
    if len(zeros) < 3:
        raise BenchError("the source has fewer than three zero crossings")
    frequency = 1 / (2 * float(np.mean(np.diff(zeros))))
    peaks = np.array([np.max(np.abs(source[(time >= a) & (time <= b)]))
                      for a, b in zip(zeros[:-1], zeros[1:])])
    ratio = peaks[1:] / peaks[:-1]
    steps = zeros[1:-1][np.abs(ratio - 1) > LEVEL_CHANGE]
    return list(steps), frequency


def rail_check(time, applied, clock, supply):
    """Every applied-code pin at every falling clock edge must be within 10 % of a rail."""
    samples = edges(time, clock, supply / 2, rising=False)
    if len(samples) == 0:
        raise BenchError("the clock never falls")
    off = []
    for name, wave in zip(APPLIED_PINS, applied):
        values = np.interp(samples, time, wave)
        bad = (values > RAIL_SHARE * supply) & (values < (1 - RAIL_SHARE) * supply)
        off += [f"{name} at {1e6 * t:.1f} us ({v:.3f} V)" for t, v in zip(samples[bad], values[bad])]
    if off:
        raise BenchError("applied-code pin off a rail: " + ", ".join(off[:8]))
    note(f"applied-code pins at a rail at all {len(samples)} falling clock edges")


def chain(folder):
    plot = _plot(folder / "chain.raw", "transient")
    dc_check(plot, vcm_node="xdut.xa.vcm")
    supply = _supply()
    time = np.real(_vector(plot, "time"))
    wave = lambda name: np.real(_vector(plot, f"v({name})"))
    _, output = _differential(plot)
    source = wave("src")
    outn = wave("xboard.outn") - wave("xboard.xdut.xa.vcm")
    applied = [wave(f"xboard.xdut.{pin}") for pin in APPLIED_PINS]

    rail_check(time, applied, wave("clk"), supply)
    released = edges(time, wave("rst_n"), supply / 2, rising=True)
    if len(released) != 1:
        raise BenchError(f"RST_N rises {len(released)} times, once expected")
    released = released[0]

    # Requests: the pins' word at the release of reset, then each change after it.
    requested, request_changes = words(time, [wave(pin) for pin in REQUEST_PINS], supply)
    requests = [(released, int(requested[np.searchsorted(time, released)]))]
    requests += [(time[k], int(requested[k])) for k in request_changes if time[k] > released]

    code, code_changes = words(time, applied, supply)
    changes = [(time[k], int(code[k])) for k in code_changes]
    steps, frequency = level_steps(time, source)
    crossings = edges(time, outn, 0.0)
    note(f"tone {frequency:.1f} Hz, level steps at "
         + (", ".join(f"{1e3 * t:.3f} ms" for t in steps) or "none"))

    # Each request must be applied whole before the next one.
    applied_at = []
    for index, (asked, word) in enumerate(requests):
        until = requests[index + 1][0] if index + 1 < len(requests) else time[-1]
        hits = [t for t, value in changes if asked <= t < until and value == word]
        if not hits:
            raise BenchError(f"request {label(word)} at {1e3 * asked:.3f} ms is not applied")
        applied_at.append((hits[0], word))
        if index == 0:
            first = hits[0]
            early = crossings[(crossings > released) & (crossings < first)]
            note(f"first request {label(word)} applied {1e6 * (first - released):.1f} us after "
                 f"RST_N rises, {len(early)} output crossings between")
            if len(early):
                raise BenchError("the first request after reset waited for a crossing")
            figure("first_change_us", 1e6 * (first - released), 1)
            continue
        nearest = crossings[np.argmin(np.abs(crossings - hits[0]))]
        delay = hits[0] - nearest
        residue = float(np.interp(hits[0], time, outn))
        note(f"request {label(word)} at {1e3 * asked:.3f} ms applied at {1e3 * hits[0]:.4f} ms, "
             f"{1e6 * delay:+.1f} us from the output's crossing ({360 * frequency * delay:+.1f} deg), "
             f"OUTN {1e3 * residue:+.2f} mV from VCM")
        figure("change_us", 1e6 * delay, 1)
        figure("change_deg", 360 * frequency * delay, 1)

    # Gain of each applied setting until the next change, level step or the end.
    ends = sorted([t for t, _ in applied_at[1:]] + steps + [time[-1]])
    for start, word in applied_at:
        stop = next(t for t in ends if t > start + SETTLE_S)
        keep = (time >= start + SETTLE_S) & (time < stop)
        gain_db = 20 * math.log10(measure.tone_amplitude(time[keep], output[keep], frequency)
                                  / measure.tone_amplitude(time[keep], source[keep], frequency))
        error = gain_db - sum(setting(word)) - DIFFERENTIAL_DB
        note(f"{label(word)} from {1e3 * (start + SETTLE_S):.3f} ms to {1e3 * stop:.3f} ms: "
             f"gain {gain_db:.3f} dB, error {error:+.3f} dB")
        figure("gain_error_db", abs(error))

    # The comparator's trip points in the last level, where OUTN is smallest.
    zc = wave("xboard.xdut.zc")
    last = steps[-1] if steps else time[0]
    for kind, rising in (("rising", True), ("falling", False)):
        trips = edges(time, zc, supply / 2, rising=rising)
        trips = trips[trips > last]
        if len(trips):
            level = np.interp(trips, time, outn)
            note(f"ZC {kind} at OUTN - VCM {1e3 * np.mean(level):+.2f} mV "
                 f"(mean of {len(trips)}, delay included)")


def supply(folder):
    """Average supply current at the applied code 1111 over two CHOPCLK periods with CHOP high,
    from its first rising edge, and over the last five clock periods with CHOP low."""
    plot = _plot(folder / "supply.raw", "transient")
    dc_check(plot, vcm_node="xdut.xa.vcm")
    supply_v = _supply()
    time = np.real(_vector(plot, "time"))
    current = -np.real(_vector(plot, "i(v.xboard.vdd)"))
    code, _ = words(time, [np.real(_vector(plot, f"v(xboard.xdut.{pin})")) for pin in APPLIED_PINS],
                    supply_v)
    chop = np.real(_vector(plot, "v(chop)"))
    rises = edges(time, chop, supply_v / 2, rising=True)
    falls = edges(time, chop, supply_v / 2, rising=False)
    if len(rises) != 1 or len(falls) != 1 or falls[0] < rises[0]:
        raise BenchError(f"CHOP rises {len(rises)} and falls {len(falls)} times, "
                         "once each in that order expected")
    ticks = edges(time, np.real(_vector(plot, "v(chopclk)")), supply_v / 2, rising=True)
    ticks = ticks[(ticks > rises[0]) & (ticks < falls[0])]
    if len(ticks) < 3:
        raise BenchError(f"CHOPCLK rises {len(ticks)} times with CHOP high, at least 3 expected")

    def average(start, stop, name):
        keep = (time >= start - 1e-12) & (time <= stop + 1e-12)
        if np.count_nonzero(keep) < 10:
            raise BenchError(f"supply record is too short for the {name} window")
        if np.any(code[keep] != 15):
            raise BenchError(f"the logic has not applied 20 dB + 21 dB by the {name} window")
        return np.trapezoid(current[keep], time[keep]) / (time[keep][-1] - time[keep][0])

    chopped = average(ticks[0], ticks[2], "CHOP high")
    start = time[-1] - SUPPLY_WINDOW_S
    if start < falls[0] + 1e-6:
        raise BenchError("the CHOP low window starts less than 1 us after CHOP falls")
    plain = average(start, time[-1], "CHOP low")
    note(f"chopper driver and its wires add {1e6 * (chopped - plain):.2f} uA")
    figure("idd_ma", 1e3 * plain)
    figure("idd_chop_ma", 1e3 * chopped)


# ---- zero-crossing comparator alone --------------------------------------------------

def trip_points(plot):
    """Input (INP - INN) at which OUT rises and falls, at its first crossing of half the supply."""
    time = np.real(_vector(plot, "time"))
    out = np.real(_vector(plot, "v(out)"))
    inp = np.real(_vector(plot, "v(inp)") - _vector(plot, "v(inn)"))
    rises = edges(time, out, _supply() / 2, rising=True)
    falls = edges(time, out, _supply() / 2, rising=False)
    if not len(rises) or not len(falls):
        raise BenchError(f"{plot.name}: OUT does not switch both ways on the ramp")
    return float(np.interp(rises[0], time, inp)), float(np.interp(falls[0], time, inp))


def ramp_slope(plot):
    """Slope (V/s) of the input ramp, from its start to its peak."""
    time = np.real(_vector(plot, "time"))
    inp = np.real(_vector(plot, "v(inp)") - _vector(plot, "v(inn)"))
    peak = int(np.argmax(inp))
    if peak == 0:
        raise BenchError(f"{plot.name}: the input does not ramp up")
    return (inp[peak] - inp[0]) / (time[peak] - time[0])


RIPPLE_SETTLE_S = 100e-6
RIPPLE_SPAN_S = 5e-6


def ripple_crossings(plot):
    """OUT edges at each crossing of the tone, and the ripple's peak-to-peak at INP and at the
    pair's gate over a few ripple periods at each peak of the tone, where the tone is flat."""
    time = np.real(_vector(plot, "time"))
    out = np.real(_vector(plot, "v(out)"))
    inn = np.real(_vector(plot, "v(inn)"))
    tone = np.real(_vector(plot, "v(tone)")) - inn
    zeros = edges(time, tone, 0.0)
    zeros = zeros[(zeros > RIPPLE_SETTLE_S) & (zeros < time[-1] - RIPPLE_SETTLE_S)]
    if len(zeros) < 2:
        raise BenchError(f"{plot.name}: the tone crosses fewer than twice")
    switches = edges(time, out, _supply() / 2)
    switches = switches[switches > RIPPLE_SETTLE_S]
    half = 0.5 * float(np.mean(np.diff(zeros)))
    for zero in zeros:
        near = switches[np.abs(switches - zero) < half]
        if len(near) != 1:
            raise BenchError(f"OUT switches {len(near)} times at the tone's crossing at "
                             f"{1e6 * zero:.1f} us, once expected")
    extra = len(switches) - len(zeros)
    if extra:
        raise BenchError(f"OUT switches {extra} times more than the tone crosses")
    peaks = [0.5 * (a + b) for a, b in zip(zeros[:-1], zeros[1:])]
    spread = lambda wave: max(np.ptp(wave[np.abs(time - peak) < RIPPLE_SPAN_S / 2]) for peak in peaks)
    note(f"OUT switches once at each of {len(zeros)} crossings of the tone")
    return spread(np.real(_vector(plot, "v(inp)"))), spread(np.real(_vector(plot, "v(xz.inf2)")))


def zc_cmp(folder):
    slow, fast, rippled = _plots(folder / "zc_cmp.raw", "transient", 3)
    rise, fall = trip_points(slow)
    fast_rise, fast_fall = trip_points(fast)
    time = np.real(_vector(slow, "time"))
    current = -np.real(_vector(slow, "i(vzc)"))
    figure("trip_rise_mv", 1e3 * rise, 3)
    figure("trip_fall_mv", 1e3 * fall, 3)
    figure("hysteresis_mv", 1e3 * (rise - fall), 3)
    if rise <= fall:
        raise BenchError("OUT rises below the input at which it falls: no hysteresis")
    # The input moves on by the slope times the delay before OUT switches.
    slope = ramp_slope(fast)
    figure("delay_rise_us", 1e6 * (fast_rise - rise) / slope, 2)
    figure("delay_fall_us", 1e6 * (fall - fast_fall) / slope, 2)
    figure("idd_ua", 1e6 * np.trapezoid(current, time) / (time[-1] - time[0]), 2)
    at_input, at_gate = ripple_crossings(rippled)
    figure("ripple_inp_mv", 1e3 * at_input, 3)
    figure("ripple_gate_mv", 1e3 * at_gate, 3)


# ---- chopper driver ------------------------------------------------------------------

PHASE_OFF = 0.1
PHASE_ON = 0.9
CHOP_SETTLE_S = 200e-9


def phase_gaps(time, first, second, level):
    """Least time from one phase falling through a level to the other rising through it.

    Raises if a phase rises through the level while the other is still above it."""
    gaps = []
    for rising, falling, name in ((first, second, "PH1"), (second, first, "PH2")):
        falls = edges(time, falling, level, rising=False)
        for when in edges(time, rising, level, rising=True):
            if np.interp(when, time, falling) >= level:
                raise BenchError(f"phases overlap: {name} rises through {level:.3f} V at "
                                 f"{1e6 * when:.4f} us with the other phase above it")
            before = falls[falls < when]
            if len(before):
                gaps.append(when - before[-1])
    if not gaps:
        raise BenchError("the phases never change over")
    return min(gaps)


def edge_times(time, wave, low, high, rising):
    """10 % to 90 % times of the edges that pass from one level to the other unbroken."""
    start_level, end_level = (low, high) if rising else (high, low)
    starts = edges(time, wave, start_level, rising=rising)
    ends = edges(time, wave, end_level, rising=rising)
    backs = edges(time, wave, start_level, rising=not rising)
    spans = []
    for start in starts:
        after = ends[ends > start]
        if len(after) and not np.any((backs > start) & (backs < after[0])):
            spans.append(after[0] - start)
    return spans


def chop_intervals(time, chop, supply):
    """(start, stop) of the spans with CHOP high and with CHOP low, from its 50 % crossings."""
    changes = [time[0], *edges(time, chop, supply / 2), time[-1]]
    starts_high = chop[0] > supply / 2
    spans = list(zip(changes[:-1], changes[1:]))
    high = spans[0::2] if starts_high else spans[1::2]
    low = spans[1::2] if starts_high else spans[0::2]
    return high, low


def chop_drv(folder):
    plot = _plot(folder / "chop_drv.raw", "transient")
    supply = _supply()
    time = np.real(_vector(plot, "time"))
    first = np.real(_vector(plot, "v(ph1)"))
    second = np.real(_vector(plot, "v(ph2)"))
    chop = np.real(_vector(plot, "v(chop)"))
    clock = np.real(_vector(plot, "v(chopclk)"))
    current = -np.real(_vector(plot, "i(vdd)"))
    off, on = PHASE_OFF * supply, PHASE_ON * supply

    # No sample with both phases on, then the crossings themselves.
    both = (first > off) & (second > off)
    if np.any(both):
        raise BenchError(f"phases overlap at {1e6 * time[both][0]:.4f} us")
    gap_50 = phase_gaps(time, first, second, supply / 2)
    gap_10 = phase_gaps(time, first, second, off)

    # With CHOP low, after one change over at most, PH1 rests high and PH2 low.
    high_spans, low_spans = chop_intervals(time, chop, supply)
    if not high_spans or not low_spans:
        raise BenchError("CHOP is never both high and low")
    for index, (start, stop) in enumerate(low_spans):
        settled = start if index == 0 and start == time[0] else start + CHOP_SETTLE_S
        keep = (time >= settled) & (time <= stop)
        wrong = keep & ((first < on) | (second > off))
        if np.any(wrong):
            when = time[wrong][0]
            raise BenchError(f"with CHOP low since {1e6 * start:.4f} us, PH1 is at "
                             f"{np.interp(when, time, first):.3f} V and PH2 at "
                             f"{np.interp(when, time, second):.3f} V at {1e6 * when:.4f} us")
    note(f"PH1 high and PH2 low in all {len(low_spans)} spans with CHOP low, "
         f"{1e9 * CHOP_SETTLE_S:.0f} ns after CHOP falls")

    # Narrowest pulse of each phase, from the awkward changes of CHOP.
    for name, wave in (("PH1", first), ("PH2", second)):
        rises = edges(time, wave, supply / 2, rising=True)
        falls = edges(time, wave, supply / 2, rising=False)
        widths = [(falls[falls > t][0] - t, t) for t in rises if np.any(falls > t)]
        if widths:
            width, start = min(widths)
            peak = np.max(wave[(time >= start) & (time <= start + width)])
            note(f"narrowest {name} pulse {1e9 * width:.2f} ns at {1e6 * start:.4f} us, "
                 f"peak {peak:.3f} V")

    # Steady chopping: whole clock periods of the longest span with CHOP high,
    # from its second rising clock edge.
    start, stop = max(high_spans, key=lambda span: span[1] - span[0])
    ticks = edges(time, clock, supply / 2, rising=True)
    ticks = ticks[(ticks > start) & (ticks < stop)]
    if len(ticks) < 4:
        raise BenchError("fewer than three whole clock periods with CHOP high")
    keep = (time >= ticks[1]) & (time <= ticks[-1])
    span = time[keep][-1] - time[keep][0]
    frequency = (len(ticks) - 2) / (ticks[-1] - ticks[1])
    note(f"steady from {1e6 * ticks[1]:.3f} us to {1e6 * ticks[-1]:.3f} us, "
         f"CHOPCLK {1e-6 * frequency:.3f} MHz")

    figure("gap_50_ns", 1e9 * gap_50, 2)
    figure("gap_10_ns", 1e9 * gap_10, 2)
    rises = edge_times(time, first, off, on, True) + edge_times(time, second, off, on, True)
    falls = edge_times(time, first, off, on, False) + edge_times(time, second, off, on, False)
    if not rises or not falls:
        raise BenchError("no whole edge of a phase")
    figure("rise_ns", 1e9 * max(rises), 2)
    figure("fall_ns", 1e9 * max(falls), 2)
    for name, wave in (("ph1", first), ("ph2", second)):
        above = (wave[keep] > supply / 2).astype(float)
        figure(f"duty_{name}_pct", 100 * np.trapezoid(above, time[keep]) / span, 2)
    figure("idd_ua", 1e6 * np.trapezoid(current[keep], time[keep]) / span, 3)

    # Rest current over whole clock periods of the last span with CHOP low.
    start, stop = low_spans[-1]
    ticks = edges(time, clock, supply / 2, rising=True)
    ticks = ticks[(ticks > start + CHOP_SETTLE_S) & (ticks < stop)]
    if len(ticks) < 2:
        raise BenchError("no whole clock period with CHOP low at the end")
    keep = (time >= ticks[0]) & (time <= ticks[-1])
    figure("idd_rest_ua", 1e6 * np.trapezoid(current[keep], time[keep])
           / (time[keep][-1] - time[keep][0]), 3)


# ---- chopped preamp -------------------------------------------------------------------

# Times of chop_preamp.sp: the source steps up by 1 mV at 2 us while the choppers rest and
# back at 14 us while they run, CHOP rises at 8 us, and CHOPCLK is 1 MHz. Each window is
# whole chopper periods and starts at least 4 us after the last step.
CHOP_STEP_V = 1e-3
CHOP_RISES_S = 8e-6
CHOP_PERIOD_S = 1e-6
CHOP_WINDOWS_S = {"rest_before": (0.0, 2e-6), "rest_after": (6e-6, 8e-6),
                  "chop_before": (12e-6, 14e-6), "chop_after": (18e-6, 20e-6)}
CHOP_BAND_HZ = (20.0, 1e3, 20e3)


def window_mean(time, wave, start, stop):
    """Time average of a waveform from start to stop, on its own time points."""
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise BenchError(f"the record does not hold {1e6 * start:g} us to {1e6 * stop:g} us")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, wave)
    return float(np.trapezoid(values, points) / (stop - start))


def chop_preamp(folder):
    rest_ac, swapped_ac, record = _plots(folder / "chop_preamp.raw", "", 3)
    if not (rest_ac.name.lower().startswith("ac") and swapped_ac.name.lower().startswith("ac")
            and record.name.lower().startswith("transient")):
        raise BenchError("chop_preamp.raw holds not two .ac runs and a transient")

    # Audio-band gain with the choppers resting in each phase
    worst = 0.0
    for f in CHOP_BAND_HZ:
        gains = []
        for plot in (rest_ac, swapped_ac):
            freq = np.real(_vector(plot, "frequency"))
            ratio = np.abs(_vector(plot, "v(preout)") / _vector(plot, "v(src)"))
            gains.append(20 * math.log10(float(np.interp(math.log(f), np.log(freq), ratio))))
        note(f"resting gain at {f:7.0f} Hz: phase 1 {gains[0]:.4f} dB, phase 2 {gains[1]:.4f} dB")
        worst = max(worst, abs(gains[0] - gains[1]))
    figure("phase_gain_difference_db", worst)

    # Chopped gain, ripple and residual offset from the transient
    time = np.real(_vector(record, "time"))
    wave = lambda name: np.real(_vector(record, f"v({name})"))
    preout, vcm, supply = wave("preout"), wave("vcm"), _supply()
    for name in ("ph1", "ph2"):
        phase = wave(name)
        rests = edges(time[time < CHOP_RISES_S], phase[time < CHOP_RISES_S], supply / 2)
        runs = edges(time[time > CHOP_RISES_S], phase[time > CHOP_RISES_S], supply / 2)
        expected = 2 * (time[-1] - CHOP_RISES_S) / CHOP_PERIOD_S
        if len(rests) or len(runs) < expected - 3:
            raise BenchError(f"{name.upper()} switches {len(rests)} times before CHOP rises and "
                             f"{len(runs)} times after, against none and about {expected:.0f}")
    means = {key: window_mean(time, preout, *span) for key, span in CHOP_WINDOWS_S.items()}
    rest_gain = (means["rest_after"] - means["rest_before"]) / CHOP_STEP_V
    chop_gain = (means["chop_before"] - means["chop_after"]) / CHOP_STEP_V
    if rest_gain <= 0 or chop_gain <= 0:
        raise BenchError(f"gain {rest_gain:+.3f} resting and {chop_gain:+.3f} chopped, both "
                         f"must be positive")
    rest_db, chop_db = 20 * math.log10(rest_gain), 20 * math.log10(chop_gain)
    note(f"gain resting {rest_db:.4f} dB, chopped {chop_db:.4f} dB, from 1 mV steps averaged "
         f"over whole chopper periods")
    figure("gain_rest_db", rest_db)
    figure("gain_chop_db", chop_db)
    figure("gain_error_db", abs(chop_db - rest_db))

    start, stop = CHOP_WINDOWS_S["chop_after"]
    keep = (time >= start) & (time <= stop)
    figure("ripple_mvpp", 1e3 * float(np.ptp(preout[keep])), 3)

    # At dc the preamp follows IN, so its resting offset stands between PREOUT and IN. IN itself
    # sits above VCM by the input pair's gate current through R_BIAS, which no chopper removes
    # and C_PGA blocks. With C_RET holding RET, the offset that chopping leaves moves PREOUT by
    # the chopped gain, as the step still applied does by the change of gain.
    level_in = wave("in")
    note(f"IN rests {1e6 * (level_in[0] - vcm[0]):+.2f} uV from VCM, the input pair's gate "
         f"current through R_BIAS")
    figure("in_dc_uv", 1e6 * float(level_in[0] - vcm[0]), 2)
    resting = float(preout[0] - level_in[0])
    shift = means["chop_before"] - means["rest_after"] - (chop_gain - rest_gain) * CHOP_STEP_V
    residual = resting + shift / chop_gain
    note(f"input offset resting {1e6 * resting:+.2f} uV, chopped {1e6 * residual:+.2f} uV")
    figure("offset_uv", 1e6 * residual, 2)

    # The input switches' charge, averaged over whole periods, flows from the source
    # through C_IN, which R_BIAS would carry at dc.
    drawn = -window_mean(time, np.real(_vector(record, "i(vsrc)")), *CHOP_WINDOWS_S["chop_before"])
    figure("input_current_na", 1e9 * drawn, 1)


# ---- pre_ota operating point in each chopper phase ----------------------------------

OTA_PATH = "xpre.xota."
INPUT_SWITCHES = ("xsi1", "xsi2", "xsi3", "xsi4")
DEMODULATOR_SWITCHES = ("xsd1", "xsd2", "xsd3", "xsd4")
SWITCH_PHASE = {"xsi1": 1, "xsi2": 1, "xsi3": 2, "xsi4": 2,
                "xsd1": 1, "xsd2": 1, "xsd3": 2, "xsd4": 2}
MARGIN_DEVICES = (("xm1", "pmos"), ("xm2", "pmos"), ("xmc1", "pmos"), ("xmc2", "pmos"),
                  ("xm3", "nmos"), ("xm4", "nmos"))


def _device_value(plot, device, kind, name):
    """An operating-point value of a PSP device in pre_ota, saved as @n...[name]."""
    wanted = f"@n.{OTA_PATH}{device}.nsg13_lv_{kind}[{name}]"
    for label, column in zip(plot.names, plot.columns):
        if label.lower() in (wanted, f"v({wanted})", f"i({wanted})"):
            return float(np.real(column[0]))
    raise BenchError(f"{plot.name}: no value {wanted}")


def _node(plot, node):
    return float(np.real(_vector(plot, f"v({node})")[0]))


def phase_check(plot, phase, supply):
    """The phase pins must sit at their rails: PH1 high in phase 1, PH2 high in phase 2."""
    high, low = ("ph1", "ph2") if phase == 1 else ("ph2", "ph1")
    if _node(plot, high) < 0.9 * supply or _node(plot, low) > 0.1 * supply:
        raise BenchError(f"phase {phase}: {high.upper()} is not high and {low.upper()} low")


def pre_ota_op(folder):
    plots = _plots(folder / "pre_ota_op.raw", "operating point", 2)
    supply = _supply()
    for phase, plot in enumerate(plots, start=1):
        phase_check(plot, phase, supply)
        tag = f"ph{phase}"
        for switch in INPUT_SWITCHES + DEMODULATOR_SWITCHES:
            if SWITCH_PHASE[switch] != phase:
                continue
            conductance = _device_value(plot, switch, "nmos", "gds")
            if conductance <= 0:
                raise BenchError(f"{tag}: {switch} does not conduct")
            overdrive = (_device_value(plot, switch, "nmos", "vgs")
                         - _device_value(plot, switch, "nmos", "vth"))
            figure(f"{tag}_{switch}_ron_ohm", 1 / conductance, 1)
            figure(f"{tag}_{switch}_vov_mv", 1e3 * overdrive, 1)
        for device, kind in MARGIN_DEVICES:
            margin = (_device_value(plot, device, kind, "vds")
                      - _device_value(plot, device, kind, "vdss"))
            figure(f"{tag}_{device}_margin_mv", 1e3 * margin, 1)
        mirror = _node(plot, OTA_PATH + "mirror")
        stage1 = _node(plot, OTA_PATH + "stage1")
        figure(f"{tag}_mirror_v", mirror)
        figure(f"{tag}_swap_step_mv", 1e3 * (stage1 - mirror), 2)
        note(f"{tag}: tail {_node(plot, OTA_PATH + 'tail'):.4f} V, pair drains "
             f"{_node(plot, OTA_PATH + 'd1'):.4f} V and {_node(plot, OTA_PATH + 'd2'):.4f} V, "
             f"cascode gate {_node(plot, OTA_PATH + 'casc'):.4f} V, first-stage output "
             f"{stage1:.4f} V, PREOUT {_node(plot, 'preout'):.4f} V, VCM {_node(plot, 'vcm'):.4f} V")


# ------------------------------------------------------------------------------
# Stability
# ------------------------------------------------------------------------------

LOOPS = (("pre10", "pre"), ("pre20", "pre"),
         *((f"pga{code}", "pga") for code in range(8)),
         ("out", "out"), ("vcm", "vcm"))


def loop_gain(freq, x_v, y_v, probe_i):
    """Return ratio T(f) of a loop from a voltage and a current injection run."""
    t_voltage = -x_v / y_v
    t_current = -(1 + probe_i) / probe_i
    return (t_voltage * t_current - 1) / (t_voltage + t_current + 2)


def margins(freq, ratio):
    """Loop gain at 20 kHz in dB, and the phase margin in degrees at the unity crossing."""
    if not np.all(np.isfinite(ratio)):
        raise BenchError("loop gain holds a value that is not finite")
    magnitude_db = 20 * np.log10(np.abs(ratio))
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    reference = np.interp(math.log(1e3), np.log(freq), phase)
    phase -= 360.0 * round(reference / 360.0)
    gain_20k = float(np.interp(math.log(20e3), np.log(freq), magnitude_db))
    above = magnitude_db > 0
    start = int(np.searchsorted(freq, 1e3))
    crossings = [k for k in range(max(start, 1), len(freq)) if above[k - 1] and not above[k]]
    if not crossings:
        raise BenchError("loop gain never falls through 0 dB in the sweep")
    k = crossings[0]
    share = magnitude_db[k - 1] / (magnitude_db[k - 1] - magnitude_db[k])
    crossing_phase = phase[k - 1] + share * (phase[k] - phase[k - 1])
    crossing = math.exp(math.log(freq[k - 1]) + share * math.log(freq[k] / freq[k - 1]))
    return gain_20k, 180.0 + crossing_phase, crossing


def input_pole(freq, feedback):
    """First frequency above 1 kHz where the feedback factor falls 3 dB below its 1 kHz value."""
    magnitude = np.abs(feedback)
    start = int(np.searchsorted(freq, 1e3))
    level = magnitude[start] / math.sqrt(2.0)
    for k in range(start + 1, len(freq)):
        if magnitude[k] < level:
            return float(freq[k])
    return None


PROBES = {"pre": "vpp", "pga": "vpg", "out": "vpo", "vcm": "vpv"}


def stability(folder):
    plots = _plots(folder / "stability.raw", "ac", 2 * len(LOOPS))
    gains_20k, phases = [], []
    for index, (loop, stage) in enumerate(LOOPS):
        voltage_run, current_run = plots[2 * index], plots[2 * index + 1]
        freq = np.real(_vector(voltage_run, "frequency"))
        x_v = _vector(voltage_run, f"v({stage}_x)")
        y_v = _vector(voltage_run, f"v({stage}_y)")
        probe_i = _vector(current_run, f"i({PROBES[stage]})")
        gain_20k, margin, crossing = margins(freq, loop_gain(freq, x_v, y_v, probe_i))
        text = (f"{loop:6s} loop gain at 20 kHz {gain_20k:6.1f} dB, phase margin {margin:5.1f} deg "
                f"at {crossing / 1e6:.3f} MHz")
        if stage != "vcm":
            pole = input_pole(freq, _vector(voltage_run, f"v({stage}_inn)") / y_v)
            text += (", inverting input pole "
                     + (f"{pole / 1e6:.2f} MHz" if pole else f"above {freq[-1] / 1e6:.0f} MHz"))
            gains_20k.append(gain_20k)
        phases.append(margin)
        note(text)
    for value in gains_20k:
        figure("lg20k_db", value, 2)
    for value in phases:
        figure("pm_deg", value, 2)


# ------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------

BENCHES = {"noise": noise, "preamp_noise": preamp_noise, "gains": gains,
           "pga_gain": pga_gain, "thd": thd, "supply": supply, "chain": chain,
           "zc_cmp": zc_cmp, "chop_drv": chop_drv, "chop_preamp": chop_preamp,
           "pre_ota_op": pre_ota_op,
           "stability": stability}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m coamic.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]](_folder())
    except (BenchError, RawFileError, measure.MeasureError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
