# =====================================================================
# test_cellsim.py   Flip of the final state across a shift grid
# =====================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import cellsim  # noqa: E402

SHIFTS = [-2.0 + 0.25 * index for index in range(17)]


def states(pattern):
    return [character == "1" for character in pattern]


def test_clean_step_gives_the_midpoint():
    assert cellsim.state_flip(SHIFTS, states("00000011111111111")) == pytest.approx(-0.625)


def test_falling_pattern_gives_the_same_flip():
    assert cellsim.state_flip(SHIFTS, states("11111100000000000")) == pytest.approx(-0.625)


def test_mixed_states_take_the_count_of_each():
    # six lows in all, one of them past a high, so the flip stays where six lows end
    assert cellsim.state_flip(SHIFTS, states("00000101111111111")) == pytest.approx(-0.625)
    assert cellsim.state_flip(SHIFTS, states("00001111011111111")) == pytest.approx(-0.875)


def test_same_state_at_both_ends_fails():
    with pytest.raises(ValueError):
        cellsim.state_flip(SHIFTS, states("00000011111111110"))


def test_states_mixed_over_a_wide_range_fail():
    shifts = [-20.0 + 0.25 * index for index in range(161)]
    pattern = np.array([index >= 80 for index in range(161)])
    pattern[30] = True
    with pytest.raises(ValueError):
        cellsim.state_flip(shifts, pattern)


def test_garbled_grid_fails():
    with pytest.raises(ValueError):
        cellsim.state_flip(SHIFTS[:-1], states("00000011111111111"))
    with pytest.raises(ValueError):
        cellsim.state_flip(list(reversed(SHIFTS)), states("00000011111111111"))
