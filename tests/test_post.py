# =====================================================================
# test_post.py   Testbench figures on synthetic waveforms
# =====================================================================

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from scrampkey import stimulus, waveform

SPEC = importlib.util.spec_from_file_location("post", Path(__file__).parents[1] / "benches" / "post.py")
post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(post)

SUPPLY = 1.8


def read_cycles(count, first=100e-9):
    return [stimulus.Read(first + index * stimulus.CYCLE + stimulus.SAMPLE,
                          first + index * stimulus.CYCLE + stimulus.CLOCK_RISE, 0, 0, "")
            for index in range(count)]


def data_line_waveforms(reads, splits, lifts, sae_delay=3e-9):
    """DL at VDD plus a lift, DLB falling 1 V/ns from the wordline so the split at SAE is known."""
    time = np.linspace(0, reads[-1].clock + 20e-9, 200001)
    dl = np.full_like(time, SUPPLY)
    dlb = np.full_like(time, SUPPLY)
    sae = np.zeros_like(time)
    for read, split, lift in zip(reads, splits, lifts):
        window = (time >= read.clock - 1e-9) & (time < read.clock + 9e-9)
        dl[window] += lift
        fire = read.clock + sae_delay
        start = fire - split / 1e9
        falling = window & (time >= start)
        dlb[falling] = SUPPLY - (time[falling] - start) * 1e9
        sae[(time >= fire) & (time < read.clock + 10e-9)] = SUPPLY
    return time, {"v(xdut.dl7)": dl, "v(xdut.dlb7)": dlb, "v(xdut.sae)": sae}


def test_split_and_level_known():
    reads = read_cycles(3)
    time, data = data_line_waveforms(reads, [0.30, 0.12, 0.50], [0.0, 0.02, 0.0])
    level_mv, split_mv = post.data_lines(time, data, reads, SUPPLY)
    # read 2: DLB 120 mV down and DL 20 mV lifted
    assert split_mv == pytest.approx(140, abs=2)
    assert level_mv == pytest.approx(20, abs=0.5)


def test_split_worst_in_either_order():
    reads = read_cycles(2)
    forward = post.data_lines(*data_line_waveforms(reads, [0.1, 0.4], [0.0, 0.0]), reads, SUPPLY)
    backward = post.data_lines(*data_line_waveforms(reads, [0.4, 0.1], [0.0, 0.0]), reads, SUPPLY)
    assert forward[1] == pytest.approx(100, abs=2)
    assert backward[1] == pytest.approx(100, abs=2)


def test_missing_sae_fails():
    reads = read_cycles(2)
    time, data = data_line_waveforms(reads, [0.3, 0.3], [0.0, 0.0])
    data["v(xdut.sae)"][:] = 0.0
    with pytest.raises(waveform.WaveformError):
        post.data_lines(time, data, reads, SUPPLY)


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(waveform.WaveformError):
        post.load("macro", tmp_path)


# ---------------------------------------------------------------------
# ones
# ---------------------------------------------------------------------

def ones_run(folder, q_high, split_fraction=0.8, end_fraction=0.6):
    """VDDA rising 18 mV/ns from 10 ns; the cell splits in its last 5 ns."""
    time = np.linspace(0, 10e-9 + end_fraction * SUPPLY / 18e6, 2001)
    vdda = np.clip((time - 10e-9) * 18e6, 0, None)
    high = vdda / 2 + np.where(time > time[-1] - 5e-9, split_fraction * vdda / 2, 0)
    low = vdda - high
    q, qb = (high, low) if q_high else (low, high)
    np.savetxt(folder / "ones.data", np.column_stack([time, vdda, q, qb]))


def test_ones_state_and_decision_known(tmp_path, capsys):
    ones_run(tmp_path, q_high=True)
    post.ones(tmp_path, SUPPLY)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert figures["one"] == "1"
    assert float(figures["vdda_decided_v"]) == pytest.approx(0.6 * SUPPLY, rel=1e-3)
    assert float(figures["split_v"]) == pytest.approx(0.8 * 0.6 * SUPPLY, rel=1e-3)
    # 10 % of VDD is crossed at 20 ns and the run ends at 70 ns
    assert float(figures["decided_ns"]) == pytest.approx(50, abs=0.1)


def test_ones_low_state(tmp_path, capsys):
    ones_run(tmp_path, q_high=False)
    post.ones(tmp_path, SUPPLY)
    assert "one = 0" in capsys.readouterr().out


def test_ones_undecided_fails(tmp_path):
    ones_run(tmp_path, q_high=True, split_fraction=0.2)
    with pytest.raises(waveform.WaveformError):
        post.ones(tmp_path, SUPPLY)


def test_ones_stopped_early_fails(tmp_path):
    ones_run(tmp_path, q_high=True, end_fraction=0.2)
    with pytest.raises(waveform.WaveformError):
        post.ones(tmp_path, SUPPLY)


def test_ones_garbled_data_fails(tmp_path):
    (tmp_path / "ones.data").write_text("0 0.1 0.2\n1e-9 nan x\n")
    with pytest.raises(waveform.WaveformError):
        post.ones(tmp_path, SUPPLY)
