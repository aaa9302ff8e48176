#!/usr/bin/env python3
# =====================================================================
# seq_bench.py   Sequencer readouts around the model, several seeds
# =====================================================================
"""Run the sequencer testbench around the model for each seed and print the failed checks."""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from scrampkey import icarus  # noqa: E402

SEEDS = (1, 2, 3, 4, 5)
SEQUENCER = ROOT / "rtl" / "scrampkey_seq.sv"
MODEL = ROOT / "model" / "scrampkey_model.sv"
TESTBENCH = ROOT / "benches" / "seq" / "seq_tb.sv"


def run_seed(seed, model, folder):
    text = icarus.run([SEQUENCER, model, TESTBENCH], "seq_tb", folder, f"seed_{seed}",
                      parameters={"SEED": seed})
    values = icarus.summary(text, "seq_tb", ("seed", "checks", "failures"))
    if values["seed"] != seed:
        raise icarus.IcarusError(f"run of seed {seed} reports seed {values['seed']}")
    if values["checks"] <= 0 or not 0 <= values["failures"] <= values["checks"]:
        raise icarus.IcarusError(f"seed {seed}: {values['failures']} failures of {values['checks']} checks")
    return values["checks"], values["failures"]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--model", type=Path, default=MODEL)
    options = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "seq_bench"))

    checks = failures = 0
    try:
        for seed in SEEDS:
            ran, failed = run_seed(seed, options.model, folder)
            checks += ran
            failures += failed
    except icarus.IcarusError as error:
        sys.exit(f"seq_bench: {error}")
    print(f"checks = {checks}")
    print(f"failures = {failures}")


if __name__ == "__main__":
    main()
