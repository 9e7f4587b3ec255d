"""First frames after power-up."""

import argparse
import sys

import numpy as np

from mazer import spice
from mazer.framedeck import circuit, control, trimmed_bench
from mazer.frames import FrameError, held_frames
from mazer.phase_edges import COLUMNS as PHASE_COLUMNS
from mazer.phase_edges import EdgeError, first_edges, release_timing
from mazer.readings import table

# RST_N released this long after VDD reaches its level
DELAYS_US = (1, 2, 3, 4, 6, 8)
RAMP = "1u"
CURRENT = "500n"

# Read five VALID frames after release and take the last as the settled reading. The run
# fails when the last two differ by more than the datasheet's settling band.
FRAMES = 5
SETTLED_BAND_MV = 0.25

# Step at most 2 ns, as the offset bench does. The errors read here are 0.1 mV and up.
MAX_STEP = "2n"
COLUMNS = ["v(out)", "v(valid)", "v(clk)", "v(xdut.vbp)"]
ORDINALS = ["first", "second", "third", "fourth"]


def tag(delay_us):
    """A delay as a figure's suffix, such as 1us or 0p5us."""
    return f"{delay_us:g}".replace(".", "p") + "us"


def deck(corner, code, delay_us, frames=FRAMES, current=CURRENT, step=MAX_STEP):
    """VDD ramped from 0 V with no initial condition, RST_N released delay_us after the ramp.

    The co-simulated sequencer's bridges drive the phases at the corner's full supply from
    time zero, while RST_N holds them in the reset state, so the phase drivers inside the
    blocks see their inputs before their own supply.
    """
    swaps = [
        (r"^Vdd vdd 0 \{vdd\}$", "Vdd vdd 0 pwl(0 0 {tramp} {vdd})"),
        (r"^\.param trelease=.*$", f".param trelease={{tramp + {delay_us:g}u}}"),
    ]
    parts = [
        f"* Mazer-Lux power-up, RST_N released {delay_us:g} us after the supply ramp\n",
        circuit(corner, code, swaps, f".param tramp={RAMP}\n"),
        f"\n* photodiode lit from the start\nIpd vpd in {current}\n\n",
        f".csparam tstop={{trelease + ({35 + 32 * (frames - 1)})*tclk}}\n\n",
        control({"frames.txt": COLUMNS, "phases.txt": PHASE_COLUMNS}, step, "powerup_done"),
        ".end\n",
    ]
    return "".join(parts)


def release_errors(data, vdd, frames=FRAMES, band_mv=SETTLED_BAND_MV):
    """Held value of each VALID frame after release, and each one's error against the last, in mV.

    The last two frames must agree within band_mv, or the run has not settled and
    gives no figure.
    """
    found = held_frames(data["time"], data["v(out)"], data["v(valid)"], data["v(clk)"], vdd)
    if len(found) < frames:
        raise FrameError(f"{len(found)} VALID pulses after release, expected {frames}")
    held = [frame["held_v"] for frame in found[:frames]]
    drift = 1e3 * (held[-1] - held[-2])
    if not abs(drift) <= band_mv:
        raise FrameError(f"the last two frames differ by {drift:.3f} mV, more than {band_mv} mV")
    errors = [1e3 * (value - held[-1]) for value in held[:-1]]
    return held, errors


def settled_release(first_errors, band_mv=SETTLED_BAND_MV):
    """The shortest delay from which the first frame of every longer delay too is within band_mv.

    first_errors maps each delay to its first frame's error in mV. Returns None when the
    longest delay misses the band.
    """
    found = None
    for delay in sorted(first_errors, reverse=True):
        if not abs(first_errors[delay]) <= band_mv:
            break
        found = delay
    return found


def run_delay(corner, code, delay_us):
    """Run one release delay in a fresh ngspice process and return its figures."""
    name = f"powerup_{tag(delay_us)}"
    folder = corner.folder / name
    spice.run(folder, name, deck(corner, code, delay_us), ["powerup_done"])
    phases = table(folder / "phases.txt", PHASE_COLUMNS)
    rows = first_edges(phases, corner.vdd)
    worst = max(abs(cycle - expected) for _, expected, cycle, _ in rows)
    print(f"{delay_us:g} us: {len(rows)} first edges in place, at most {worst:.4f} cycle from the table", flush=True)
    release, _, _ = release_timing(phases["time"], phases["v(clk)"], phases["v(rst_n)"], corner.vdd)

    data = table(folder / "frames.txt", COLUMNS)
    held, errors = release_errors(data, corner.vdd)
    result = {f"settled_v_{tag(delay_us)}": held[-1]}
    for ordinal, error in zip(ORDINALS, errors):
        result[f"{ordinal}_error_mv_{tag(delay_us)}"] = error
    result[f"vbp_release_v_{tag(delay_us)}"] = float(np.interp(release, data["time"], data["v(xdut.vbp)"]))
    result[f"vbp_settled_v_{tag(delay_us)}"] = float(data["v(xdut.vbp)"][-1])
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="first VALID frames after power-up, one ngspice process a delay")
    parser.add_argument("--delays", type=float, nargs="+", default=list(DELAYS_US),
                        help="RST_N release after the supply ramp, in us")
    args = parser.parse_args(argv)

    def measure(corner, code):
        found = {}
        for delay in args.delays:
            found.update(run_delay(corner, code, delay))
        release = settled_release({delay: found[f"first_error_mv_{tag(delay)}"] for delay in args.delays})
        if release is None:
            print(f"no delay gives a first frame within {SETTLED_BAND_MV} mV of the settled reading", flush=True)
        else:
            found["settled_release_us"] = release
        return found

    return trimmed_bench("power-up bench", measure, (EdgeError, FrameError))


if __name__ == "__main__":
    sys.exit(main())
