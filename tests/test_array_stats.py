# =====================================================================
# test_array_stats.py   Key statistics read from sample folders
# =====================================================================

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from scrampkey import keystats

SCRIPTS = Path(__file__).parents[1] / "scripts"
SPEC = importlib.util.spec_from_file_location("array_stats", SCRIPTS / "array_stats.py")
array_stats = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(array_stats)

ROW, COLUMN = np.indices((16, 16))
CHECKERBOARD = (ROW + COLUMN) % 2


def write_samples(root, keys, corner="tt"):
    bench = root / "spec" / "array_powerup"
    for number, key in enumerate(keys, start=1):
        folder = bench / f"{corner}_sample_{number}"
        folder.mkdir(parents=True)
        if key is not None:
            (folder / "key.txt").write_text(keystats.format_key(key))
    return bench


def figures(lines):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in lines if "=" in line)}


def test_complements_known(tmp_path):
    write_samples(tmp_path, [CHECKERBOARD, 1 - CHECKERBOARD])
    values = figures(array_stats.report(tmp_path, 2))
    assert values["mean_distance"] == pytest.approx(1.0)
    assert values["row_correlation"] == pytest.approx(-1.0)
    assert values["column_correlation"] == pytest.approx(-1.0)
    assert values["ones_fraction_mean"] == pytest.approx(0.5)


def test_samples_in_numeric_order(tmp_path):
    generator = np.random.default_rng(7)
    keys = [(generator.random((16, 16)) < (number + 1) / 12).astype(int) for number in range(11)]
    write_samples(tmp_path, keys)
    lines = array_stats.report(tmp_path / "spec" / "array_powerup", 11)
    rows = [line.split() for line in lines[1:12]]
    assert [row[0] for row in rows] == [f"tt_sample_{number}" for number in range(1, 12)]
    assert [float(row[1]) for row in rows] == pytest.approx([key.mean() for key in keys], abs=1e-4)


def test_missing_key_fails(tmp_path):
    write_samples(tmp_path, [CHECKERBOARD, None, 1 - CHECKERBOARD])
    with pytest.raises(array_stats.StatsError, match="tt_sample_2"):
        array_stats.report(tmp_path)


def test_wrong_sample_count_fails(tmp_path):
    write_samples(tmp_path, [CHECKERBOARD, 1 - CHECKERBOARD])
    with pytest.raises(array_stats.StatsError):
        array_stats.report(tmp_path, 16)


def test_no_samples_fails(tmp_path):
    with pytest.raises(array_stats.StatsError):
        array_stats.report(tmp_path)


def test_repeated_key_fails(tmp_path):
    write_samples(tmp_path, [CHECKERBOARD, 1 - CHECKERBOARD, CHECKERBOARD])
    with pytest.raises(array_stats.StatsError, match="tt_sample_1 and tt_sample_3"):
        array_stats.report(tmp_path)


def test_garbled_key_fails(tmp_path):
    bench = write_samples(tmp_path, [CHECKERBOARD, 1 - CHECKERBOARD])
    (bench / "tt_sample_2" / "key.txt").write_text("0101\n")
    with pytest.raises(keystats.KeyStatsError):
        array_stats.report(tmp_path)


def test_main_exits_non_zero(tmp_path):
    write_samples(tmp_path, [CHECKERBOARD, None])
    with pytest.raises(SystemExit) as error:
        array_stats.main([str(tmp_path)])
    assert error.value.code != 0
