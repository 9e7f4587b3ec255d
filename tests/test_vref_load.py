"""VREF load measurement."""

import numpy as np
import pytest

from mazer.readings import ReadingError
from mazer.vref_load import vref_load


def pulses(first_ma, second_ma):
    """VREF behind 100 ohm with a 10 ns square current pulse each way."""
    time = np.linspace(0, 100e-9, 10001)
    current = np.zeros_like(time)
    current[(time >= 10e-9) & (time < 20e-9)] = first_ma * 1e-3
    current[(time >= 50e-9) & (time < 60e-9)] = -second_ma * 1e-3
    return time, 0.5 - 100 * current


def test_known_pulses():
    time, vref = pulses(0.6, 0.3)
    result = vref_load(time, vref, 0.5, 100, 0, 100e-9)
    assert result["peak_in_a"] == pytest.approx(0.6e-3)
    assert result["peak_out_a"] == pytest.approx(0.3e-3)
    assert result["charge_in_c"] == pytest.approx(6e-12, rel=0.01)
    assert result["charge_out_c"] == pytest.approx(3e-12, rel=0.01)


def test_directions_follow_the_signal_in_both_orders():
    time, vref = pulses(0.3, 0.6)
    result = vref_load(time, vref, 0.5, 100, 0, 100e-9)
    assert result["peak_in_a"] == pytest.approx(0.3e-3)
    assert result["peak_out_a"] == pytest.approx(0.6e-3)


def test_window_leaves_out_the_other_pulse():
    time, vref = pulses(0.6, 0.3)
    result = vref_load(time, vref, 0.5, 100, 0, 40e-9)
    assert result["charge_out_c"] == pytest.approx(0, abs=1e-15)


def test_resistance_scales_the_current():
    time, vref = pulses(0.6, 0.3)
    result = vref_load(time, vref, 0.5, 200, 0, 100e-9)
    assert result["peak_in_a"] == pytest.approx(0.3e-3)


@pytest.mark.parametrize("start, stop", [(200e-9, 300e-9), (50e-9, 50e-9)])
def test_empty_window_fails(start, stop):
    time, vref = pulses(0.6, 0.3)
    with pytest.raises(ReadingError):
        vref_load(time, vref, 0.5, 100, start, stop)


def test_mismatched_input_fails():
    time, vref = pulses(0.6, 0.3)
    with pytest.raises(ReadingError):
        vref_load(time[:-1], vref, 0.5, 100, 0, 100e-9)
