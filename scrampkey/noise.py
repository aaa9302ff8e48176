# =====================================================================
# noise.py   Integrated noise, referral and pole of a latch
# =====================================================================
"""Noise of a cross-coupled pair at its symmetric point, and the share
of cells that it leaves undecided.

Densities are amplitude spectral densities (unit per root hertz) on a
rising frequency grid in hertz. Between two grid points a density
squared is taken as a power law, which is exact for white, 1/f and
single-pole roll-off segments and needs no fine grid.

At the symmetric point a latch has one positive real pole. An AC or
noise analysis there shows it as its mirror, a roll-off at the same
frequency, so the pole is read from the gain curve like a stable one.
"""

import math

import numpy as np

SYMMETRY_TOLERANCE_V = 1e-6
HALF_POWER = 1.0 / math.sqrt(2.0)
PLATEAU_TOLERANCE = 0.02


class NoiseError(ValueError):
    """Input that cannot give a noise figure."""


# ---------------------------------------------------------------------
# Input checks
# ---------------------------------------------------------------------

def _spectrum(frequency, value, name):
    frequency = np.asarray(frequency, dtype=float)
    value = np.asarray(value, dtype=float)
    if frequency.ndim != 1 or value.shape != frequency.shape:
        raise NoiseError(f"{name}: frequency and value must be one-dimensional and of equal length")
    if frequency.size < 2:
        raise NoiseError(f"{name}: needs at least two frequencies")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(value))):
        raise NoiseError(f"{name}: holds a value that is not a finite number")
    if frequency[0] <= 0.0 or np.any(np.diff(frequency) <= 0.0):
        raise NoiseError(f"{name}: frequencies must be positive and rise strictly")
    if np.any(value <= 0.0):
        raise NoiseError(f"{name}: holds a zero or negative magnitude")
    return frequency, value


def read_table(path, columns):
    """Rows of a whitespace table written by ngspice's wrdata with one
    scale column, as an array of `columns` columns."""
    try:
        text = open(path).read()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns:
            raise NoiseError(f"{path}:{number}: {len(fields)} fields, {columns} expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise NoiseError(f"{path}:{number}: not a number: {line.strip()}") from None
    if len(rows) < 2:
        raise NoiseError(f"{path}: fewer than two rows")
    return np.array(rows)


# ---------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------

def check_symmetric(q, qb, tolerance=SYMMETRY_TOLERANCE_V):
    """Raise unless the operating point has Q and QB within `tolerance`."""
    q, qb = float(q), float(qb)
    if not (math.isfinite(q) and math.isfinite(qb)):
        raise NoiseError(f"operating point is not finite (Q {q}, QB {qb})")
    split = q - qb
    if abs(split) >= tolerance:
        raise NoiseError(f"operating point is not symmetric: Q - QB = {split * 1e6:+.3f} uV,"
                         f" limit {tolerance * 1e6:.3f} uV")
    return split


def refer(frequency, density, gain):
    """Density at the output divided by the magnitude of the gain from
    the input to the output, both on one frequency grid."""
    frequency, density = _spectrum(frequency, density, "output density")
    _, magnitude = _spectrum(frequency, np.abs(np.asarray(gain, dtype=float)), "gain")
    return density / magnitude


def pole_frequency(frequency, gain):
    """Frequency at which the gain magnitude falls to 1/sqrt(2) of its
    low-frequency plateau, interpolated on log scales."""
    frequency, magnitude = _spectrum(frequency, np.abs(np.asarray(gain, dtype=float)), "gain")
    plateau = magnitude[0]
    if abs(magnitude[1] / plateau - 1.0) > PLATEAU_TOLERANCE:
        raise NoiseError("gain has no flat plateau at the lowest frequencies"
                         f" ({magnitude[0]:.4g} then {magnitude[1]:.4g})")
    level = HALF_POWER * plateau
    below = np.nonzero(magnitude < level)[0]
    if below.size == 0:
        raise NoiseError(f"gain does not fall to {HALF_POWER:.3f} of its plateau by {frequency[-1]:.4g} Hz")
    index = below[0]
    low, high = np.log(frequency[index - 1:index + 1]), np.log(magnitude[index - 1:index + 1])
    share = (math.log(level) - high[0]) / (high[1] - high[0])
    return float(math.exp(low[0] + share * (low[1] - low[0])))


def integrate(frequency, density, upper):
    """Root of the density squared integrated from the lowest frequency
    of the grid to `upper`, with the power taken as a power law of
    frequency between grid points."""
    frequency, density = _spectrum(frequency, density, "density")
    if not (frequency[0] < upper <= frequency[-1]):
        raise NoiseError(f"upper limit {upper:.4g} Hz lies outside the grid"
                         f" {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    power = density ** 2
    total = 0.0
    for index in range(frequency.size - 1):
        start, end = frequency[index], frequency[index + 1]
        if start >= upper:
            break
        slope = math.log(power[index + 1] / power[index]) / math.log(end / start)
        stop = min(end, upper)
        if abs(slope + 1.0) < 1e-9:
            total += power[index] * start * math.log(stop / start)
        else:
            total += power[index] * start / (slope + 1.0) * ((stop / start) ** (slope + 1.0) - 1.0)
    return math.sqrt(total)


def spread(values):
    """Sample sigma of offsets, with a check that their mean lies within
    four standard errors of zero."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 10:
        raise NoiseError("spread needs at least ten offsets")
    if not np.all(np.isfinite(values)):
        raise NoiseError("an offset is not a finite number")
    sigma = float(np.std(values, ddof=1))
    mean = float(np.mean(values))
    if sigma <= 0.0:
        raise NoiseError("offsets do not vary, so mismatch does not act")
    if abs(mean) > 4.0 * sigma / math.sqrt(values.size):
        raise NoiseError(f"offset mean {mean:.4g} is not near zero against sigma {sigma:.4g}"
                         f" ({values.size} cells)")
    return sigma, mean


def undecided_pct(noise, sigma, multiple=3.0):
    """Percent of a normal offset spread that lies within `multiple`
    times the noise of zero."""
    if not (noise > 0.0 and sigma > 0.0 and math.isfinite(noise) and math.isfinite(sigma)):
        raise NoiseError(f"noise {noise} and sigma {sigma} must be positive and finite")
    return 100.0 * math.erf(multiple * noise / (sigma * math.sqrt(2.0)))
