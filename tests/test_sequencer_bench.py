"""Sequencer testbench, clean and with a phase window half a cycle too long."""

import subprocess

from mazer.sequencer_sim import count
from sequencer_runs import ROOT, copy_project, passing_run, run_module

PATCH = ROOT / "tests/faults/sequencer_shg_late.patch"


def test_clean_sequencer_passes(tmp_path):
    copy_project(tmp_path)
    assert count(passing_run("mazer.sequencer_bench", tmp_path), "failures") == 0


def test_late_shg_opening_is_caught(tmp_path):
    copy_project(tmp_path)
    assert PATCH.read_text().lower().startswith("deliberate test bug")
    subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=tmp_path, check=True, capture_output=True)
    output = passing_run("mazer.sequencer_bench", tmp_path)
    assert count(output, "failures") > 0
    assert "cds_shg and cds_shr switch with no gap" in output


def test_bench_that_cannot_build_fails(tmp_path):
    copy_project(tmp_path)
    (tmp_path / "rtl/sequencer.sv").write_text("module sequencer (\n")
    assert run_module("mazer.sequencer_bench", tmp_path).returncode != 0
