#!/usr/bin/env python3
# =====================================================================
# plot_curves.py   Datasheet plots from a sign-off run
# =====================================================================
"""Plot the ramp at every corner, one psnm butterfly, the ones fraction
by corner and the read access by corner, model beside extracted.

Usage: plot_curves.py RUN_FOLDER OUT_FOLDER, where RUN_FOLDER is
build/signoff/scrampkey/spec of a finished `signoff run`.
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "fs_cold", "sf_hot"]
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def printed(path):
    """Figures that a run printed as name = number."""
    if not path.exists():
        sys.exit(f"missing {path}")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures[match[1]] = float(match[2])
    return figures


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


def ones_plot(spec, out):
    fractions, counts = [], []
    for corner in CORNERS:
        runs = sorted((spec / "ones").glob(f"{corner}_sample_*"))
        if not runs:
            sys.exit(f"no ones runs at {corner} under {spec}")
        bits = [printed(run / "post.log")["one"] for run in runs]
        fractions.append(float(np.mean(bits)))
        counts.append(len(bits))
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.bar(CORNERS, fractions, color="tab:blue")
    axes.axhspan(0.3, 0.7, color="tab:green", alpha=0.12, label="limit 0.3 to 0.7")
    axes.axhline(0.5, color="grey", lw=0.8)
    for index, (fraction, count) in enumerate(zip(fractions, counts)):
        axes.text(index, fraction + 0.02, f"{fraction:.3f}", ha="center", fontsize=8)
    axes.set_ylim(0, 1)
    axes.set_ylabel(f"fraction of ones ({counts[0]} samples)")
    axes.set_title("Start-up ones fraction by corner, ones bench, schematic", fontsize=10)
    axes.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(out / "ones.png")


def access_plot(spec, out):
    model, extracted = [], []
    for corner in CORNERS:
        figures = printed(spec / "model" / corner / "command.log")
        model.append(figures["access_ns"])
        extracted.append(figures["access_extracted_ns"])
    positions = np.arange(len(CORNERS))
    figure, axes = plt.subplots(figsize=(5.5, 3.2), dpi=100)
    axes.bar(positions - 0.2, extracted, 0.4, label="extracted core, model bench")
    axes.bar(positions + 0.2, model, 0.4, label="real-number model")
    axes.axhline(8.0, color="tab:red", lw=0.8, label="limit 8 ns at ss_cold")
    axes.set_xticks(positions, CORNERS)
    axes.set_ylabel("read access, WLCLK to Q (ns)")
    axes.set_title("Far-cell read access by corner", fontsize=10)
    axes.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(out / "access.png")


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: plot_curves.py RUN_FOLDER OUT_FOLDER")
    spec, out = Path(argv[1]), Path(argv[2])
    out.mkdir(parents=True, exist_ok=True)
    ramp_plot(spec, out)
    butterfly_plot(spec, out)
    ones_plot(spec, out)
    access_plot(spec, out)


if __name__ == "__main__":
    main(sys.argv)
