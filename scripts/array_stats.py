#!/usr/bin/env python3
# =====================================================================
# array_stats.py   Statistics of the array power-up keys
# =====================================================================
"""Print the ones fraction of each sample's key, the row and column
correlations and the mean Hamming distance over a `signoff sim` run of
array_powerup.

Usage: array_stats.py FOLDER [--samples N], where FOLDER is the run's
folder (build/signoff/scrampkey-checks.sim.array_powerup) or its
spec/array_powerup. Every sample folder must hold key.txt, and with
--samples there must be exactly N of them. Two samples with the same
key fail, because the mismatch then does not act.
"""

import argparse
import re
import sys
from itertools import combinations
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from bench_minutes import run_seconds  # noqa: E402
from scrampkey import keystats  # noqa: E402

BENCH = "array_powerup"
SAMPLE = re.compile(r"^(?P<corner>\w+?)_sample_(?P<number>\d+)$")


class StatsError(RuntimeError):
    """A run whose keys cannot give the statistics."""


def sample_folders(folder):
    """Sample folders of the bench below `folder`, in sample order."""
    folder = Path(folder)
    for bench in (folder / "spec" / BENCH, folder / BENCH, folder):
        samples = [path for path in bench.glob("*_sample_*") if path.is_dir() and SAMPLE.match(path.name)]
        if samples:
            return sorted(samples, key=lambda path: (SAMPLE.match(path.name)["corner"],
                                                     int(SAMPLE.match(path.name)["number"])))
    raise StatsError(f"no sample folders of {BENCH} under {folder}")


def read_keys(folders):
    missing = [folder.name for folder in folders if not (folder / "key.txt").is_file()]
    if missing:
        raise StatsError(f"no key.txt in {len(missing)} of {len(folders)} samples: {' '.join(missing)}")
    return [keystats.load(folder / "key.txt") for folder in folders]


def repeated(folders, keys):
    """Pairs of samples that hold the same key."""
    return [(folders[a].name, folders[b].name) for a, b in combinations(range(len(keys)), 2)
            if keystats.distance(keys[a], keys[b]) == 0.0]


def report(folder, expected=None):
    """Lines to print for the run in `folder`."""
    folders = sample_folders(folder)
    if expected is not None and len(folders) != expected:
        raise StatsError(f"{len(folders)} sample folders under {folder}, {expected} expected")
    keys = read_keys(folders)
    same = repeated(folders, keys)
    if same:
        raise StatsError("samples with the same key: " + ", ".join(f"{a} and {b}" for a, b in same))
    result = keystats.summary(keys)

    lines = [f"{'sample':16s} {'ones':>7s} {'run s':>7s}"]
    for path, fraction in zip(folders, result.ones_fractions):
        lines.append(f"{path.name:16s} {fraction:7.4f} {run_seconds(path):7.0f}")
    lines += [
        f"samples = {len(keys)}",
        f"ones_fraction_mean = {sum(result.ones_fractions) / len(keys):.6g}",
        f"row_correlation = {result.row_correlation:.6g}",
        f"column_correlation = {result.column_correlation:.6g}",
        f"mean_distance = {result.mean_distance:.6g}",
    ]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder")
    parser.add_argument("--samples", type=int)
    options = parser.parse_args(argv)
    try:
        lines = report(options.folder, options.samples)
    except (StatsError, keystats.KeyStatsError) as error:
        sys.exit(f"array_stats: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
