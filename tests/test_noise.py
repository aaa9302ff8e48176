# =====================================================================
# test_noise.py   Noise integration, referral and symmetry check
# =====================================================================

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from scrampkey import noise

CASES = Path(__file__).resolve().parent / "cases"
BOLTZMANN = 1.380649e-23
KELVIN = 300.15


def simulate(tmp_path, name):
    """Run a noise deck of tests/cases and return its frequency, output and input densities."""
    shutil.copy(CASES / f"{name}.sp", tmp_path)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=tmp_path, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    table = noise.read_table(tmp_path / f"{name}.data", 3)
    return table[:, 0], table[:, 1], table[:, 2]


# ---------------------------------------------------------------------
# Integration
# ---------------------------------------------------------------------

def test_rc_integrates_to_kt_over_c(tmp_path):
    frequency, output, _ = simulate(tmp_path, "rc_noise")
    expected = math.sqrt(BOLTZMANN * KELVIN / 1e-12)
    assert noise.integrate(frequency, output, frequency[-1]) == pytest.approx(expected, rel=0.01)


def test_single_pole_white_density():
    frequency = np.logspace(0, 12, 241)
    corner = 1e6
    density = 1e-8 / np.sqrt(1.0 + (frequency / corner) ** 2)
    expected = 1e-8 * math.sqrt(math.pi / 2.0 * corner)
    assert noise.integrate(frequency, density, frequency[-1]) == pytest.approx(expected, rel=0.002)


def test_flicker_density_on_a_coarse_grid():
    frequency = np.logspace(0, 6, 7)
    density = np.sqrt(1e-12 / frequency)
    expected = math.sqrt(1e-12 * math.log(1e5))
    assert noise.integrate(frequency, density, 1e5) == pytest.approx(expected, rel=1e-9)


def test_upper_limit_inside_a_segment():
    frequency = np.array([1.0, 1e3, 1e6])
    density = np.full(3, 2e-9)
    assert noise.integrate(frequency, density, 2.5e5) == pytest.approx(2e-9 * math.sqrt(2.5e5 - 1.0))


def test_upper_limit_off_the_grid_fails():
    frequency = np.logspace(0, 3, 4)
    with pytest.raises(noise.NoiseError):
        noise.integrate(frequency, np.ones(4), 1e4)


# ---------------------------------------------------------------------
# Referral and pole
# ---------------------------------------------------------------------

def test_stage_refers_to_its_source_resistor(tmp_path):
    frequency, output, input_density = simulate(tmp_path, "stage_noise")
    gain = output / input_density
    assert gain[0] == pytest.approx(20.0, rel=1e-3)
    assert noise.pole_frequency(frequency, gain) == pytest.approx(1e6, rel=0.01)
    referred = noise.refer(frequency, output, gain)
    assert referred[0] == pytest.approx(math.sqrt(4.0 * BOLTZMANN * KELVIN * 1e6), rel=0.01)
    expected = math.sqrt(4.0 * BOLTZMANN * KELVIN * 1e6 * (2.5e5 - 1.0))
    assert noise.integrate(frequency, referred, 2.5e5) == pytest.approx(expected, rel=0.01)


def test_referral_ignores_the_sign_of_the_gain():
    frequency = np.logspace(0, 3, 4)
    output = np.full(4, 6e-8)
    assert noise.refer(frequency, output, np.full(4, -3.0)) == pytest.approx(np.full(4, 2e-8))
    assert noise.refer(frequency, output, np.full(4, 3.0)) == pytest.approx(np.full(4, 2e-8))


def test_pole_of_a_mirrored_first_order_gain():
    frequency = np.logspace(0, 10, 201)
    for corner in (3e5, 4e7):
        gain = 5e5 / np.abs(1j * frequency / corner - 1.0)
        assert noise.pole_frequency(frequency, gain) == pytest.approx(corner, rel=0.01)


def test_gain_without_plateau_or_roll_off_fails():
    frequency = np.logspace(0, 6, 61)
    with pytest.raises(noise.NoiseError):
        noise.pole_frequency(frequency, 1e3 / frequency)
    with pytest.raises(noise.NoiseError):
        noise.pole_frequency(frequency, np.full(61, 10.0))


# ---------------------------------------------------------------------
# Symmetric point
# ---------------------------------------------------------------------

def test_symmetric_point_passes():
    assert noise.check_symmetric(0.5600004, 0.5600000) == pytest.approx(4e-7)
    assert noise.check_symmetric(0.5600000, 0.5600004) == pytest.approx(-4e-7)


@pytest.mark.parametrize("q, qb", [(0.560002, 0.560000), (0.560000, 0.560002), (1.2, 0.0),
                                   (float("nan"), 0.5)])
def test_asymmetric_point_fails(q, qb):
    with pytest.raises(noise.NoiseError):
        noise.check_symmetric(q, qb)


# ---------------------------------------------------------------------
# Spread and share
# ---------------------------------------------------------------------

def test_spread_of_a_known_sample():
    values = np.random.default_rng(5).normal(0.0, 60.0, 4000)
    sigma, mean = noise.spread(values)
    assert sigma == pytest.approx(60.0, rel=0.03)
    assert abs(mean) < 3.0


def test_spread_with_a_shifted_mean_fails():
    values = np.random.default_rng(5).normal(30.0, 60.0, 200)
    with pytest.raises(noise.NoiseError):
        noise.spread(values)


def test_spread_without_mismatch_fails():
    with pytest.raises(noise.NoiseError):
        noise.spread(np.zeros(200))


def test_undecided_share():
    assert noise.undecided_pct(20.0, 60.0) == pytest.approx(100.0 * math.erf(1.0 / math.sqrt(2.0)))
    assert noise.undecided_pct(2.0, 60.0) == pytest.approx(7.966, abs=0.01)
    assert noise.undecided_pct(60.0, 2.0) > 99.9
    with pytest.raises(noise.NoiseError):
        noise.undecided_pct(0.0, 60.0)


# ---------------------------------------------------------------------
# Missing and garbled input
# ---------------------------------------------------------------------

def test_missing_table_fails(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_table(tmp_path / "absent.data", 3)


@pytest.mark.parametrize("name", ["garbled_noise.data", "short_row_noise.data"])
def test_garbled_table_fails(name):
    with pytest.raises(noise.NoiseError):
        noise.read_table(CASES / name, 3)


@pytest.mark.parametrize("density", [[1e-8, float("nan"), 1e-8], [1e-8, 0.0, 1e-8], [1e-8, 1e-8]])
def test_silent_or_broken_devices_fail(density):
    with pytest.raises(noise.NoiseError):
        noise.integrate([1.0, 10.0, 100.0], density, 50.0)
