"""Counts printed by the sequencer's testbenches."""

import pytest

from mazer.sequencer_sim import SimulationError, count


def test_count_read():
    log = "sequencer_bench: 3 frames\nfailures = 7\n$finish called\n"
    assert count(log, "failures") == 7


def test_count_of_other_name_ignored():
    log = "unknown_outputs = 2\nfailures = 0\n"
    assert count(log, "failures") == 0
    assert count(log, "unknown_outputs") == 2


@pytest.mark.parametrize("log", [
    "",
    "sequencer_bench: 3 frames\n",
    "failures = \n",
    "failures = -1\n",
    "failures = 2.5\n",
    "failures = x\n",
    "failures = 0\nfailures = 0\n",
])
def test_missing_or_garbled_count_fails(log):
    with pytest.raises(SimulationError):
        count(log, "failures")
