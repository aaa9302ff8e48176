# =====================================================================
# test_waveform.py   Ramp, dip and energy on known signals
# =====================================================================

import numpy as np
import pytest

from scrampkey import waveform

NS = 1e-9


def linear_ramp(rise_ns=60.0, start_ns=10.0, delay_ns=5.0, full=1.8, stop_ns=600.0):
    """Rail at 0 until start + delay, then a straight ramp of 0 to 100 % in rise/0.8."""
    time = np.linspace(0.0, stop_ns * NS, 60001)
    full_time = rise_ns / 0.8 * NS
    begin = (start_ns + delay_ns) * NS
    value = np.clip((time - begin) / full_time, 0.0, 1.0) * full
    return time, value


# known answers

def test_ramp_of_a_straight_line():
    time, value = linear_ramp(rise_ns=60.0)
    result = waveform.ramp(time, value, start=10 * NS, full_scale=1.8)
    assert result.rise_s == pytest.approx(60 * NS, rel=1e-3)
    assert result.dip_v == pytest.approx(0.0, abs=1e-12)
    assert result.lowest_v == pytest.approx(0.0, abs=1e-12)
    # 99 % of full scale is reached 5 ns + 0.99 * 75 ns after the start
    assert result.ready_s == pytest.approx((5 + 0.99 * 75) * NS, rel=1e-3)


def test_ramp_twice_as_slow_reads_twice_as_long():
    fast = waveform.ramp(*linear_ramp(rise_ns=40.0), start=10 * NS, full_scale=1.8)
    slow = waveform.ramp(*linear_ramp(rise_ns=80.0), start=10 * NS, full_scale=1.8)
    assert slow.rise_s == pytest.approx(2 * fast.rise_s, rel=1e-3)


def test_dip_and_kick_below_ground():
    time, value = linear_ramp()
    value = value.copy()
    value[(time > 12 * NS) & (time < 14 * NS)] = -0.05
    value[(time > 40 * NS) & (time < 41 * NS)] -= 0.003
    result = waveform.ramp(time, value, start=10 * NS, full_scale=1.8)
    assert result.lowest_v == pytest.approx(-0.05, abs=1e-9)
    assert result.dip_v == pytest.approx(0.05, abs=1e-6)


def test_dip_sign_is_a_fall_not_a_rise():
    time, value = linear_ramp()
    bump = value.copy()
    bump[(time > 40 * NS) & (time < 41 * NS)] += 0.01
    result = waveform.ramp(time, bump, start=10 * NS, full_scale=1.8)
    # the bump rises 10 mV, then falls back 10 mV below the running peak
    assert result.dip_v == pytest.approx(0.01, abs=2e-3)
    assert result.dip_v > 0


def test_crossing_directions():
    time = np.linspace(0, 10, 1001)
    value = np.sin(time)
    assert waveform.crossing(time, value, 0.5) == pytest.approx(np.arcsin(0.5), abs=1e-4)
    assert waveform.crossing(time, value, 0.5, rising=False) == pytest.approx(np.pi - np.arcsin(0.5), abs=1e-4)


def test_energy_of_a_constant_current():
    time = np.linspace(0, 1e-6, 1001)
    current = np.full_like(time, 10e-6)
    joules = waveform.energy(time, current, 1.8, start=0.1e-6, stop=0.6e-6)
    assert joules == pytest.approx(10e-6 * 1.8 * 0.5e-6, rel=1e-9)


def test_energy_window_order_matters():
    time = np.linspace(0, 1e-6, 1001)
    current = np.where(time < 0.5e-6, 1e-6, 3e-6)
    early = waveform.energy(time, current, 1.0, start=0.0, stop=0.4e-6)
    late = waveform.energy(time, current, 1.0, start=0.6e-6, stop=1.0e-6)
    assert late == pytest.approx(3 * early, rel=1e-6)


# missing or garbled input

def test_unsettled_rail_fails():
    time, value = linear_ramp(rise_ns=60.0, stop_ns=70.0)
    with pytest.raises(waveform.WaveformError):
        waveform.ramp(time, value, start=10 * NS, full_scale=1.8)


def test_rail_that_never_rises_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(waveform.WaveformError):
        waveform.ramp(time, np.zeros_like(time), start=0.0, full_scale=1.8)


def test_nan_fails():
    time, value = linear_ramp()
    value = value.copy()
    value[5] = np.nan
    with pytest.raises(waveform.WaveformError):
        waveform.ramp(time, value, start=10 * NS, full_scale=1.8)


def test_time_running_backwards_fails():
    time, value = linear_ramp()
    with pytest.raises(waveform.WaveformError):
        waveform.ramp(time[::-1], value, start=10 * NS, full_scale=1.8)


def test_energy_window_outside_run_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(waveform.WaveformError):
        waveform.energy(time, np.ones_like(time), 1.8, start=0.5e-6, stop=2e-6)


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(waveform.WaveformError):
        waveform.read_table(tmp_path / "absent.data", 1)
    path = tmp_path / "bad.data"
    path.write_text("0 1 2\n1 x 3\n")
    with pytest.raises(waveform.WaveformError):
        waveform.read_table(path, 2)
    path.write_text("0 1 2\n1 2 3\n")
    with pytest.raises(waveform.WaveformError):
        waveform.read_table(path, 1)


def test_rise_of_a_straight_line():
    time, value = linear_ramp(rise_ns=60.0)
    assert waveform.rise(time, value, 1.8, 10 * NS) == pytest.approx(60 * NS, rel=1e-3)


def test_rise_that_never_reaches_90_percent_fails():
    time, value = linear_ramp()
    with pytest.raises(waveform.WaveformError):
        waveform.rise(time, 0.5 * value, 1.8, 10 * NS)
