"""Signal-to-noise against photocurrent for the datasheet."""

import argparse
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from mazer.model import shot_noise_a  # noqa: E402

WINDOW_S = 1e-6
NOISE_ROW = "noise"
NOISE_WHERE = "tt temp=85"


def circuit_noise_na(values_csv):
    """The noise row's figure at tt and 85 C from a run's values.csv."""
    try:
        with open(values_csv, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise SystemExit(f"cannot read {values_csv}: {error}") from error
    found = [row for row in rows if row.get("row") == NOISE_ROW and row.get("where") == NOISE_WHERE]
    if len(found) != 1:
        raise SystemExit(f"{values_csv}: {len(found)} '{NOISE_ROW}' rows at {NOISE_WHERE}, expected one")
    try:
        value = float(found[0]["value"])
    except (TypeError, ValueError) as error:
        raise SystemExit(f"{values_csv}: unreadable noise figure {found[0].get('value')!r}") from error
    if not value > 0:
        raise SystemExit(f"{values_csv}: noise figure {value} is not positive")
    return value


def curves(circuit_a, currents_a):
    """Shot noise, total noise and signal-to-noise in dB at each photocurrent."""
    shot = np.array([shot_noise_a(current, WINDOW_S) for current in currents_a])
    total = np.sqrt(circuit_a ** 2 + shot ** 2)
    return shot, total, 20 * np.log10(currents_a / total)


def plot(circuit_a, png):
    currents = np.logspace(-9, -6, 61)
    shot, total, snr = curves(circuit_a, currents)
    ideal = 20 * np.log10(currents / shot)

    # Draw the measured-noise and shot-noise-only lines
    figure, axis = plt.subplots(figsize=(6, 3.6))
    axis.semilogx(currents * 1e9, snr, label=f"circuit {circuit_a * 1e9:.3f} nA rms and shot noise")
    axis.semilogx(currents * 1e9, ideal, "--", label="shot noise alone")
    axis.set_xlabel("photocurrent (nA)")
    axis.set_ylabel("SNR per sample (dB)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(png, dpi=100)
    print(f"wrote {png}")
    for current in (1e-9, 10e-9, 100e-9, 1e-6):
        _, noise, ratio = curves(circuit_a, np.array([current]))
        print(f"snr at {current * 1e9:g} nA: {ratio[0]:.1f} dB, total noise {noise[0] * 1e9:.3f} nA rms")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values_csv", help="values.csv of a noise run")
    parser.add_argument("png")
    args = parser.parse_args(argv)
    plot(circuit_noise_na(args.values_csv) * 1e-9, args.png)


if __name__ == "__main__":
    sys.exit(main())
