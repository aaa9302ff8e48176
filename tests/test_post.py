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


def test_first_access_figures(tmp_path, capsys):
    states = np.full(post.CELLS, -1.75)
    states[[3, 130]] = [0.012, -0.15]
    np.savetxt(tmp_path / stimulus.STATES_FILE, np.column_stack([np.arange(post.CELLS), states]))
    post.first_access(tmp_path)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert figures["cells_undecided"] == "2"
    assert float(figures["cell_split_min_mv"]) == pytest.approx(12)


def test_first_access_short_file_fails(tmp_path):
    np.savetxt(tmp_path / stimulus.STATES_FILE, np.column_stack([np.arange(16), np.ones(16)]))
    with pytest.raises(ValueError):
        post.first_access(tmp_path)


def gridded_run(fine=0.1e-9, coarse_at=None, done_at=150e-9):
    """VDDA rising linearly from the EN rise to VDD in 60 ns (48 ns from 10 to 90 %),
    a step of `fine` until DONE and 1 ns after it, and one 0.15 ns step at `coarse_at`."""
    rise = stimulus.ENABLE_START
    time = list(np.arange(0, done_at, fine))
    if coarse_at is not None:
        time = [point for point in time if not coarse_at < point < coarse_at + 0.15e-9]
    time = np.array(time + list(np.arange(done_at, done_at + 100e-9, 1e-9)))
    vdda = np.clip((time - rise) / 60e-9, 0, 1) * SUPPLY
    done = np.where(time >= done_at, SUPPLY, 0.0)
    return time, {"v(xdut.vdda)": vdda, "v(xdut.done)": done}


def test_ramp_step_known(capsys):
    time, data = gridded_run()
    post.ramp_step(time, data, stimulus.energy_sequence(), SUPPLY)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["ramp_ns"]) == pytest.approx(48, abs=0.1)
    assert float(figures["done_ns"]) == pytest.approx(130, abs=0.1)
    assert float(figures["ramp_step_ps"]) == pytest.approx(100, abs=1)


@pytest.mark.parametrize("coarse_at", [30e-9, 140e-9])
def test_coarse_step_before_done_fails(coarse_at):
    time, data = gridded_run(coarse_at=coarse_at)
    with pytest.raises(waveform.WaveformError):
        post.ramp_step(time, data, stimulus.energy_sequence(), SUPPLY)


def test_no_done_fails():
    time, data = gridded_run()
    data["v(xdut.done)"][:] = 0.0
    with pytest.raises(waveform.WaveformError):
        post.ramp_step(time, data, stimulus.energy_sequence(), SUPPLY)


def test_done_delay_known():
    time, data = gridded_run(done_at=150e-9)
    assert post.done_delay(time, data, stimulus.far_sequence()) == pytest.approx(130e-9, abs=0.1e-9)


def test_done_delay_without_done_fails():
    time, data = gridded_run()
    data["v(xdut.done)"][:] = 0.0
    with pytest.raises(waveform.WaveformError):
        post.done_delay(time, data, stimulus.far_sequence())


def test_done_after_the_first_access_fails():
    sequence = stimulus.far_sequence()
    time, data = gridded_run(done_at=sequence.first_clock + 5e-9)
    with pytest.raises(waveform.WaveformError):
        post.done_delay(time, data, sequence)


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


# ---------------------------------------------------------------------
# Fine spans of the loosened macro deck
# ---------------------------------------------------------------------

def macro_run(dip_after=1.0e-9, sae_after=2.6e-9, late_read=None):
    """A macro run with one VDDA dip in the tenth write and SAE pulses in every read."""
    sequence = stimulus.SEQUENCES["macro"]()
    time = np.arange(0, sequence.time + sequence.cycle, 0.05e-9)
    vdda = np.full_like(time, SUPPLY)
    dip = sequence.writes[9].clock + dip_after
    vdda -= 0.015 * np.exp(-((time - dip) / 0.2e-9) ** 2)
    sae = np.zeros_like(time)
    for index, read in enumerate(sequence.reads):
        fire = read.clock + (5.5e-9 if index == late_read else sae_after)
        sae[(time >= fire) & (time < read.clock + 10e-9)] = SUPPLY
    return time, {"v(xdut.vdda)": vdda, "v(xdut.sae)": sae}, sequence


def test_fine_spans_hold_dip_and_sae():
    post.fine_steps(*macro_run(), SUPPLY)


@pytest.mark.parametrize("dip_after", [-1.0e-9, 6.0e-9])
def test_dip_outside_fine_spans_fails(dip_after):
    with pytest.raises(waveform.WaveformError):
        post.fine_steps(*macro_run(dip_after=dip_after), SUPPLY)


@pytest.mark.parametrize("late_read", [0, 17, 63])
def test_late_sae_fails(late_read):
    with pytest.raises(waveform.WaveformError):
        post.fine_steps(*macro_run(late_read=late_read), SUPPLY)


def test_fine_spans_cover_every_access():
    sequence = stimulus.SEQUENCES["macro"]()
    windows = stimulus.fine_windows(sequence)
    assert windows[0][0] == pytest.approx(sequence.first_clock - stimulus.EDGE)
    assert len(windows) == len(sequence.writes) + len(sequence.reads)
    ends = {round(end * 1e12) for _, end in windows}
    assert all(round((read.clock + stimulus.FINE_READ) * 1e12) in ends for read in sequence.reads)
    assert all(round((write.clock + stimulus.FINE_WRITE) * 1e12) in ends for write in sequence.writes)
    assert windows == sorted(windows)


# ---------------------------------------------------------------------
# Sense-amplifier reset before a read of opposite data
# ---------------------------------------------------------------------

def sense_run(words, residues_mv, node="v(xdut.xsa7.outa)", sae_delay=3e-9):
    """Reads of `words` with SAE pulses; `node` sits residues_mv[i] below VDD from the
    WLCLK rise of read i until SAE has risen, and every other node at VDD."""
    reads = [stimulus.Read(100e-9 + index * stimulus.CYCLE + stimulus.SAMPLE,
                           100e-9 + index * stimulus.CYCLE + stimulus.CLOCK_RISE, 0, word, "")
             for index, word in enumerate(words)]
    time = np.linspace(0, reads[-1].clock + 20e-9, 100001)
    data = {name: np.full_like(time, SUPPLY) for name in post.SENSE_NODES}
    sae = np.zeros_like(time)
    for read, residue in zip(reads, residues_mv):
        fire = read.clock + sae_delay
        sae[(time >= fire) & (time < read.clock + 10e-9)] = SUPPLY
        data[node][(time >= read.clock) & (time < fire + 0.5e-9)] -= residue * 1e-3
    data["v(xdut.sae)"] = sae
    return time, data, reads


def test_sense_reset_known():
    time, data, reads = sense_run([0xFF, 0x00, 0xFF], [0, 30, 5], node="v(xdut.xsa7.xb)")
    assert post.sense_reset(time, data, reads, SUPPLY) == pytest.approx(30, abs=0.1)


def test_sense_reset_worst_in_either_order():
    forward = post.sense_reset(*sense_run([0x00, 0x80, 0x00], [0, 10, 40]), SUPPLY)
    backward = post.sense_reset(*sense_run([0x00, 0x80, 0x00], [0, 40, 10]), SUPPLY)
    assert forward == pytest.approx(40, abs=0.1)
    assert backward == pytest.approx(40, abs=0.1)


def test_sense_reset_skips_reads_of_the_same_data():
    # bit 7 repeats between the second and third read, whose residue is not counted
    time, data, reads = sense_run([0x00, 0xFF, 0xFF], [0, 10, 90])
    assert post.sense_reset(time, data, reads, SUPPLY) == pytest.approx(10, abs=0.1)


def test_sense_reset_without_opposite_data_fails():
    with pytest.raises(waveform.WaveformError):
        post.sense_reset(*sense_run([0x80, 0xFF, 0x80], [0, 10, 10]), SUPPLY)


def test_sense_reset_without_sae_fails():
    time, data, reads = sense_run([0x00, 0xFF], [0, 10])
    data["v(xdut.sae)"][:] = 0.0
    with pytest.raises(waveform.WaveformError):
        post.sense_reset(time, data, reads, SUPPLY)


def test_far_rw_garbled_data_fails(tmp_path):
    (tmp_path / "far_rw.data").write_text("0 1.8 1.8\n1e-9 1.8 oops\n")
    with pytest.raises(waveform.WaveformError):
        post.load("far_rw", tmp_path)
