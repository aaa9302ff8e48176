# =====================================================================
# test_key_reliability.py   Key error rates on keys with known flips
# =====================================================================

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from scrampkey import keystats
from scrampkey.keystats import KeyStatsError

SCRIPTS = Path(__file__).parents[1] / "scripts"
SPEC = importlib.util.spec_from_file_location("key_reliability", SCRIPTS / "key_reliability.py")
key_reliability = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(key_reliability)

ROW, COLUMN = np.indices((16, 16))
CHECKERBOARD = (ROW + COLUMN) % 2


def flipped(key, cells):
    key = key.copy()
    for row, column in cells:
        key[row, column] ^= 1
    return key


# statistics

def test_known_flips_give_their_rate_and_cells():
    enrolled = {1: CHECKERBOARD, 2: 1 - CHECKERBOARD}
    keys = {1: flipped(CHECKERBOARD, [(0, 0), (15, 15)]), 2: 1 - CHECKERBOARD}
    result = keystats.condition("cold", enrolled, keys)
    assert result.error_rates == pytest.approx((2 / 256, 0.0))
    assert result.mean_error_rate == pytest.approx(1 / 256)
    assert result.worst_sample == 1
    assert keystats.flips(CHECKERBOARD, keys[1]) == [(0, 0), (15, 15)]


def test_worst_sample_found_in_either_order():
    enrolled = {1: CHECKERBOARD, 2: CHECKERBOARD}
    few = flipped(CHECKERBOARD, [(3, 4)])
    many = flipped(CHECKERBOARD, [(3, 4), (5, 6), (7, 8)])
    first = keystats.condition("hot", enrolled, {1: few, 2: many})
    second = keystats.condition("hot", enrolled, {1: many, 2: few})
    assert (first.worst_sample, first.worst_error_rate) == (2, pytest.approx(3 / 256))
    assert (second.worst_sample, second.worst_error_rate) == (1, pytest.approx(3 / 256))


def test_flipping_cells_join_the_conditions():
    enrolled = {1: CHECKERBOARD}
    conditions = {"cold": {1: flipped(CHECKERBOARD, [(1, 2)])},
                  "hot": {1: flipped(CHECKERBOARD, [(9, 9), (1, 2)])}}
    assert keystats.flipping_cells(enrolled, conditions) == {1: [(1, 2), (9, 9)]}


def test_samples_must_match_the_enrolment():
    with pytest.raises(KeyStatsError, match="samples differ"):
        keystats.condition("cold", {1: CHECKERBOARD, 2: CHECKERBOARD}, {1: CHECKERBOARD})
    with pytest.raises(KeyStatsError, match="no keys"):
        keystats.condition("cold", {1: CHECKERBOARD}, {})


# sample folders

def write(root, temp, vdd, keys):
    for number, key in keys.items():
        folder = root / "spec" / "array_powerup" / f"tt_temp_{temp}_vdd_{vdd}_sample_{number}"
        folder.mkdir(parents=True)
        if isinstance(key, str):
            (folder / "key.txt").write_text(key)
        elif key is not None:
            (folder / "key.txt").write_text(keystats.format_key(key))


def figures(lines):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in lines if "=" in line)}


def test_report_reads_each_condition(tmp_path):
    write(tmp_path / "enrol", "27.0", "1.8", {1: CHECKERBOARD, 2: CHECKERBOARD})
    write(tmp_path / "range", "-20.0", "1.6", {1: flipped(CHECKERBOARD, [(0, 1)]), 2: CHECKERBOARD})
    write(tmp_path / "range", "85.0", "1.95", {1: CHECKERBOARD, 2: flipped(CHECKERBOARD, [(2, 2), (3, 3)])})
    lines = key_reliability.report(tmp_path / "enrol", tmp_path / "range", 2)
    assert any(line.startswith("-20 C 1.6 V") and "0.1953%" in line for line in lines)
    assert any(line.startswith("85 C 1.95 V") and line.split()[5] == "2" for line in lines)
    values = figures(lines)
    assert values["worst_ber"] == pytest.approx(2 / 256)
    assert values["flipping_fraction"] == pytest.approx(3 / 512)


def test_garbled_key_fails(tmp_path):
    write(tmp_path / "enrol", "27.0", "1.8", {1: CHECKERBOARD})
    write(tmp_path / "range", "85.0", "1.95", {1: "0101\n" * 16})
    with pytest.raises(KeyStatsError, match="bits"):
        key_reliability.report(tmp_path / "enrol", tmp_path / "range")


def test_missing_key_and_missing_samples_fail(tmp_path):
    write(tmp_path / "enrol", "27.0", "1.8", {1: CHECKERBOARD, 2: CHECKERBOARD})
    write(tmp_path / "range", "85.0", "1.95", {1: CHECKERBOARD, 2: None})
    with pytest.raises(key_reliability.ReliabilityError, match="no key.txt"):
        key_reliability.report(tmp_path / "enrol", tmp_path / "range")
    with pytest.raises(key_reliability.ReliabilityError, match="samples in a condition"):
        key_reliability.report(tmp_path / "enrol", tmp_path / "enrol", 3)
    with pytest.raises(key_reliability.ReliabilityError, match="no sample folders"):
        key_reliability.report(tmp_path / "empty", tmp_path / "enrol")
