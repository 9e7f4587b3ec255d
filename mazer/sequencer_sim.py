"""Icarus runs of the sequencer's testbenches."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

SEQUENCER_RTL = "rtl/sequencer.sv"


class SimulationError(Exception):
    """A testbench that could not be built, run or read."""


def count(log, name):
    """The one count that a testbench printed as 'name = N'."""
    pattern = re.compile(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", re.MULTILINE)
    found = pattern.findall(log)
    if len(found) != 1:
        raise SimulationError(f"expected one line '{name} = N', found {len(found)}")
    if not re.fullmatch(r"\d+", found[0]):
        raise SimulationError(f"'{name} = {found[0]}' is not a count")
    return int(found[0])


def work_folder(kind, given=None):
    """The run folder: the one given, signoff's own, or one under build/."""
    if given:
        return Path(given)
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / kind
    return Path("build/sequencer") / kind


def run_icarus(name, top, sources, folder, timeout=300):
    """Compile and run one testbench, and return its log."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SimulationError(f"{tool} is not on the path")
    for source in sources:
        if not Path(source).is_file():
            raise SimulationError(f"{source} is missing")

    # Compile
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{name}.vvp"
    image.unlink(missing_ok=True)
    print(f"{name}: compiling {len(sources)} files in {folder}", flush=True)
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), "-s", top]
    result = subprocess.run(command + [str(source) for source in sources],
                            capture_output=True, text=True, timeout=timeout)
    (folder / f"{name}_compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        raise SimulationError(f"{name}: iverilog failed\n{result.stdout}{result.stderr}")

    # Simulate
    print(f"{name}: simulating", flush=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=timeout)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{name}: vvp exited with {result.returncode}\n{log}")
    return log


def bench_main(description, name, top, sources, kind, figure, prefixes):
    """Run one testbench as a command bench and print its count as a figure."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--work", help="run folder")
    arguments = parser.parse_args()
    try:
        log = run_icarus(name, top, sources, work_folder(kind, arguments.work))
        value = count(log, figure)
    except (SimulationError, OSError) as error:
        print(error, file=sys.stderr)
        return 1
    for line in log.splitlines():
        if line.startswith(prefixes):
            print(line)
    print(f"{figure} = {value}")
    return 0
