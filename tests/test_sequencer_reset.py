"""Reset test of the sequencer, clean and with a register left without reset."""

import subprocess

from mazer.sequencer_sim import count
from sequencer_runs import ROOT, copy_project, passing_run

PATCH = ROOT / "tests/faults/sequencer_ped_unreset.patch"


def test_clean_sequencer_has_no_unknown_output(tmp_path):
    copy_project(tmp_path)
    assert count(passing_run("mazer.sequencer_reset", tmp_path), "unknown_outputs") == 0


def test_register_without_reset_is_counted(tmp_path):
    copy_project(tmp_path)
    assert PATCH.read_text().lower().startswith("deliberate test bug")
    subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=tmp_path, check=True, capture_output=True)
    output = passing_run("mazer.sequencer_reset", tmp_path)
    assert count(output, "unknown_outputs") == 1
    assert "int_ped is x" in output
