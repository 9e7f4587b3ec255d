"""Copies of the sequencer's sources and runs of its command benches."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def copy_project(folder):
    shutil.copytree(ROOT / "rtl", folder / "rtl")
    shutil.copytree(ROOT / "benches/sequencer", folder / "benches/sequencer")


def run_module(module, folder):
    """Run one command bench in a copy, outside signoff, and return its result."""
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    environment.pop("SIGNOFF_DIR", None)
    result = subprocess.run([sys.executable, "-m", module, "--work", str(folder / "run")],
                            cwd=folder, env=environment, capture_output=True, text=True, timeout=300)
    print(result.stdout, result.stderr)
    return result


def passing_run(module, folder):
    """Run one command bench that must exit 0, and return what it printed."""
    result = run_module(module, folder)
    assert result.returncode == 0
    return result.stdout
