"""Switch states held by the loop-gain benches, against the frame timing table."""

import re
from pathlib import Path

import pytest

from mazer import noise_bench

ROOT = Path(__file__).resolve().parents[1]
LOOP_COPY = ROOT / "benches/lib/loop_copy.spice"

# half cycles of the frame in which each copy's phase holds
SLOTS = {
    ("pm_cds", "r"): 19,
    ("pm_cds", "t"): 40,
    ("pm_cds", "h"): 10,
    ("pm_integrator", "r"): 19,
    ("pm_integrator", "s"): 40,
}


def logical_lines(path):
    """Deck lines with their '+' continuations joined."""
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def phase_pins():
    """The phase pins of the loop copy, in port order."""
    for line in logical_lines(LOOP_COPY):
        words = line.split()
        if words[:2] == [".subckt", "loop_copy"]:
            ports = [word for word in words[2:] if "=" not in word]
            return ports[ports.index("int_in"):ports.index("high")]
    raise AssertionError("loop_copy has no subcircuit line")


def copies(bench):
    """Each copy's held phases, by the letter after Xcopy_."""
    pins = phase_pins()
    found = {}
    for line in logical_lines(ROOT / f"benches/{bench}.sp"):
        match = re.match(r"Xcopy_(\w+)\s", line)
        if not match:
            continue
        words = line.split()
        levels = words[words.index("loop_copy") - len(pins) - 1:words.index("loop_copy") - 1]
        if any(level not in ("high", "low") for level in levels):
            raise AssertionError(f"{bench} copy {match.group(1)} has a pin that is neither high nor low")
        found[match.group(1)] = {pin: level == "high" for pin, level in zip(pins, levels)}
    return found


def mismatches(held, slot):
    expected = noise_bench.state(slot)
    return sorted(pin for pin in held if held[pin] != expected[pin])


def test_every_copy_has_a_slot():
    for bench in ("pm_cds", "pm_integrator"):
        assert {(bench, letter) for letter in copies(bench)} == {key for key in SLOTS if key[0] == bench}


@pytest.mark.parametrize("bench, letter", list(SLOTS))
def test_copy_holds_the_frame_table_state(bench, letter):
    held = copies(bench)[letter]
    assert len(held) == 11
    assert mismatches(held, SLOTS[(bench, letter)]) == []


def test_a_flipped_switch_is_found():
    held = dict(copies("pm_cds")["h"])
    held["cds_clamp"] = not held["cds_clamp"]
    assert mismatches(held, SLOTS[("pm_cds", "h")]) == ["cds_clamp"]


def test_a_neighbouring_phase_is_not_taken_for_the_hold():
    held = copies("pm_cds")["h"]
    assert mismatches(held, SLOTS[("pm_cds", "t")]) != []
