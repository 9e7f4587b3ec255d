"""Self-checking testbench of the sequencer."""

import sys

from mazer.sequencer_sim import SEQUENCER_RTL, bench_main

SOURCES = ["benches/sequencer/sequencer_names.sv", "benches/sequencer/sequencer_model.sv",
           "benches/sequencer/sequencer_tb.sv", SEQUENCER_RTL]


def main():
    return bench_main(__doc__, "sequencer_bench", "sequencer_tb", SOURCES, "bench", "failures",
                      ("sequencer_bench:", "FAIL"))


if __name__ == "__main__":
    sys.exit(main())
