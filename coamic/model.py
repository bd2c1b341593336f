#-------------------------------------------------------------------------------
# model.py              chain noise and gain model from block runs
#-------------------------------------------------------------------------------
"""Run as `python3 -m coamic.model` in a sign-off command bench, or as
`python3 -m coamic.model records DOC RUNS` on the runs of make model-records."""

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure, post, spice
from .budget import BOLTZMANN, ZERO_CELSIUS
from .noisefile import RawFileError, read_raw

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

# ---- board parts -------------------------------------------------------------
R_SOURCE = 200.0
C_IN     = 4.7e-6
C_RET    = 47e-6
C_PGA    = 10e-6

# ---- settings, in the order of the chain run ---------------------------------
SETTINGS = [(preamp_db, code) for preamp_db in (10, 20) for code in range(8)]

# ---- string run, as its step and test parameters ---------------------------
STEP = 1e-3
TEST = 1e-6

# Gmin stepping meets a singular matrix on its way at some corners and still
# converges. An operating point that fails prints its own line, so the warning
# alone is not taken as a failure.
BENIGN = r"^Warning: singular matrix:"


class ModelError(RuntimeError):
    """A block run is missing, short or gives a value that is not physical."""


def label(setting):
    preamp_db, code = setting
    return f"{preamp_db} dB + {3 * code} dB"


# ------------------------------------------------------------------------------
# Block data
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class OpAmp:
    a_ol: np.ndarray            # open-loop gain, complex, on the noise grid
    e_n: np.ndarray             # input-referred noise, V/rtHz


@dataclass(frozen=True)
class Strings:
    pre: dict                   # 10 or 20 dB: (R_F, R_G, R_SW)
    pga: list                   # code: (R_IN, R_F, R_SW)
    out: tuple                  # (R_IN, R_F)
    r_bias: float


@dataclass(frozen=True)
class Blocks:
    freq: np.ndarray
    pre_ota: OpAmp
    pga_ota: OpAmp
    out_ota: OpAmp
    e_vcm: np.ndarray           # vcm_buf output noise, V/rtHz
    z_vcm: np.ndarray           # vcm_buf output impedance, complex
    strings: Strings
    temp: float                 # Celsius


def _positive(name, values):
    values = np.asarray(values)
    if not np.all(np.isfinite(values)) or np.any(np.abs(values) <= 0):
        raise ModelError(f"{name} holds a value that is zero or not finite")
    return values


def _noise_plots(path, count):
    plots = [plot for plot in read_raw(path) if plot.name.startswith("Noise Spectral Density")]
    if len(plots) != count:
        raise ModelError(f"{path}: {len(plots)} noise plots, {count} expected")
    freq = np.asarray(plots[0]["frequency"], dtype=float)
    for plot in plots:
        if plot.points != len(freq) or not np.allclose(plot["frequency"], freq):
            raise ModelError(f"{path}: the noise plots have different frequencies")
    if freq[0] > measure.AUDIO_BAND[0] or freq[-1] < measure.AUDIO_BAND[1]:
        raise ModelError(f"{path}: noise runs from {freq[0]:g} Hz to {freq[-1]:g} Hz")
    return freq, plots


def _on_grid(freq_ac, gain, freq):
    """Complex gain moved onto the noise grid, log magnitude and phase against log f."""
    magnitude = np.interp(np.log(freq), np.log(freq_ac), np.log(np.abs(gain)))
    phase = np.interp(np.log(freq), np.log(freq_ac), np.unwrap(np.angle(gain)))
    return np.exp(magnitude + 1j * phase)


def read_blocks(path, strings, temp):
    """Op-amp gains and noise and the VCM noise from the block run."""
    ac = [plot for plot in read_raw(path) if plot.name.startswith("AC Analysis")]
    if len(ac) != 1:
        raise ModelError(f"{path}: {len(ac)} AC plots, 1 expected")
    freq_ac = np.real(np.asarray(ac[0]["frequency"]))
    freq, (pre, pga, out, vcm) = _noise_plots(path, 4)
    if freq_ac[0] > freq[0] or freq_ac[-1] < freq[-1]:
        raise ModelError(f"{path}: the AC run does not span the noise run")

    def opamp(output, plot):
        a_ol = _positive(f"{output} open-loop gain", ac[0][f"v({output})"])
        e_n = _positive(f"{output} input noise", plot["inoise_spectrum"])
        return OpAmp(_on_grid(freq_ac, a_ol, freq), np.abs(e_n))

    z_vcm = _on_grid(freq_ac, _positive("VCM output impedance", ac[0]["v(vcm)"]), freq)
    return Blocks(freq, opamp("outpre", pre), opamp("outpga", pga), opamp("outout", out),
                  np.abs(_positive("VCM noise", vcm["onoise_spectrum"])), z_vcm, strings, temp)


def read_strings(path):
    """R_F, R_G, R_IN and switch resistances from the string run, one plot a PGA code."""
    plots = read_raw(path)
    if len(plots) != 8:
        raise ModelError(f"{path}: {len(plots)} operating points, 8 expected")

    def reading(plot):
        values = {name: float(np.real(column[0])) for name, column in zip(plot.names, plot.columns)}
        ref = values["v(ref)"]
        return lambda name: values[name] - ref if name.startswith("v(") else values[name]

    def divider(v, inn, source, switch):
        total = -STEP / v(source)
        lower = total * v(inn) / STEP
        upper = total - lower
        r_sw = v(switch) / TEST - lower * upper / total
        return upper, lower, r_sw

    try:
        v = reading(plots[0])
        pre = {20: divider(v, "v(inn20)", "i(vo20)", "v(sw20)"),
               10: divider(v, "v(inn10)", "i(vo10)", "v(sw10)")}
        out = (-STEP / v("i(voi)"), -STEP / v("i(voo)"))
        r_bias = -STEP / v("i(vi20)")
        pga = []
        for plot in plots:
            r_f, r_in, r_sw = divider(reading(plot), "v(ginn)", "i(vgo)", "v(gsw)")
            pga.append((r_in, r_f, r_sw))
    except KeyError as error:
        raise ModelError(f"{path}: no vector {error}") from None
    values = [*pre[10], *pre[20], *out, r_bias, *(r for code in pga for r in code)]
    if not all(math.isfinite(r) and r > 0 for r in values):
        raise ModelError(f"{path}: a resistance is negative or not finite")
    return Strings(pre, pga, out, r_bias)


# ------------------------------------------------------------------------------
# Equations
# ------------------------------------------------------------------------------

def thermal(resistance, temp):
    """4kTR, V2/Hz."""
    return 4.0 * BOLTZMANN * (temp + ZERO_CELSIUS) * resistance


def closed_loop(a_ol, beta):
    """A / (1 + A beta), the gain from an op-amp's net input to its output."""
    return a_ol / (1.0 + a_ol * beta)


def chain_output(blocks, setting, drive):
    """OUTP - OUTN for the sources named in drive (name: amplitude), all others at zero.

    Every noise source is a voltage in series with its device. The preamp, the PGA and the
    unity stage each give V_OUT = A/(1 + A beta) (V_INP - V_INN at V_OUT = 0)."""
    v = lambda name: drive.get(name, 0.0)
    s = 2j * math.pi * blocks.freq
    strings = blocks.strings
    preamp_db, code = setting

    # Input loop: source, C_IN, R_BIAS and the VCM output impedance
    z_s = R_SOURCE + 1.0 / (s * C_IN)
    i_bias = (v("source") - v("vcm") - v("R_BIAS")) / (z_s + strings.r_bias + blocks.z_vcm)
    v_in = v("source") - z_s * i_bias
    v_vcm = v("vcm") + blocks.z_vcm * i_bias

    # Preamp, non-inverting
    r_f, r_g, _ = strings.pre[preamp_db]
    z_g = r_g + 1.0 / (s * C_RET)
    beta = z_g / (z_g + r_f)
    preout = closed_loop(blocks.pre_ota.a_ol, beta) * (
        v_in + v("pre_ota") - v("pre_fb switch")
        - beta * v("pre_fb R_F") - (1.0 - beta) * v("pre_fb R_G"))

    # PGA, inverting about VCM
    r_in, r_f, _ = strings.pga[code]
    z_in = r_in + 1.0 / (s * C_PGA)
    beta = z_in / (z_in + r_f)
    outn = closed_loop(blocks.pga_ota.a_ol, beta) * (
        v_vcm + v("pga_ota") - v("pga_fb switch")
        - beta * v("pga_fb R_F") - (1.0 - beta) * (preout + v("pga_fb R_IN")))

    # Unity stage
    r_in, r_f = strings.out
    beta = r_in / (r_in + r_f)
    outp = closed_loop(blocks.out_ota.a_ol, beta) * (
        v_vcm + v("out_ota")
        - beta * v("out_fb R_F") - (1.0 - beta) * (outn + v("out_fb R_IN")))

    return outp - outn


def source_densities(blocks, setting):
    """Density (V2/Hz) of every noise source of a setting. The 200 Ohm source is noiseless."""
    strings, temp = blocks.strings, blocks.temp
    preamp_db, code = setting
    pre_f, pre_g, pre_sw = strings.pre[preamp_db]
    pga_in, pga_f, pga_sw = strings.pga[code]
    out_in, out_f = strings.out
    return {
        "pre_ota":       blocks.pre_ota.e_n ** 2,
        "pga_ota":       blocks.pga_ota.e_n ** 2,
        "out_ota":       blocks.out_ota.e_n ** 2,
        "vcm":           blocks.e_vcm ** 2,
        "R_BIAS":        thermal(strings.r_bias, temp),
        "pre_fb R_F":    thermal(pre_f, temp),
        "pre_fb R_G":    thermal(pre_g, temp),
        "pre_fb switch": thermal(pre_sw, temp),
        "pga_fb R_IN":   thermal(pga_in, temp),
        "pga_fb R_F":    thermal(pga_f, temp),
        "pga_fb switch": thermal(pga_sw, temp),
        "out_fb R_IN":   thermal(out_in, temp),
        "out_fb R_F":    thermal(out_f, temp),
    }


def output_parts(blocks, setting):
    """Each source's output density (V2/Hz) at OUTP - OUTN."""
    return {name: np.abs(chain_output(blocks, setting, {name: 1.0})) ** 2 * density
            for name, density in source_densities(blocks, setting).items()}


def gain(blocks, setting):
    """Gain from the source to OUTP - OUTN against frequency."""
    return np.abs(chain_output(blocks, setting, {"source": 1.0}))


def at_1k(freq, values):
    """Log-log interpolation at 1 kHz, as the noise bench refers its output."""
    return post._log_interp(freq, values, 1e3)


def input_referred(freq, onoise, gain_1k):
    """Output noise (V/rtHz) integrated over the audio band, over the 1 kHz power gain."""
    return measure.band_power(freq, onoise) / gain_1k ** 2


def model_irn(blocks, setting):
    onoise = np.sqrt(sum(output_parts(blocks, setting).values()))
    return input_referred(blocks.freq, onoise, at_1k(blocks.freq, gain(blocks, setting)))


def transistor_irn(plot):
    """The noise bench's figure, from one .noise plot of the chain."""
    freq = np.asarray(plot["frequency"], dtype=float)
    onoise = np.abs(np.asarray(plot["onoise_spectrum"], dtype=float))
    return input_referred(freq, onoise, post.gain_at_1k(plot))


def error_db(model, transistors):
    return abs(10.0 * math.log10(model / transistors))


def worst_error(model, transistors):
    """(setting, error in dB) of the setting where model and transistors differ most."""
    if set(model) != set(transistors):
        raise ModelError("model and transistors cover different settings")
    return measure.worst({setting: error_db(model[setting], transistors[setting])
                          for setting in model}, "max")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def compose(deck, header, netlist):
    """The bench deck with the corner header and cells after its title, includes made absolute."""
    lines = (BENCHES / deck).read_text().splitlines()
    body = [re.sub(r"^\.include\s+(\S+)",
                   lambda match: f".include {(BENCHES / match.group(1)).resolve()}", line)
            for line in lines[1:]]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body]) + "\n"


def simulate(folder, header, netlist):
    """Run the three decks in folder and return the CPU time of their analyses."""
    seconds = 0.0
    for name in ("model_strings", "model_blocks", "model_chain"):
        log = spice.run(compose(f"{name}.sp", header, netlist), folder, name, [f"{name}.raw"],
                        BENIGN)
        times = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log)
        if not times:
            raise ModelError(f"{name}: ngspice printed no analysis time")
        seconds += float(times[-1])
    return seconds


def load(folder, temp):
    """Block data and the chain's noise plots from the runs in folder."""
    blocks = read_blocks(folder / "model_blocks.raw", read_strings(folder / "model_strings.raw"),
                         temp)
    freq, plots = _noise_plots(folder / "model_chain.raw", len(SETTINGS))
    if len(freq) != len(blocks.freq) or not np.allclose(freq, blocks.freq):
        raise ModelError("the block and chain noise runs have different frequencies")
    return blocks, dict(zip(SETTINGS, plots))


def compare(blocks, chain):
    """Model and transistor irn (V2), and the model's gain at 1 kHz, of every setting."""
    return {setting: (model_irn(blocks, setting), transistor_irn(plot),
                      at_1k(blocks.freq, gain(blocks, setting)), post.gain_at_1k(plot))
            for setting, plot in chain.items()}


def bench():
    folder = Path(os.environ["SIGNOFF_DIR"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    seconds = simulate(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    blocks, chain = load(folder, temp)
    table = compare(blocks, chain)

    post.note("setting         model dBV   transistors dBV   error dB   "
              "model gain dB   transistor gain dB")
    for setting, (model, transistors, model_gain, chain_gain) in table.items():
        post.note(f"{label(setting):14s}  {measure.dbv(model):9.2f}   {measure.dbv(transistors):15.2f}"
                  f"   {10 * math.log10(model / transistors):+8.2f}   {20 * math.log10(model_gain):13.3f}"
                  f"   {20 * math.log10(chain_gain):18.3f}")
    for model, transistors, model_gain, chain_gain in table.values():
        post.figure("irn_error_db", error_db(model, transistors), 3)
    for model, transistors, model_gain, chain_gain in table.values():
        post.figure("irn_model_dbv", measure.dbv(model), 2)
        post.figure("irn_transistor_dbv", measure.dbv(transistors), 2)
        post.figure("gain_model_db", 20 * math.log10(model_gain), 3)
    setting, error = worst_error({setting: row[0] for setting, row in table.items()},
                                 {setting: row[1] for setting, row in table.items()})
    post.note(f"worst setting {label(setting)}, {error:.3f} dB")
    post.note(f"Total analysis time (seconds) = {seconds:.2f}")


def main(argv):
    try:
        if len(argv) == 1:
            bench()
        elif len(argv) == 4 and argv[1] == "records":
            from . import model_records
            model_records.write(Path(argv[2]), Path(argv[3]))
        else:
            print("usage: python3 -m coamic.model [records DOC RUNS]", file=sys.stderr)
            return 2
    except (ModelError, RawFileError, spice.SpiceError, measure.MeasureError,
            post.BenchError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
