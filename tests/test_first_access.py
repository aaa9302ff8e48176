# =====================================================================
# test_first_access.py   Cell states and step grid of the macro decks
# =====================================================================

import importlib.util
import subprocess
from pathlib import Path

import numpy as np
import pytest

from scrampkey import readout

BENCHES = Path(__file__).parents[1] / "benches"
SPEC = importlib.util.spec_from_file_location("make_benches", BENCHES / "make_benches.py")
make_benches = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(make_benches)
stimulus = make_benches.stimulus

DONE_AT = 150e-9
CHANGE_AFTER = 2e-9


def one_read():
    sequence = stimulus.Sequence()
    sequence.enable_on(stimulus.ENABLE_START)
    sequence.read(0)
    return sequence


def split_of(index):
    """Q - QB of a stand-in cell before the first access: a spread of both signs."""
    return (-1) ** index * (0.01 + 0.005 * index)


def run_deck(folder, gridded, loosen=False):
    """Stand-in cells whose Q - QB is split_of(index) until CHANGE_AFTER past the first
    WLCLK rise and 1.5 V after it, each read through a level-1 pull-down named as the
    kit's; DONE rises at DONE_AT."""
    sequence = one_read()
    change = (sequence.first_clock + CHANGE_AFTER) * 1e9
    lines = ["* stand-in cells for the first-access states",
             ".model stand_in nmos level=1 vto=0.5 kp=50u",
             ".subckt sky130_fd_pr__nfet_01v8 d g s b",
             "msky130_fd_pr__nfet_01v8 d g s b stand_in w=1u l=1u",
             ".ends"]
    for index in range(len(make_benches.CELLS)):
        split = split_of(index)
        lines += [f".subckt cell{index}",
                  f"Vq q 0 pwl(0 {0.9 + split / 2} {change}n {0.9 + split / 2} {change + 1}n 1.65)",
                  f"Vqb qb 0 pwl(0 {0.9 - split / 2} {change}n {0.9 - split / 2} {change + 1}n 0.15)",
                  "xpdl q qb 0 0 sky130_fd_pr__nfet_01v8",
                  ".ends"]
    lines.append(".subckt array")
    lines += [f"{cell} cell{index}" for index, cell in enumerate(make_benches.CELLS)]
    lines += [".ends", ".subckt top", "xarray array",
              f"Vdone done 0 pwl(0 0 {DONE_AT * 1e9}n 0 {DONE_AT * 1e9 + 0.1}n 1.8)", ".ends",
              "xdut top"]
    if gridded:
        lines += [make_benches.grid_source(stimulus.ENABLE_START), "Rgrid grid 0 1k"]
    tran = f"tran 0.1n {(sequence.first_clock + 20e-9) * 1e9:.1f}n 0 1n"
    if gridded or loosen:
        lines.append("." + tran)
    lines += ["", ".control", "save v(xdut.done)"]
    windows = stimulus.fine_windows(sequence) if loosen else ()
    lines += make_benches.gridded_run(sequence, tran, gridded, loosen, windows)
    lines += ["set wr_singlescale", "wrdata run.data v(xdut.done)", "quit", ".endc", ".end"]
    (folder / "states.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "states.sp"], cwd=folder, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    assert "error" not in (done.stdout + done.stderr).lower(), done.stdout + done.stderr
    return np.loadtxt(folder / "run.data")[:, 0]


@pytest.mark.parametrize("gridded, loosen", [(False, False), (True, False), (True, True)])
def test_states_taken_before_the_first_access(tmp_path, gridded, loosen):
    time = run_deck(tmp_path, gridded, loosen)
    states = readout.read_cell_states(tmp_path / stimulus.STATES_FILE, len(make_benches.CELLS))
    expected = [split_of(index) for index in range(len(make_benches.CELLS))]
    assert states == pytest.approx(expected, abs=1e-6)
    # the run went on past the access
    assert time[-1] == pytest.approx(one_read().first_clock + 20e-9)


def test_grid_holds_the_step_until_done(tmp_path):
    time = run_deck(tmp_path, gridded=True)
    steps = np.diff(time)
    before = steps[(time[:-1] >= stimulus.ENABLE_START) & (time[1:] <= DONE_AT)]
    after = steps[(time[:-1] > DONE_AT + 20e-9) & (time[1:] < one_read().first_clock - 5e-9)]
    assert before.max() <= 0.6 * make_benches.GRID_STEP
    assert after.min() == pytest.approx(1e-9, rel=1e-3)


def test_without_grid_the_step_is_1ns(tmp_path):
    time = run_deck(tmp_path, gridded=False)
    steps = np.diff(time)
    before = steps[(time[:-1] >= stimulus.ENABLE_START + 5e-9) & (time[1:] <= DONE_AT - 5e-9)]
    assert before.max() == pytest.approx(1e-9, rel=1e-3)
