"""Output offset at three trim codes."""

import argparse
import sys

from mazer import spice
from mazer.framedeck import inline
from mazer.phase_edges import COLUMNS as PHASE_COLUMNS
from mazer.phase_edges import EdgeError, check_file
from mazer.readings import ReadingError

CODES = (0, 32, 63)

# Read the second window after reset. The first starts from the safe state and read up to
# 2.0 mV away from the second at tt, while the third agreed with the second within 0.04 mV.
WINDOW = 2

# Step at most 2 ns. Against 0.5 ns it moved the offset by at most 0.004 mV and the settling by
# 0.002 mV at tt and slow, and halves the time of a run. The clock and phase edges still set
# most of the steps.
MAX_STEP = "2n"
PHASE_FILE = "phases.txt"
FIGURES = ["trim_word", "offset_mv", "settling_mv"]


def timing(window):
    """Sample 1, the ramp points, the held reading and the stop of one window after reset.

    Window 1 integrates from cycle 16 of the first frame after release and is held
    until cycle 8 of the next, window 2 a frame later. The run stops at the held
    reading, after VALID's first pulse, so every phase's first edge is in the waveform.
    """
    start = 16 + 32 * (window - 1)
    cycle = "{{tcycle8 + ({} - 8)*tclk{}}}".format
    return "".join([
        f".csparam tsample1={cycle(start, '')}\n",
        f".csparam tlater={cycle(start + 4, '')}\n",
        f".csparam tlatest={cycle(start + 12, '')}\n",
        f".csparam theld={cycle(start + 24, ' - 1n')}\n",
        f".csparam tstop={cycle(start + 24, '')}\n",
    ])


def deck(header, netlist, code, window=WINDOW, step=MAX_STEP, top=None):
    """One dark run at one trim code, with the corner's header and the cells' netlist."""
    top = inline("cells/mazer_lux.spice") if top is None else top
    control = f"""\
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(xdut.out_int) {' '.join(PHASE_COLUMNS)}
+ v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 0.2n $&tstop 0 {step}
meas tran held find v(out) at=$&theld
meas tran int1 find v(xdut.out_int) at=$&tsample1
meas tran int2 find v(xdut.out_int) at=$&tlater
meas tran int3 find v(xdut.out_int) at=$&tlatest

* read the trim pins as the circuit saw them
let word = 0
let weight = 32
foreach pin trim5 trim4 trim3 trim2 trim1 trim0
  let word = word + weight*(v($pin)[0] gt half)
  let weight = weight/2
end

* offset against the nominal baseline
let offset = 1000*(held - baseline)

* settling left at sample 1, against the shunt ramp extrapolated back from later cycles
let settling = 1000*(int1 - (int2 - (int3 - int2)/2))

wrdata {PHASE_FILE} {' '.join(PHASE_COLUMNS)}
echo "trim_word = $&word"
echo "offset_mv = $&offset"
echo "settling_mv = $&settling"
.endc
"""
    parts = [
        f"* Mazer-Lux output offset at code {code}\n",
        spice.header_with(header),
        netlist if netlist.endswith("\n") else netlist + "\n",
        top,
        f".param code={code}\n",
        inline("benches/lib/harness.spice"),
        inline("benches/lib/sequencer_cosim.spice"),
        "\n* dark photodiode\nIpd vpd in 0\n\n",
        timing(window),
        ".csparam baseline={0.8*vref}\n.csparam half={vdd/2}\n\n",
        control,
        ".end\n",
    ]
    return "".join(parts)


def run_code(corner, code, step=MAX_STEP):
    """Run one code in its own ngspice process, check its first edges and return its figures."""
    name = f"offset_code{code}"
    folder = corner.folder / name
    found = spice.run(folder, name, deck(corner.header, corner.netlist, code, step=step), FIGURES)
    if round(found["trim_word"]) != code:
        raise ReadingError(f"{name}: the trim pins read {found['trim_word']:g}")
    rows = check_file(folder / PHASE_FILE, corner.vdd)
    worst = max(abs(cycle - expected) for _, expected, cycle, _ in rows)
    print(f"code {code}: {len(rows)} first edges in place, at most {worst:.4f} cycle from the table", flush=True)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="output offset at codes 0, 32 and 63, one ngspice process each")
    parser.add_argument("--step", default=MAX_STEP, help="maximum transient step")
    parser.add_argument("--codes", type=int, nargs="+", default=list(CODES))
    args = parser.parse_args(argv)
    corner = spice.Corner()

    # Run every code in a fresh process
    # The header carries the sample's seed, and the decks differ only in the code,
    # so every code of a sample draws the same mismatch.
    try:
        results = [(code, run_code(corner, code, args.step)) for code in args.codes]
    except (ReadingError, EdgeError) as error:
        print(f"offset bench failed: {error}", file=sys.stderr)
        return 1

    for code, found in results:
        print(f"offset_mv = {found['offset_mv']:.6g}")
        print(f"settling_mv = {found['settling_mv']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
