# =====================================================================
# psnm.py   PSNM_ratio and PSNM_noise from butterfly curves
# =====================================================================
"""Noise margins of a cross-coupled pair through its four critical points.

The method follows Masoumian et al., "Modeling Static Noise Margin for
FinFET based SRAM PUFs" (IEEE ETS 2020), Section III, equations (1) to
(4). Each inverter's transfer curve has two critical points where its
slope equals k (-1 for planar devices). With the first inverter's points
A = (V_IL, V_OH), C = (V_IH, V_OL) and the second one's B = (V'_OL, V'_IH),
D = (V'_OH, V'_IL):

    NM  = min(V_OH - V'_IH, V_IL - V'_OL)
    NM' = min(V'_OH - V_IH, V'_IL - V_OL)
    PSNM_ratio = NM / NM'
    PSNM_noise = min(NM, NM')

A curve is given as its input sweep and its output, both in volts.
"""

import math
from dataclasses import dataclass

import numpy as np

CRITICAL_SLOPE = -1.0
MIN_POINTS = 21


class CurveError(ValueError):
    """A transfer curve that cannot give critical points."""


@dataclass(frozen=True)
class CriticalPoints:
    input_low: float
    output_high: float
    input_high: float
    output_low: float


@dataclass(frozen=True)
class Margins:
    nm: float
    nm_complement: float

    @property
    def ratio(self):
        return self.nm / self.nm_complement

    @property
    def noise(self):
        return min(self.nm, self.nm_complement)


def _checked(sweep, output):
    sweep = np.asarray(sweep, dtype=float)
    output = np.asarray(output, dtype=float)
    if sweep.ndim != 1 or output.shape != sweep.shape:
        raise CurveError("sweep and output must be one-dimensional and of equal length")
    if sweep.size < MIN_POINTS:
        raise CurveError(f"a curve needs at least {MIN_POINTS} points, got {sweep.size}")
    if not (np.all(np.isfinite(sweep)) and np.all(np.isfinite(output))):
        raise CurveError("a curve holds a value that is not a finite number")
    if np.any(np.diff(sweep) <= 0):
        raise CurveError("the sweep must rise strictly")
    if output[0] <= output[-1]:
        raise CurveError("the output must fall across the sweep, as an inverter's does")
    return sweep, output


def _crossing(x, y, index):
    """Linear interpolation of x where y passes zero between index and index + 1."""
    y0, y1 = y[index], y[index + 1]
    return x[index] + (x[index + 1] - x[index]) * y0 / (y0 - y1)


def critical_points(sweep, output, slope=CRITICAL_SLOPE):
    """The two points of one inverter's curve whose slope equals `slope`."""
    sweep, output = _checked(sweep, output)
    middle = 0.5 * (sweep[1:] + sweep[:-1])
    gain = np.diff(output) / np.diff(sweep)
    excess = gain - slope
    steep = np.flatnonzero(excess < 0)
    if steep.size == 0:
        raise CurveError(f"the curve never gets steeper than slope {slope}")
    first, last = steep[0], steep[-1]
    if first == 0 or last == gain.size - 1:
        raise CurveError("the steep part of the curve reaches the end of the sweep")

    input_low = _crossing(middle, excess, first - 1)
    input_high = _crossing(middle, excess, last)
    return CriticalPoints(
        input_low=float(input_low),
        output_high=float(np.interp(input_low, sweep, output)),
        input_high=float(input_high),
        output_low=float(np.interp(input_high, sweep, output)),
    )


def margins(first, second, slope=CRITICAL_SLOPE):
    """NM and NM' of a pair; first and second are (sweep, output) of each inverter."""
    a = critical_points(*first, slope=slope)
    b = critical_points(*second, slope=slope)
    nm = min(a.output_high - b.input_high, a.input_low - b.output_low)
    nm_complement = min(b.output_high - a.input_high, b.input_low - a.output_low)
    if nm <= 0 or nm_complement <= 0 or not math.isfinite(nm + nm_complement):
        raise CurveError(f"the butterfly has no eye (NM {nm:.4f} V, NM' {nm_complement:.4f} V)")
    return Margins(nm=nm, nm_complement=nm_complement)


def read_curve(path):
    """Read an ngspice wrdata file of one DC sweep: sweep in column 0, output in column 1."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise CurveError(f"cannot read {path}: {error}") from error
    if table.shape[1] < 2:
        raise CurveError(f"{path} has {table.shape[1]} column(s), needs two")
    return table[:, 0], table[:, 1]
