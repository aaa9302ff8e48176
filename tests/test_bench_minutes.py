# =====================================================================
# test_bench_minutes.py   Core-minutes summed from run folders
# =====================================================================

import importlib.util
import os
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "bench_minutes", Path(__file__).parents[1] / "scripts" / "bench_minutes.py")
bench_minutes = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench_minutes)


def run_folder(root, config, bench, run, first, last):
    """A run folder whose first file is written at `first` s and last at `last` s."""
    folder = root / config / "spec" / bench / run
    folder.mkdir(parents=True)
    for name, when in (("run.sp", first), ("run.log", 0.5 * (first + last)), ("post.log", last)):
        path = folder / name
        path.write_text("x")
        os.utime(path, (when, when))


def test_minutes_known(tmp_path, capsys):
    run_folder(tmp_path, "scrampkey", "macro", "tt_sample_1", 1000.0, 1000.0 + 20 * 60)
    run_folder(tmp_path, "scrampkey", "macro", "tt_sample_2", 5000.0, 5000.0 + 10 * 60)
    run_folder(tmp_path, "scrampkey", "psnm", "tt_sample_1", 0.0, 30.0)
    run_folder(tmp_path, "core", "lvs", "tt", 0.0, 90.0)
    bench_minutes.main(["bench_minutes.py", str(tmp_path)])
    out = capsys.readouterr().out
    lines = {line.split()[0]: line.split() for line in out.splitlines() if not line.startswith("==")}
    assert lines["macro"][1] == "2"
    assert float(lines["macro"][3]) == pytest.approx(30.0)
    assert float(lines["psnm"][3]) == pytest.approx(0.5)
    # macro 30, psnm 0.5 and the core configuration 1.5
    assert f"{32.0:8.1f} core-min" in out.splitlines()[-1]


def test_fault_reruns_are_counted(tmp_path, capsys):
    run_folder(tmp_path, "scrampkey", "ramp", "tt", 0.0, 60.0)
    run_folder(tmp_path / "scrampkey" / "faults" / "bias_short", "run", "ramp", "tt", 0.0, 120.0)
    run_folder(tmp_path / "scrampkey" / "faults" / "bias_short", "run", "ramp", "ss_cold", 0.0, 240.0)
    bench_minutes.main(["bench_minutes.py", str(tmp_path)])
    out = capsys.readouterr().out
    lines = {line.split()[0]: line.split() for line in out.splitlines() if not line.startswith("==")}
    assert lines["fault:bias_short/ramp"][1] == "2"
    assert float(lines["fault:bias_short/ramp"][3]) == pytest.approx(6.0)
    assert f"{7.0:8.1f} core-min" in out.splitlines()[-1]


def test_sim_folders_are_not_counted(tmp_path, capsys):
    run_folder(tmp_path, "scrampkey", "macro", "tt_sample_1", 0.0, 600.0)
    run_folder(tmp_path, "scrampkey.sim.macro", "macro", "tt_sample_1", 0.0, 6000.0)
    bench_minutes.main(["bench_minutes.py", str(tmp_path)])
    last = capsys.readouterr().out.splitlines()[-1]
    assert f"{10.0:8.1f} core-min" in last


def test_no_runs_fails(tmp_path):
    with pytest.raises(SystemExit):
        bench_minutes.main(["bench_minutes.py", str(tmp_path)])
