#!/usr/bin/env python3
# =====================================================================
# seq_reset.py   Sequencer outputs known through and after reset
# =====================================================================
"""Run the reset testbench in Icarus and print the outputs that were ever unknown."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from scrampkey import icarus  # noqa: E402

SEQUENCER = ROOT / "rtl" / "scrampkey_seq.sv"
TESTBENCH = ROOT / "benches" / "seq" / "reset_tb.sv"
OUTPUT_BITS = 19


def figures(text):
    values = icarus.summary(text, "reset_tb", ("done", "samples", "unknown_outputs"))
    if values["samples"] <= 0:
        raise icarus.IcarusError("no output was sampled")
    if values["done"] != 1:
        raise icarus.IcarusError("the readout after the second reset did not reach DONE")
    if not 0 <= values["unknown_outputs"] <= OUTPUT_BITS:
        raise icarus.IcarusError(f"{values['unknown_outputs']} unknown outputs of {OUTPUT_BITS}")
    return values


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "seq_reset"))
    try:
        values = figures(icarus.run([SEQUENCER, TESTBENCH], "reset_tb", folder, "reset"))
    except icarus.IcarusError as error:
        sys.exit(f"seq_reset: {error}")
    print(f"samples = {values['samples']}")
    print(f"unknown_outputs = {values['unknown_outputs']}")


if __name__ == "__main__":
    main()
