"""Reset test of the sequencer, clean and with a register left without reset."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

from mazer.sequencer_sim import count

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests/faults/sequencer_ped_unreset.patch"


def copy_project(folder):
    shutil.copytree(ROOT / "rtl", folder / "rtl")
    shutil.copytree(ROOT / "benches/sequencer", folder / "benches/sequencer")


def run_reset_test(folder):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    environment.pop("SIGNOFF_DIR", None)
    result = subprocess.run([sys.executable, "-m", "mazer.sequencer_reset", "--work", str(folder / "run")],
                            cwd=folder, env=environment, capture_output=True, text=True, timeout=300)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    return result.stdout


def test_clean_sequencer_has_no_unknown_output(tmp_path):
    copy_project(tmp_path)
    assert count(run_reset_test(tmp_path), "unknown_outputs") == 0


def test_register_without_reset_is_counted(tmp_path):
    copy_project(tmp_path)
    assert PATCH.read_text().lower().startswith("deliberate test bug")
    subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=tmp_path, check=True, capture_output=True)
    output = run_reset_test(tmp_path)
    assert count(output, "unknown_outputs") == 1
    assert "int_ped is x" in output
