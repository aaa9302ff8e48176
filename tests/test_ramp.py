# =====================================================================
# test_ramp.py   Ramp bench figures on synthetic waveforms
# =====================================================================

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
SPEC = importlib.util.spec_from_file_location("ramp_bench", BENCHES / "ramp.py")
ramp_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(ramp_bench)

from scrampkey import waveform  # noqa: E402

SUPPLY = 1.8
NS = 1e-9
START = ramp_bench.core_deck.ENABLE_RISE_NS * NS


def run_table(release_ns=20.0, rise_ns=60.0, nb_at_release=0.45, nb_final=0.5, done_ns=150.0,
              bump_mv=0.0):
    """VDDA 0 until the clamp releases, then straight to VDD; NB steps 1 ns after the release."""
    time = np.linspace(0, START + 400 * NS, 40001)
    after = time - START - release_ns * NS
    vdda = np.clip(after / (rise_ns / 0.8 * NS), 0, 1) * SUPPLY
    bump = (time > START + 5 * NS) & (time < START + 6 * NS)
    vdda = vdda + np.where(bump, bump_mv * 1e-3, 0.0)
    cl = np.where(after < 0, SUPPLY, 0.0)
    nb = np.where(after < 1 * NS, nb_at_release, nb_final)
    done = np.where(time > START + done_ns * NS, SUPPLY, 0.0)
    return np.column_stack([time, vdda, nb, cl, done])


def test_figures_known():
    values = ramp_bench.figures(run_table(), SUPPLY)
    assert values["ramp_ns"] == pytest.approx(60.0, rel=1e-3)
    assert values["release_ns"] == pytest.approx(20.0, abs=0.05)
    assert values["done_ns"] == pytest.approx(150.0, abs=0.05)
    assert values["nb_release_fraction"] == pytest.approx(0.9, rel=1e-3)
    assert values["dip_mv"] == pytest.approx(0.0, abs=1e-6)
    # within 1 % of VDD from 99 % of the ramp, 20 + 75 * 0.99 ns after EN
    assert values["tready_ns"] == pytest.approx(20 + 75 * 0.99, abs=0.05)


def test_done_after_ready_known_and_signed():
    # t_ready is 20 + 74.25 ns after EN
    late = ramp_bench.figures(run_table(done_ns=150.0), SUPPLY)["done_after_ready_ns"]
    early = ramp_bench.figures(run_table(done_ns=60.0), SUPPLY)["done_after_ready_ns"]
    assert late == pytest.approx(150 - 94.25, abs=0.05)
    assert early == pytest.approx(60 - 94.25, abs=0.05)


def test_done_never_rising_fails():
    table = run_table()
    table[:, 4] = 0.0
    with pytest.raises(waveform.WaveformError):
        ramp_bench.figures(table, SUPPLY)


def test_ramp_twice_as_slow():
    fast = ramp_bench.figures(run_table(rise_ns=40.0), SUPPLY)["ramp_ns"]
    slow = ramp_bench.figures(run_table(rise_ns=80.0), SUPPLY)["ramp_ns"]
    assert slow == pytest.approx(2 * fast, rel=1e-3)


def test_bump_under_the_clamp_is_a_dip():
    assert ramp_bench.figures(run_table(bump_mv=3.0), SUPPLY)["dip_mv"] == pytest.approx(3.0, rel=1e-3)


def test_release_fraction_is_not_inverted():
    low = ramp_bench.figures(run_table(nb_at_release=0.25, nb_final=0.5), SUPPLY)
    high = ramp_bench.figures(run_table(nb_at_release=0.5, nb_final=0.25), SUPPLY)
    assert low["nb_release_fraction"] == pytest.approx(0.5)
    assert high["nb_release_fraction"] == pytest.approx(2.0)


def test_no_bias_fails():
    with pytest.raises(waveform.WaveformError):
        ramp_bench.figures(run_table(nb_final=0.0), SUPPLY)


def test_clamp_never_released_fails():
    table = run_table()
    table[:, 3] = SUPPLY
    with pytest.raises(waveform.WaveformError):
        ramp_bench.figures(table, SUPPLY)


def test_garbled_data_fails(tmp_path):
    (tmp_path / "ramp.data").write_text("0 0 0 0\n1e-9 x 0 0\n")
    with pytest.raises(waveform.WaveformError):
        waveform.read_table(tmp_path / "ramp.data", 4)


def test_done_twice_as_late():
    early = ramp_bench.figures(run_table(done_ns=120.0), SUPPLY)["done_ns"]
    late = ramp_bench.figures(run_table(done_ns=240.0), SUPPLY)["done_ns"]
    assert early == pytest.approx(120.0, abs=0.05)
    assert late == pytest.approx(2 * early, rel=1e-3)


def test_missing_done_edge_fails():
    with pytest.raises(waveform.WaveformError):
        ramp_bench.figures(run_table(done_ns=1000.0), SUPPLY)


def test_done_high_from_the_start_fails():
    table = run_table()
    table[:, 4] = SUPPLY
    with pytest.raises(waveform.WaveformError):
        ramp_bench.figures(table, SUPPLY)


def test_islew_from_the_corner_fit():
    fitted = ramp_bench.core_deck.fitted_islew
    assert fitted(200.0, "ss_cold") == pytest.approx(103.0 / (200.0 - 10.61))
    assert fitted(200.0, "ss_cold") > fitted(200.0, "tt")
    assert fitted(20.0, "unknown") == fitted(20.0, "tt")
