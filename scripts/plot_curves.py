#!/usr/bin/env python3
# =====================================================================
# plot_curves.py   Ramp and butterfly plots from a sign-off run
# =====================================================================
"""Plot the ramp bench at every corner and one psnm butterfly.

Usage: plot_curves.py RUN_FOLDER OUT_FOLDER, where RUN_FOLDER is
build/signoff/scrampkey/spec of a finished `signoff run`.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "fs_cold", "sf_hot"]


def ramp_plot(spec, out):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        path = spec / "ramp" / corner / "ramp.data"
        if not path.exists():
            sys.exit(f"missing {path}")
        table = np.loadtxt(path)
        axes.plot(table[:, 0] * 1e9, table[:, 1], label=corner)
    axes.set_xlim(0, 400)
    axes.set_xlabel("time from start (ns), EN rises at 2 ns")
    axes.set_ylabel("VDDA (V)")
    axes.set_title("Array supply ramp, extracted core, ramp bench", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "ramp.png")


def butterfly_plot(spec, out):
    folder = spec / "psnm" / "ss_hot_sample_1"
    q = np.loadtxt(folder / "psnm_q.data")
    qb = np.loadtxt(folder / "psnm_qb.data")
    figure, axes = plt.subplots(figsize=(4, 4), dpi=100)
    axes.plot(q[:, 0], q[:, 1], label="Q against forced QB")
    axes.plot(qb[:, 1], qb[:, 0], label="QB against forced Q")
    axes.set_xlabel("QB (V)")
    axes.set_ylabel("Q (V)")
    axes.set_title("Hold butterfly, ss_hot sample 1, schematic", fontsize=10)
    axes.set_aspect("equal")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "butterfly.png")


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: plot_curves.py RUN_FOLDER OUT_FOLDER")
    spec, out = Path(argv[1]), Path(argv[2])
    out.mkdir(parents=True, exist_ok=True)
    ramp_plot(spec, out)
    butterfly_plot(spec, out)


if __name__ == "__main__":
    main(sys.argv)
