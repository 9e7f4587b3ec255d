"""First frames after power-up."""

import numpy as np
import pytest

from mazer.framedeck import harness
from mazer.frames import FrameError
from mazer.powerup import deck, release_errors, settled_release, tag
from mazer.readings import ReadingError

VDD = 1.71
PERIOD = 62.5e-9
STEP = 0.2e-9


def frames(held):
    """Clock, VALID and OUT for frames after release that hold the given values from cycle 2."""
    count = len(held)
    time = np.arange(0, (count + 1) * 32 * PERIOD, STEP)
    cycle = time / PERIOD
    phase = cycle % 32
    clock = np.where(cycle % 1.0 < 0.5, VDD, 0.0)
    valid = np.where((cycle >= 32) & (phase >= 2.5) & (phase < 7.5), VDD, 0.0)
    out = np.full_like(time, 0.4)
    for index, value in enumerate(held):
        inside = (cycle >= 32 * (index + 1) + 2) & (cycle < 32 * (index + 1) + 8)
        out[inside] = value
    return {"time": time, "v(out)": out, "v(valid)": valid, "v(clk)": clock}


def test_errors_against_the_last_frame():
    held, errors = release_errors(frames([0.481, 0.8923, 0.9001, 0.90002, 0.9]), VDD)
    assert held == pytest.approx([0.481, 0.8923, 0.9001, 0.90002, 0.9], abs=1e-9)
    assert errors == pytest.approx([-419.0, -7.7, 0.1, 0.02], abs=1e-6)


def test_a_high_first_frame_reads_positive():
    _, errors = release_errors(frames([1.039, 0.9, 0.9, 0.9, 0.9]), VDD)
    assert errors[0] == pytest.approx(139.0, abs=1e-6)


def test_unsettled_run_fails():
    with pytest.raises(FrameError):
        release_errors(frames([0.48, 0.89, 0.899, 0.8994, 0.9]), VDD)


def test_too_few_frames_fail():
    with pytest.raises(FrameError):
        release_errors(frames([0.48, 0.9, 0.9, 0.9]), VDD)


def test_no_valid_fails():
    data = frames([0.48, 0.9, 0.9, 0.9, 0.9])
    data["v(valid)"][:] = 0.0
    with pytest.raises(FrameError):
        release_errors(data, VDD)


def test_tags():
    assert [tag(1), tag(4.0), tag(0.5)] == ["1us", "4us", "0p5us"]


class Corner:
    header = ".param vdd=1.71\n.temp -40\n"
    netlist = ".subckt stub a\n.ends stub"


def test_deck_ramps_the_supply_and_delays_the_release():
    text = deck(Corner(), 21, 2)
    assert "Vdd vdd 0 pwl(0 0 {tramp} {vdd})" in text
    assert "Vdd vdd 0 {vdd}" not in text
    assert ".param tramp=1u" in text
    assert ".param trelease={tramp + 2u}" in text
    assert text.count(".param trelease") == 1
    assert "Ipd vpd in 500n" in text
    assert ".param code=21" in text
    assert text.index(".param tramp") < text.index(".param trelease")


def test_harness_line_that_is_not_there_fails():
    with pytest.raises(ReadingError):
        harness([(r"^Vdd vdd 0 \{vdd_missing\}$", "Vdd vdd 0 0")])


def test_settled_release_known_answer():
    errors = {1: -582.2, 2: -895.1, 3: 6.27, 4: 0.67, 6: 0.18, 8: -0.05}
    assert settled_release(errors) == 6
    assert settled_release(dict(reversed(list(errors.items())))) == 6


def test_settled_release_needs_every_longer_delay():
    assert settled_release({4: 0.1, 6: -0.3, 8: 0.1}) == 8
    assert settled_release({8: 0.1, 6: -0.3, 4: 0.1}) == 8
    assert settled_release({4: 0.1, 8: 0.3}) is None
    assert settled_release({4: 0.1, 8: float("nan")}) is None
