"""First phase edges after reset."""

import numpy as np

from mazer.frames import crossings
from mazer.readings import ReadingError, table

FRAME_CYCLES = 32

# frame timing table, closed from and to in cycles
TABLE = {
    "int_in": (14, 32),
    "int_park": (0.5, 13.5),
    "int_rst": (8, 11),
    "int_fb": (11.5, 8.5),
    "int_gnd": (9, 10.5),
    "int_ped": (9, 12),
    "cds_az": (8, 16),
    "cds_trk": (9, 2),
    "cds_clamp": (2.5, 8.5),
    "cds_shg": (9, 16.5),
    "cds_shr": (17, 8.5),
    "valid": (2.5, 7.5),
}
RESET_CLOSED = {"int_park", "int_rst", "int_gnd", "cds_az", "cds_clamp"}
PHASES = list(TABLE)
RELEASE_CYCLE = 8

# Allow 0.05 cycle (3 ns). The bridges and drivers add about 0.1 ns and a 1 ns step reads an edge
# within 0.01 cycle, while the table's closest edges are half a cycle apart.
TOLERANCE_CYCLES = 0.05
COLUMNS = ["v(clk)", "v(rst_n)"] + [f"v({name})" for name in PHASES]


class EdgeError(RuntimeError):
    """A phase whose first edge after reset is missing, early, late or the wrong way."""


def expected_first_edge(name):
    """Cycle and direction ("rise" or "fall") of a phase's first change after release.

    A table edge that leaves the phase as reset put it is no change, so int_gnd,
    closed in reset and again from cycle 9, first moves when it opens at 10.5.
    """
    close, open_ = TABLE[name]
    edges = []
    for frame in range(3):
        edges.append((close % FRAME_CYCLES + frame * FRAME_CYCLES, True))
        edges.append((open_ % FRAME_CYCLES + frame * FRAME_CYCLES, False))
    closed = name in RESET_CLOSED
    for cycle, closing in sorted(edges):
        if cycle > RELEASE_CYCLE and closing != closed:
            return cycle, "rise" if closing else "fall"
    raise EdgeError(f"{name} never changes after release")


def release_timing(time, clock, reset, vdd):
    """Time of RST_N's rise, of cycle 8 and the clock period.

    The sequencer resumes on the second rising clock edge after RST_N rises,
    which is cycle 8 of the frame table.
    """
    half = vdd / 2
    releases = crossings(time, reset, half, True)
    if len(releases) != 1:
        raise EdgeError(f"RST_N rises {len(releases)} times, expected once")
    release = releases[0]
    edges = crossings(time, clock, half, True)
    after = edges[edges > release]
    if len(after) < 3:
        raise EdgeError("fewer than three clock edges after release")
    period = float(np.median(np.diff(edges)))
    return release, after[1], period


def first_edges(data, vdd, tolerance=TOLERANCE_CYCLES):
    """Check every phase's level in reset and its first edge after release.

    Returns one row per phase (name, expected cycle, measured cycle, direction)
    and raises EdgeError naming every phase that is out of place.
    """
    time = data["time"]
    for name, wave in data.items():
        if not np.all(np.isfinite(wave)):
            raise EdgeError(f"{name} has values that are not finite")
    half = vdd / 2
    release, cycle8, period = release_timing(time, data["v(clk)"], data["v(rst_n)"], vdd)

    rows, misses = [], []
    for name in PHASES:
        wave = data[f"v({name})"]
        expected, direction = expected_first_edge(name)

        # level while RST_N is low
        closed = float(np.interp(release, time, wave)) > half
        if closed != (name in RESET_CLOSED):
            misses.append(f"{name} is {'high' if closed else 'low'} while RST_N is low")
            continue

        # first crossing after release, either way
        rises = crossings(time, wave, half, True)
        falls = crossings(time, wave, half, False)
        found = [(when, "rise") for when in rises[rises > release]]
        found += [(when, "fall") for when in falls[falls > release]]
        if not found:
            misses.append(f"{name} has no edge after release, expected a {direction} at cycle {expected:g}")
            continue
        when, way = min(found)
        cycle = RELEASE_CYCLE + (when - cycle8) / period
        rows.append((name, expected, cycle, way))
        if way != direction or abs(cycle - expected) > tolerance:
            misses.append(f"{name} first edge is a {way} at cycle {cycle:.3f}, "
                          f"expected a {direction} at cycle {expected:g}")
    if misses:
        raise EdgeError("; ".join(misses))
    return rows


def check_file(path, vdd, tolerance=TOLERANCE_CYCLES):
    """Read a phase waveform written by wrdata and check its first edges."""
    try:
        data = table(path, COLUMNS)
    except ReadingError as error:
        raise EdgeError(str(error)) from error
    return first_edges(data, vdd, tolerance)
