#!/usr/bin/env python3
# =====================================================================
# coupling.py   Lists Q/QB coupling imbalance of the extracted core
# =====================================================================
"""Usage: coupling.py [NETLIST]. Without NETLIST, reads $SIGNOFF_NETLIST.

Writes every cell's imbalance on every net to coupling.txt in
$SIGNOFF_DIR (or the working folder) and prints the worst figures.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from scrampkey import coupling  # noqa: E402
from scrampkey.netlist import NetlistError  # noqa: E402


def main(argv):
    source = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_NETLIST")
    if not source:
        sys.exit("usage: coupling.py NETLIST, or set SIGNOFF_NETLIST")
    try:
        pairs = coupling.capacitors(Path(source).read_text())
        listing, worst = coupling.worst(pairs)
    except (OSError, NetlistError) as error:
        sys.exit(f"coupling: {error}")

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    lines = [f"{'cell':10} {'nets':18} {'Q (aF)':>9} {'QB (aF)':>9} {'diff (aF)':>10} {'budget':>7}"]
    for item in sorted(listing, key=lambda entry: -entry.used):
        lines.append(f"{item.cell:10} {item.net:18} {item.q_af:9.2f} {item.qb_af:9.2f}"
                     f" {item.difference_af:10.2f} {item.budget_af:7.1f}")
    (folder / "coupling.txt").write_text("\n".join(lines) + "\n")

    moving = [abs(item.difference_af) for item in listing if item.budget_af == coupling.MOVING_BUDGET_AF]
    static = [abs(item.difference_af) for item in listing if item.budget_af == coupling.STATIC_BUDGET_AF]
    print(f"moving_af = {max(moving, default=0.0):.4f}")
    print(f"static_af = {max(static, default=0.0):.4f}")
    print(f"budget_used_pct = {worst.used * 100:.3f}")
    print(f"worst: {worst.cell} on {worst.net},"
          f" {worst.difference_af:+.2f} aF of {worst.budget_af:.0f}", file=sys.stderr)


if __name__ == "__main__":
    main(sys.argv)
