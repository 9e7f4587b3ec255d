"""Self-checking testbench of the sequencer."""

import argparse
import sys

from mazer.sequencer_sim import SEQUENCER_RTL, SimulationError, count, run_icarus, work_folder

SOURCES = ["benches/sequencer/sequencer_model.sv", "benches/sequencer/sequencer_tb.sv", SEQUENCER_RTL]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", help="run folder")
    arguments = parser.parse_args()
    try:
        log = run_icarus("sequencer_bench", "sequencer_tb", SOURCES, work_folder("bench", arguments.work))
        failures = count(log, "failures")
    except (SimulationError, OSError) as error:
        print(error, file=sys.stderr)
        return 1
    for line in log.splitlines():
        if line.startswith(("sequencer_bench:", "FAIL")):
            print(line)
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
