# =====================================================================
# test_array_powerup.py   Array power-up figures on synthetic waveforms
# =====================================================================

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
SPEC = importlib.util.spec_from_file_location("array_powerup", BENCHES / "array_powerup.py")
array_powerup = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(array_powerup)

from scrampkey import waveform  # noqa: E402

SUPPLY = 1.8
NS = 1e-9
START = array_powerup.core_deck.ENABLE_RISE_NS * NS
ROWS, COLUMNS = array_powerup.ROWS, array_powerup.COLUMNS


def run(rise_ns=60.0, release_ns=20.0, decide_ns=None, signs=None, stop_ns=200.0):
    """VDDA straight up after the clamp release; each cell's split jumps to +-VDDA at its
    decision time (ns after EN), and is 0 before."""
    time = np.linspace(0, START + stop_ns * NS, 20001)
    vdda = np.clip((time - START - release_ns * NS) / (rise_ns / 0.8 * NS), 0, 1) * SUPPLY
    if decide_ns is None:
        decide_ns = np.full((ROWS, COLUMNS), 80.0)
    if signs is None:
        signs = np.where((np.add.outer(np.arange(ROWS), np.arange(COLUMNS)) % 3) == 0, 1.0, -1.0)
    after = (time[:, None, None] - START) >= np.asarray(decide_ns)[None] * NS
    splits = np.where(after, np.asarray(signs)[None] * vdda[:, None, None], 0.0)
    return time, vdda, splits


# known answers

def test_key_and_figures():
    time, vdda, splits = run()
    key, values, _ = array_powerup.figures(time, vdda, splits, SUPPLY)
    signs = (np.add.outer(np.arange(ROWS), np.arange(COLUMNS)) % 3) == 0
    assert np.array_equal(key, signs.astype(int))
    assert values["ones_fraction"] == pytest.approx(signs.mean())
    assert values["ramp_ns"] == pytest.approx(60.0, rel=1e-3)
    assert values["first_decision_ns"] == pytest.approx(80.0, abs=0.02)
    assert values["last_decision_ns"] == pytest.approx(80.0, abs=0.02)
    # 20 ns release, then 1.8 V over 75 ns: 60 ns later VDDA is at 80 %
    assert values["last_decision_vdda_v"] == pytest.approx(0.8 * SUPPLY, rel=2e-3)


def test_key_is_q_over_qb():
    time, vdda, splits = run(signs=np.ones((ROWS, COLUMNS)))
    assert array_powerup.figures(time, vdda, splits, SUPPLY)[0].sum() == ROWS * COLUMNS
    assert array_powerup.figures(time, vdda, -splits, SUPPLY)[0].sum() == 0


def test_bit_index_is_row_and_column():
    signs = -np.ones((ROWS, COLUMNS))
    signs[3, 11] = 1.0
    key = array_powerup.figures(*run(signs=signs), SUPPLY)[0]
    assert list(np.flatnonzero(key.ravel())) == [3 * 16 + 11]


@pytest.mark.parametrize("late", [(0, 0), (15, 15), (7, 2)])
def test_last_and_first_decisions_in_any_position(late):
    times = np.full((ROWS, COLUMNS), 90.0)
    times[late] = 130.0
    times[(late[0] + 8) % ROWS, late[1]] = 70.0
    key, values, last = array_powerup.figures(*run(decide_ns=times), SUPPLY)
    assert values["last_decision_ns"] == pytest.approx(130.0, abs=0.02)
    assert values["first_decision_ns"] == pytest.approx(70.0, abs=0.02)
    assert last == f"xc{late[0]}_{late[1]}"


def test_decision_needs_the_split_to_stay_above_the_level():
    time = np.linspace(0, 100 * NS, 1001)
    vdda = np.full_like(time, 1.0)
    split = np.where(time < 20 * NS, 0.0, 0.7)
    split[(time > 40 * NS) & (time < 50 * NS)] = 0.5
    assert array_powerup.decision_time(time, split, vdda) == pytest.approx(50 * NS, abs=0.1 * NS)
    assert array_powerup.decision_time(time, -split, vdda) == pytest.approx(50 * NS, abs=0.1 * NS)


# failures

def test_undecided_cell_fails():
    times = np.full((ROWS, COLUMNS), 80.0)
    times[4, 9] = 1e6
    with pytest.raises(array_powerup.PowerUpError, match="xc4_9"):
        array_powerup.figures(*run(decide_ns=times), SUPPLY)


def test_split_below_the_level_is_undecided():
    time, vdda, splits = run()
    splits[:, 2, 2] *= 0.5
    with pytest.raises(array_powerup.PowerUpError, match="xc2_2"):
        array_powerup.figures(time, vdda, splits, SUPPLY)


def test_ramp_too_fast_for_the_step_fails():
    with pytest.raises(array_powerup.PowerUpError, match="largest step"):
        array_powerup.figures(*run(rise_ns=30.0, decide_ns=np.full((ROWS, COLUMNS), 50.0)), SUPPLY)


def test_ramp_not_reached_fails():
    time, vdda, splits = run()
    with pytest.raises(waveform.WaveformError):
        array_powerup.figures(time, np.minimum(vdda, 0.85 * SUPPLY), splits, SUPPLY)


def test_wrong_shape_or_nan_fails():
    time, vdda, splits = run()
    with pytest.raises(array_powerup.PowerUpError):
        array_powerup.figures(time, vdda, splits[:, :, :15], SUPPLY)
    splits[100, 1, 1] = np.nan
    with pytest.raises(array_powerup.PowerUpError):
        array_powerup.figures(time, vdda, splits, SUPPLY)


# run files

def write_run(folder, time, vdda, splits, decided_at_end=1.0):
    decided = np.full_like(time, -1.0)
    decided[-1] = decided_at_end
    np.savetxt(folder / "supply.data", np.column_stack([time, vdda, decided]))
    for row in range(ROWS):
        columns = [time]
        for column in range(COLUMNS):
            q = 0.5 * (vdda + splits[:, row, column])
            columns += [q, q - splits[:, row, column]]
        np.savetxt(folder / f"row{row}.data", np.column_stack(columns))


def test_run_files_round_trip(tmp_path):
    time, vdda, splits = run()
    write_run(tmp_path, time[::20], vdda[::20], splits[::20])
    read_time, read_vdda, read_splits = array_powerup.read_run(tmp_path)
    assert np.allclose(read_splits, splits[::20], atol=1e-9)
    assert np.allclose(read_vdda, vdda[::20])


def test_run_stopped_short_fails(tmp_path):
    time, vdda, splits = run()
    write_run(tmp_path, time[::20], vdda[::20], splits[::20], decided_at_end=-0.1)
    with pytest.raises(array_powerup.PowerUpError, match="before every cell"):
        array_powerup.read_run(tmp_path)


def test_missing_or_garbled_row_fails(tmp_path):
    time, vdda, splits = run()
    write_run(tmp_path, time[::20], vdda[::20], splits[::20])
    (tmp_path / "row7.data").write_text("0 1 x\n")
    with pytest.raises(waveform.WaveformError):
        array_powerup.read_run(tmp_path)
    (tmp_path / "row7.data").unlink()
    with pytest.raises(waveform.WaveformError):
        array_powerup.read_run(tmp_path)


def test_row_on_other_time_points_fails(tmp_path):
    time, vdda, splits = run()
    write_run(tmp_path, time[::20], vdda[::20], splits[::20])
    table = np.loadtxt(tmp_path / "row3.data")
    np.savetxt(tmp_path / "row3.data", table[:-1])
    with pytest.raises(array_powerup.PowerUpError, match="row3"):
        array_powerup.read_run(tmp_path)


# deck

def test_deck_watches_every_cell_once():
    text = array_powerup.deck("header.spice", "cells.spice", True, SUPPLY)
    for row in range(ROWS):
        for column in range(COLUMNS):
            assert text.count(f"abs(v(xcore.xc{row}_{column}_q)-v(xcore.xc{row}_{column}_qb))") == 1
    assert "alter" not in text
    assert f"0 {array_powerup.MAX_STEP_NS}n" in text
