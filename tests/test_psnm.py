# =====================================================================
# test_psnm.py   PSNM measurement against analytic inverters
# =====================================================================

import math

import numpy as np
import pytest

from scrampkey import psnm

SUPPLY = 1.8
GAIN = 12.0


def inverter(midpoint, supply=SUPPLY, gain=GAIN, points=1801):
    sweep = np.linspace(0.0, supply, points)
    return sweep, 0.5 * supply * (1.0 - np.tanh(gain * (sweep - midpoint)))


def exact_points(midpoint, supply=SUPPLY, gain=GAIN):
    """Unity-gain points of the tanh inverter in closed form."""
    offset = math.acosh(math.sqrt(supply * gain / 2.0))
    return psnm.CriticalPoints(
        input_low=midpoint - offset / gain,
        output_high=0.5 * supply * (1.0 + math.tanh(offset)),
        input_high=midpoint + offset / gain,
        output_low=0.5 * supply * (1.0 - math.tanh(offset)),
    )


def exact_margins(first_midpoint, second_midpoint, supply=SUPPLY):
    a = exact_points(first_midpoint, supply)
    b = exact_points(second_midpoint, supply)
    nm = min(a.output_high - b.input_high, a.input_low - b.output_low)
    nm_complement = min(b.output_high - a.input_high, b.input_low - a.output_low)
    return nm, nm_complement


# known eyes

def test_critical_points_match_closed_form():
    found = psnm.critical_points(*inverter(0.85))
    exact = exact_points(0.85)
    for name in ("input_low", "output_high", "input_high", "output_low"):
        assert getattr(found, name) == pytest.approx(getattr(exact, name), abs=1e-3)


def test_symmetric_pair_has_equal_eyes():
    result = psnm.margins(inverter(0.9), inverter(0.9))
    assert result.ratio == pytest.approx(1.0, abs=1e-3)
    nm, _ = exact_margins(0.9, 0.9)
    assert result.noise == pytest.approx(nm, abs=1e-3)


def test_skewed_pair_matches_closed_form():
    result = psnm.margins(inverter(0.80), inverter(1.00))
    nm, nm_complement = exact_margins(0.80, 1.00)
    assert nm != pytest.approx(nm_complement, abs=0.05)
    assert result.nm == pytest.approx(nm, abs=1e-3)
    assert result.nm_complement == pytest.approx(nm_complement, abs=1e-3)
    assert result.ratio == pytest.approx(nm / nm_complement, rel=5e-3)
    assert result.noise == pytest.approx(min(nm, nm_complement), abs=1e-3)


def test_half_supply_halves_the_margin():
    full = psnm.margins(inverter(0.9), inverter(0.9)).noise
    half = psnm.margins(inverter(0.45, supply=0.9, gain=2 * GAIN),
                        inverter(0.45, supply=0.9, gain=2 * GAIN)).noise
    assert half == pytest.approx(full / 2.0, rel=0.01)


# both orders of the worst

def test_swapped_curves_swap_the_eyes():
    forward = psnm.margins(inverter(0.80), inverter(1.00))
    backward = psnm.margins(inverter(1.00), inverter(0.80))
    assert backward.nm == pytest.approx(forward.nm_complement, abs=1e-6)
    assert backward.nm_complement == pytest.approx(forward.nm, abs=1e-6)
    assert backward.ratio == pytest.approx(1.0 / forward.ratio, rel=1e-6)
    assert backward.noise == pytest.approx(forward.noise, abs=1e-6)
    assert forward.ratio < 1.0 < backward.ratio


def test_noise_picks_the_smaller_eye_either_way():
    low = psnm.margins(inverter(0.75), inverter(0.95))
    high = psnm.margins(inverter(0.95), inverter(0.75))
    assert low.noise == pytest.approx(min(low.nm, low.nm_complement))
    assert high.noise == pytest.approx(min(high.nm, high.nm_complement))
    assert low.nm < low.nm_complement
    assert high.nm > high.nm_complement


# missing or garbled input

def test_nan_in_curve_fails():
    sweep, output = inverter(0.9)
    output[100] = np.nan
    with pytest.raises(psnm.CurveError):
        psnm.critical_points(sweep, output)


def test_rising_curve_fails():
    sweep, output = inverter(0.9)
    with pytest.raises(psnm.CurveError):
        psnm.critical_points(sweep, output[::-1])


def test_short_curve_fails():
    sweep, output = inverter(0.9, points=10)
    with pytest.raises(psnm.CurveError):
        psnm.critical_points(sweep, output)


def test_flat_curve_fails():
    sweep = np.linspace(0.0, SUPPLY, 201)
    with pytest.raises(psnm.CurveError):
        psnm.critical_points(sweep, SUPPLY - 0.5 * sweep)


def test_closed_eye_fails():
    with pytest.raises(psnm.CurveError):
        psnm.margins(inverter(0.4, gain=4.0), inverter(1.4, gain=4.0))


def test_missing_file_fails(tmp_path):
    with pytest.raises(psnm.CurveError):
        psnm.read_curve(tmp_path / "absent.data")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "curve.data"
    path.write_text("0.0 1.8\n0.1 abc\n")
    with pytest.raises(psnm.CurveError):
        psnm.read_curve(path)


def test_one_column_file_fails(tmp_path):
    path = tmp_path / "curve.data"
    path.write_text("0.0\n0.1\n")
    with pytest.raises(psnm.CurveError):
        psnm.read_curve(path)
