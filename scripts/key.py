#!/usr/bin/env python3
# =====================================================================
# key.py   Prints the 256-bit power-up response of a readout
# =====================================================================
"""Print the response read by the energy testbench as 32 words of hex.

Usage: key.py ENERGY_DATA, the wrdata file of one energy run.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from scrampkey import readout, stimulus, waveform  # noqa: E402


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: key.py ENERGY_DATA")
    supply = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    columns = stimulus.BITS + len(stimulus.PROBES["energy"])
    table = waveform.read_table(argv[1], columns)
    sequence = stimulus.energy_sequence()
    bits = readout.sample_bits(table[:, 0], table[:, 1:1 + stimulus.BITS],
                               [read.time for read in sequence.reads], supply)
    if (bits < 0).any():
        sys.exit("an output was undecided at its sample instant")
    words = [sum(int(bit) << index for index, bit in enumerate(row)) for row in bits]
    print("response (address 0 first):")
    print(" ".join(f"{word:02x}" for word in words))
    print(f"ones: {int(bits.sum())} of {bits.size}")


if __name__ == "__main__":
    main(sys.argv)
