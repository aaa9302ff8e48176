# =====================================================================
# test_reenable_count.py   In-deck state comparison of the reenable bench
# =====================================================================

import importlib.util
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

BENCHES = Path(__file__).parents[1] / "benches"
SPEC = importlib.util.spec_from_file_location("make_benches", BENCHES / "make_benches.py")
make_benches = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(make_benches)

FIRST_RISE = 20e-9
SECOND_RISE = 600e-9


@dataclass
class TwoPowerUps:
    enable_edges: tuple = (("rise", FIRST_RISE), ("fall", 400e-9), ("rise", SECOND_RISE))


def cell_sources(first, second):
    """Q and QB of one cell: Q - QB is `first` after the first rise and `second` after the second."""
    change = (SECOND_RISE + 10e-9) * 1e9
    return (f"Vq q 0 pwl(0 {0.9 + first / 2} {change}n {0.9 + first / 2} {change + 1}n {0.9 + second / 2})\n"
            f"Vqb qb 0 pwl(0 {0.9 - first / 2} {change}n {0.9 - first / 2} {change + 1}n {0.9 - second / 2})\n")


def run_deck(folder, states):
    """states: {cell index: (first, second)}; every other cell holds +1.6 V."""
    lines = ["* stand-in cells for the state comparison"]
    for index in range(256):
        first, second = states.get(index, (1.6, 1.6))
        lines += [f".subckt cell{index} vdda", cell_sources(first, second) + "Rq q vdda 1meg", ".ends"]
    lines.append(".subckt array vdda")
    lines += [f"xc{index // 16}_{index % 16} vdda cell{index}" for index in range(256)]
    lines += ["Rload vdda 0 1k", ".ends", ".subckt top vdda", "xarray vdda array", ".ends",
              "xdut vdda top", "Vdda vdda 0 1.8", "", ".control"]
    lines += make_benches.state_comparison(TwoPowerUps(), "v(vdda)", "tran 1n 1200n 0 1n")
    lines += ["quit", ".endc", ".end"]
    (folder / "count.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "count.sp"], cwd=folder, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    figures = dict(re.findall(r"^(differ_bits|undecided_cells) = (\S+)", done.stdout, re.M))
    assert set(figures) == {"differ_bits", "undecided_cells"}, done.stdout + done.stderr
    return {name: float(value) for name, value in figures.items()}


def test_counts_known(tmp_path):
    flips = {index: (1.6, -1.6) for index in (0, 17, 100)}
    flips[200] = (-1.6, 1.6)
    flips[255] = (0.2, 1.6)
    figures = run_deck(tmp_path, flips)
    assert figures["differ_bits"] == pytest.approx(4)
    assert figures["undecided_cells"] == pytest.approx(1)


def test_no_change_counts_zero(tmp_path):
    figures = run_deck(tmp_path, {5: (-1.6, -1.6)})
    assert figures["differ_bits"] == pytest.approx(0)
    assert figures["undecided_cells"] == pytest.approx(0)
