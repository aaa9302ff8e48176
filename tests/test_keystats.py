# =====================================================================
# test_keystats.py   Key statistics on keys with known answers
# =====================================================================

import itertools

import numpy as np
import pytest

from scrampkey import keystats
from scrampkey.keystats import KeyStatsError

ROW, COLUMN = np.indices((keystats.ROWS, keystats.COLUMNS))
CHECKERBOARD = (ROW + COLUMN) % 2
VERTICAL_STRIPES = COLUMN % 2
HORIZONTAL_STRIPES = ROW % 2
HALVES = (COLUMN >= 8).astype(int)


def quarter_ones():
    key = np.zeros((keystats.ROWS, keystats.COLUMNS), dtype=int)
    key[:4, :] = 1
    return key


# known correlations

def test_checkerboard_is_minus_one_both_ways():
    assert keystats.row_correlation([CHECKERBOARD]) == pytest.approx(-1.0)
    assert keystats.column_correlation([CHECKERBOARD]) == pytest.approx(-1.0)


def test_stripes_tell_rows_from_columns():
    assert keystats.row_correlation([VERTICAL_STRIPES]) == pytest.approx(-1.0)
    assert keystats.column_correlation([VERTICAL_STRIPES]) == pytest.approx(1.0)
    assert keystats.row_correlation([HORIZONTAL_STRIPES]) == pytest.approx(1.0)
    assert keystats.column_correlation([HORIZONTAL_STRIPES]) == pytest.approx(-1.0)


def test_halves_give_seven_eighths_along_rows():
    # 15 pairs a row: 7 of (0, 0), one (0, 1), 7 of (1, 1), so r = (49/225) / (56/225)
    assert keystats.row_correlation([HALVES]) == pytest.approx(0.875)
    assert keystats.column_correlation([HALVES]) == pytest.approx(1.0)


def test_correlation_is_pooled_over_keys():
    # 30 pairs: 14 of (0, 0), 14 of (1, 1), one (0, 1) and one (1, 0), so r = 13/15,
    # where each key alone gives 7/8
    assert keystats.row_correlation([HALVES, 1 - HALVES]) == pytest.approx(13.0 / 15.0)
    mixed = keystats.row_correlation([CHECKERBOARD, HORIZONTAL_STRIPES])
    assert mixed == pytest.approx(0.0, abs=1e-12)
    assert keystats.row_correlation([HORIZONTAL_STRIPES, CHECKERBOARD]) == pytest.approx(0.0, abs=1e-12)


def test_keys_of_unequal_bias_correlate_when_pooled():
    keys = [np.zeros((16, 16), dtype=int), np.ones((16, 16), dtype=int)]
    assert keystats.row_correlation(keys) == pytest.approx(1.0)
    assert keystats.column_correlation(keys[::-1]) == pytest.approx(1.0)


def test_constant_key_has_no_correlation():
    with pytest.raises(KeyStatsError):
        keystats.row_correlation([np.ones((16, 16), dtype=int)])


# ones fraction and distance

def test_ones_fraction():
    assert keystats.ones_fraction(quarter_ones()) == pytest.approx(0.25)
    assert keystats.ones_fraction(1 - quarter_ones()) == pytest.approx(0.75)


def test_complement_is_at_distance_one():
    assert keystats.mean_distance([CHECKERBOARD, 1 - CHECKERBOARD]) == pytest.approx(1.0)
    assert keystats.mean_distance([CHECKERBOARD, CHECKERBOARD]) == pytest.approx(0.0)


@pytest.mark.parametrize("order", list(itertools.permutations(range(3))))
def test_mean_distance_over_every_pair(order):
    # pair distances 1.0, 0.25 and 0.75
    keys = [np.zeros((16, 16), dtype=int), np.ones((16, 16), dtype=int), quarter_ones()]
    assert keystats.mean_distance([keys[index] for index in order]) == pytest.approx(2.0 / 3.0)


def test_summary_keeps_the_order_of_the_keys():
    result = keystats.summary([quarter_ones(), CHECKERBOARD])
    assert result.ones_fractions == pytest.approx((0.25, 0.5))
    result = keystats.summary([CHECKERBOARD, quarter_ones()])
    assert result.ones_fractions == pytest.approx((0.5, 0.25))


# key files

def test_file_round_trip(tmp_path):
    path = tmp_path / "key.txt"
    path.write_text(keystats.format_key(HALVES))
    assert np.array_equal(keystats.load(path), HALVES)


def test_bit_index_is_row_times_sixteen_plus_column():
    key = np.zeros((16, 16), dtype=int)
    key[2, 5] = 1
    text = keystats.format_key(key).replace("\n", "")
    assert text.index("1") == 2 * 16 + 5


# garbled input

@pytest.mark.parametrize("text", [
    "0" * 16 + "\n",
    ("0" * 16 + "\n") * 15,
    ("0" * 16 + "\n") * 17,
    ("0" * 16 + "\n") * 15 + "0" * 15 + "\n",
    ("0" * 16 + "\n") * 15 + "0" * 17 + "\n",
    ("0" * 16 + "\n") * 15 + "0" * 15 + "2\n",
    ("0" * 16 + "\n") * 15 + "0" * 15 + "x\n",
    "",
])
def test_garbled_key_fails(text):
    with pytest.raises(KeyStatsError):
        keystats.parse(text)


def test_missing_file_fails(tmp_path):
    with pytest.raises(KeyStatsError):
        keystats.load(tmp_path / "key.txt")


def test_empty_set_fails():
    with pytest.raises(KeyStatsError):
        keystats.summary([])
    with pytest.raises(KeyStatsError):
        keystats.row_correlation([])


def test_one_key_has_no_distance():
    with pytest.raises(KeyStatsError):
        keystats.mean_distance([CHECKERBOARD])


@pytest.mark.parametrize("keys", [
    [np.zeros((16, 15), dtype=int)],
    [np.zeros(256, dtype=int)],
    [CHECKERBOARD, np.zeros((15, 16), dtype=int)],
    [CHECKERBOARD * 2],
])
def test_wrong_shape_or_value_fails(keys):
    with pytest.raises(KeyStatsError):
        keystats.summary(keys)
