#!/usr/bin/env python3
# =====================================================================
# undecided.py   Estimate of the cells that noise leaves undecided
# =====================================================================
"""Estimate of the share of cells whose start-up offset lies within
three times the integrated noise of zero.

The offset spread comes from the kit's mismatch over copies of the
cell, and the noise from .noise on the nominal cell at its symmetric
point, both referred to the Q-side pull-up's threshold at the VDDA
where the cell decides (benches/cellsim.py). For a normal spread the
share is erf(3 noise / (sigma sqrt 2)). This is an estimate, not a
count of cells that flip between power-ups.
"""

import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import cellsim  # noqa: E402
from scrampkey import noise  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    try:
        vdda = cellsim.decide_vdda_v(folder)
        offsets = cellsim.offsets_mv(folder)
        sigma, mean = noise.spread(offsets)
        noise_mv, pole_hz, split_v = cellsim.noise_detail(folder)
        share = noise.undecided_pct(noise_mv, sigma, cellsim.NOISE_MULTIPLE)
    except (cellsim.CellSimError, noise.NoiseError) as error:
        print(f"undecided: {error}", file=sys.stderr)
        return 1

    print(f"# undecided at {corner}: an estimate from the offset spread and .noise")
    print(f"# decision VDDA: a cell at +-{cellsim.DECIDE_SHIFT_MV:g} mV splits by"
          f" {cellsim.DECIDE_SPLIT:.0%} of VDDA in a {cellsim.RAMP_NS:g} ns ramp")
    print(f"# {offsets.size} cells, offset mean {mean:+.2f} mV;"
          f" symmetric point Q - QB {split_v * 1e6:+.4f} uV; pole {pole_hz / 1e6:.2f} MHz,"
          f" noise integrated from {cellsim.LOWEST_HZ:g} Hz to {cellsim.POLE_SHARE * pole_hz / 1e6:.2f} MHz")
    print(f"undecided_pct = {share:.3f}")
    print(f"offset_sigma_mv = {sigma:.3f}")
    print(f"noise_mv = {noise_mv:.4f}")
    print(f"decide_vdda_v = {vdda:.4f}")
    print(f"pole_mhz = {pole_hz / 1e6:.3f}")
    used = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# cpu {sum(usage.ru_utime + usage.ru_stime for usage in used):.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
