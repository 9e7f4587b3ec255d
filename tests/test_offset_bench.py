"""Offset bench decks, their first-edge check and their figures."""

import re
from pathlib import Path

import numpy as np
import pytest

from mazer import offset_bench
from mazer.phase_edges import COLUMNS, EdgeError, check_file
from mazer.readings import table
from mazer.framedeck import inline

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
HEADER = (CASES / "offset_stub_header.spice").read_text()


def subckt_line(path, name):
    """A cell's .subckt line with its continuation lines joined."""
    lines = Path(path).read_text().splitlines()
    for index, line in enumerate(lines):
        if line.lower().startswith(f".subckt {name} "):
            joined = [line]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                joined.append(more[1:].strip())
            return " ".join(joined)
    raise AssertionError(f"{path} has no .subckt {name}")


def stub_cells():
    """The stand-in blocks, each with the pins of its own cell."""
    text = (CASES / "offset_stub_cells.spice").read_text()
    for name in ("bias", "integrator", "cds"):
        pins = subckt_line(ROOT / "cells" / f"{name}.spice", name)
        pattern = rf"^\.subckt {name} .*(\n\+.*)*$"
        text, count = re.subn(pattern, lambda match: pins, text, flags=re.MULTILINE)
        assert count == 1, name
    return text


CELLS = stub_cells()


def figure_lines(text, name):
    return [float(value) for value in re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)]


def test_codes_differ_only_in_the_code():
    decks = {code: offset_bench.deck(HEADER, CELLS, code).splitlines() for code in (0, 32, 63)}
    for code in (32, 63):
        changed = [(old, new) for old, new in zip(decks[0], decks[code]) if old != new]
        assert len(decks[code]) == len(decks[0])
        assert changed == [(f"* Mazer-Lux output offset at code 0", f"* Mazer-Lux output offset at code {code}"),
                           (".param code=0", f".param code={code}")]


def test_header_is_copied_whole():
    assert HEADER in offset_bench.deck(HEADER, CELLS, 32)


def test_deck_has_no_reset_and_no_retry():
    text = offset_bench.deck(HEADER, CELLS, 32)
    assert not re.search(r"^\s*(reset|repeat|alterparam)\b", text, re.MULTILINE | re.IGNORECASE)
    assert len(re.findall(r"^tran ", text, re.MULTILINE)) == 1


def test_second_window_is_read():
    text = offset_bench.deck(HEADER, CELLS, 32)
    assert offset_bench.timing(2) in text
    assert "tran 0.2n $&tstop 0 2n" in text


@pytest.mark.parametrize("window, first", [(1, 16), (2, 48)])
def test_window_timing(window, first):
    text = offset_bench.timing(window)
    assert f"tsample1={{tcycle8 + ({first} - 8)*tclk}}" in text
    assert f"tlater={{tcycle8 + ({first + 4} - 8)*tclk}}" in text
    assert f"tlatest={{tcycle8 + ({first + 12} - 8)*tclk}}" in text
    assert f"theld={{tcycle8 + ({first + 24} - 8)*tclk - 1n}}" in text
    assert f"tstop={{tcycle8 + ({first + 24} - 8)*tclk}}" in text


def stub_environment(monkeypatch, folder):
    header = folder / "header.spice"
    header.write_text(HEADER)
    netlist = folder / "cells.spice"
    netlist.write_text(CELLS)
    values = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27",
              "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(folder)}
    for name, value in values.items():
        monkeypatch.setenv(name, value)
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)


def masked_sequencer(phase, gate, until_cycle):
    """The co-simulated sequencer with one phase passed through a gate that a mask holds until a cycle.

    With "and" the phase is held open until the cycle, with "or" it is held closed.
    """
    text = inline("benches/lib/sequencer_cosim.spice")
    core, drive = text.split("aseq_drive", 1)
    assert f"seq_{phase}_d" in drive
    drive = drive.replace(f"seq_{phase}_d", f"seq_{phase}_m", 1)
    level = ("0", "{vdd}") if gate == "and" else ("{vdd}", "0")
    mask = f"""
* Deliberate test bug: {phase} masked until cycle {until_cycle}
Vmask mask 0 pwl(0 {level[0]} {{tcycle8 + {until_cycle - 8}*tclk}} {level[0]} {{tcycle8 + {until_cycle - 8}*tclk + 1n}} {level[1]})
amask_sample [mask] [mask_d] seq_sample
amask_gate [seq_{phase}_d mask_d] seq_{phase}_m mask_gate
.model mask_gate d_{gate} rise_delay=1p fall_delay=1p
"""
    return core + "aseq_drive" + drive + mask


def inverted_sequencer(phase):
    """The co-simulated sequencer with one phase inverted before its driver."""
    text = inline("benches/lib/sequencer_cosim.spice")
    core, drive = text.split("aseq_drive", 1)
    drive = drive.replace(f"seq_{phase}_d", f"seq_{phase}_n", 1)
    inverter = f"""
* Deliberate test bug: {phase} inverted before its driver
ainvert seq_{phase}_d seq_{phase}_n invert
.model invert d_inverter rise_delay=1p fall_delay=1p
"""
    return core + "aseq_drive" + drive + inverter


def run_bench(monkeypatch, tmp_path, capsys, sequencer=None, edit=None):
    """Run the bench on the stand-in blocks, with another sequencer or an edit of each deck."""
    stub_environment(monkeypatch, tmp_path)
    if sequencer is not None:
        def patched(path):
            return sequencer if path.endswith("sequencer_cosim.spice") else inline(path)
        monkeypatch.setattr(offset_bench, "inline", patched)
    if edit is not None:
        original = offset_bench.deck
        monkeypatch.setattr(offset_bench, "deck", lambda *args, **kwargs: edit(original(*args, **kwargs)))
    code = offset_bench.main([])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def test_stub_circuit_known_offsets(monkeypatch, tmp_path, capsys):
    code, out, err = run_bench(monkeypatch, tmp_path, capsys)
    assert code == 0, err
    assert figure_lines(out, "offset_mv") == pytest.approx([-0.2, 0.8, 1.3], abs=2e-3)
    assert figure_lines(out, "settling_mv") == pytest.approx([-0.7, 0.7, 0.7], abs=2e-3)
    for code in (0, 32, 63):
        assert (tmp_path / f"offset_code{code}" / "phases.txt").is_file()
        assert f"code {code}: 12 first edges in place" in out


# RST_N rises near cycle 6.4, so a mask that ends at cycle 7 holds int_park open through release
@pytest.mark.parametrize("phase, gate, until_cycle", [
    ("cds_trk", "and", 10),
    ("cds_trk", "and", 40),
    ("int_rst", "or", 12),
    ("int_park", "and", 7),
    ("cds_shr", "and", 50),
    ("valid", "and", 40),
    ("valid", "and", 70),
])
def test_deck_that_misses_an_edge_fails(monkeypatch, tmp_path, capsys, phase, gate, until_cycle):
    code, out, err = run_bench(monkeypatch, tmp_path, capsys, masked_sequencer(phase, gate, until_cycle))
    assert code != 0
    assert phase in err
    assert "offset_mv" not in out


def test_missing_sequencer_library_fails(monkeypatch, tmp_path, capsys):
    broken = inline("benches/lib/sequencer_cosim.spice").replace("sequencer_cosim.so", "sequencer_absent.so")
    code, out, err = run_bench(monkeypatch, tmp_path, capsys, broken)
    assert code != 0
    assert "offset_mv" not in out


@pytest.mark.parametrize("phase", ["int_rst", "cds_shg", "valid"])
def test_deck_with_a_swapped_edge_fails(monkeypatch, tmp_path, capsys, phase):
    code, out, err = run_bench(monkeypatch, tmp_path, capsys, inverted_sequencer(phase))
    assert code != 0
    assert phase in err
    assert "offset_mv" not in out


@pytest.mark.parametrize("old, new, message", [
    ("wrdata phases.txt", "wrdata other.txt", "phases.txt"),
    ("wrdata phases.txt v(clk) v(rst_n)", "wrdata phases.txt v(rst_n) v(clk)", "columns"),
    (".param code=32", ".param code=33", "trim pins"),
])
def test_broken_deck_fails(monkeypatch, tmp_path, capsys, old, new, message):
    print(f"{old} made {new}: the bench must stop on {message}")
    code, out, err = run_bench(monkeypatch, tmp_path, capsys, edit=lambda text: text.replace(old, new))
    assert code != 0
    assert message in err
    assert "offset_mv" not in out


@pytest.mark.parametrize("until_cycle", [10, 40])
def test_simulated_phases_with_a_late_or_dropped_edge_fail(monkeypatch, tmp_path, capsys, until_cycle):
    code, out, err = run_bench(monkeypatch, tmp_path, capsys)
    assert code == 0, err
    path = tmp_path / "offset_code32" / "phases.txt"
    for name, expected, cycle, way in check_file(path, 1.8):
        assert abs(cycle - expected) < 0.02, name

    # hold cds_shg open until the cycle, as a dropped closing would
    data = table(path, COLUMNS)
    period = 1 / 16e6
    cycle8 = 10e-9 + 1e-9 + 3 * period
    held_open = data["time"] < cycle8 + (until_cycle - 8) * period
    data["v(cds_shg)"] = np.where(held_open, 0.0, data["v(cds_shg)"])
    edited = tmp_path / "edited.txt"
    with open(edited, "w") as handle:
        handle.write(" ".join(["time"] + COLUMNS) + "\n")
        np.savetxt(handle, np.column_stack([data[name] for name in ["time"] + COLUMNS]), fmt="%.9e")
    with pytest.raises(EdgeError, match="cds_shg"):
        check_file(edited, 1.8)
