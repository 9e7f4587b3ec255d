"""Held samples and hold time."""

import numpy as np
import pytest

from mazer.frames import FrameError, frame_figures, held_frames

PERIOD = 62.5e-9
VDD = 1.8
STEP = 0.05e-9


def frame_waveform(held, settle_ns, jump_mv=10):
    """Clock, VALID and OUT for frames that hold `held` volts from cycle 2.

    OUT jumps to the held value plus jump_mv at cycle 2 and decays so that it
    enters the 0.25 mV band exactly settle_ns after cycle 2, from above for a
    positive jump and from below for a negative one. settle_ns and jump_mv are
    one value for every frame or a list with one a frame.
    """
    frames = len(held)
    settles = list(settle_ns) if np.ndim(settle_ns) else [settle_ns] * frames
    jumps = list(jump_mv) if np.ndim(jump_mv) else [jump_mv] * frames
    time = np.arange(0, (frames + 1) * 32 * PERIOD, STEP)
    phase = (time / PERIOD) % 1.0
    clock = np.where(phase < 0.5, VDD, 0.0)
    cycle = (time / PERIOD) % 32
    valid = np.where((cycle >= 2.5) & (cycle < 7.5) & (time > 32 * PERIOD), VDD, 0.0)
    out = np.full_like(time, 0.4)
    for index, value in enumerate(held):
        jump = jumps[index] * 1e-3
        tau = settles[index] * 1e-9 / np.log(abs(jump) / 0.25e-3)
        start = (index + 1) * 32 * PERIOD + 2 * PERIOD
        inside = (time >= start) & (time < start + 6 * PERIOD)
        out[inside] = value + jump * np.exp(-(time[inside] - start) / tau)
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


def frame_data(held, settle_ns=40, jump_mv=10):
    time, out, valid, clock = frame_waveform(held, settle_ns, jump_mv)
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


def fold_figures(peaks, side="high"):
    data = frame_data(FOLD_HELD)
    for node, frame, volts in peaks:
        add_peak(data, node, frame, volts)
    figures = frame_figures(data, FOLD_SCHEDULE, VDD)
    return figures[f"fold_int_{side}_v"], figures[f"fold_cds_{side}_v"]


def fold_lows(peaks):
    return fold_figures(peaks, "low")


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


# Settling cycle of the 0, 500 nA and 1 uA frames
SETTLE_HELD = [0.45, 0.4, 0.9, 1.4, 0.6, 1.39]
SETTLE_SCHEDULE = ["0", "0", "500n", "1u", "2u", "1u"]


def settle_figures(settles_ns, jump_mv=10):
    return frame_figures(frame_data(SETTLE_HELD, settles_ns, jump_mv), SETTLE_SCHEDULE, VDD)


def settle_cycles(settles_ns, jump_mv=10):
    time, out, valid, clock = frame_waveform(SETTLE_HELD, settles_ns, jump_mv)
    return [frame["settle_cycle"] for frame in held_frames(time, out, valid, clock, VDD)]


@pytest.mark.parametrize("jump_mv", [10, -10, 3, -40])
def test_settle_cycle_known_answer_from_above_and_below(jump_mv):
    assert settle_figures(75, jump_mv)["settle_cycle"] == pytest.approx(2 + 75 / 62.5, abs=0.005)
    assert settle_cycles(75, jump_mv) == pytest.approx([3.2] * 6, abs=0.005)


def test_settle_cycle_follows_the_decay():
    assert settle_figures(30)["settle_cycle"] == pytest.approx(2.48, abs=0.005)
    assert settle_figures(60)["settle_cycle"] == pytest.approx(2.96, abs=0.005)
    assert settle_figures(103, -10)["settle_cycle"] == pytest.approx(3.648, abs=0.005)


def test_settle_cycle_of_a_settled_frame_is_cycle_2():
    data = frame_data(SETTLE_HELD, 0.01)
    assert frame_figures(data, SETTLE_SCHEDULE, VDD)["settle_cycle"] == pytest.approx(2.0, abs=0.005)


def test_settle_cycle_counts_a_return_outside_the_band():
    data = frame_data(SETTLE_HELD, 40)
    start = (3 * 32 + 4.0) * PERIOD
    end = (3 * 32 + 4.3) * PERIOD
    bump = (data["time"] >= start) & (data["time"] < end)
    data["v(out)"] = np.where(bump, data["v(out)"] - 0.6e-3, data["v(out)"])
    assert frame_figures(data, SETTLE_SCHEDULE, VDD)["settle_cycle"] == pytest.approx(4.3, abs=0.005)


@pytest.mark.parametrize("slow_frame", [1, 2, 3])
@pytest.mark.parametrize("jump_mv", [10, -10])
def test_settle_cycle_takes_the_worst_frame(slow_frame, jump_mv):
    settles = [40] * 6
    settles[slow_frame] = 100
    assert settle_figures(settles, jump_mv)["settle_cycle"] == pytest.approx(2 + 100 / 62.5, abs=0.005)
    expected = [2 + settle / 62.5 for settle in settles]
    assert settle_cycles(settles, jump_mv) == pytest.approx(expected, abs=0.005)


@pytest.mark.parametrize("order", [(30, 90), (90, 30)])
def test_settle_cycle_unequal_frames_in_both_orders(order):
    settles = [40, 40, order[0], order[1], 40, 40]
    jumps = [10, 10, 10, -10, 10, 10]
    assert settle_figures(settles, jumps)["settle_cycle"] == pytest.approx(2 + 90 / 62.5, abs=0.005)


def test_settle_cycle_ignores_overload_and_the_first_frame():
    settles = [300, 40, 40, 40, 300, 40]
    assert settle_figures(settles)["settle_cycle"] == pytest.approx(2.64, abs=0.005)


@pytest.mark.parametrize("name", ["v(out)", "v(valid)", "v(clk)"])
def test_settle_cycle_missing_column_fails(name):
    data = frame_data(SETTLE_HELD, 40)
    del data[name]
    with pytest.raises(FrameError):
        frame_figures(data, SETTLE_SCHEDULE, VDD)


# Frame bench's post step
def write_frame_table(folder, data):
    from mazer.frames import COLUMNS
    path = folder / "frame.txt"
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + COLUMNS) + "\n")
        np.savetxt(handle, np.column_stack([data[name] for name in ["time"] + COLUMNS]), fmt="%.12e")
    return path


def run_post(monkeypatch, folder, capsys):
    from mazer.frames import main
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    try:
        main(SETTLE_SCHEDULE)
        error = None
    except SystemExit as stop:
        error = stop
    return error, capsys.readouterr().out


def printed(out, name):
    lines = [line for line in out.splitlines() if line.startswith(f"{name} = ")]
    assert len(lines) == 1, out
    return float(lines[0].split(" = ")[1])


@pytest.mark.parametrize("settle_ns, cycle", [(40, 2.64), (87.5, 3.4)])
def test_post_passes_a_settled_frame(monkeypatch, tmp_path, capsys, settle_ns, cycle):
    write_frame_table(tmp_path, frame_data(SETTLE_HELD, [40, 40, 40, settle_ns, 40, 40]))
    error, out = run_post(monkeypatch, tmp_path, capsys)
    assert error is None
    assert printed(out, "settle_cycle") == pytest.approx(cycle, abs=0.005)


@pytest.mark.parametrize("settle_ns, cycle", [(100, 3.6), (150, 4.4)])
def test_post_fails_a_late_frame_after_printing(monkeypatch, tmp_path, capsys, settle_ns, cycle):
    write_frame_table(tmp_path, frame_data(SETTLE_HELD, [40, 40, settle_ns, 40, 40, 40], -10))
    error, out = run_post(monkeypatch, tmp_path, capsys)
    assert error is not None and "settle_cycle" in str(error.code)
    assert printed(out, "settle_cycle") == pytest.approx(cycle, abs=0.005)
    assert printed(out, "hold_ns") == pytest.approx(6 * 62.5 - settle_ns, abs=0.5)


def test_post_fails_a_missing_table(monkeypatch, tmp_path, capsys):
    from mazer.readings import ReadingError
    with pytest.raises(ReadingError):
        run_post(monkeypatch, tmp_path, capsys)


def test_post_fails_a_garbled_table(monkeypatch, tmp_path, capsys):
    from mazer.readings import ReadingError
    path = write_frame_table(tmp_path, frame_data(SETTLE_HELD, 40))
    lines = path.read_text().splitlines()
    lines[2000] = lines[2000].replace("e", "x", 2)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises((ReadingError, FrameError)):
        run_post(monkeypatch, tmp_path, capsys)


def test_fold_lows_known_answer():
    print("dips of 0.12 and 0.25 V in the normal frames are each amplifier's lowest fold voltage")
    dips = [("v(xdut.xint.xamp_fold1)", 2, 0.2), ("v(xdut.xint.xamp_fold2)", 3, 0.12),
            ("v(xdut.xcds.xamp.fold1)", 1, 0.25), ("v(xdut.xcds.xamp.fold2)", 2, 0.28)]
    assert fold_lows(dips) == pytest.approx((0.12, 0.25), abs=1e-9)
    swapped = [("v(xdut.xint.xamp_fold1)", 3, 0.12), ("v(xdut.xint.xamp_fold2)", 2, 0.2),
               ("v(xdut.xcds.xamp.fold1)", 2, 0.28), ("v(xdut.xcds.xamp.fold2)", 1, 0.25)]
    assert fold_lows(swapped) == pytest.approx((0.12, 0.25), abs=1e-9)


def test_fold_lows_ignore_the_overload_and_the_first_frame():
    dips = [("v(xdut.xint.xamp_fold1)", 4, 0.01), ("v(xdut.xcds.xamp.fold2)", 0, 0.02),
            ("v(xdut.xcds.xamp.fold1)", 3, 0.22)]
    assert fold_lows(dips) == pytest.approx((0.3, 0.22), abs=1e-9)
