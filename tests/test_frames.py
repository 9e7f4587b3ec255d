"""Held samples and hold time."""

import numpy as np
import pytest

from mazer.frames import FrameError, frame_figures, held_frames

PERIOD = 62.5e-9
VDD = 1.8
STEP = 0.05e-9


def frame_waveform(held, settle_ns):
    """Clock, VALID and OUT for frames that hold `held` volts from cycle 2.

    OUT jumps to the held value plus 10 mV at cycle 2 and decays so that it
    enters the 0.25 mV band exactly settle_ns after cycle 2.
    """
    frames = len(held)
    time = np.arange(0, (frames + 1) * 32 * PERIOD, STEP)
    phase = (time / PERIOD) % 1.0
    clock = np.where(phase < 0.5, VDD, 0.0)
    cycle = (time / PERIOD) % 32
    valid = np.where((cycle >= 2.5) & (cycle < 7.5) & (time > 32 * PERIOD), VDD, 0.0)
    out = np.full_like(time, 0.4)
    tau = settle_ns * 1e-9 / np.log(10e-3 / 0.25e-3)
    for index, value in enumerate(held):
        start = (index + 1) * 32 * PERIOD + 2 * PERIOD
        inside = (time >= start) & (time < start + 6 * PERIOD)
        out[inside] = value + 10e-3 * np.exp(-(time[inside] - start) / tau)
    return time, out, valid, clock


def test_held_values_and_hold_time():
    time, out, valid, clock = frame_waveform([0.4, 1.4, 0.9], settle_ns=40)
    frames = held_frames(time, out, valid, clock, VDD)
    assert [frame["held_v"] for frame in frames] == pytest.approx([0.4, 1.4, 0.9], abs=1e-5)
    for frame in frames:
        assert frame["hold_s"] == pytest.approx(6 * PERIOD - 40e-9, abs=0.2e-9)


def test_inverted_valid_is_not_read_as_frames():
    time, out, valid, clock = frame_waveform([0.4, 1.4], settle_ns=40)
    right = held_frames(time, out, valid, clock, VDD)
    wrong = held_frames(time, out, VDD - valid, clock, VDD)
    held = [frame["held_v"] for frame in right]
    hold = [frame["hold_s"] for frame in right]
    assert (len(wrong) != len(right)
            or [frame["held_v"] for frame in wrong] != pytest.approx(held, abs=1e-3)
            or [frame["hold_s"] for frame in wrong] != pytest.approx(hold, abs=5e-9))


def test_no_valid_fails():
    time, out, valid, clock = frame_waveform([0.4], settle_ns=40)
    with pytest.raises(FrameError):
        held_frames(time, out, np.zeros_like(valid), clock, VDD)


def test_no_clock_fails():
    time, out, valid, clock = frame_waveform([0.4], settle_ns=40)
    with pytest.raises(FrameError):
        held_frames(time, out, valid, np.zeros_like(clock), VDD)


FOLD_NODES = ["v(xdut.xint.xamp_fold1)", "v(xdut.xint.xamp_fold2)",
              "v(xdut.xcds.xamp.fold1)", "v(xdut.xcds.xamp.fold2)"]


def frame_data(held):
    time, out, valid, clock = frame_waveform(held, settle_ns=40)
    data = {"time": time, "v(out)": out, "v(valid)": valid, "v(clk)": clock,
            "v(xdut.out_int)": 1.4 - (out - 0.4), "v(vref)": np.full_like(time, 0.5),
            "v(in)": np.full_like(time, 0.5)}
    for node in FOLD_NODES:
        data[node] = np.full_like(time, 0.3)
    return data


def add_peak(data, node, frame, volts):
    """Raise a fold node to `volts` for 2 ns at cycle 16 of the window that `frame` holds."""
    middle = (frame * 32 + 18) * PERIOD
    data[node] = np.where(np.abs(data["time"] - middle) < 1e-9, volts, data[node])


def test_frame_figures_known_answer():
    data = frame_data([0.45, 0.4, 0.9, 1.4, 0.6, 1.39])
    figures = frame_figures(data, ["0", "0", "500n", "1u", "2u", "1u"], VDD)
    assert figures["step_500n_v"] == pytest.approx(0.5, abs=1e-4)
    assert figures["step_1u_v"] == pytest.approx(1.0, abs=1e-4)
    assert figures["overload_2u_v"] == pytest.approx(0.2, abs=1e-4)
    assert figures["recovery_1u_v"] == pytest.approx(0.99, abs=1e-4)
    assert figures["hold_ns"] == pytest.approx(6 * 62.5 - 40, abs=0.5)


def test_frame_figures_skip_the_first_frame():
    data = frame_data([0.7, 0.4, 0.9, 1.4])
    assert frame_figures(data, ["0", "0", "500n", "1u"], VDD)["zero_v"] == pytest.approx(0.4, abs=1e-4)


def test_frame_figures_need_every_frame():
    data = frame_data([0.4, 0.4, 0.9])
    with pytest.raises(FrameError):
        frame_figures(data, ["0", "0", "500n", "1u"], VDD)


def test_frame_figures_need_a_dark_frame():
    data = frame_data([0.4, 0.9, 1.4])
    with pytest.raises(FrameError):
        frame_figures(data, ["0", "500n", "1u"], VDD)


# Schedule of the fold tests: frames 1 to 3 are normal, frame 4 is overload
FOLD_HELD = [0.45, 0.4, 0.9, 1.4, 0.6, 1.39]
FOLD_SCHEDULE = ["0", "0", "500n", "1u", "2u", "1u"]


def fold_figures(peaks):
    data = frame_data(FOLD_HELD)
    for node, frame, volts in peaks:
        add_peak(data, node, frame, volts)
    figures = frame_figures(data, FOLD_SCHEDULE, VDD)
    return figures["fold_int_high_v"], figures["fold_cds_high_v"]


def test_fold_highs_known_answer():
    peaks = [("v(xdut.xint.xamp_fold1)", 2, 0.9), ("v(xdut.xint.xamp_fold2)", 3, 1.1),
             ("v(xdut.xcds.xamp.fold1)", 1, 1.3), ("v(xdut.xcds.xamp.fold2)", 2, 0.7)]
    assert fold_figures(peaks) == pytest.approx((1.1, 1.3), abs=1e-9)


def test_fold_highs_ignore_the_overload_and_the_first_frame():
    peaks = [("v(xdut.xint.xamp_fold1)", 2, 0.9), ("v(xdut.xint.xamp_fold1)", 4, 1.6),
             ("v(xdut.xcds.xamp.fold2)", 3, 0.8), ("v(xdut.xcds.xamp.fold2)", 0, 1.5)]
    assert fold_figures(peaks) == pytest.approx((0.9, 0.8), abs=1e-9)


def test_fold_highs_in_both_orders():
    for first, second in [(0.8, 1.2), (1.2, 0.8)]:
        for frames in [(1, 3), (3, 1)]:
            peaks = [("v(xdut.xint.xamp_fold1)", frames[0], first),
                     ("v(xdut.xint.xamp_fold2)", frames[1], second),
                     ("v(xdut.xcds.xamp.fold2)", frames[0], first),
                     ("v(xdut.xcds.xamp.fold1)", frames[1], second)]
            assert fold_figures(peaks) == pytest.approx((1.2, 1.2), abs=1e-9)


def test_fold_highs_are_not_swapped_between_amplifiers():
    peaks = [("v(xdut.xint.xamp_fold2)", 2, 0.6), ("v(xdut.xcds.xamp.fold1)", 2, 1.2)]
    assert fold_figures(peaks) == pytest.approx((0.6, 1.2), abs=1e-9)


@pytest.mark.parametrize("node", FOLD_NODES)
def test_missing_fold_column_fails(node):
    data = frame_data(FOLD_HELD)
    del data[node]
    with pytest.raises(FrameError):
        frame_figures(data, FOLD_SCHEDULE, VDD)


def test_garbled_fold_header_fails(tmp_path):
    from mazer.frames import COLUMNS
    from mazer.readings import ReadingError, table
    rows = "\n".join(f"{index}e-9 " + " ".join(["0.5"] * len(COLUMNS)) for index in range(3))
    good = tmp_path / "good.txt"
    good.write_text(" ".join(["time"] + COLUMNS) + "\n" + rows + "\n")
    assert list(table(good, COLUMNS)) == ["time"] + COLUMNS
    garbled = tmp_path / "garbled.txt"
    header = ["time"] + [name.replace("fold2", "fold3") for name in COLUMNS]
    garbled.write_text(" ".join(header) + "\n" + rows + "\n")
    with pytest.raises(ReadingError):
        table(garbled, COLUMNS)
