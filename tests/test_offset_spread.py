"""Spread of a long offset run."""

import math
from pathlib import Path

import numpy as np
import pytest

from mazer import offset_spread
from mazer.readings import ReadingError

CASES = Path(__file__).parent / "cases"


def test_offsets_by_code_known_answer():
    print("three samples of codes 0, 32 and 63 are split by their order in each sample")
    by_code = offset_spread.offsets_by_code(CASES / "offset_values.csv")
    assert list(by_code) == [0, 32, 63]
    assert by_code[0].tolist() == [1.0, 3.0, 2.0]
    assert by_code[32].tolist() == [-2.0, 2.0, -3.0]
    assert by_code[63].tolist() == [0.5, 0.25, 0.75]


def test_spread_known_answer_in_either_order():
    for values in ([1.0, 3.0, 2.0], [3.0, 2.0, 1.0]):
        figures = offset_spread.spread(values)
        assert (figures["mean"], figures["sigma"]) == (pytest.approx(2.0), pytest.approx(1.0))
        assert (figures["least"], figures["greatest"]) == (1.0, 3.0)


def test_normal_fit_beyond_the_limit_known_answer():
    print("a centred normal with sigma 1.5 mV puts 4.55% beyond 3 mV, one with sigma 3 mV 31.7%")
    assert offset_spread.beyond_limit(0.0, 1.5) == pytest.approx(0.0455, abs=2e-4)
    assert offset_spread.beyond_limit(0.0, 3.0) == pytest.approx(0.3173, abs=2e-4)
    assert offset_spread.beyond_limit(1.0, 1.0) == pytest.approx(offset_spread.beyond_limit(-1.0, 1.0))
    upper = 1 - 0.5 * (1 + math.erf(2 / math.sqrt(2)))
    lower = 0.5 * (1 + math.erf(-4 / math.sqrt(2)))
    assert offset_spread.beyond_limit(1.0, 1.0) == pytest.approx(upper + lower, rel=1e-6)


def test_main_prints_every_code(capsys):
    assert offset_spread.main([str(CASES / "offset_values.csv")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split()[0] for line in lines[1:]] == ["0", "32", "63", "all"]
    assert lines[-1].split()[1] == "9"


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("0.5,mV", "0.5x,mV"),
    lambda text: text.replace("offset,slow sample 3,0.75,mV,schematic\n", ""),
    lambda text: text.replace(",mV,", ",V,"),
    lambda text: text.replace("offset,", "noise,"),
])
def test_garbled_values_fail(tmp_path, capsys, edit):
    path = tmp_path / "values.csv"
    path.write_text(edit((CASES / "offset_values.csv").read_text()))
    assert offset_spread.main([str(path)]) == 1
    assert "offset spread" in capsys.readouterr().err


def test_missing_values_fail(tmp_path, capsys):
    assert offset_spread.main([str(tmp_path / "values.csv")]) == 1
    with pytest.raises(ReadingError):
        offset_spread.spread(np.array([0.1]))
