# =====================================================================
# test_reenable_count.py   In-deck state comparison of the reenable bench
# =====================================================================

import importlib.util
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).parents[1] / "benches"
SPEC = importlib.util.spec_from_file_location("make_benches", BENCHES / "make_benches.py")
make_benches = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(make_benches)
stimulus = make_benches.stimulus

FIRST_RISE = 20e-9
FALL = 500e-9
SECOND_RISE = 600e-9
WRITTEN_AT = 300e-9


@dataclass
class TwoPowerUps:
    enable_edges: tuple = (("rise", FIRST_RISE), ("fall", FALL), ("rise", SECOND_RISE))
    writes: tuple = ()


def cell_sources(first, second, written=None):
    """Q and QB of one cell: Q - QB is `first` after the first rise, `written` from
    WRITTEN_AT until EN falls (where given), and `second` after the second rise."""
    points = [(0.0, first)]
    if written is not None:
        points += [(WRITTEN_AT * 1e9, first), (WRITTEN_AT * 1e9 + 1, written)]
    change = (SECOND_RISE + 10e-9) * 1e9
    points += [(change, points[-1][1]), (change + 1, second)]
    q = " ".join(f"{at}n {0.9 + split / 2}" for at, split in points)
    qb = " ".join(f"{at}n {0.9 - split / 2}" for at, split in points)
    return f"Vq q 0 pwl({q})\nVqb qb 0 pwl({qb})\n"


def run_deck(folder, states, sequence=None, names=("differ_bits", "undecided_cells")):
    """states: {cell index: (first, second) or (first, second, written)}; every other cell
    holds +1.6 V, or is written to -1.6 V where the sequence writes."""
    sequence = sequence or TwoPowerUps()
    lines = ["* stand-in cells for the state comparison"]
    for index in range(256):
        default = (1.6, 1.6, -1.6) if sequence.writes else (1.6, 1.6)
        lines += [f".subckt cell{index} vdda", cell_sources(*states.get(index, default)) + "Rq q vdda 1meg",
                  ".ends"]
    lines.append(".subckt array vdda")
    lines += [f"xc{index // 16}_{index % 16} vdda cell{index}" for index in range(256)]
    lines += ["Rload vdda 0 1k", ".ends", ".subckt top vdda", "xarray vdda array", ".ends",
              "xdut vdda top", "Vdda vdda 0 1.8", "Vdd vdd 0 1.8", ".tran 1n 1200n 0 1n"]
    lines += [f"VD{bit} d{bit} 0 pwl(0 0)\nRD{bit} d{bit} 0 1k" for bit in range(8)]
    data = " ".join(f"v(d{bit})" for bit in range(8))
    lines += ["", ".control"]
    lines += make_benches.state_comparison(sequence, f"v(vdda) {data}")
    lines += ["set wr_singlescale", f"wrdata d.data {data}", "quit", ".endc", ".end"]
    (folder / "count.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "count.sp"], cwd=folder, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    figures = dict(re.findall(r"^(\w+) = (\S+)", done.stdout, re.M))
    assert set(names) <= set(figures), done.stdout + done.stderr
    return {name: float(figures[name]) for name in names}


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


# complement written from the first states

def two_writes():
    return TwoPowerUps(writes=(stimulus.Write(302e-9, 0, None, ""), stimulus.Write(322e-9, 3, None, "")))


def test_complement_goes_onto_d(tmp_path):
    # address 0: bit i in row 0, column 2 i; address 3: row 1, column 2 i + 1
    first = {2 * bit: -1.6 for bit in (1, 6)}
    first.update({16 + 2 * bit + 1: -1.6 for bit in (0, 7)})
    states = {index: (split, 1.6, -split) for index, split in first.items()}
    run_deck(tmp_path, states, two_writes(), names=("complement_errors",))
    table = np.loadtxt(tmp_path / "d.data")
    time = table[:, 0]
    for start, address, low_bits in ((300e-9, 0, (1, 6)), (320e-9, 3, (0, 7))):
        row = np.argmin(abs(time - (start + 10e-9)))
        for bit in range(8):
            level = table[row, 1 + bit]
            assert level == pytest.approx(1.8 if bit in low_bits else 0.0, abs=1e-6), (address, bit)


def test_complement_errors_counted(tmp_path):
    states = {5: (1.6, 1.6, 1.6), 40: (-1.6, -1.6, -1.6), 77: (1.6, 1.6, -0.2)}
    figures = run_deck(tmp_path, states, two_writes(), names=("complement_errors", "differ_bits"))
    assert figures["complement_errors"] == pytest.approx(3)
    assert figures["differ_bits"] == pytest.approx(0)


def test_cell_of_each_data_bit():
    assert make_benches.cell_index(0, 0) == 0
    assert make_benches.cell_index(1, 0) == 1
    assert make_benches.cell_index(2, 7) == 16 + 14
    assert make_benches.cell_index(31, 7) == 15 * 16 + 15
