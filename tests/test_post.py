#-------------------------------------------------------------------------------
# test_post.py          loop gain, margins and DC checks
#-------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from coamic import post
from coamic.noisefile import Plot


def two_pole(freq, dc_gain=1e3, first=1e3, second=1e6):
    s = 1j * freq
    return dc_gain / ((1 + s / first) * (1 + s / second))


def analytic_margin(dc_gain=1e3, first=1e3, second=1e6):
    low, high = first, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(np.array([middle]), dc_gain, first, second)[0]) > 1:
            low = middle
        else:
            high = middle
    return 180 - math.degrees(math.atan(low / first) + math.atan(low / second)), low


# ---- Tian probe -------------------------------------------------------------

def test_loop_gain_recovers_loaded_return_ratio():
    freq = np.logspace(1, 8, 400)
    a_beta = two_pole(freq)
    output_resistance = 2e3
    load = 1 / (1 / 10e3 + 1j * 2 * np.pi * freq * 20e-12)
    ratio_of_output = output_resistance / load
    y_v = 1 / (a_beta + 1 + ratio_of_output)
    x_v = y_v - 1
    x_i = 1 / ((a_beta + 1) / output_resistance + 1 / load)
    probe_i = -x_i / load
    expected = a_beta * load / (load + output_resistance)
    assert np.allclose(post.loop_gain(freq, x_v, y_v, probe_i), expected, rtol=1e-9)


def test_margins_of_two_pole_loop():
    freq = np.logspace(1, 9, 801)
    gain_20k, margin, crossing = post.margins(freq, two_pole(freq))
    expected_margin, expected_crossing = analytic_margin()
    assert gain_20k == pytest.approx(20 * math.log10(abs(two_pole(np.array([20e3]))[0])), abs=0.05)
    assert margin == pytest.approx(expected_margin, abs=0.3)
    assert crossing == pytest.approx(expected_crossing, rel=0.01)


def test_margins_low_for_close_poles():
    freq = np.logspace(1, 9, 801)
    _, margin, _ = post.margins(freq, two_pole(freq, 1e4, 1e3, 2e5))
    expected_margin, _ = analytic_margin(1e4, 1e3, 2e5)
    assert expected_margin < 30
    assert margin == pytest.approx(expected_margin, abs=0.3)


def test_margins_reject_a_loop_that_never_crosses():
    freq = np.logspace(1, 5, 100)
    with pytest.raises(post.BenchError):
        post.margins(freq, two_pole(freq))


def test_margins_reject_nan():
    freq = np.logspace(1, 9, 100)
    ratio = two_pole(freq)
    ratio[10] = np.nan
    with pytest.raises(post.BenchError):
        post.margins(freq, ratio)


def test_input_pole():
    freq = np.logspace(2, 9, 701)
    feedback = 0.3 / (1 + 1j * freq / 4e6)
    assert post.input_pole(freq, feedback) == pytest.approx(4e6, rel=0.03)


# ---- DC check ---------------------------------------------------------------

def transient(offset_mv, node="outp"):
    vcm = 0.45
    names = ["time", "v(xboard.xdut.vcm)", "v(xboard.ret)", "v(xboard.preout)",
             "v(xboard.outn)", "v(xboard.outp)"]
    columns = [np.array([0.0, 1e-6])] + [np.array([vcm, vcm]) for _ in names[1:]]
    columns[names.index(f"v(xboard.{node})")] = np.array([vcm + offset_mv * 1e-3] * 2)
    return Plot("Transient Analysis", names, columns)


def test_dc_check_passes_within_5_mv(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    post.dc_check(transient(4.0))
    post.dc_check(transient(-4.0, "ret"))


def test_dc_check_fails_beyond_5_mv(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(post.BenchError, match="outp"):
        post.dc_check(transient(6.0))
    with pytest.raises(post.BenchError, match="preout"):
        post.dc_check(transient(-6.0, "preout"))


def test_dc_check_fails_on_wrong_vcm(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    with pytest.raises(post.BenchError, match="vcm"):
        post.dc_check(transient(0.0))


def test_dc_check_needs_the_supply(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(post.BenchError):
        post.dc_check(transient(0.0))


# ---- noise parts and missing output ------------------------------------------

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def test_device_parts_split_the_total():
    plot = post.noise_spectrum(CASES / "pmos_noise.raw")
    thermal, flicker = post._device_parts(plot, "onoise_n.xm1.")
    total = np.abs(plot["onoise_n.xm1.nsg13_lv_pmos"]) ** 2
    assert np.allclose(thermal + flicker, total, rtol=1e-9)
    assert flicker[0] > 100 * thermal[0]
    assert np.all(flicker > 0) and np.all(thermal > 0)


def test_device_parts_count_resistor_flicker():
    # A transistor and an rppd resistor, whose 1/f part r3_cmc names apart from its total.
    base = "onoise_n.xota."
    names = [base + "xm1.nsg13_lv_nmos", base + "xm1.nsg13_lv_nmos_flicker",
             base + "xm1.nsg13_lv_nmos_idid", base + "xr1.nr1", base + "xr1.nr1_body 1/f noise",
             base + "xr1.nr1_body thermal noise", base + "xc1.c1"]
    columns = [np.array([v]) for v in (3.0, 2.0, math.sqrt(5.0), 2.0, 1.0, math.sqrt(3.0), 9.0)]
    thermal, flicker = post._device_parts(Plot("noise1", names, columns), base)
    assert flicker[0] == pytest.approx(4.0 + 1.0)
    assert thermal[0] == pytest.approx(9.0 + 4.0 - 5.0)


def test_device_parts_need_devices():
    plot = post.noise_spectrum(CASES / "pmos_noise.raw")
    with pytest.raises(post.BenchError):
        post._device_parts(plot, "onoise_n.xnothing.")


def test_missing_output_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for bench in post.BENCHES:
        assert post.main(["post", bench]) == 1
    assert "error" in capsys.readouterr().err


def test_block_densities_count_each_device_once():
    base = "onoise_n.xboard.xdut."
    names = [base + "xpre.xota.xm1.nsg13_lv_pmos", base + "xpre.xota.xm1.nsg13_lv_pmos_flicker",
             base + "xpre.xota.xm1.nsg13_lv_pmos_idid", base + "xpga.xfb.xr1.nr1",
             base + "xpga.xfb.xr1.nr1_body thermal noise"]
    columns = [np.array([2.0]), np.array([1.5]), np.array([1.0]), np.array([3.0]), np.array([3.0])]
    densities = post.block_densities(Plot("noise1", names, columns), base)
    assert densities["pre_ota"][0] == pytest.approx(4.0)
    assert densities["pga_fb"][0] == pytest.approx(9.0)
    assert set(densities) == {"pre_ota", "pga_fb"}


def test_block_densities_refuse_an_unknown_block():
    base = "onoise_n.xboard.xdut."
    names = [base + "xnew.xm1.nsg13_lv_pmos", base + "xnew.xm1.nsg13_lv_pmos_flicker"]
    plot = Plot("noise1", names, [np.array([1.0]), np.array([1.0])])
    with pytest.raises(post.BenchError):
        post.block_densities(plot, base)


# ---- preamp noise figure ------------------------------------------------------

def write_noise_raw(path, freq, vectors):
    names = ["frequency", *vectors]
    lines = ["Title: preamp noise case", "Date: -", "Plotname: Noise Spectral Density Curves",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(freq)}",
             "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    lines.append("Values:")
    columns = [freq, *vectors.values()]
    for point in range(len(freq)):
        lines.append(f" {point}\t{columns[0][point]:.12e}")
        lines += [f"\t{column[point]:.12e}" for column in columns[1:]]
    path.write_text("\n".join(lines) + "\n")


def preamp_case(path, stop=25e3):
    # 10 nV/rtHz white at PREOUT with a gain of 10, so 1 nV/rtHz at the input. pre_ota
    # gives 8 nV/rtHz, a quarter of its power flicker, and pre_fb the rest.
    freq = np.logspace(math.log10(20.0), math.log10(stop), 121)
    white = np.full_like(freq, 10e-9)
    write_noise_raw(path, freq, {
        "inoise_spectrum": white / 10.0,
        "onoise_spectrum": white,
        "onoise_n.xpre.xota.xm1.nsg13_lv_pmos": np.full_like(freq, 8e-9),
        "onoise_n.xpre.xota.xm1.nsg13_lv_pmos_flicker": np.full_like(freq, 4e-9),
        "onoise_n.xpre.xfb.xr1.nr1": np.full_like(freq, 6e-9),
    })


def test_preamp_noise_known_level(tmp_path, monkeypatch, capsys):
    preamp_case(tmp_path / "noise.raw")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "preamp_noise"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
                   if " = " in line)
    width = 22e3 - 20.0
    assert float(printed["irn_dbv"]) == pytest.approx(10 * math.log10(1e-18 * width), abs=0.01)
    assert float(printed["pre_ota_thermal_dbv"]) == pytest.approx(
        10 * math.log10(0.48e-18 * width), abs=0.01)
    assert float(printed["pre_ota_flicker_dbv"]) == pytest.approx(
        10 * math.log10(0.16e-18 * width), abs=0.01)


def test_preamp_noise_short_sweep_fails(tmp_path, monkeypatch):
    preamp_case(tmp_path / "noise.raw", stop=20e3)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "preamp_noise"]) == 1


# ---- low-noise mode estimate ------------------------------------------------------

CHOPPED_CELLS = """* cells of a noise case
.subckt pre_ota VDD VSS IB INP INN OUT PH1 PH2
XM1 d1 g1 tail tail sg13_lv_pmos w=30u l=2u ng=1
XMC1 c1 casc d1 d1 sg13_lv_pmos w=30u l=1u ng=1
XM3 c1 mirror s3 VSS sg13_lv_nmos w=30u l=4u ng=1
XM2 d2 g2 tail tail sg13_lv_pmos w=30u l=2u ng=1
XMC2 c2 casc d2 d2 sg13_lv_pmos w=30u l=1u ng=1
XM4 c2 mirror s4 VSS sg13_lv_nmos w=30u l=4u ng=1
XM6 d6 stage1 s6 VSS sg13_lv_nmos
+ w=30u l=4u ng=1
XMT tail IB VDD VDD sg13_lv_pmos w=30u l=2u ng=1
XR3 s3 VSS VSS rppd w=2u l=29u b=0
XSI1 INP PH1 g1 VSS sg13_lv_nmos w=27u l=0.13u ng=1
C0 d2 c2 1f
C1 s4 VSS 1f
.ends pre_ota
"""


def chain_noise_case(folder, cells=CHOPPED_CELLS):
    # 20 nV/rtHz white at the output with a gain of 10, of which the pair's, the cascode's,
    # the mirror's and its resistor's flicker (6, 8, 0 and 3 nV/rtHz) may go, and the second
    # stage's may not.
    freq = np.logspace(math.log10(20.0), math.log10(25e3), 121)
    base = "onoise_n.xboard.xdut.xpre.xota."
    flat = lambda value: np.full_like(freq, value)
    write_noise_raw(folder / "noise.raw", freq, {
        "inoise_spectrum": flat(2e-9),
        "onoise_spectrum": flat(20e-9),
        base + "xm1.nsg13_lv_pmos": flat(10e-9),
        base + "xm1.nsg13_lv_pmos_flicker": flat(0.0),
        base + "xm1.nsg13_lv_pmos_flicker ": flat(6e-9),
        base + "xmc1.nsg13_lv_pmos": flat(8e-9),
        base + "xmc1.nsg13_lv_pmos_flicker": flat(8e-9),
        base + "xm3.nsg13_lv_nmos": flat(1e-9),
        base + "xm3.nsg13_lv_nmos_flicker": flat(0.0),
        **{base + name: flat(0.0) for name in ("xm2.nsg13_lv_pmos", "xm2.nsg13_lv_pmos_flicker",
                                              "xmc2.nsg13_lv_pmos", "xmc2.nsg13_lv_pmos_flicker",
                                              "xm4.nsg13_lv_nmos", "xm4.nsg13_lv_nmos_flicker")},
        base + "xr3.nr1": flat(np.sqrt(13) * 1e-9),
        base + "xr3.nr1_body 1/f noise": flat(3e-9),
        base + "xr3.nr1_body thermal noise": flat(2e-9),
        base + "xm6.nsg13_lv_nmos": flat(4e-9),
        base + "xm6.nsg13_lv_nmos_flicker": flat(4e-9),
        base + "xmt.nsg13_lv_pmos": flat(1e-9),
        base + "xmt.nsg13_lv_pmos_flicker": flat(1e-9),
        "onoise_n.xboard.xdut.xpga.xota.xm1.nsg13_lv_pmos": flat(13e-9),
        "onoise_n.xboard.xdut.xpga.xota.xm1.nsg13_lv_pmos_flicker": flat(0.0),
    })
    (folder / "cells.spice").write_text(cells)


def test_chopped_estimate_removes_the_chopped_flicker_only(tmp_path, monkeypatch, capsys):
    chain_noise_case(tmp_path)
    text = (tmp_path / "noise.raw").read_text().replace("_flicker \t", "_flicker\t")
    (tmp_path / "noise.raw").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "noise"]) == 0
    out = capsys.readouterr().out
    printed = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    width = 22e3 - 20.0
    assert float(printed["irn_dbv"]) == pytest.approx(10 * math.log10(4e-18 * width), abs=0.01)
    # 400 less 36, 64 and 9 leaves 291 (nV/rtHz)^2 at the output, 2.91e-18 V2/Hz at the input.
    assert float(printed["irn_chop_dbv"]) == pytest.approx(10 * math.log10(2.91e-18 * width), abs=0.01)
    assert float(printed["irn_chop_dba"]) < float(printed["irn_chop_dbv"])
    assert "an estimate" in out and "7 chopped devices" in out


def test_chopped_estimate_needs_the_chopped_nets(tmp_path, monkeypatch):
    chain_noise_case(tmp_path, CHOPPED_CELLS.replace(" c1 ", " cx "))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "noise"]) == 1


def test_chopped_estimate_needs_the_cells(tmp_path, monkeypatch):
    chain_noise_case(tmp_path)
    (tmp_path / "cells.spice").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "noise"]) == 1


# ---- chopped preamp ------------------------------------------------------------------

def write_raw(path, plots):
    """An ngspice ASCII raw file of (name, {vector: values}) plots, complex where any is."""
    lines = []
    for name, vectors in plots:
        complex_data = any(np.iscomplexobj(values) for values in vectors.values())
        points = len(next(iter(vectors.values())))
        lines += ["Title: case", "Date: -", f"Plotname: {name}",
                  "Flags: " + ("complex" if complex_data else "real"),
                  f"No. Variables: {len(vectors)}", f"No. Points: {points}", "Variables:"]
        lines += [f"\t{k}\t{label}\tvoltage" for k, label in enumerate(vectors)]
        lines.append("Values:")
        columns = list(vectors.values())
        text = (lambda value: f"{value.real:.12e},{value.imag:.12e}") if complex_data else \
               (lambda value: f"{value:.12e}")
        for point in range(points):
            lines.append(f" {point}\t{text(columns[0][point])}")
            lines += [f"\t{text(column[point])}" for column in columns[1:]]
    path.write_text("\n".join(lines) + "\n")


def chop_case(path, rest_gain=10.0, chop_gain=10.0, offset=20e-6, residual=2e-6, chop=True,
              in_dc=600e-6):
    """The three runs of chop_preamp.sp for a preamp of known gains and offsets."""
    freq = np.logspace(math.log10(20.0), math.log10(20e3), 31)
    ac = lambda gain: {"frequency": freq.astype(complex), "v(src)": np.ones_like(freq, complex),
                       "v(preout)": np.full_like(freq, gain, dtype=complex)}
    time = np.linspace(0.0, 20e-6, 20001)
    vdd, vcm = 1.2, 0.45
    step = np.where((time > 2.0005e-6) & (time < 14.0005e-6), 1e-3, 0.0)
    running = chop & (time > 8.0005e-6)
    clock = (np.floor((time - 0.5e-6) / 1e-6 * 2) % 2 == 0) & (time > 0.5e-6)
    ph1 = np.where(running & clock, 0.0, vdd)
    ph2 = np.where(running & clock, vdd, 0.0)
    gain = np.where(running, chop_gain, rest_gain)
    # A triangle of 0.2 mVpp at the chopper rate, whose mean over whole periods is zero.
    ripple = np.where(running, 0.1e-3 * (2 * np.abs(2 * ((time / 1e-6) % 1) - 1) - 1), 0.0)
    preout = vcm + in_dc + offset + gain * step + np.where(running, chop_gain * (residual - offset), 0.0) + ripple
    write_raw(path, [("AC Analysis", ac(rest_gain)), ("AC Analysis", ac(rest_gain * 1.001)),
                     ("Transient Analysis", {"time": time, "v(src)": step,
                                             "v(in)": vcm + in_dc + step, "v(preout)": preout,
                                             "v(vcm)": np.full_like(time, vcm), "v(ph1)": ph1,
                                             "v(ph2)": ph2, "v(chop)": np.where(time > 8e-6, vdd, 0.0),
                                             "i(vsrc)": np.where(running, 100e-9, 0.0)})])


def run_chop(tmp_path, monkeypatch, capsys, **case):
    chop_case(tmp_path / "chop_preamp.raw", **case)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    status = post.main(["post", "chop_preamp"])
    out = capsys.readouterr().out
    return status, dict(line.split(" = ") for line in out.splitlines() if " = " in line)


def test_chop_preamp_known_gains_ripple_and_offset(tmp_path, monkeypatch, capsys):
    status, printed = run_chop(tmp_path, monkeypatch, capsys, chop_gain=10.2)
    assert status == 0
    assert float(printed["gain_rest_db"]) == pytest.approx(20.0, abs=1e-3)
    assert float(printed["gain_chop_db"]) == pytest.approx(20 * math.log10(10.2), abs=1e-3)
    assert float(printed["gain_error_db"]) == pytest.approx(20 * math.log10(1.02), abs=1e-3)
    assert float(printed["ripple_mvpp"]) == pytest.approx(0.2, abs=0.01)
    assert float(printed["offset_uv"]) == pytest.approx(2.0, abs=0.05)
    assert float(printed["in_dc_uv"]) == pytest.approx(600.0, abs=0.05)
    assert float(printed["input_current_na"]) == pytest.approx(-100.0, abs=0.1)
    assert float(printed["phase_gain_difference_db"]) == pytest.approx(20 * math.log10(1.001), abs=1e-4)


def test_chop_preamp_inverted_gain_fails(tmp_path, monkeypatch, capsys):
    status, _ = run_chop(tmp_path, monkeypatch, capsys, chop_gain=-10.0)
    assert status == 1


def test_chop_preamp_fails_when_the_phases_never_switch(tmp_path, monkeypatch, capsys):
    status, _ = run_chop(tmp_path, monkeypatch, capsys, chop=False)
    assert status == 1


def test_chop_preamp_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert post.main(["post", "chop_preamp"]) == 1


# ---- zero-crossing comparator ---------------------------------------------------------

SLOW, FAST = 5.0, 90.0      # V/s, the ramps of zc_cmp.sp (0.005 mV/us and 0.09 mV/us)

def zc_plot(rise_mv, fall_mv, slope, delay=0.0):
    """A ramp of INP about INN up 8 mV and back, OUT switching at the given trips."""
    vdd, vcm, ramp = 1.2, 0.45, 16e-3 / slope
    time = np.linspace(0.0, 2 * ramp, 4001)
    inp = np.where(time < ramp, -8e-3 + slope * time, 8e-3 - slope * (time - ramp))
    # OUT follows the input seen delay earlier, with hysteresis.
    seen = np.interp(time - delay, time, inp)
    out, state = np.zeros_like(time), 0.0
    for index, value in enumerate(seen):
        if state == 0.0 and value > rise_mv * 1e-3:
            state = vdd
        elif state == vdd and value < fall_mv * 1e-3:
            state = 0.0
        out[index] = state
    names = ["time", "v(inp)", "v(inn)", "v(out)", "i(vzc)"]
    columns = [time, vcm + inp, np.full_like(time, vcm), out, np.full_like(time, -18e-6)]
    return Plot("Transient Analysis", names, columns)


def rippled_plot(gate_ripple=0.08e-3, chatter_at=None):
    """A 1 kHz tone of 14.2 mV peak with a 4 mV peak-to-peak 1 MHz triangle at INP, the
    triangle at the given size at the gate, and OUT switching 3 us after each crossing."""
    vdd, vcm = 1.2, 0.45
    time = np.arange(0.0, 1.25e-3, 20e-9)
    tone = 14.2e-3 * np.sin(2 * np.pi * 1e3 * time)
    triangle = 4 * np.abs(((time * 1e6) % 1.0) - 0.5) - 1.0
    out = np.where(np.sin(2 * np.pi * 1e3 * (time - 3e-6)) > 0, vdd, 0.0)
    out[time < 5e-6] = 0.0
    if chatter_at is not None:
        out[(time > chatter_at) & (time < chatter_at + 0.3e-6)] = vdd - out[time > chatter_at][0]
    names = ["time", "v(inp)", "v(inn)", "v(out)", "i(vzc)", "v(tone)", "v(xz.inf2)"]
    columns = [time, vcm + tone + 2e-3 * triangle, np.full_like(time, vcm), out,
               np.full_like(time, -18e-6), vcm + tone, vcm + tone + gate_ripple / 2 * triangle]
    return Plot("Transient Analysis", names, columns)


def test_zc_cmp_ripple_once_per_crossing(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    at_input, at_gate = post.ripple_crossings(rippled_plot())
    assert at_input == pytest.approx(4e-3, rel=0.02)
    assert at_gate == pytest.approx(0.08e-3, rel=0.05)


def test_zc_cmp_chatter_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(post.BenchError, match="3 times at the tone's crossing at 500"):
        post.ripple_crossings(rippled_plot(chatter_at=505e-6))


def test_zc_cmp_trips_hysteresis_and_delay(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setattr(post, "_plots", lambda path, kind, count=None: [
        zc_plot(0.9, 0.0, SLOW), zc_plot(0.9, 0.0, FAST, 2e-6), rippled_plot()])
    post.zc_cmp(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
                   if " = " in line)
    assert float(printed["hysteresis_mv"]) == pytest.approx(0.9, abs=0.01)
    assert float(printed["delay_rise_us"]) == pytest.approx(2.0, abs=0.1)
    assert float(printed["delay_fall_us"]) == pytest.approx(2.0, abs=0.1)
    assert float(printed["idd_ua"]) == pytest.approx(18.0)
    assert float(printed["ripple_gate_mv"]) == pytest.approx(0.08, abs=0.005)


def test_zc_cmp_that_never_falls_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(post.BenchError, match="both ways"):
        post.trip_points(zc_plot(0.9, -9.0, SLOW))


# ---- chain with the logic acting ----------------------------------------------------

VDD, VCM = 1.2, 0.45


def chain_plot(first_apply=90e-6, latency=23e-6, lost=None, stuck_at=None, gain_error_db=0.0,
               asked=(0.25e-3, 1.25e-3)):
    """The chain bench's record from a model: reset until 25 us, two requests, each applied
    at the first output crossing after it is taken, plus a latency."""
    time = np.arange(0.0, 2e-3 + 0.5e-6, 0.5e-6)
    source = np.where(time < 1e-3, 2.5e-3, 0.178e-3) * np.sin(2 * np.pi * 1e3 * time)
    clock = np.where(((time - 10e-6) % 10e-6 < 5e-6) & (time >= 10e-6), VDD, 0.0)
    reset = np.where(time > 25e-6, VDD, 0.0)
    requested = np.where(time < asked[0], 0b0111, np.where(time < asked[1], 0b1110, 0b1111))
    # Applied code: reset word, the first request at once, then at crossings, each
    # just after a rising clock edge.
    code = np.where(time < first_apply, 0, 0b0111)
    for request, word in zip(asked, (0b1110, 0b1111)):
        if word == lost:
            continue
        crossing = (math.floor((request + 40e-6) / 0.5e-3) + 1) * 0.5e-3
        code = np.where(time >= crossing + latency, word, code)
    preamp_db = np.where(code & 8, 20.0, 10.0)
    gain = 10 ** ((preamp_db + 3 * (code & 7) + post.DIFFERENTIAL_DB + gain_error_db) / 20)
    output = gain * source
    pins = [np.where(code & bit, VDD, 0.0) for bit in (8, 4, 2, 1)]
    if stuck_at is not None:
        pins[1] = np.where(np.abs(time - stuck_at) < 3e-6, VDD / 2, pins[1])
    requests = [np.where(requested & bit, VDD, 0.0) for bit in (8, 4, 2, 1)]
    zc = np.where(-output / 2 > 0, VDD, 0.0)
    vectors = {
        "v(src)": source, "v(clk)": clock, "v(rst_n)": reset,
        "v(pre20)": requests[0], "v(g2)": requests[1], "v(g1)": requests[2],
        "v(g0)": requests[3],
        "v(xboard.outp)": VCM + output / 2, "v(xboard.outn)": VCM - output / 2,
        "v(xboard.ret)": np.full_like(time, VCM), "v(xboard.preout)": np.full_like(time, VCM),
        "v(xboard.xdut.xa.vcm)": np.full_like(time, VCM), "v(xboard.xdut.zc)": zc,
        "v(xboard.xdut.pre20a)": pins[0], "v(xboard.xdut.ga2)": pins[1],
        "v(xboard.xdut.ga1)": pins[2], "v(xboard.xdut.ga0)": pins[3],
    }
    return Plot("Transient Analysis", ["time", *vectors], [time, *vectors.values()])


def run_chain(monkeypatch, tmp_path, plot, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setattr(post, "_plot", lambda path, kind: plot)
    post.chain(tmp_path)
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            printed.setdefault(name, []).append(float(value))
    return printed


def test_chain_reads_gains_and_change_times(tmp_path, monkeypatch, capsys):
    printed = run_chain(monkeypatch, tmp_path, chain_plot(gain_error_db=0.2), capsys)
    assert printed["first_change_us"] == [pytest.approx(65.0, abs=0.6)]
    assert printed["change_us"] == [pytest.approx(23.0, abs=0.6)] * 2
    assert printed["change_deg"] == [pytest.approx(8.28, abs=0.3)] * 2
    assert printed["gain_error_db"] == [pytest.approx(0.2, abs=0.005)] * 3


def test_chain_gain_error_keeps_its_size_either_way(tmp_path, monkeypatch, capsys):
    printed = run_chain(monkeypatch, tmp_path, chain_plot(gain_error_db=-0.4), capsys)
    assert printed["gain_error_db"] == [pytest.approx(0.4, abs=0.005)] * 3


def test_chain_fails_on_a_request_not_applied(tmp_path, monkeypatch, capsys):
    with pytest.raises(post.BenchError, match="20 dB \\+ 21 dB at 1.250 ms is not applied"):
        run_chain(monkeypatch, tmp_path, chain_plot(lost=0b1111), capsys)
    with pytest.raises(post.BenchError, match="20 dB \\+ 18 dB at 0.250 ms is not applied"):
        run_chain(monkeypatch, tmp_path, chain_plot(lost=0b1110), capsys)


def test_chain_fails_on_a_pin_off_a_rail(tmp_path, monkeypatch, capsys):
    # 745 us is a falling clock edge.
    with pytest.raises(post.BenchError, match="ga2 at 745"):
        run_chain(monkeypatch, tmp_path, chain_plot(stuck_at=745e-6), capsys)
    run_chain(monkeypatch, tmp_path, chain_plot(stuck_at=741e-6), capsys)


def test_chain_fails_when_the_first_request_waits_for_a_crossing(tmp_path, monkeypatch, capsys):
    with pytest.raises(post.BenchError, match="waited for a crossing"):
        run_chain(monkeypatch, tmp_path,
                  chain_plot(first_apply=0.6e-3, asked=(0.75e-3, 1.25e-3)), capsys)


def test_chain_needs_its_vectors(tmp_path, monkeypatch, capsys):
    plot = chain_plot()
    index = plot.names.index("v(xboard.xdut.zc)")
    broken = Plot(plot.name, plot.names[:index] + plot.names[index + 1:],
                  plot.columns[:index] + plot.columns[index + 1:])
    with pytest.raises(post.BenchError, match="no vector"):
        run_chain(monkeypatch, tmp_path, broken, capsys)


# ---- pre_ota operating point in each chopper phase --------------------------------

SWITCH_VALUES = {"gds": 0.05, "vgs": 0.75, "vth": 0.45}
MARGIN_VALUES = {"vds": 0.20, "vdss": 0.12}


def op_plot(phase, supply=1.2, skip=None):
    """One operating point of pre_ota_op.sp: each on switch 20 Ohm with 300 mV of overdrive, each
    drain 80 mV above saturation, the first-stage output 2 mV above the mirror node."""
    names, columns = [], []

    def add(name, value):
        if name != skip:
            names.append(name)
            columns.append(np.array([value]))

    high, low = (supply, 0.0) if phase == 1 else (0.0, supply)
    add("v(ph1)", high)
    add("v(ph2)", low)
    for switch in post.INPUT_SWITCHES + post.DEMODULATOR_SWITCHES:
        on = post.SWITCH_PHASE[switch] == phase
        for name, value in SWITCH_VALUES.items():
            value = value if on or name == "vth" else {"gds": 1e-11, "vgs": -0.3}[name]
            wrapped = f"@n.xpre.xota.{switch}.nsg13_lv_nmos[{name}]"
            add(wrapped if name == "gds" else f"v({wrapped})", value)
    for device, kind in post.MARGIN_DEVICES:
        for name, value in MARGIN_VALUES.items():
            add(f"v(@n.xpre.xota.{device}.nsg13_lv_{kind}[{name}])", value)
    for node, value in (("mirror", 0.280), ("stage1", 0.282), ("tail", 0.81), ("d1", 0.59),
                        ("d2", 0.59), ("casc", 0.14)):
        add(f"v(xpre.xota.{node})", value)
    add("v(preout)", 0.45)
    add("v(vcm)", 0.45)
    return Plot("Operating Point", names, columns)


def run_op(monkeypatch, plots, capsys):
    monkeypatch.setattr(post, "_plots", lambda path, kind, count=None: plots)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    post.pre_ota_op(__import__("pathlib").Path("."))
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)


def test_pre_ota_op_reads_switches_and_margins(monkeypatch, capsys):
    printed = run_op(monkeypatch, [op_plot(1), op_plot(2)], capsys)
    assert float(printed["ph1_xsi1_ron_ohm"]) == pytest.approx(20.0)
    assert float(printed["ph2_xsd4_vov_mv"]) == pytest.approx(300.0)
    assert float(printed["ph2_xmc1_margin_mv"]) == pytest.approx(80.0)
    assert float(printed["ph1_swap_step_mv"]) == pytest.approx(2.0)
    # Each switch is printed in the phase that closes it, and only there.
    assert "ph1_xsi3_ron_ohm" not in printed and "ph2_xsi1_ron_ohm" not in printed
    assert len([name for name in printed if name.endswith("_ron_ohm")]) == 8


def test_pre_ota_op_fails_on_phases_in_the_wrong_order(monkeypatch, capsys):
    with pytest.raises(post.BenchError, match="phase 1"):
        run_op(monkeypatch, [op_plot(2), op_plot(1)], capsys)


def test_pre_ota_op_needs_every_device_value(monkeypatch, capsys):
    missing = "v(@n.xpre.xota.xmc2.nsg13_lv_pmos[vdss])"
    with pytest.raises(post.BenchError, match="no value"):
        run_op(monkeypatch, [op_plot(1), op_plot(2, skip=missing)], capsys)


def test_pre_ota_op_missing_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert post.main(["post", "pre_ota_op"]) == 1
    assert "no such file" in capsys.readouterr().err


# ---- chopper driver -----------------------------------------------------------------

def ramp_wave(time, changes, start, vdd, edge):
    """A rail-to-rail wave from a start level and the 50 % times of its changes."""
    points = [(time[0], start)]
    level = start
    for when in changes:
        points += [(when - edge / 2, level), (when + edge / 2, vdd - level)]
        level = vdd - level
    points.append((time[-1], level))
    return np.interp(time, *zip(*points))


def chop_drv_plot(gap=8e-9, edge=2e-9, toggle_at=None, vdd=1.2):
    """CHOP high from 2.25 us to 9.25 us, in mid-phase; the phase on falls 10 ns after
    each change of CHOPCLK AND CHOP, and the other rises gap later."""
    time = np.arange(0.0, 12e-6, 0.1e-9)
    rising = np.arange(0.5e-6, 12e-6, 1e-6)
    clock_edges = sorted([*rising, *(rising + 0.5e-6)])
    clock = ramp_wave(time, clock_edges, 0.0, vdd, 5e-9)
    chop = ramp_wave(time, [2.25e-6, 9.25e-6], 0.0, vdd, 5e-9)
    want = (clock > vdd / 2) & (chop > vdd / 2)
    changes = time[np.nonzero(want[1:] != want[:-1])[0] + 1]
    first, second = [], []
    for when, on in zip(changes, want[np.nonzero(want[1:] != want[:-1])[0] + 1]):
        falling, rising_phase = (first, second) if on else (second, first)
        falling.append(when + 10e-9)
        rising_phase.append(when + 10e-9 + gap)
    if toggle_at is not None:
        first += [toggle_at, toggle_at + 50e-9]
    current = np.where(chop > vdd / 2, -5e-6, -0.1e-6)
    vectors = {"v(chop)": chop, "v(chopclk)": clock,
               "v(ph1)": ramp_wave(time, sorted(first), vdd, vdd, edge),
               "v(ph2)": ramp_wave(time, sorted(second), 0.0, vdd, edge),
               "i(vdd)": current}
    return Plot("Transient Analysis", ["time", *vectors], [time, *vectors.values()])


def run_on_plot(bench, vdd, monkeypatch, tmp_path, plot, capsys):
    """Run one bench's post on a made plot and return the figures that it prints."""
    monkeypatch.setenv("SIGNOFF_VDD", str(vdd))
    monkeypatch.setattr(post, "_plot", lambda path, kind: plot)
    bench(tmp_path)
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
                if " = " in line)


def run_chop_drv(monkeypatch, tmp_path, plot, capsys):
    return run_on_plot(post.chop_drv, 1.2, monkeypatch, tmp_path, plot, capsys)


def test_chop_drv_gap_edges_duty_and_current(tmp_path, monkeypatch, capsys):
    printed = run_chop_drv(monkeypatch, tmp_path, chop_drv_plot(), capsys)
    assert float(printed["gap_50_ns"]) == pytest.approx(8.0, abs=0.02)
    assert float(printed["gap_10_ns"]) == pytest.approx(8.0 - 0.8 * 2.0, abs=0.02)
    assert float(printed["rise_ns"]) == pytest.approx(1.6, abs=0.02)
    assert float(printed["fall_ns"]) == pytest.approx(1.6, abs=0.02)
    assert float(printed["duty_ph1_pct"]) == pytest.approx(49.2, abs=0.02)
    assert float(printed["duty_ph2_pct"]) == pytest.approx(49.2, abs=0.02)
    assert float(printed["idd_ua"]) == pytest.approx(5.0, abs=0.01)
    assert float(printed["idd_rest_ua"]) == pytest.approx(0.1, abs=0.01)


def test_chop_drv_overlapping_phases_fail(tmp_path, monkeypatch, capsys):
    with pytest.raises(post.BenchError, match="overlap"):
        run_chop_drv(monkeypatch, tmp_path, chop_drv_plot(gap=-1e-9), capsys)
    # Edges that meet at 50 % still overlap at 10 %.
    with pytest.raises(post.BenchError, match="overlap"):
        run_chop_drv(monkeypatch, tmp_path, chop_drv_plot(gap=1e-9), capsys)


def test_chop_drv_phase_that_moves_with_chop_low_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(post.BenchError, match="with CHOP low"):
        run_chop_drv(monkeypatch, tmp_path, chop_drv_plot(toggle_at=10.3e-6), capsys)
    # Within the settling time after CHOP falls a last change over is allowed.
    run_chop_drv(monkeypatch, tmp_path, chop_drv_plot(toggle_at=9.3e-6), capsys)


def test_chop_drv_missing_output_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert post.main(["post", "chop_drv"]) == 1
    assert "chop_drv.raw" in capsys.readouterr().err


# ---- supply current ------------------------------------------------------------------

def supply_plot(chop_span=(91e-6, 94.25e-6), applied_at=90e-6):
    time = np.arange(0.0, 150e-6 + 0.05e-6, 0.05e-6)
    chopped = (time >= chop_span[0]) & (time < chop_span[1])
    chop = np.where(chopped, VDD, 0.0)
    ticking = (time >= 91.5e-6) & (time < 94e-6) & ((time - 91.5e-6) % 1e-6 < 0.5e-6)
    clock = np.where(ticking, VDD, 0.0)
    current = np.where(chopped, -1.070e-3, -1.066e-3)
    # A step inside each window would show a window that is off by its length.
    current = np.where((time > 120e-6) & (time < 121e-6), -1.116e-3, current)
    current = np.where((time > 92e-6) & (time < 92.2e-6), -1.080e-3, current)
    code = np.where(time >= applied_at, VDD, 0.0)
    vectors = {"v(xboard.xdut.xa.vcm)": np.full_like(time, VCM),
               "v(xboard.ret)": np.full_like(time, VCM), "v(xboard.preout)": np.full_like(time, VCM),
               "v(xboard.outn)": np.full_like(time, VCM), "v(xboard.outp)": np.full_like(time, VCM),
               "v(xboard.xdut.pre20a)": code, "v(xboard.xdut.ga2)": code,
               "v(xboard.xdut.ga1)": code, "v(xboard.xdut.ga0)": code,
               "v(chop)": chop, "v(chopclk)": clock, "i(v.xboard.vdd)": current}
    return Plot("Transient Analysis", ["time", *vectors], [time, *vectors.values()])


def run_supply(monkeypatch, tmp_path, plot, capsys):
    return run_on_plot(post.supply, VDD, monkeypatch, tmp_path, plot, capsys)


def test_supply_windows_with_chop_high_and_low(tmp_path, monkeypatch, capsys):
    printed = run_supply(monkeypatch, tmp_path, supply_plot(), capsys)
    # 1 us of 50 us at 50 uA more, and 0.2 us of 2 us at 10 uA more.
    assert float(printed["idd_ma"]) == pytest.approx(1.067, abs=2e-4)
    assert float(printed["idd_chop_ma"]) == pytest.approx(1.071, abs=2e-4)


def test_supply_fails_on_a_wrong_chop_record(tmp_path, monkeypatch, capsys):
    with pytest.raises(post.BenchError, match="CHOP rises 0"):
        run_supply(monkeypatch, tmp_path, supply_plot(chop_span=(200e-6, 201e-6)), capsys)
    with pytest.raises(post.BenchError, match="CHOPCLK rises 1 times"):
        run_supply(monkeypatch, tmp_path, supply_plot(chop_span=(91e-6, 92.2e-6)), capsys)
    with pytest.raises(post.BenchError, match="less than 1 us after CHOP falls"):
        run_supply(monkeypatch, tmp_path, supply_plot(chop_span=(91e-6, 99.5e-6)), capsys)


def test_supply_fails_before_the_code_is_applied(tmp_path, monkeypatch, capsys):
    with pytest.raises(post.BenchError, match="CHOP high window"):
        run_supply(monkeypatch, tmp_path, supply_plot(applied_at=92e-6), capsys)
