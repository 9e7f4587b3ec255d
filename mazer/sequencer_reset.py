"""Reset test of the sequencer in Icarus."""

import argparse
import sys

from mazer.sequencer_sim import SEQUENCER_RTL, SimulationError, count, run_icarus, work_folder

SOURCES = ["benches/sequencer/sequencer_reset_tb.sv", SEQUENCER_RTL]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", help="run folder")
    arguments = parser.parse_args()
    try:
        log = run_icarus("sequencer_reset", "sequencer_reset_tb", SOURCES, work_folder("reset", arguments.work))
        unknown = count(log, "unknown_outputs")
    except (SimulationError, OSError) as error:
        print(error, file=sys.stderr)
        return 1
    for line in log.splitlines():
        if line.startswith("sequencer_reset:"):
            print(line)
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
