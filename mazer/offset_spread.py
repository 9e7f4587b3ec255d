"""Spread of a long offset run, code by code."""

import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

from mazer.offset_bench import CODES
from mazer.readings import ReadingError

LIMIT_MV = 3.0


def offsets_by_code(path):
    """Each code's offsets from the values.csv of a signoff offset run.

    The bench prints one offset_mv per code in the order of CODES, so each
    sample's rows are taken in that order.
    """
    try:
        with open(path, newline="") as handle:
            rows = [row for row in csv.DictReader(handle) if row.get("row") == "offset"]
    except OSError as error:
        raise ReadingError(f"cannot read {path}: {error}") from error
    samples = {}
    for row in rows:
        if row.get("unit") != "mV":
            raise ReadingError(f"{path}: an offset in {row.get('unit')!r}, expected mV")
        try:
            value = float(row["value"])
        except (TypeError, ValueError) as error:
            raise ReadingError(f"{path}: unreadable offset {row.get('value')!r}") from error
        samples.setdefault(row["where"], []).append(value)
    if not samples:
        raise ReadingError(f"{path} holds no offset rows")
    uneven = [where for where, values in samples.items() if len(values) != len(CODES)]
    if uneven:
        raise ReadingError(f"{path}: {uneven[0]} has not one offset for each of codes {CODES}")
    return {code: np.array([values[index] for values in samples.values()]) for index, code in enumerate(CODES)}


def beyond_limit(mean, sigma, limit=LIMIT_MV):
    """The fraction of a normal distribution outside plus and minus the limit."""
    if not sigma > 0:
        raise ReadingError("a normal fit needs a positive sigma")
    # Take both tails from erfc, which keeps its precision far out
    scale = sigma * math.sqrt(2)
    return 0.5 * math.erfc((limit - mean) / scale) + 0.5 * math.erfc((limit + mean) / scale)


def spread(values):
    """Count, mean, sample sigma, least, greatest and the normal fit's fraction beyond the limit."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise ReadingError("a spread needs at least two offsets")
    mean, sigma = values.mean(), values.std(ddof=1)
    return {"count": values.size, "mean": mean, "sigma": sigma, "least": values.min(),
            "greatest": values.max(), "beyond": beyond_limit(mean, sigma)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="spread of a signoff offset run, code by code")
    parser.add_argument("values", type=Path, help="spec/values.csv of the run")
    args = parser.parse_args(argv)
    try:
        by_code = offsets_by_code(args.values)
    except ReadingError as error:
        print(f"offset spread: {error}", file=sys.stderr)
        return 1

    # Print each code, then every offset together
    print("code  samples  mean mV  sigma mV  least mV  greatest mV  normal fit beyond 3 mV")
    groups = [(str(code), values) for code, values in by_code.items()]
    groups.append(("all", np.concatenate(list(by_code.values()))))
    for name, values in groups:
        figures = spread(values)
        print(f"{name:>4}  {figures['count']:7d}  {figures['mean']:7.4f}  {figures['sigma']:8.4f}  "
              f"{figures['least']:8.4f}  {figures['greatest']:11.4f}  {figures['beyond']:.2e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
