#-------------------------------------------------------------------------------
# test_model.py         chain noise model: equations, worst case, inputs
#-------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from coamic import model
from coamic.budget import BOLTZMANN, ZERO_CELSIUS
from coamic.noisefile import RawFileError

FREQ = 20.0 * 10 ** (np.arange(124) / 40.0)
BAND = 22e3 - 20.0
ABSOLUTE_ZERO = -ZERO_CELSIUS


# ------------------------------------------------------------------------------
# Known chains
# ------------------------------------------------------------------------------

def ideal_blocks(pre_e_n=0.0, pga_e_n=0.0, temp=ABSOLUTE_ZERO):
    """Preamp 10, PGA 10 at code 7 and unity stage, with op-amps of 1e12 open-loop gain."""
    ideal = np.full(len(FREQ), 1e12 + 0j)
    white = lambda density: np.full(len(FREQ), density)
    strings = model.Strings(pre={20: (4500.0, 500.0, 0.0), 10: (3414.0, 1583.0, 0.0)},
                            pga=[(1000.0, 10000.0, 0.0)] * 8,
                            out=(100e3, 100e3), r_bias=1e12)
    return model.Blocks(FREQ, model.OpAmp(ideal, white(pre_e_n)), model.OpAmp(ideal, white(pga_e_n)),
                        model.OpAmp(ideal, white(0.0)), white(0.0), np.zeros(len(FREQ), complex),
                        strings, temp)


@pytest.fixture
def large_board(monkeypatch):
    # Coupling capacitors that are shorts across the band, so every gain is flat.
    for name in ("C_IN", "C_RET", "C_PGA"):
        monkeypatch.setattr(model, name, 1e3)


def test_two_white_sources_give_a_known_total(large_board):
    blocks = ideal_blocks(pre_e_n=10e-9, pga_e_n=40e-9)

    # Chain gain 2 x 10 x 10. pga_ota reaches OUTN at its noise gain 11 and OUTP in antiphase.
    expected = (10e-9 ** 2 + (22.0 / 200.0) ** 2 * 40e-9 ** 2) * BAND
    assert model.at_1k(FREQ, model.gain(blocks, (20, 7))) == pytest.approx(200.0, rel=1e-6)
    assert model.model_irn(blocks, (20, 7)) == pytest.approx(expected, rel=1e-4)


def test_string_noise_is_its_parallel_resistance(large_board):
    blocks = ideal_blocks(temp=27.0)
    parts = model.output_parts(blocks, (20, 7))
    refer = model.at_1k(FREQ, model.gain(blocks, (20, 7))) ** 2
    string = (parts["pre_fb R_F"] + parts["pre_fb R_G"]) / refer
    four_kt = 4.0 * BOLTZMANN * (27.0 + ZERO_CELSIUS)
    assert string == pytest.approx(np.full(len(FREQ), four_kt * 450.0), rel=1e-6)


def test_thermal_noise_of_a_resistor():
    assert model.thermal(1e3, 26.85) == pytest.approx(1.6568e-17, rel=1e-4)


# ------------------------------------------------------------------------------
# Worst case
# ------------------------------------------------------------------------------

def test_worst_error_in_both_orders():
    low, high = (10, 0), (20, 7)
    transistors = {low: 1e-11, high: 1e-12}
    model_irn = {low: 1e-11 * 10 ** 0.05, high: 1e-12 * 10 ** -0.12}
    assert model.worst_error(model_irn, transistors) == (high, pytest.approx(1.2))
    reverse = lambda table: dict(reversed(list(table.items())))
    assert model.worst_error(reverse(model_irn), reverse(transistors)) == (high, pytest.approx(1.2))


def test_worst_error_is_a_magnitude():
    low, high = (10, 0), (20, 7)
    transistors = {low: 1e-11, high: 1e-12}
    assert model.worst_error({low: 1e-11 * 10 ** 0.2, high: 1e-12 * 10 ** -0.3}, transistors) == \
        (high, pytest.approx(3.0))
    assert model.worst_error({low: 1e-11 * 10 ** -0.3, high: 1e-12 * 10 ** 0.2}, transistors) == \
        (low, pytest.approx(3.0))


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------

REF = 0.45
PRE = {20: (4500.0, 500.0, 20.0), 10: (3414.0, 1583.0, 30.0)}
PGA_IN = (20e3, 16.5e3, 13.4e3, 10.5e3, 8.0e3, 6.0e3, 4.45e3, 3.26e3)
PGA_SW = 3e3


def raw_plot(name, names, rows, complex_data=False):
    lines = ["Title: test", "Date: now", f"Plotname: {name}",
             f"Flags: {'complex' if complex_data else 'real'}",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{k}\t{label}\tvoltage" for k, label in enumerate(names)]
    lines.append("Values:")
    text = (lambda x: f"{x.real:.12e},{x.imag:.12e}") if complex_data else (lambda x: f"{x:.12e}")
    for point, row in enumerate(rows):
        lines.append(f" {point}\t{text(row[0])}")
        lines += [f"\t{text(value)}" for value in row[1:]]
    return "\n".join(lines) + "\n"


def divider_readings(upper, lower, switch):
    total = upper + lower
    return (REF + model.STEP * lower / total, -model.STEP / total,
            REF + model.TEST * (switch + upper * lower / total))


def strings_text():
    names = ["v(ref)", "v(inn20)", "i(vo20)", "v(sw20)", "v(inn10)", "i(vo10)", "v(sw10)",
             "i(voi)", "i(voo)", "i(vi20)", "v(ginn)", "i(vgo)", "v(gsw)"]
    text = ""
    for r_in in PGA_IN:
        row = [REF, *divider_readings(*PRE[20]), *divider_readings(*PRE[10]),
               -model.STEP / 100e3, -model.STEP / 100e3, -model.STEP / 100e3,
               *divider_readings(40e3 - r_in, r_in, PGA_SW)]
        text += raw_plot("Operating Point", names, [row])
    return text


def noise_text(count, density):
    rows = [(f, density, density * 1e3) for f in FREQ]
    return raw_plot("Noise Spectral Density Curves",
                    ["frequency", "inoise_spectrum", "onoise_spectrum"], rows) * count


def write_runs(folder):
    ac = [(f + 0j, 1e4 + 0j, 1e4 + 0j, 1e3 + 0j, 100 + 0j) for f in FREQ]
    (folder / "model_strings.raw").write_text(strings_text())
    (folder / "model_blocks.raw").write_text(
        raw_plot("AC Analysis", ["frequency", "v(outpre)", "v(outpga)", "v(outout)", "v(vcm)"],
                 ac, complex_data=True) + noise_text(4, 10e-9))
    (folder / "model_chain.raw").write_text(noise_text(16, 1e-9))


def test_string_run_gives_back_its_resistances(tmp_path):
    write_runs(tmp_path)
    strings = model.read_strings(tmp_path / "model_strings.raw")
    for setting in (10, 20):
        assert strings.pre[setting] == pytest.approx(PRE[setting], rel=1e-6)
    assert [r_in for r_in, _, _ in strings.pga] == pytest.approx(PGA_IN, rel=1e-6)
    assert strings.pga[7][1:] == pytest.approx((40e3 - PGA_IN[7], PGA_SW), rel=1e-6)
    assert strings.out == pytest.approx((100e3, 100e3), rel=1e-6)
    assert strings.r_bias == pytest.approx(100e3, rel=1e-6)


def test_whole_runs_load(tmp_path):
    write_runs(tmp_path)
    blocks, chain = model.load(tmp_path, 27.0)
    assert len(chain) == 16 and list(chain)[0] == (10, 0) and list(chain)[-1] == (20, 7)
    assert blocks.pre_ota.e_n == pytest.approx(np.full(len(FREQ), 10e-9))
    assert blocks.z_vcm == pytest.approx(np.full(len(FREQ), 100 + 0j))


@pytest.mark.parametrize("name", ["model_strings.raw", "model_blocks.raw", "model_chain.raw"])
def test_missing_run_fails(tmp_path, name):
    write_runs(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(RawFileError):
        model.load(tmp_path, 27.0)


@pytest.mark.parametrize("name", ["model_strings.raw", "model_blocks.raw", "model_chain.raw"])
@pytest.mark.parametrize("keep", [0.3, 0.9])
def test_truncated_run_fails(tmp_path, name, keep):
    write_runs(tmp_path)
    lines = (tmp_path / name).read_text().splitlines(keepends=True)
    (tmp_path / name).write_text("".join(lines[: int(len(lines) * keep)]))
    with pytest.raises((RawFileError, model.ModelError)):
        model.load(tmp_path, 27.0)


def test_chain_run_short_of_a_setting_fails(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "model_chain.raw").write_text(noise_text(15, 1e-9))
    with pytest.raises(model.ModelError):
        model.load(tmp_path, 27.0)


def test_zero_opamp_noise_fails(tmp_path):
    write_runs(tmp_path)
    text = (tmp_path / "model_blocks.raw").read_text()
    (tmp_path / "model_blocks.raw").write_text(text.replace(f"\t{1e-8:.12e}\n", f"\t{0:.12e}\n"))
    with pytest.raises(model.ModelError):
        model.load(tmp_path, 27.0)
