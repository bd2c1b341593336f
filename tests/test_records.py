#-------------------------------------------------------------------------------
# test_records.py       start-up time, distortion and record summaries
#-------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from coamic import records
from coamic.noisefile import RawFileError
from coamic.post import BenchError
from coamic.records import distortion, read_figures, settle_time


def test_settle_time_of_a_decay():
    time = np.linspace(0, 1, 1001)
    error = 0.1 * np.exp(-time / 0.1)
    # 0.1 exp(-t/0.1) falls to 5 mV at t = 0.1 ln(20) = 0.2996 s
    assert settle_time(time, [error], 5e-3) == pytest.approx(0.2996, abs=2e-3)


def test_settle_time_takes_the_slowest_node():
    time = np.linspace(0, 1, 1001)
    fast, slow = 0.1 * np.exp(-time / 0.05), -0.1 * np.exp(-time / 0.2)
    for errors in ([fast, slow], [slow, fast]):
        assert settle_time(time, errors, 5e-3) == pytest.approx(0.2 * np.log(20), abs=2e-3)


def test_record_that_ends_unsettled_fails():
    time = np.linspace(0, 1, 101)
    with pytest.raises(BenchError):
        settle_time(time, [0.1 * np.exp(-time / 1.0)], 5e-3)


def test_summary_line(tmp_path):
    log = tmp_path / "tt.psrr.log"
    log.write_text("psrr tt: psrr_high_217hz_db=80.1, supply_gain_high_217hz_db=-33.13\nmore\n")
    assert read_figures(log) == {"psrr_high_217hz_db": 80.1, "supply_gain_high_217hz_db": -33.13}


@pytest.mark.parametrize("text", ["", "ngspice had not finished\n",
                                  "startup tt: ngspice had not finished after 60 minutes\n"])
def test_log_without_summary_fails(tmp_path, text):
    log = tmp_path / "tt.startup.log"
    log.write_text(text)
    with pytest.raises(BenchError):
        read_figures(log)


# ---- distortion at the lowest and highest gain -------------------------------

def tone(time, fundamental, peak, level_h2=0.0, level_h3=0.0):
    phase = 2 * math.pi * fundamental * time
    return (peak * np.sin(phase) + peak * level_h2 * np.sin(2 * phase + 0.3)
            + peak * level_h3 * np.sin(3 * phase + 1.1))


def test_distortion_of_planted_harmonics():
    time = np.linspace(0, 0.5e-3, 5001)
    # -80 dB of HD2 and -86 dB of HD3 sum to -79.03 dB
    signal = tone(time, 10e3, 0.4, 1e-4, 0.5e-4) + 0.02 * (1 - np.exp(-time / 0.1))
    amplitude, total, second, third = distortion(time, signal, 10e3)
    assert amplitude[0] == pytest.approx(0.4, rel=1e-4)
    assert second == pytest.approx(-80.0, abs=0.1)
    assert third == pytest.approx(-86.02, abs=0.1)
    assert total == pytest.approx(-79.03, abs=0.1)


def test_distortion_of_a_record_that_stopped_early_fails():
    time = np.linspace(0, 4.2e-3, 4201)
    with pytest.raises(BenchError):
        distortion(time, tone(time, 1e3, 0.4), 1e3)


def write_transient_raw(path, plots):
    lines = []
    for vectors in plots:
        names = list(vectors)
        lines += ["Title: thd case", "Date: -", "Plotname: Transient Analysis", "Flags: real",
                  f"No. Variables: {len(names)}", f"No. Points: {len(vectors['time'])}",
                  "Variables:"]
        lines += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
        lines.append("Values:")
        for point in range(len(vectors["time"])):
            lines.append(f" {point}\t{vectors[names[0]][point]:.15e}")
            lines += [f"\t{vectors[name][point]:.15e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")


def chain_plot(fundamental, level_h3):
    time = np.linspace(0, 5 / fundamental, 5001)
    half = 0.5 * tone(time, fundamental, 0.4, level_h3=level_h3)
    flat = np.full_like(time, 0.45)
    return {"time": time, "v(xboard.outp)": 0.45 + half, "v(xboard.outn)": 0.45 - half,
            "v(xboard.ret)": flat, "v(xboard.preout)": flat, "v(xboard.xdut.vcm)": flat}


def run_post(folder, monkeypatch, bench):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    return records.main(["records", bench])


def test_thd_settings_known_figures(tmp_path, monkeypatch, capsys):
    write_transient_raw(tmp_path / "thd_10khz.raw", [chain_plot(10e3, 10 ** (-90 / 20)),
                                                     chain_plot(10e3, 10 ** (-70 / 20))])
    assert run_post(tmp_path, monkeypatch, "thd_10khz") == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
                   if " = " in line)
    assert float(printed["thd_high_10khz_db"]) == pytest.approx(-90.0, abs=0.1)
    assert float(printed["thd_low_10khz_db"]) == pytest.approx(-70.0, abs=0.1)


def test_thd_settings_needs_both_settings(tmp_path, monkeypatch):
    write_transient_raw(tmp_path / "thd_1khz.raw", [chain_plot(1e3, 1e-4)])
    with pytest.raises(BenchError):
        run_post(tmp_path, monkeypatch, "thd_1khz")


def test_thd_settings_without_its_raw_file_fails(tmp_path, monkeypatch):
    with pytest.raises(RawFileError):
        run_post(tmp_path, monkeypatch, "thd_1khz")


def test_thd_settings_of_a_garbled_raw_file_fails(tmp_path, monkeypatch):
    write_transient_raw(tmp_path / "thd_1khz.raw", [chain_plot(1e3, 1e-4)] * 2)
    path = tmp_path / "thd_1khz.raw"
    path.write_text(path.read_text()[:-20000])
    with pytest.raises((BenchError, RawFileError)):
        run_post(tmp_path, monkeypatch, "thd_1khz")


def test_thd_level_with_a_level_that_stopped_fails(tmp_path, monkeypatch):
    levels = [chain_plot(1e3, 1e-4) for _ in records.PEAKS_V]
    stopped = levels[-1]
    levels[-1] = {name: column[:1500] for name, column in stopped.items()}
    write_transient_raw(tmp_path / "thd_level.raw", levels)
    with pytest.raises(BenchError):
        run_post(tmp_path, monkeypatch, "thd_level")


# ---- gain changes of the chain bench ---------------------------------------------------

def chain_run(folder, text):
    run = folder / "tt.chain_5000" / "spec" / "chain" / "tt_tone_5000.0"
    run.mkdir(parents=True)
    (run / "post.log").write_text(text)
    return folder / "tt.chain_5000"


def test_change_figures_keep_their_order(tmp_path):
    folder = chain_run(tmp_path, "first_change_us = 65.0\nchange_us = 29.5\nchange_deg = 53.0\n"
                                 "change_us = 18.3\nchange_deg = 32.9\ngain_error_db = 0.0949\n")
    assert records.change_figures(folder, "5000") == {
        "change_fullscale_5khz_us": 29.5, "change_fullscale_5khz_deg": 53.0,
        "change_small_5khz_us": 18.3, "change_small_5khz_deg": 32.9}


def test_change_figures_need_both_changes(tmp_path):
    folder = chain_run(tmp_path, "change_us = 29.5\nchange_deg = 53.0\n")
    with pytest.raises(BenchError, match="1 changes"):
        records.change_figures(folder, "5000")


def test_change_figures_refuse_a_garbled_or_missing_log(tmp_path):
    folder = chain_run(tmp_path, "change_us = 29.5\nchange_deg = fast\n")
    with pytest.raises(BenchError, match="not a figure"):
        records.change_figures(folder, "5000")
    with pytest.raises(BenchError, match="0 post logs"):
        records.change_figures(tmp_path / "ss_cold.chain_1000", "1000")


# ---- recovery from overload ------------------------------------------------------------

def overload_record(length, tau, step=10e-6, offset=20e-3, onset=0.2e-3, periods=3):
    """OUTP - OUTN with a DC of -0.5 mV, clipped during the overload, then a decay of the given
    offset and time constant under a -40 dBFS tone."""
    time = np.arange(0, length + step / 2, step)
    after = time - (onset + periods * 1e-3)
    phase = 2 * math.pi * 1e3 * (time - onset)
    source = np.where(time < onset, 0.0, np.where(after < 0, 17.8e-3, 17.8e-6) * np.sin(phase))
    output = np.where(time < onset, -0.5e-3,
                      np.where(after < 0, np.clip(4 * np.sin(phase), -0.9, 0.7),
                               -0.5e-3 + 4e-3 * np.sin(phase) + offset * np.exp(-after / tau)))
    return time, source, output


def test_recovery_of_a_known_decay():
    time, _, output = overload_record(60e-3, 10e-3)
    returned, offset, length = records.recovery(time, output, 1e3, 3.2e-3, -0.5e-3)
    # One period's mean of 20 mV exp(-t/10 ms), ending at t, is 21.03 mV exp(-t/10 ms). It is
    # 19.03 mV at 1 ms and 0.07 mV at the end of the record, and comes within 1 mV of the latter
    # at 10 ms ln(21.03 / 1.07) = 29.8 ms.
    assert returned == pytest.approx(29.8e-3, abs=0.05e-3)
    assert offset == pytest.approx(19.03e-3, abs=0.02e-3)
    assert length == pytest.approx(56.8e-3, abs=1e-5)


def test_recovery_longer_than_the_record_is_said():
    time, _, output = overload_record(20e-3, 200e-3)
    returned, offset, length = records.recovery(time, output, 1e3, 3.2e-3, -0.5e-3)
    assert returned is None
    assert offset > 1e-3 and length == pytest.approx(16.8e-3, abs=1e-5)


def write_overload_raw(path, time, source, output):
    flat = np.full_like(time, 0.45)
    write_transient_raw(path, [{"time": time, "v(src)": source, "v(xboard.outp)": 0.45 + output / 2,
                                "v(xboard.outn)": 0.45 - output / 2, "v(xboard.ret)": flat,
                                "v(xboard.preout)": flat, "v(xboard.xdut.vcm)": flat}])


def test_overload_post_prints_its_figures(tmp_path, monkeypatch, capsys):
    length = records.OVERLOAD_RECORDS_S["overload_held"]
    write_overload_raw(tmp_path / "overload_held.raw", *overload_record(length, 10e-3))
    assert run_post(tmp_path, monkeypatch, "overload_held") == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
                   if " = " in line)
    assert float(printed["recovery_ms"]) == pytest.approx(10 * math.log(21.03), abs=0.05)
    assert float(printed["record_ms"]) == pytest.approx(1e3 * length - 3.2, abs=0.1)


def test_overload_post_of_a_stopped_record_fails(tmp_path, monkeypatch):
    write_overload_raw(tmp_path / "overload_held.raw", *overload_record(20e-3, 10e-3))
    with pytest.raises(BenchError, match="stops"):
        run_post(tmp_path, monkeypatch, "overload_held")


def test_overload_post_without_its_raw_file_fails(tmp_path, monkeypatch):
    with pytest.raises(RawFileError):
        run_post(tmp_path, monkeypatch, "overload")


def test_report_says_when_the_record_is_too_short(tmp_path):
    (tmp_path / "commit").write_text("abc1234\n")
    (tmp_path / "tt.overload.log").write_text("overload tt: offset_mv=22.1, record_ms=5\n")
    (tmp_path / "tt.overload_held.log").write_text(
        "overload_held tt: offset_mv=22.4, record_ms=197, recovery_ms=87.31\n")
    records.report(tmp_path, tmp_path / "records.rst")
    text = (tmp_path / "records.rst").read_text()
    assert "     - more than 5.0 ms\n     - 87.3 ms (code held)\n     - 22.1 mV\n     - 22.4 mV" in text
