#-------------------------------------------------------------------------------
# test_measure.py       band noise, A-weighting, THD and worst case
#-------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from coamic import measure
from coamic.measure import (MeasureError, a_weighting_db, a_weighting_power, band_power, dbv,
                            harmonics, thd_db, worst)


# ------------------------------------------------------------------------------
# Noise integration
# ------------------------------------------------------------------------------

def test_white_noise_integrates_to_density_squared_times_bandwidth():
    freq = np.logspace(1, 5, 81)
    density = np.full_like(freq, 10e-9)
    assert band_power(freq, density) == pytest.approx(1e-16 * (22e3 - 20), rel=1e-9)
    assert dbv(band_power(freq, density)) == pytest.approx(-116.58, abs=0.01)


def test_flicker_noise_integrates_to_log_ratio():
    freq = np.logspace(1, 5, 41)
    density = np.sqrt(1e-14 / freq)
    assert band_power(freq, density) == pytest.approx(1e-14 * math.log(22e3 / 20), rel=1e-9)


def test_band_edges_between_points_are_interpolated():
    freq = np.array([10.0, 100.0, 1e4, 1e5])
    density = np.full(4, 1e-9)
    assert band_power(freq, density, band=(50, 5e3)) == pytest.approx(1e-18 * 4950, rel=1e-9)


def test_band_outside_the_data_fails():
    freq = np.logspace(2, 4, 11)
    with pytest.raises(MeasureError):
        band_power(freq, np.ones_like(freq))


def test_weighted_white_noise_is_below_unweighted():
    freq = np.logspace(1, 5, 401)
    density = np.full_like(freq, 1e-9)
    flat = band_power(freq, density)
    weighted = band_power(freq, density, weight=a_weighting_power)
    # white noise loses about 2.3 dB to the A-weighting over the audio band
    assert 10 * math.log10(weighted / flat) == pytest.approx(-2.4, abs=0.15)


# ------------------------------------------------------------------------------
# A-weighting
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("frequency, level", [(1000, 0.0), (100, -19.1), (10e3, -2.5),
                                              (20, -50.4), (2000, 1.2)])
def test_a_weighting_matches_the_standard_table(frequency, level):
    assert a_weighting_db(frequency) == pytest.approx(level, abs=0.1)


# ------------------------------------------------------------------------------
# Harmonic distortion
# ------------------------------------------------------------------------------

def tone(time, level_h2=0.0, level_h3=0.0, drift=0.0):
    phase = 2 * math.pi * 1e3 * time
    return (0.45 + drift * time + 0.4 * np.sin(phase)
            + 0.4 * level_h2 * np.sin(2 * phase + 0.3) + 0.4 * level_h3 * np.sin(3 * phase + 1.1))


def test_planted_third_harmonic_is_returned_at_its_level():
    time = np.linspace(0, 3e-3, 3001)
    thd, h2, h3 = thd_db(time, tone(time, level_h3=10 ** (-70 / 20)), 1e3)
    assert h3 == pytest.approx(-70.0, abs=0.05)
    assert thd == pytest.approx(-70.0, abs=0.05)
    assert h2 < -150


def test_second_and_third_harmonics_stay_apart_on_uneven_steps():
    rng = np.random.default_rng(7)
    time = np.sort(np.concatenate(([0.0, 4e-3], rng.uniform(0, 4e-3, 6000))))
    thd, h2, h3 = thd_db(time, tone(time, level_h2=0.001, level_h3=0.0001, drift=2.0), 1e3)
    assert h2 == pytest.approx(-60.0, abs=0.05)
    assert h3 == pytest.approx(-80.0, abs=0.2)
    assert thd == pytest.approx(10 * math.log10(1e-6 + 1e-8), abs=0.05)


def test_fundamental_amplitude_is_returned_in_volts():
    time = np.linspace(0, 2e-3, 2001)
    assert harmonics(time, tone(time), 1e3)[0] == pytest.approx(0.4, rel=1e-6)


def test_record_shorter_than_a_period_fails():
    time = np.linspace(0, 0.5e-3, 500)
    with pytest.raises(MeasureError):
        thd_db(time, tone(time), 1e3)


# ------------------------------------------------------------------------------
# Worst case
# ------------------------------------------------------------------------------

def test_worst_of_an_upper_limit_is_the_largest_in_either_order():
    assert worst({"tt": -118.2, "ss_hot": -116.9}, "max") == ("ss_hot", -116.9)
    assert worst({"ss_hot": -116.9, "tt": -118.2}, "max") == ("ss_hot", -116.9)


def test_worst_of_a_lower_limit_is_the_smallest_in_either_order():
    assert worst([("code0", 61.5), ("code7", 72.0)], "min") == ("code0", 61.5)
    assert worst([("code7", 72.0), ("code0", 61.5)], "min") == ("code0", 61.5)


def test_worst_refuses_missing_values():
    with pytest.raises(MeasureError):
        worst({"tt": float("nan"), "ss_hot": 1.0}, "max")
    with pytest.raises(MeasureError):
        worst({}, "max")


# ---- tone fit over part of a period --------------------------------------------------

def test_tone_amplitude_over_part_of_a_period_ignores_offset_and_drift():
    time = np.linspace(0.13e-3, 0.52e-3, 400)
    signal = 0.3 + 40.0 * time + 0.05 * np.sin(2 * np.pi * 1e3 * time + 0.7)
    assert measure.tone_amplitude(time, signal, 1e3) == pytest.approx(0.05, rel=1e-6)


def test_tone_amplitude_on_uneven_steps():
    time = np.sort(np.concatenate([np.linspace(0.0, 0.2e-3, 50), np.linspace(0.2e-3, 0.45e-3, 900)]))
    signal = 2e-3 * np.cos(2 * np.pi * 1e3 * time)
    assert measure.tone_amplitude(time, signal, 1e3) == pytest.approx(2e-3, rel=1e-6)


def test_tone_amplitude_refuses_a_short_window_or_bad_samples():
    time = np.linspace(0.0, 0.3e-3, 100)
    with pytest.raises(measure.MeasureError, match="third"):
        measure.tone_amplitude(time, np.sin(2 * np.pi * 1e3 * time), 1e3)
    time = np.linspace(0.0, 0.5e-3, 100)
    signal = np.sin(2 * np.pi * 1e3 * time)
    signal[40] = np.nan
    with pytest.raises(measure.MeasureError, match="finite"):
        measure.tone_amplitude(time, signal, 1e3)
