"""Frame waveform for the datasheet."""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from mazer.readings import table  # noqa: E402
from mazer.vref_load import vref_load  # noqa: E402

COLUMNS = ["v(out)", "v(valid)", "v(clk)", "v(xdut.out_int)", "v(vref)", "v(in)",
           "v(xdut.xint.xamp_fold1)", "v(xdut.xint.xamp_fold2)",
           "v(xdut.xcds.xamp.fold1)", "v(xdut.xcds.xamp.fold2)"]
FRAME_S = 2e-6
VREF_SOURCE_V = 0.5
VREF_SOURCE_OHM = 100


def plot(path, png, start_us, frames):
    """Plot OUT_INT, OUT and VALID over a few frames of the frame bench."""
    data = table(path, COLUMNS)
    time = data["time"]
    start = start_us * 1e-6
    window = (time >= start) & (time <= start + frames * FRAME_S)
    if np.count_nonzero(window) < 100:
        raise SystemExit(f"{path}: too few points between {start_us} us and {frames} frames later")
    micro = (time[window] - start) * 1e6

    # Draw the two outputs above VALID
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4), sharex=True,
                                         gridspec_kw={"height_ratios": [3, 1]})
    top.plot(micro, data["v(xdut.out_int)"][window], label="OUT_INT", linewidth=1)
    top.plot(micro, data["v(out)"][window], label="OUT", linewidth=1.2)
    top.set_ylabel("V")
    top.legend(loc="upper right", fontsize=8)
    top.grid(alpha=0.3)
    bottom.plot(micro, data["v(valid)"][window], color="black", linewidth=1)
    bottom.set_ylabel("VALID")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=100)
    print(f"wrote {png}")

    # Report what each plotted frame drew from VREF
    for index in range(frames):
        begin = start + index * FRAME_S
        load = vref_load(time, data["v(vref)"], VREF_SOURCE_V, VREF_SOURCE_OHM, begin, begin + FRAME_S)
        print(f"frame from {begin * 1e6:.2f} us: "
              f"vref_peak_in_ma = {load['peak_in_a'] * 1e3:.4g}, "
              f"vref_peak_out_ma = {load['peak_out_a'] * 1e3:.4g}, "
              f"vref_charge_in_pc = {load['charge_in_c'] * 1e12:.4g}, "
              f"vref_charge_out_pc = {load['charge_out_c'] * 1e12:.4g}")

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("frame_txt")
    parser.add_argument("png")
    parser.add_argument("--start-us", type=float, default=4.0)
    parser.add_argument("--frames", type=int, default=3)
    args = parser.parse_args(argv)
    plot(args.frame_txt, args.png, args.start_us, args.frames)


if __name__ == "__main__":
    sys.exit(main())
