# =====================================================================
# waveform.py   Ramp, dip, settling and energy from transients
# =====================================================================
"""Measurements on sampled transient waveforms.

Every function takes time in seconds and the signal in SI units, checks
its input and raises WaveformError on anything it cannot measure, so a
bench never prints a figure from a broken run.
"""

from dataclasses import dataclass

import numpy as np


class WaveformError(ValueError):
    """A waveform that cannot give the figure asked for."""


@dataclass(frozen=True)
class Ramp:
    rise_s: float
    dip_v: float
    lowest_v: float
    ready_s: float


def checked(time, value, name="signal"):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.shape != time.shape:
        raise WaveformError(f"{name}: time and value must be one-dimensional and of equal length")
    if time.size < 3:
        raise WaveformError(f"{name}: needs at least three samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise WaveformError(f"{name}: holds a value that is not a finite number")
    if np.any(np.diff(time) <= 0):
        raise WaveformError(f"{name}: time must rise strictly")
    return time, value


def crossing(time, value, level, rising=True, start=None):
    """First time at or after `start` where value crosses level in the given direction."""
    time, value = checked(time, value)
    past = value >= level if rising else value <= level
    begin = 0 if start is None else int(np.searchsorted(time, start))
    if begin >= time.size - 1:
        raise WaveformError(f"start {start} lies at or after the end of the waveform")
    edges = np.flatnonzero(past[begin + 1:] & ~past[begin:-1])
    if edges.size == 0:
        raise WaveformError(f"the signal never crosses {level} after {time[begin]:.4g} s")
    index = begin + 1 + edges[0]
    t0, t1, v0, v1 = time[index - 1], time[index], value[index - 1], value[index]
    return float(t0 + (t1 - t0) * (level - v0) / (v1 - v0))


def rise(time, value, full_scale, start):
    """10 to 90 % time of full_scale, each crossing taken from `start` on."""
    return (crossing(time, value, 0.9 * full_scale, start=start)
            - crossing(time, value, 0.1 * full_scale, start=start))


def ramp(time, supply, start, full_scale, settle_fraction=0.01):
    """Ramp figures of a rail from `start` (the enable edge) on.

    rise_s is the 10 to 90 % time of full_scale, dip_v the largest fall
    below the running peak, lowest_v the lowest value, and ready_s the
    time from start after which the rail stays within settle_fraction of
    full_scale.
    """
    time, supply = checked(time, supply, "supply")
    if full_scale <= 0:
        raise WaveformError("full scale must be positive")
    window = time >= start
    if np.count_nonzero(window) < 3:
        raise WaveformError("the waveform ends before the enable edge")
    t, v = time[window], supply[window]

    rise_s = rise(t, v, full_scale, t[0])
    dip = float(np.max(np.maximum.accumulate(v) - v))
    outside = np.flatnonzero(np.abs(v - full_scale) > settle_fraction * full_scale)
    if outside.size == 0:
        ready = 0.0
    elif outside[-1] == v.size - 1:
        raise WaveformError("the rail has not settled by the end of the run")
    else:
        ready = float(t[outside[-1] + 1] - start)
    return Ramp(rise_s=float(rise_s), dip_v=dip, lowest_v=float(np.min(v)), ready_s=ready)


def energy(time, current, voltage, start, stop):
    """Energy drawn between start and stop; current flows out of the source's + terminal."""
    time, current = checked(time, current, "current")
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    samples = np.interp(grid, time, current)
    volts = np.broadcast_to(np.asarray(voltage, dtype=float), time.shape)
    power = samples * np.interp(grid, time, volts)
    return float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(grid)))


def read_table(path, columns):
    """Read an ngspice wrdata file written with wr_singlescale: time, then one column per vector."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveformError(f"cannot read {path}: {error}") from error
    if table.shape[1] != columns + 1:
        raise WaveformError(f"{path} has {table.shape[1]} columns, expected {columns + 1}")
    return table
