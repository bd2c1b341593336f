#-------------------------------------------------------------------------------
# test_noisefile.py     ngspice noise output reader
#-------------------------------------------------------------------------------
from pathlib import Path

import pytest

from coamic.noisefile import RawFileError, noise_spectrum, read_raw

CASE = Path(__file__).parent / "cases" / "pmos_noise.raw"


def test_noise_run_reads_both_plots():
    plots = read_raw(CASE)
    assert [plot.name for plot in plots] == ["Noise Spectral Density Curves", "Integrated Noise"]
    spectrum = noise_spectrum(CASE)
    assert spectrum.points == 16
    assert spectrum["frequency"][0] == pytest.approx(20.0)
    assert spectrum["frequency"][-1] == pytest.approx(20e3)


def test_device_parts_add_up_to_the_output_noise():
    spectrum = noise_spectrum(CASE)
    parts = spectrum.matching(lambda name: name in ("onoise_n.xm1.nsg13_lv_pmos", "onoise_n.xr2.nr1"))
    total = sum(column ** 2 for _, column in parts)
    assert total == pytest.approx(spectrum["onoise_spectrum"] ** 2, rel=1e-6)


def test_missing_file_fails(tmp_path):
    with pytest.raises(RawFileError):
        noise_spectrum(tmp_path / "absent.raw")


@pytest.mark.parametrize("keep", [0.2, 0.5, 0.95])
def test_truncated_file_fails(tmp_path, keep):
    lines = CASE.read_text().splitlines(keepends=True)
    cut = tmp_path / "cut.raw"
    cut.write_text("".join(lines[: int(len(lines) * keep)]))
    with pytest.raises(RawFileError):
        read_raw(cut)


def test_file_without_noise_plot_fails(tmp_path):
    other = tmp_path / "ac.raw"
    text = CASE.read_text().replace("Noise Spectral Density Curves", "AC Analysis")
    other.write_text(text)
    with pytest.raises(RawFileError):
        noise_spectrum(other)
