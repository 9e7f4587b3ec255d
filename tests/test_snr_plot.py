"""Signal-to-noise plot inputs."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import snr_plot  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_reads_the_85c_figure():
    assert snr_plot.circuit_noise_na(CASES / "noise_values.csv") == pytest.approx(0.5243)


def test_garbled_figure_fails():
    with pytest.raises(SystemExit):
        snr_plot.circuit_noise_na(CASES / "noise_values_garbled.csv")


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        snr_plot.circuit_noise_na(tmp_path / "values.csv")


def test_missing_row_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nnoise,tt temp=27,0.49,nA rms,schematic\n")
    with pytest.raises(SystemExit):
        snr_plot.circuit_noise_na(path)


def test_shot_noise_at_full_scale():
    # sqrt(q 1 uA / 1 us) is 0.400 nA
    shot, total, snr = snr_plot.curves(0.0, np.array([1e-6]))
    assert shot[0] == pytest.approx(0.4003e-9, rel=1e-3)
    assert snr[0] == pytest.approx(20 * np.log10(1e-6 / 0.4003e-9), abs=0.01)


def test_circuit_and_shot_noise_add_in_power():
    shot, total, _ = snr_plot.curves(0.3e-9, np.array([1e-6]))
    assert total[0] == pytest.approx(np.hypot(0.3e-9, shot[0]))
    assert total[0] < 0.3e-9 + shot[0]
