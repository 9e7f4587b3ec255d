"""Reset test of the sequencer in Icarus."""

import sys

from mazer.sequencer_sim import SEQUENCER_RTL, bench_main

SOURCES = ["benches/sequencer/sequencer_names.sv", "benches/sequencer/sequencer_reset_tb.sv", SEQUENCER_RTL]


def main():
    return bench_main(__doc__, "sequencer_reset", "sequencer_reset_tb", SOURCES, "reset", "unknown_outputs",
                      ("sequencer_reset:",))


if __name__ == "__main__":
    sys.exit(main())
