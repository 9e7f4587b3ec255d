"""Offset spread from ota_cds's mismatch alone.

Reruns one offset deck that the offset bench wrote under signoff (offset_codeN.sp, with the
header and cells inlined) with the mismatch switched off everywhere except inside ota_cds,
once per seed, each seed in a fresh ngspice process, and prints the mean and sigma of offset_mv.

    signoff sim signoff/mazer_lux.toml offset --corner slow --samples 2 --out /tmp/offset_slow
    PYTHONPATH=. python3 benches/dev/cds_mismatch.py /tmp/offset_slow/spec/offset/slow_sample_1/offset_code32/offset_code32.sp \
        --vdd 1.71 --seeds 20 --out /tmp/cds_mismatch
"""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from mazer.offset_bench import PHASE_FILE
from mazer.phase_edges import check_file

OFFSET = re.compile(r"^offset_mv\s*=\s*(\S+)\s*$", re.MULTILINE)


class MismatchError(Exception):
    pass


def scoped_deck(text, seed):
    """The deck with the global mismatch off, ota_cds's own on and its own seed."""
    text, count = re.subn(r"^\.param mismatch_factor=\S+$", ".param mismatch_factor=0", text, flags=re.MULTILINE)
    if count == 0:
        raise MismatchError("the deck sets no mismatch_factor")
    text = re.sub(r"^\.param MC_MM_SWITCH=\S+$", ".param MC_MM_SWITCH=1", text, flags=re.MULTILINE)

    # Mismatch inside ota_cds only, because a subcircuit's parameter shadows the global one
    pattern = re.compile(r"^(\.subckt\s+ota_cds\b[^\n]*(?:\n\+[^\n]*)*)", re.MULTILINE | re.IGNORECASE)
    text, count = pattern.subn(r"\1\n.param mismatch_factor=1", text)
    if count != 1:
        raise MismatchError(f"the deck holds {count} ota_cds definitions, expected 1")

    text, count = re.subn(r"^(\.option .*\bseed=)\d+", rf"\g<1>{seed}", text, flags=re.MULTILINE)
    if count != 1:
        raise MismatchError("the deck sets no seed")
    return text


def read_offset(log):
    """The one offset_mv that a run printed."""
    values = OFFSET.findall(log)
    if len(values) != 1:
        raise MismatchError(f"the run printed {len(values)} offsets, expected 1")
    return float(values[0])


def run(folder, vdd):
    """Run one seed's deck, check its first edges and return its offset."""
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=1800)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MismatchError(f"{folder}: ngspice exit {result.returncode}")
    check_file(folder / PHASE_FILE, vdd)
    return read_offset(result.stdout)


def spread(offsets):
    """Mean, sample sigma and the value farthest from zero."""
    values = np.asarray(offsets, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise MismatchError("a spread needs at least two finite offsets")
    return values.mean(), values.std(ddof=1), values[np.argmax(np.abs(values))]


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck", type=Path, help="offset_codeN.sp of one signoff offset run")
    parser.add_argument("--vdd", type=float, required=True, help="the corner's supply, for the edge check")
    parser.add_argument("--seeds", type=int, default=20)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args()
    deck = args.deck.read_text()

    # Write one folder per seed
    folders = []
    for seed in range(1, args.seeds + 1):
        folder = args.out / f"seed_{seed}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.sp").write_text(scoped_deck(deck, seed))
        folders.append(folder)

    # Run them, one ngspice thread each
    print(f"running {len(folders)} seeds on {args.jobs} jobs", flush=True)
    with ThreadPoolExecutor(args.jobs) as pool:
        offsets = list(pool.map(lambda folder: run(folder, args.vdd), folders))
    for folder, value in zip(folders, offsets):
        print(f"{folder.name}: {value:.4f}")
    mean, sigma, worst = spread(offsets)
    print(f"offset_mean_mv = {mean:.4f}")
    print(f"offset_sigma_mv = {sigma:.4f}")
    print(f"offset_worst_mv = {worst:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MismatchError as error:
        sys.exit(f"cds_mismatch: {error}")
