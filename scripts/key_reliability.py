#!/usr/bin/env python3
# =====================================================================
# key_reliability.py   Key error rate over temperature and supply
# =====================================================================
"""Bit error rate of the array power-up keys against the enrolled key.

Usage: key_reliability.py ENROL RANGE [--samples N]. ENROL and RANGE
are `signoff sim` run folders of array_powerup made with `--at temp=
--at vdd=`: ENROL at one condition, RANGE at any number. The same
seed gives a sample the same mismatch in both, so each sample is one
chip. Every condition must hold the same samples as the enrolment.
"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from scrampkey import keystats  # noqa: E402

BENCH = "array_powerup"
FOLDER = re.compile(r"^(?P<corner>[a-z]+(?:_[a-z]+)?)_temp_(?P<temp>-?[\d.]+)_vdd_(?P<vdd>[\d.]+)"
                    r"_sample_(?P<sample>\d+)$")


class ReliabilityError(RuntimeError):
    """A run whose keys cannot give the error rates."""


def runs(folder):
    """{(temp, vdd): {sample: key}} of the run in `folder`."""
    folder = Path(folder)
    bench = folder / "spec" / BENCH
    if not bench.is_dir():
        bench = folder
    found = defaultdict(dict)
    for path in sorted(bench.iterdir()) if bench.is_dir() else []:
        match = FOLDER.match(path.name)
        if not path.is_dir() or not match:
            continue
        if not (path / "key.txt").is_file():
            raise ReliabilityError(f"no key.txt in {path}")
        condition = (float(match["temp"]), float(match["vdd"]))
        found[condition][int(match["sample"])] = keystats.load(path / "key.txt")
    if not found:
        raise ReliabilityError(f"no sample folders of {BENCH} with temp and vdd under {folder}")
    return dict(found)


def label(condition):
    temp, vdd = condition
    return f"{temp:g} C {vdd:g} V"


def report(enrol_folder, range_folder, expected=None):
    enrolment = runs(enrol_folder)
    if len(enrolment) != 1:
        raise ReliabilityError(f"{len(enrolment)} conditions in the enrolment, one expected")
    (enrol_condition, enrolled), = enrolment.items()
    conditions = runs(range_folder)
    for keys in [enrolled, *conditions.values()]:
        if expected is not None and len(keys) != expected:
            raise ReliabilityError(f"{len(keys)} samples in a condition, {expected} expected")

    keys_by_name = {label(condition): keys for condition, keys in sorted(conditions.items())}
    results = [keystats.condition(name, enrolled, keys) for name, keys in keys_by_name.items()]
    cells = keystats.flipping_cells(enrolled, keys_by_name)

    lines = [f"enrolment at {label(enrol_condition)}, {len(enrolled)} samples",
             f"{'condition':16s} {'BER mean':>9s} {'worst':>7s} {'BER worst':>10s}"]
    for result in results:
        lines.append(f"{result.name:16s} {result.mean_error_rate:9.4%} {result.worst_sample:7d} "
                     f"{result.worst_error_rate:10.4%}")
    lines.append("cells that flip in any condition (row, column):")
    for sample, found in sorted(cells.items()):
        listed = " ".join(f"({row},{column})" for row, column in found) or "none"
        lines.append(f"  sample {sample:2d}: {len(found):3d}  {listed}")
    total = sum(len(found) for found in cells.values())
    lines.append(f"flipping_fraction = {total / (len(cells) * keystats.ROWS * keystats.COLUMNS):.6g}")
    lines.append(f"worst_ber = {max(result.worst_error_rate for result in results):.6g}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("enrol")
    parser.add_argument("range")
    parser.add_argument("--samples", type=int)
    options = parser.parse_args(argv)
    try:
        lines = report(options.enrol, options.range, options.samples)
    except (ReliabilityError, keystats.KeyStatsError) as error:
        sys.exit(f"key_reliability: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
