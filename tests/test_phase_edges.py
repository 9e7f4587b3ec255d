"""First phase edges after reset."""

import numpy as np
import pytest

from mazer.phase_edges import (COLUMNS, PHASES, RESET_CLOSED, TABLE, EdgeError, check_file,
                               expected_first_edge, first_edges)

VDD = 1.8
PERIOD = 62.5e-9
CYCLE8 = 198.5e-9
RELEASE = 101e-9
STEP = 0.1e-9
STOP_CYCLE = 40

# first edges of the sequencer's development deck, in cycles
DEVELOPMENT_DECK = {
    "int_in": (14, "rise"), "int_park": (13.5, "fall"), "int_rst": (11, "fall"), "int_fb": (11.5, "rise"),
    "int_gnd": (10.5, "fall"), "int_ped": (9, "rise"), "cds_az": (16, "fall"), "cds_trk": (9, "rise"),
    "cds_clamp": (8.5, "fall"), "cds_shg": (9, "rise"), "cds_shr": (17, "rise"), "valid": (34.5, "rise"),
}


def table_closed(name, cycle):
    close, open_ = TABLE[name]
    position = np.mod(cycle, 32)
    close, open_ = close % 32, open_ % 32
    if close <= open_:
        return (position >= close) & (position < open_)
    return (position >= close) | (position < open_)


def waveform(shifts=None, drops=()):
    """Clock, RST_N and the phases of a sequencer released at 101 ns.

    Each phase holds its reset level until its first table edge and follows the
    table after it. `shifts` moves a phase's first edge by some cycles, and a
    phase in `drops` keeps its reset level for one more frame.
    """
    shifts = shifts or {}
    time = np.arange(0.0, CYCLE8 + (STOP_CYCLE - 8) * PERIOD, STEP)
    cycle = 8 + (time - CYCLE8) / PERIOD
    data = {"time": time}
    data["v(clk)"] = np.where(np.mod(cycle, 1.0) < 0.5, VDD, 0.0)
    data["v(rst_n)"] = np.where(time >= RELEASE, VDD, 0.0)
    for name in PHASES:
        first, _ = expected_first_edge(name)
        start = first + shifts.get(name, 0) + (32 if name in drops else 0)
        reset = name in RESET_CLOSED
        after = np.where(cycle < first, not reset, table_closed(name, cycle))
        state = np.where(cycle < start, reset, after)
        data[f"v({name})"] = np.where(state, VDD, 0.0)
    return data


def write(path, data, names=None):
    names = names or ["time"] + COLUMNS
    rows = np.column_stack([data[name] for name in ["time"] + COLUMNS])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows, fmt="%.9e")
    return path


def test_expected_edges_match_the_development_deck():
    assert {name: expected_first_edge(name) for name in PHASES} == DEVELOPMENT_DECK


def test_every_edge_in_place_passes():
    rows = first_edges(waveform(), VDD)
    assert [row[0] for row in rows] == PHASES
    for name, expected, cycle, way in rows:
        assert cycle == pytest.approx(expected, abs=0.005)
        assert way == DEVELOPMENT_DECK[name][1]


def test_small_driver_delay_passes():
    data = waveform()
    delayed = {name: np.interp(data["time"] - 2e-9, data["time"], data[name]) for name in data if name.startswith("v(int")}
    data.update(delayed)
    first_edges(data, VDD)


@pytest.mark.parametrize("name", PHASES)
def test_missing_first_edge_fails(name):
    with pytest.raises(EdgeError, match=name):
        first_edges(waveform(drops={name}), VDD)


@pytest.mark.parametrize("name", PHASES)
def test_edge_a_cycle_late_fails(name):
    with pytest.raises(EdgeError, match=name):
        first_edges(waveform(shifts={name: 1}), VDD)


@pytest.mark.parametrize("name", ["int_in", "cds_trk", "valid"])
def test_edge_half_a_cycle_early_fails(name):
    with pytest.raises(EdgeError, match=name):
        first_edges(waveform(shifts={name: -0.5}), VDD)


@pytest.mark.parametrize("name", ["int_rst", "cds_shg"])
def test_inverted_phase_fails(name):
    data = waveform()
    data[f"v({name})"] = VDD - data[f"v({name})"]
    with pytest.raises(EdgeError, match=name):
        first_edges(data, VDD)


def test_swapped_phases_fail():
    data = waveform()
    data["v(int_rst)"], data["v(int_gnd)"] = data["v(int_gnd)"], data["v(int_rst)"]
    with pytest.raises(EdgeError):
        first_edges(data, VDD)


def test_no_release_fails():
    data = waveform()
    data["v(rst_n)"] = np.zeros_like(data["time"])
    with pytest.raises(EdgeError, match="RST_N"):
        first_edges(data, VDD)


def test_good_file_passes(tmp_path):
    assert len(check_file(write(tmp_path / "phases.txt", waveform()), VDD)) == 12


def test_missing_file_fails(tmp_path):
    with pytest.raises(EdgeError):
        check_file(tmp_path / "phases.txt", VDD)


def test_garbled_header_fails(tmp_path):
    names = ["time"] + [name.replace("cds_trk", "cds_trak") for name in COLUMNS]
    with pytest.raises(EdgeError):
        check_file(write(tmp_path / "phases.txt", waveform(), names), VDD)


def test_garbled_row_fails(tmp_path):
    path = write(tmp_path / "phases.txt", waveform())
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 3)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(EdgeError):
        check_file(path, VDD)


def test_file_cut_before_valid_fails(tmp_path):
    data = waveform()
    keep = data["time"] < CYCLE8 + 20 * PERIOD
    cut = {name: values[keep] for name, values in data.items()}
    with pytest.raises(EdgeError, match="valid"):
        check_file(write(tmp_path / "phases.txt", cut), VDD)
