#-------------------------------------------------------------------------------
# measure.py            band noise, A-weighting, THD, worst case
#-------------------------------------------------------------------------------
import math

import numpy as np

AUDIO_BAND = (20.0, 22e3)


class MeasureError(ValueError):
    """The data cannot give the figure asked for."""


# ------------------------------------------------------------------------------
# Noise integration
# ------------------------------------------------------------------------------

def _segment_power(f_a, f_b, p_a, p_b):
    # Power-law interpolation of the PSD, exact for white and 1/f^n segments.
    if p_a <= 0.0 or p_b <= 0.0:
        return 0.5 * (p_a + p_b) * (f_b - f_a)
    slope = math.log(p_b / p_a) / math.log(f_b / f_a)
    if abs(slope + 1.0) < 1e-9:
        return p_a * f_a * math.log(f_b / f_a)
    return p_a * f_a / (slope + 1.0) * ((f_b / f_a) ** (slope + 1.0) - 1.0)


def _psd_at(freq, psd, f):
    # Log-log interpolation inside the data.
    k = int(np.searchsorted(freq, f))
    if k == 0:
        return psd[0]
    f_a, f_b, p_a, p_b = freq[k - 1], freq[k], psd[k - 1], psd[k]
    if p_a <= 0.0 or p_b <= 0.0:
        return p_a + (p_b - p_a) * (f - f_a) / (f_b - f_a)
    return p_a * (p_b / p_a) ** (math.log(f / f_a) / math.log(f_b / f_a))


def band_power(freq, density, band=AUDIO_BAND, weight=None):
    """Integrated power (V2) of a noise density (V/rtHz) over the band, optionally weighted.

    weight is a function of frequency giving a power gain, such as the A-weighting."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape or len(freq) < 2:
        raise MeasureError("frequency and density must be equal 1-D arrays of two points or more")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasureError("frequencies must be positive and rising")
    if not np.all(np.isfinite(density)):
        raise MeasureError("density holds a value that is not finite")
    f_low, f_high = band
    if f_low < freq[0] * (1 - 1e-9) or f_high > freq[-1] * (1 + 1e-9):
        raise MeasureError(f"band {f_low:g} to {f_high:g} Hz exceeds the data "
                           f"({freq[0]:g} to {freq[-1]:g} Hz)")
    f_low, f_high = max(f_low, freq[0]), min(f_high, freq[-1])

    psd = density ** 2
    if weight is not None:
        psd = psd * np.array([weight(f) for f in freq])

    inner = (freq > f_low) & (freq < f_high)
    grid = np.concatenate(([f_low], freq[inner], [f_high]))
    values = np.concatenate(([_psd_at(freq, psd, f_low)], psd[inner],
                             [_psd_at(freq, psd, f_high)]))
    return sum(_segment_power(grid[k], grid[k + 1], values[k], values[k + 1])
               for k in range(len(grid) - 1))


def dbv(power):
    """A noise power in V2 as dBV."""
    if power <= 0.0:
        raise MeasureError(f"power {power!r} has no level in dB")
    return 10.0 * math.log10(power)


# ------------------------------------------------------------------------------
# A-weighting
# ------------------------------------------------------------------------------

def _a_response(f):
    f2 = f * f
    return (12194.0 ** 2 * f2 * f2) / (
        (f2 + 20.6 ** 2) * math.sqrt((f2 + 107.7 ** 2) * (f2 + 737.9 ** 2)) * (f2 + 12194.0 ** 2))


def a_weighting_db(f):
    """IEC 61672 A-weighting in dB, normalised to exactly 0 dB at 1 kHz."""
    if f <= 0.0:
        raise MeasureError("A-weighting needs a positive frequency")
    return 20.0 * math.log10(_a_response(f) / _a_response(1000.0))


def a_weighting_power(f):
    return 10.0 ** (a_weighting_db(f) / 10.0)


# ------------------------------------------------------------------------------
# Harmonic distortion
# ------------------------------------------------------------------------------

def _root_weights(time):
    """Square roots of trapezoidal sample weights, so uneven time steps count by their span."""
    span = np.diff(time)
    weights = np.zeros_like(time)
    weights[:-1] += span / 2
    weights[1:] += span / 2
    return np.sqrt(weights)


def harmonics(time, signal, fundamental, count=9):
    """Amplitudes of harmonics 1..count over the whole periods at the end of the record.

    The samples need not be uniform. A least-squares fit with an offset and a linear drift
    keeps the slow settling of the coupling capacitors out of the harmonics."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or len(time) < 4 * count + 4:
        raise MeasureError("too few samples for the harmonics asked for")
    if not np.all(np.isfinite(signal)):
        raise MeasureError("signal holds a value that is not finite")
    period = 1.0 / fundamental
    periods = math.floor((time[-1] - time[0]) / period * (1 + 1e-9))
    if periods < 1:
        raise MeasureError("record is shorter than one period")
    keep = time >= time[-1] - periods * period - 1e-15
    t, v = time[keep], signal[keep]
    if len(t) < 4 * count + 4:
        raise MeasureError("too few samples in the whole periods")

    root = _root_weights(t)

    phase = 2 * math.pi * fundamental * (t - t[0])
    centre = (t - t.mean()) / (t[-1] - t[0])
    columns = [np.ones_like(t), centre]
    for k in range(1, count + 1):
        columns += [np.cos(k * phase), np.sin(k * phase)]
    design = np.column_stack(columns)
    solution, *_ = np.linalg.lstsq(design * root[:, None], v * root, rcond=None)
    pairs = solution[2:].reshape(count, 2)
    return np.hypot(pairs[:, 0], pairs[:, 1])


def thd_db(time, signal, fundamental, count=9):
    """THD in dB and the levels of the second and third harmonics in dBc."""
    return distortion_db(harmonics(time, signal, fundamental, count))


def distortion_db(amplitude):
    """THD, HD2 and HD3 in dB from harmonic amplitudes, the fundamental first."""
    if amplitude[0] <= 0.0:
        raise MeasureError("no fundamental in the signal")
    distortion = math.sqrt(float(np.sum(amplitude[1:] ** 2)))
    level = lambda a: 20.0 * math.log10(max(a, 1e-30) / amplitude[0])
    return level(distortion), level(amplitude[1]), level(amplitude[2])


def tone_amplitude(time, signal, frequency):
    """Amplitude of a tone of known frequency over a window that may be shorter than a period.

    A least-squares fit with an offset and a linear drift, so a window of a third of a period
    or more still separates the tone from the settling of the coupling capacitors."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or len(time) < 8:
        raise MeasureError("too few samples for a tone fit")
    if not np.all(np.isfinite(signal)):
        raise MeasureError("signal holds a value that is not finite")
    if (time[-1] - time[0]) * frequency < 1 / 3:
        raise MeasureError("window is shorter than a third of a period")
    root = _root_weights(time)
    phase = 2 * math.pi * frequency * time
    centre = (time - time.mean()) / (time[-1] - time[0])
    design = np.column_stack([np.ones_like(time), centre, np.cos(phase), np.sin(phase)])
    solution, *_ = np.linalg.lstsq(design * root[:, None], signal * root, rcond=None)
    return float(math.hypot(solution[2], solution[3]))


# ------------------------------------------------------------------------------
# Worst case
# ------------------------------------------------------------------------------

def worst(values, sense):
    """The (label, value) pair that is worst against a limit of the given sense.

    sense is "max" (an upper limit, the largest value is worst) or "min" (a lower limit)."""
    items = list(values.items()) if isinstance(values, dict) else list(values)
    if not items:
        raise MeasureError("no values to choose from")
    for label, value in items:
        if value is None or not math.isfinite(value):
            raise MeasureError(f"{label}: value {value!r} is not a number")
    if sense == "max":
        return max(items, key=lambda item: item[1])
    if sense == "min":
        return min(items, key=lambda item: item[1])
    raise MeasureError(f"unknown sense {sense!r}")
