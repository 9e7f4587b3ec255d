"""Held samples and hold time of whole-circuit frames."""

import numpy as np

HOLD_BAND_V = 0.25e-3
LEAD_S = 1e-9

# An ADC that samples one clock period after VALID rises reads at cycle 3.5
SETTLE_LIMIT_CYCLE = 3.5
FOLDS = {
    "int": ["v(xdut.xint.xamp_fold1)", "v(xdut.xint.xamp_fold2)"],
    "cds": ["v(xdut.xcds.xamp.fold1)", "v(xdut.xcds.xamp.fold2)"],
}
COLUMNS = ["v(out)", "v(valid)", "v(clk)", "v(xdut.out_int)", "v(vref)", "v(in)"] + FOLDS["int"] + FOLDS["cds"]


class FrameError(ValueError):
    """A waveform whose frames cannot be found."""


def crossings(time, signal, level, rising):
    """Times at which signal crosses level in one direction, by linear interpolation."""
    above = signal > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def entry_time(time, deviation, index, band):
    """When the deviation, outside the band at `index` and inside at the next sample, crosses into it."""
    before, after = deviation[index], deviation[index + 1]
    edge = band if before > 0 else -band
    return time[index] + (before - edge) / (before - after) * (time[index + 1] - time[index])


def held_frames(time, out, valid, clock, vdd, band=HOLD_BAND_V):
    """Return one dict per VALID pulse: held value, hold time and the frame's edges.

    The held value is OUT 1 ns before the clock edge that ends VALID's frame
    (cycle 8), and the hold time is how long before that edge OUT has stayed
    within `band` of it, counted back to the clock edge that started the hold
    (cycle 2). The settling cycle is when OUT entered that band for good, in
    the frame table's count, interpolated between samples.
    """
    half = vdd / 2
    rises = crossings(time, valid, half, True)
    falls = crossings(time, valid, half, False)
    edges = crossings(time, clock, half, True)
    if len(edges) < 2:
        raise FrameError("no clock")
    frames = []
    for rise in rises:
        after = falls[falls > rise]
        if len(after) == 0:
            break
        fall = after[0]
        start = edges[edges < rise]
        end = edges[edges > fall]
        if len(start) == 0 or len(end) == 0:
            raise FrameError("VALID pulse without clock edges around it")
        cycle2, cycle8 = start[-1], end[0]
        reference = cycle8 - LEAD_S
        value = float(np.interp(reference, time, out))
        window = (time >= cycle2) & (time <= reference)
        outside = np.flatnonzero(window & (np.abs(out - value) > band))
        last = time[outside[-1]] if len(outside) else cycle2
        enter = entry_time(time, out - value, outside[-1], band) if len(outside) else cycle2
        settle = 2 + 6 * (enter - cycle2) / (cycle8 - cycle2)
        frames.append({"held_v": value, "hold_s": cycle8 - last, "settle_cycle": settle,
                       "cycle2_s": cycle2, "cycle8_s": cycle8})
    if not frames:
        raise FrameError("no whole VALID pulse")
    return frames


def column(data, name):
    """One waveform of the bench's table, which must be there."""
    if name not in data:
        raise FrameError(f"no column {name}")
    return data[name]


def parse_current(text):
    """A current such as 500n, 1u or 0, in amperes."""
    scale = {"p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    if text and text[-1] in scale:
        return round(float(text[:-1]) * scale[text[-1]], 15)
    return float(text)


def currents(schedule):
    """The photocurrent of each frame of a schedule, in amperes."""
    return [parse_current(text) for text in schedule]


def frame_figures(data, schedule, vdd):
    """Figures of the frame bench from its waveforms and its photocurrent schedule.

    The first frame after reset is skipped. Frames at 0, 500 nA and 1 uA give the
    steps, the hold time, the latest settling cycle, the integrator's swing and the
    highest voltage of each amplifier's folding nodes; frames above 1 uA are overload,
    reported against the dark frame together with the frame after them.
    """
    frames = held_frames(column(data, "time"), column(data, "v(out)"), column(data, "v(valid)"),
                         column(data, "v(clk)"), vdd)
    if len(frames) < len(schedule):
        raise FrameError(f"{len(frames)} VALID pulses for {len(schedule)} frames")
    amperes = currents(schedule)
    first = {}
    for index in range(1, len(amperes)):
        first.setdefault(amperes[index], index)
    if 0.0 not in first:
        raise FrameError("no dark frame")
    zero = frames[first[0.0]]["held_v"]
    result = {"zero_v": zero}

    overload = [index for index in range(1, len(amperes)) if amperes[index] > 1e-6]
    before_overload = overload[0] if overload else len(amperes)

    # steps, hold and swing
    if 500e-9 in first:
        result["step_500n_v"] = frames[first[500e-9]]["held_v"] - zero
    if 1e-6 in first and first[1e-6] < before_overload:
        normal = [first[current] for current in (0.0, 500e-9, 1e-6) if current in first]
        result["step_1u_v"] = frames[first[1e-6]]["held_v"] - zero
        result["hold_ns"] = min(frames[index]["hold_s"] for index in normal) * 1e9

        result["settle_cycle"] = max(frames[index]["settle_cycle"] for index in normal)
        time = data["time"]
        out_int = column(data, "v(xdut.out_int)")
        vref = column(data, "v(vref)")
        folds = {amplifier: [column(data, name) for name in names] for amplifier, names in FOLDS.items()}
        lows, highs, vref_moves = [], [], []
        fold_highs = {amplifier: [] for amplifier in FOLDS}
        fold_lows = {amplifier: [] for amplifier in FOLDS}
        for index in normal:
            cycle2, cycle8 = frames[index]["cycle2_s"], frames[index]["cycle8_s"]
            window = (time >= cycle2 - 32 * (cycle8 - cycle2) / 6) & (time <= cycle2)
            lows.append(out_int[window].min())
            highs.append(out_int[window].max())
            hold = (time >= cycle2) & (time <= cycle8)
            vref_moves.append(np.ptp(vref[hold]) * 1e3)
            for amplifier, waves in folds.items():
                fold_highs[amplifier].extend(wave[window].max() for wave in waves)
                fold_lows[amplifier].extend(wave[window].min() for wave in waves)
        result["out_int_low_v"] = min(lows)
        result["out_int_high_v"] = max(highs)
        result["vref_hold_mv"] = max(vref_moves)

        # highest and lowest fold node of each amplifier
        for amplifier, values in fold_highs.items():
            result[f"fold_{amplifier}_high_v"] = float(max(values))
        for amplifier, values in fold_lows.items():
            result[f"fold_{amplifier}_low_v"] = float(min(values))

    # overload and recovery
    for index in overload:
        result[f"overload_{schedule[index]}_v"] = frames[index]["held_v"] - zero
    if overload:
        if overload[-1] + 1 < len(amperes):
            after = overload[-1] + 1
            result[f"recovery_{schedule[after]}_v"] = frames[after]["held_v"] - zero
        result["in_peak_v"] = float(column(data, "v(in)").max())
    return result


def main(argv=None):
    import argparse
    import os
    from pathlib import Path

    from mazer.readings import table

    parser = argparse.ArgumentParser(description="frame bench figures")
    parser.add_argument("schedule", nargs="+", help="photocurrent of each frame, from the first after reset")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        raise SystemExit("SIGNOFF_VDD is not set")
    print(f"reading {folder / 'frame.txt'}", flush=True)
    data = table(folder / "frame.txt", COLUMNS)
    figures = frame_figures(data, args.schedule, vdd)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # fail late, so that every figure is in the log
    if "settle_cycle" not in figures:
        raise SystemExit("no settle_cycle: the schedule has no 0, 500 nA and 1 uA frames before overload")
    if figures["settle_cycle"] > SETTLE_LIMIT_CYCLE:
        raise SystemExit(f"settle_cycle {figures['settle_cycle']:.3f} is above {SETTLE_LIMIT_CYCLE}: OUT is not "
                         "within 0.25 mV of its held value one clock period after VALID rises")


if __name__ == "__main__":
    main()
