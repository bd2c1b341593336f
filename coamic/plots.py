#-------------------------------------------------------------------------------
# plots.py              datasheet curves from the typical run
#-------------------------------------------------------------------------------
"""Draw doc/noise_tt.png and doc/gains_tt.png from the runs that `make tt` leaves."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import measure, post  # noqa: E402
from .noisefile import noise_spectrum  # noqa: E402

RUNS = Path("build/tt")
DOC = Path("doc")


def run_folder(bench):
    found = sorted(RUNS.glob(f"*/spec/{bench}/tt"))
    if not found:
        raise FileNotFoundError(f"{RUNS}: bench {bench} has not run at tt")
    return found[0]


def noise_plot():
    plot = noise_spectrum(run_folder("noise") / "noise.raw")
    freq = np.asarray(plot["frequency"], dtype=float)
    onoise = np.abs(np.asarray(plot["onoise_spectrum"], dtype=float))
    gain_1k = post.gain_at_1k(plot)
    thermal, flicker = post._device_parts(plot, "onoise_n.xboard.xdut.xpre.xota.")
    band = (freq >= measure.AUDIO_BAND[0]) & (freq <= measure.AUDIO_BAND[1])

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.loglog(freq[band], 1e9 * onoise[band] / gain_1k, label="chain")
    axes.loglog(freq[band], 1e9 * np.sqrt(thermal[band]) / gain_1k, "--", label="pre_ota thermal")
    axes.loglog(freq[band], 1e9 * np.sqrt(flicker[band]) / gain_1k, ":", label="pre_ota flicker")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (nV/rtHz)")
    axes.set_title("20 dB + 21 dB, tt, schematic (noise bench)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(DOC / "noise_tt.png")


def gains_plot():
    table = post.chain_gains(run_folder("gains"))
    error = np.array([gain_db - nominal for _, _, gain_db, nominal in table])

    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    codes = np.arange(8)
    axes.plot(codes, error[:8], "o-", label="PRE20 low (10 dB)")
    axes.plot(codes, error[8:], "s-", label="PRE20 high (20 dB)")
    axes.axhline(0.3, color="grey", lw=0.8)
    axes.axhline(-0.3, color="grey", lw=0.8)
    axes.set_xlabel("PGA code")
    axes.set_ylabel("gain error (dB)")
    axes.set_title("chain gain against nominal at 1 kHz, tt, schematic (gains bench)")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(DOC / "gains_tt.png")


if __name__ == "__main__":
    noise_plot()
    gains_plot()
    sys.exit(0)
