"""Acquisition of a switched-capacitor ADC input on OUT."""

import argparse
import sys

import numpy as np

from mazer import framedeck, spice
from mazer.framedeck import trimmed_bench
from mazer.frames import HOLD_BAND_V, FrameError, crossings, entry_time
from mazer.readings import table

# First frame after reset, then each current with the capacitor precharged to 0 V and to VDD
SCHEDULE = ["0", "0", "1u", "500n", "0", "1u", "500n"]
PRECHARGE = ["vdd", "gnd"]
LEVELS = {"vdd": "{vdd}", "gnd": "0"}

# The switch closes one clock period after VALID rises and opens as VALID falls. The
# precharge switch is closed from cycle 8 to cycle 3, and its level changes at cycle 20.
CLOSE_CYCLE = 3.5
OPEN_CYCLE = 7.5
PRECHARGE_CYCLES = (8, 35)
PRECHARGE_TURN = 20
SWITCH_OHM = "1k"
SAMPLING_CAP = "2p"

# Allow 0.05 cycle between the switch and VALID. The bridges add about 0.1 ns.
TOLERANCE_CYCLES = 0.05
LEAD_S = 1e-9
PROBES_NS = (100, 150)
COLUMNS = ["v(out)", "v(valid)", "v(clk)", "v(adc_sample)", "v(adc_cap)"]


def at_cycle(frame, cycle, after=""):
    """Time of a cycle of a frame, counting the frame that holds the release as frame 0."""
    return f"{{tcycle8 + ({32 * frame + cycle - 8:g})*tclk{after}}}"


def pulses(name, node, windows):
    """PWL source that is 1 V over each ((frame, cycle), (frame, cycle)) window, with 1 ns edges."""
    points = ["0 0"]
    for start, end in windows:
        points.append(f"{at_cycle(*start)} 0 {at_cycle(*start, ' + 1n')} 1 {at_cycle(*end)} 1 {at_cycle(*end, ' + 1n')} 0")
    return f"{name} {node} 0 pwl(" + "\n+ ".join(points) + ")\n"


def adc(schedule=SCHEDULE):
    """The ADC input that replaces the harness's static 2 pF: switch, capacitor and precharge.

    VALID pulse i, from i = 0, holds the window of frame i and falls in frame i + 1. The
    capacitor is precharged for pulse i to PRECHARGE[i % 2].
    """
    frames = len(schedule)
    sample = [((index + 1, CLOSE_CYCLE), (index + 1, OPEN_CYCLE)) for index in range(frames)]
    first, last = PRECHARGE_CYCLES
    precharge = [((index, first), (index, last)) for index in range(frames)]
    levels = [f"0 {LEVELS[PRECHARGE[0]]}"]
    for index in range(1, frames):
        before, after = LEVELS[PRECHARGE[(index - 1) % 2]], LEVELS[PRECHARGE[index % 2]]
        levels.append(f"{at_cycle(index, PRECHARGE_TURN)} {before} {at_cycle(index, PRECHARGE_TURN, ' + 1n')} {after}")
    return "".join([
        "* ADC input, sampled through a switch and precharged between conversions\n",
        "Sadc out adc_cap adc_sample 0 adc_switch\n",
        "Spre adc_cap adc_pre adc_precharge 0 adc_switch\n",
        f"Cadc adc_cap 0 {SAMPLING_CAP}\n",
        pulses("Vsample", "adc_sample", sample),
        pulses("Vprecharge", "adc_precharge", precharge),
        "Vpre adc_pre 0 pwl(" + "\n+ ".join(levels) + ")\n",
        f".model adc_switch sw vt=0.5 vh=0 ron={SWITCH_OHM} roff=1e12\n",
    ])


def deck(corner, code, schedule=SCHEDULE):
    """Frames at the trim code with the switched ADC input on OUT."""
    return framedeck.deck(corner, code, schedule, swaps=[(r"^Cadc out 0 2p$", adc(schedule))],
                          title="Mazer-Lux frames into a switched ADC input", columns=COLUMNS, name="acquisition")


def connections(data, vdd, tolerance=TOLERANCE_CYCLES):
    """(close, open) of each connection of the sampling switch, checked against VALID.

    Each connection must close one clock period after a VALID rise and open as VALID
    falls, within tolerance cycles.
    """
    time = data["time"]
    edges = crossings(time, data["v(clk)"], vdd / 2, True)
    if len(edges) < 2:
        raise FrameError("no clock")
    period = float(np.median(np.diff(edges)))
    rises = crossings(time, data["v(valid)"], vdd / 2, True)
    falls = crossings(time, data["v(valid)"], vdd / 2, False)
    closes = crossings(time, data["v(adc_sample)"], 0.5, True)
    opens = crossings(time, data["v(adc_sample)"], 0.5, False)
    if len(closes) == 0 or len(closes) != len(opens) or np.any(opens <= closes):
        raise FrameError(f"the sampling switch closes {len(closes)} and opens {len(opens)} times out of order")
    pairs = []
    for close, open_ in zip(closes, opens):
        before = rises[rises < close]
        if len(before) == 0:
            raise FrameError(f"the sampling switch closes at {close * 1e9:.1f} ns with no VALID rise before it")
        lag = (close - before[-1]) / period
        if abs(lag - (CLOSE_CYCLE - 2.5)) > tolerance:
            raise FrameError(f"the sampling switch closes {lag:.3f} cycle after VALID rises")
        nearest = falls[np.argmin(np.abs(falls - open_))] if len(falls) else np.inf
        if abs(open_ - nearest) / period > tolerance:
            raise FrameError(f"the sampling switch opens at {open_ * 1e9:.1f} ns, not as VALID falls")
        pairs.append((float(close), float(open_)))
    return pairs


def acquisition(time, out, cap, close, open_, band=HOLD_BAND_V, probes_ns=PROBES_NS):
    """Figures of one connection: held value, acquisition time, OUT's kick and the error at each probe.

    The held value is the capacitor 1 ns before the switch opens. The acquisition time
    runs from the switch closing until OUT and the capacitor both stay within band of it.
    """
    end = open_ - LEAD_S
    held = float(np.interp(end, time, cap))
    window = (time >= close) & (time <= end)
    index = np.flatnonzero(window)
    if len(index) < 2:
        raise FrameError(f"no samples between {close * 1e9:.1f} and {end * 1e9:.1f} ns")
    last = 0.0
    for wave in (out, cap):
        deviation = wave - held
        outside = index[np.abs(deviation[index]) > band]
        if len(outside) == 0:
            continue
        if outside[-1] == index[-1]:
            raise FrameError(f"the input is still {1e3 * deviation[index[-1]]:.3f} mV off as the switch opens")
        last = max(last, entry_time(time, deviation, outside[-1], band) - close)
    result = {"held_v": held, "acquisition_ns": max(last, 0.0) * 1e9,
              "kick_v": float(np.max(np.abs(out[index] - held)))}
    for probe in probes_ns:
        when = close + probe * 1e-9
        if when > end:
            raise FrameError(f"the switch opens before {probe} ns")
        result[f"error_{probe}ns_mv"] = 1e3 * abs(float(np.interp(when, time, cap)) - held)
    return result


def figures(data, vdd, schedule=SCHEDULE):
    """Each measured connection's figures by name, with the worst of each over them all."""
    pairs = connections(data, vdd)
    if len(pairs) < len(schedule):
        raise FrameError(f"{len(pairs)} connections for {len(schedule)} frames")
    result, worst = {}, {}
    for index in range(1, len(schedule)):
        close, open_ = pairs[index]
        found = acquisition(data["time"], data["v(out)"], data["v(adc_cap)"], close, open_)
        current = "dark" if schedule[index] == "0" else schedule[index]
        label = f"{current}_{PRECHARGE[index % 2]}"
        for name, value in found.items():
            result[f"{name}_{label}"] = value
            if name != "held_v":
                worst[name] = max(worst.get(name, value), value)
    return {**worst, **result}


def measure(corner, code):
    """Run the frames at the trim code and return their figures."""
    folder = corner.folder / "acquisition"
    spice.run(folder, "acquisition", deck(corner, code), ["acquisition_done"])
    return figures(table(folder / "acquisition.txt", COLUMNS), corner.vdd)


def main(argv=None):
    parser = argparse.ArgumentParser(description="frames into a switched-capacitor ADC input at the trimmed code")
    parser.parse_args(argv)
    return trimmed_bench("acquisition bench", measure, (FrameError,))


if __name__ == "__main__":
    sys.exit(main())
