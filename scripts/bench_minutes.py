#!/usr/bin/env python3
# =====================================================================
# bench_minutes.py   CPU minutes each bench's runs took
# =====================================================================
"""Print the summed run time of each bench under build/signoff/NAME/spec,
and of each planted fault's rerun under build/signoff/NAME/faults.

A run's time is taken from the file times in its folder, from the deck
written to the last log line, so it counts one core for each run.
"""

import sys
from pathlib import Path

# the whole run's budget, new rows and planted faults included
BUDGET_MIN = 220


def run_seconds(folder):
    times = [path.stat().st_mtime for path in folder.iterdir() if path.is_file()]
    return max(times) - min(times) if times else 0.0


def bench_minutes(spec, prefix=""):
    """Print one line for each bench under a spec folder and return their summed seconds."""
    total = 0.0
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [path for path in bench.iterdir() if path.is_dir()]
        seconds = sum(run_seconds(run) for run in runs)
        total += seconds
        print(f"{prefix + bench.name:12s} {len(runs):4d} runs {seconds / 60:8.1f} core-min")
    return total


def main(argv):
    root = Path(argv[1] if len(argv) > 1 else "build/signoff")
    configs = sorted(path.parent for path in root.glob("*/spec") if ".sim." not in path.parent.name)
    if not configs:
        sys.exit(f"no sign-off runs under {root}")
    grand = 0.0
    for config in configs:
        print(f"== bench minutes, {config.name}")
        total = bench_minutes(config / "spec")

        # a planted fault reruns its row in a copy of the project
        for spec in sorted(config.glob("faults/*/run/spec")):
            total += bench_minutes(spec, f"fault:{spec.parents[1].name}/")
        print(f"{'total':12s} {'':9s} {total / 60:8.1f} core-min")
        grand += total
    print(f"== all configurations {grand / 60:8.1f} core-min, against a budget of {BUDGET_MIN} core-min")


if __name__ == "__main__":
    main(sys.argv)
