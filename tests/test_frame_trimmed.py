"""Frame deck at the trimmed code."""

from pathlib import Path

import pytest

from mazer.frame_trimmed import SCHEDULE, at_code
from mazer.readings import ReadingError

ROOT = Path(__file__).resolve().parent.parent
DECK = "* frame\n\n.param code=32\n.include cells/top.spice\nR1 a b 1k\n.end\n"


def stub(path):
    return f"* inlined {path}\n"


def test_code_is_replaced_once():
    for code in (53, 35):
        text = at_code(DECK, code, ".temp 85\n", ".subckt top\n.ends top\n", stub)
        assert f".param code={code}\n" in text
        assert "code=32" not in text
        assert text.count(".param code") == 1


def test_header_and_netlist_follow_the_title():
    text = at_code(DECK, 50, ".temp 85\n", ".subckt top\n.ends top", stub)
    lines = text.splitlines()
    assert lines[0] == "* frame at code 50"
    assert lines[1:4] == [".temp 85", ".subckt top", ".ends top"]
    assert lines.index(".ends top") < lines.index(".param code=50")


def test_includes_are_inlined():
    text = at_code(DECK, 50, "", "", stub)
    assert ".include" not in text
    assert "* inlined cells/top.spice\nR1 a b 1k" in text


def test_missing_code_fails():
    with pytest.raises(ReadingError):
        at_code(DECK.replace(".param code=32\n", ""), 50, "", "", stub)


def test_code_set_twice_fails():
    with pytest.raises(ReadingError):
        at_code(DECK.replace("R1", ".param code=40\nR1"), 50, "", "", stub)


def test_deck_without_title_fails():
    with pytest.raises(ReadingError):
        at_code(".param code=32", 50, "", "", stub)


def test_committed_frame_deck():
    deck = (ROOT / "benches/frame.sp").read_text()
    text = at_code(deck, 53, ".temp 85\n", "", stub)
    assert text.count(".param code=53") == 1
    assert ".include" not in text
    assert "pwl(" in text and "wrdata frame.txt" in text


def test_schedule_matches_the_frame_bench_post():
    configuration = (ROOT / "crossings/crossings.toml").read_text()
    assert 'post = "python3 -m mazer.frames ' + " ".join(SCHEDULE) + '"' in configuration
