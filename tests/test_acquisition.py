"""Acquisition of a switched ADC input."""

import numpy as np
import pytest

from mazer.acquisition import COLUMNS, SCHEDULE, acquisition, adc, connections, deck, figures
from mazer.frames import FrameError
from mazer.readings import ReadingError

VDD = 1.8
PERIOD = 62.5e-9
STEP = 0.1e-9
BAND = 0.25e-3


def inputs(held, start, settle_ns, kick=0.1, out_settle_ns=None, close_cycle=3.5, open_cycle=7.5):
    """Clock, VALID, switch, OUT and capacitor for frames that each hold one value.

    The capacitor starts from its precharge level `start` when the switch closes and
    enters the 0.25 mV band of the held value exactly settle_ns later. OUT jumps by
    `kick` towards the precharge level and enters the band out_settle_ns after closing.
    """
    frames = len(held)
    out_settle_ns = settle_ns if out_settle_ns is None else out_settle_ns
    time = np.arange(0, (frames + 1) * 32 * PERIOD, STEP)
    cycle = time / PERIOD
    phase = cycle % 32
    later = time >= 32 * PERIOD
    clock = np.where(cycle % 1.0 < 0.5, VDD, 0.0)
    valid = np.where(later & (phase >= 2.5) & (phase < 7.5), VDD, 0.0)
    sample = np.where(later & (phase >= close_cycle) & (phase < open_cycle), 1.0, 0.0)
    out = np.zeros_like(time)
    cap = np.zeros_like(time)
    for index, value in enumerate(held):
        frame = (cycle >= 32 * (index + 1)) & (cycle < 32 * (index + 2))
        out[frame] = value
        cap[frame] = start[index]
        close = (32 * (index + 1) + close_cycle) * PERIOD
        inside = frame & (phase >= close_cycle) & (phase < open_cycle)
        elapsed = time[inside] - close
        jump = start[index] - value
        tau = settle_ns * 1e-9 / np.log(abs(jump) / BAND)
        cap[inside] = value + jump * np.exp(-elapsed / tau)
        kick_v = np.copysign(kick, jump)
        tau_out = out_settle_ns * 1e-9 / np.log(kick / BAND)
        out[inside] = value + kick_v * np.exp(-elapsed / tau_out)
    return {"time": time, "v(out)": out, "v(valid)": valid, "v(clk)": clock,
            "v(adc_sample)": sample, "v(adc_cap)": cap}


def test_acquisition_known_answer():
    data = inputs([0.9, 1.4], [0.0, VDD], settle_ns=120)
    pairs = connections(data, VDD)
    assert len(pairs) == 2
    assert pairs[0][0] == pytest.approx((32 + 3.5) * PERIOD, abs=STEP)
    for (close, open_), held, start in zip(pairs, [0.9, 1.4], [0.0, VDD]):
        found = acquisition(data["time"], data["v(out)"], data["v(adc_cap)"], close, open_)
        assert found["held_v"] == pytest.approx(held, abs=1e-6)
        assert found["acquisition_ns"] == pytest.approx(120, abs=0.3)
        assert found["kick_v"] == pytest.approx(0.1, abs=1e-3)
        tau = 120e-9 / np.log(abs(start - held) / BAND)
        expected = 1e3 * abs(start - held) * np.exp(-100e-9 / tau)
        assert found["error_100ns_mv"] == pytest.approx(expected, rel=0.02)
        assert found["error_150ns_mv"] < found["error_100ns_mv"]


def test_the_later_of_out_and_the_capacitor_counts():
    for cap_ns, out_ns in ((80, 160), (160, 80)):
        data = inputs([0.9], [0.0], settle_ns=cap_ns, out_settle_ns=out_ns)
        close, open_ = connections(data, VDD)[0]
        found = acquisition(data["time"], data["v(out)"], data["v(adc_cap)"], close, open_)
        assert found["acquisition_ns"] == pytest.approx(160, abs=0.3)


def test_worst_over_frames_in_both_orders():
    schedule = ["0", "0", "1u"]
    for settles in ((90, 150), (150, 90)):
        data = inputs([0.4, 0.4, 1.4], [VDD, 0.0, VDD], settle_ns=90)
        slow = inputs([0.4, 0.4, 1.4], [VDD, 0.0, VDD], settle_ns=150)
        for name in ("v(out)", "v(adc_cap)"):
            for index, settle in enumerate(settles, start=1):
                if settle == 150:
                    frame = (data["time"] >= 32 * (index + 1) * PERIOD) & (data["time"] < 32 * (index + 2) * PERIOD)
                    data[name][frame] = slow[name][frame]
        found = figures(data, VDD, schedule)
        assert found["acquisition_ns"] == pytest.approx(150, abs=0.3)
        assert found["acquisition_ns_dark_gnd"] == pytest.approx(settles[0], abs=0.3)
        assert found["acquisition_ns_1u_vdd"] == pytest.approx(settles[1], abs=0.3)
        assert found["held_v_1u_vdd"] == pytest.approx(1.4, abs=1e-5)


def test_switch_closing_with_valid_fails():
    data = inputs([0.9], [0.0], settle_ns=100, close_cycle=2.5)
    with pytest.raises(FrameError):
        connections(data, VDD)


def test_switch_closing_two_periods_late_fails():
    data = inputs([0.9], [0.0], settle_ns=100, close_cycle=4.5)
    with pytest.raises(FrameError):
        connections(data, VDD)


def test_switch_opening_early_fails():
    data = inputs([0.9], [0.0], settle_ns=100, open_cycle=6.5)
    with pytest.raises(FrameError):
        connections(data, VDD)


def test_unsettled_input_fails():
    data = inputs([0.9], [0.0], settle_ns=300)
    close, open_ = connections(data, VDD)[0]
    with pytest.raises(FrameError):
        acquisition(data["time"], data["v(out)"], data["v(adc_cap)"], close, open_)


def test_missing_connections_fail():
    data = inputs([0.9], [0.0], settle_ns=100)
    with pytest.raises(FrameError):
        figures(data, VDD, ["0", "0"])
    data["v(adc_sample)"][:] = 0.0
    with pytest.raises(FrameError):
        connections(data, VDD)


def test_garbled_file_fails(tmp_path):
    from mazer.readings import table

    path = tmp_path / "acquisition.txt"
    path.write_text("time v(out) v(valid)\n0 0.4 0\n1e-9 0.4 garbled\n")
    with pytest.raises(ReadingError):
        table(path, COLUMNS)


class Corner:
    header = ".param vdd=1.71\n.temp -40\n"
    netlist = ".subckt stub a\n.ends stub"


def test_deck_replaces_the_static_load():
    text = deck(Corner(), 21)
    assert "\nCadc out 0 2p\n" not in text
    assert "Sadc out adc_cap adc_sample 0 adc_switch" in text
    assert "Cadc adc_cap 0 2p" in text
    assert ".param code=21" in text
    assert "wrdata acquisition.txt " + " ".join(COLUMNS) in text


def test_precharge_alternates_for_every_current():
    text = adc()
    levels = text.split("Vpre adc_pre 0 pwl(")[1].split(")\n.model")[0].split("\n+ ")
    assert levels[0] == "0 {vdd}"
    assert levels[1].endswith(" 0") and levels[2].endswith(" {vdd}")
    seen = {(SCHEDULE[index], index % 2) for index in range(1, len(SCHEDULE))}
    assert seen == {(current, parity) for current in ("0", "1u", "500n") for parity in (0, 1)}
