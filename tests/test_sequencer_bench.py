"""Sequencer testbench, clean and with a phase window half a cycle too long."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

from mazer.sequencer_sim import count

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests/faults/sequencer_shg_late.patch"


def copy_project(folder):
    shutil.copytree(ROOT / "rtl", folder / "rtl")
    shutil.copytree(ROOT / "benches/sequencer", folder / "benches/sequencer")


def run_bench(folder):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    environment.pop("SIGNOFF_DIR", None)
    result = subprocess.run([sys.executable, "-m", "mazer.sequencer_bench", "--work", str(folder / "run")],
                            cwd=folder, env=environment, capture_output=True, text=True, timeout=300)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    return result.stdout


def test_clean_sequencer_passes(tmp_path):
    copy_project(tmp_path)
    assert count(run_bench(tmp_path), "failures") == 0


def test_late_shg_opening_is_caught(tmp_path):
    copy_project(tmp_path)
    assert PATCH.read_text().lower().startswith("deliberate test bug")
    subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=tmp_path, check=True, capture_output=True)
    output = run_bench(tmp_path)
    assert count(output, "failures") > 0
    assert "cds_shg and cds_shr switch with no gap" in output


def test_bench_that_cannot_build_fails(tmp_path):
    copy_project(tmp_path)
    (tmp_path / "rtl/sequencer.sv").write_text("module sequencer (\n")
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-m", "mazer.sequencer_bench", "--work", str(tmp_path / "run")],
                            cwd=tmp_path, env=environment, capture_output=True, text=True, timeout=300)
    assert result.returncode != 0
    assert "failures =" not in result.stdout
