# =====================================================================
# keystats.py   Bias, neighbour correlation and distance of keys
# =====================================================================
"""Statistics over a set of 256-bit power-up keys.

A key is held as a 16 x 16 array of 0 and 1 indexed [row, column], so
bit row * 16 + column. Its file holds 16 lines of 16 characters, row 0
first and column 0 leftmost.

Correlations are pooled, so the pairs of every key enter one Pearson
coefficient. A difference in ones fraction between keys therefore adds
to both correlations.
"""

from dataclasses import dataclass
from itertools import combinations
from pathlib import Path

import numpy as np

ROWS = 16
COLUMNS = 16


class KeyStatsError(ValueError):
    """A key or a set of keys that cannot give the statistic asked for."""


@dataclass(frozen=True)
class Summary:
    ones_fractions: tuple
    row_correlation: float
    column_correlation: float
    mean_distance: float


# ---------------------------------------------------------------------
# Key files
# ---------------------------------------------------------------------

def parse(text, name="key"):
    lines = text.strip().splitlines()
    if len(lines) != ROWS:
        raise KeyStatsError(f"{name}: {len(lines)} lines, {ROWS} expected")
    rows = []
    for number, line in enumerate(lines):
        line = line.strip()
        if len(line) != COLUMNS:
            raise KeyStatsError(f"{name}: row {number} has {len(line)} bits, {COLUMNS} expected")
        if set(line) - {"0", "1"}:
            raise KeyStatsError(f"{name}: row {number} holds a character other than 0 and 1: {line!r}")
        rows.append([int(bit) for bit in line])
    return np.array(rows, dtype=np.int8)


def format_key(key):
    key = checked([key])[0]
    return "".join("".join(str(bit) for bit in row) + "\n" for row in key)


def load(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise KeyStatsError(f"cannot read {path}: {error}") from error
    return parse(text, str(path))


# ---------------------------------------------------------------------
# Statistics
# ---------------------------------------------------------------------

def checked(keys):
    """The keys as one (count, 16, 16) integer array of 0 and 1."""
    try:
        array = np.asarray(keys)
    except ValueError as error:
        raise KeyStatsError(f"keys of unequal shape: {error}") from error
    if array.size == 0:
        raise KeyStatsError("no keys")
    if array.ndim != 3 or array.shape[1:] != (ROWS, COLUMNS):
        raise KeyStatsError(f"keys of shape {array.shape[1:]}, ({ROWS}, {COLUMNS}) expected")
    if not np.all((array == 0) | (array == 1)):
        raise KeyStatsError("a key holds a value other than 0 and 1")
    return array.astype(np.int8)


def ones_fraction(key):
    return float(checked([key])[0].mean())


def pearson(first, second):
    x = np.asarray(first, dtype=float).ravel()
    y = np.asarray(second, dtype=float).ravel()
    if x.size != y.size or x.size < 2:
        raise KeyStatsError("correlation needs two equal sets of at least two values")
    x = x - x.mean()
    y = y - y.mean()
    scale = np.sqrt(np.sum(x * x) * np.sum(y * y))
    if scale == 0.0:
        raise KeyStatsError("a set of bits is constant, so its correlation is undefined")
    return float(np.sum(x * y) / scale)


def row_correlation(keys):
    """Each bit against its right neighbour, pooled over the keys."""
    array = checked(keys)
    return pearson(array[:, :, :-1], array[:, :, 1:])


def column_correlation(keys):
    """Each bit against the bit one row up, pooled over the keys."""
    array = checked(keys)
    return pearson(array[:, :-1, :], array[:, 1:, :])


def distance(first, second):
    """Fraction of the bits in which two keys differ."""
    pair = checked([first, second])
    return float(np.mean(pair[0] != pair[1]))


def mean_distance(keys):
    """Fractional Hamming distance averaged over every pair of keys."""
    array = checked(keys)
    if len(array) < 2:
        raise KeyStatsError("the distance between keys needs at least two keys")
    return float(np.mean([distance(a, b) for a, b in combinations(array, 2)]))


def summary(keys):
    array = checked(keys)
    return Summary(ones_fractions=tuple(float(key.mean()) for key in array),
                   row_correlation=row_correlation(array),
                   column_correlation=column_correlation(array),
                   mean_distance=mean_distance(array))


# ---------------------------------------------------------------------
# Reliability against an enrolled key
# ---------------------------------------------------------------------

@dataclass(frozen=True)
class Condition:
    name: str
    error_rates: tuple
    mean_error_rate: float
    worst_sample: str
    worst_error_rate: float


def flips(enrolled, key):
    """(row, column) of every bit that differs from the enrolled key."""
    pair = checked([enrolled, key])
    return [tuple(int(index) for index in cell) for cell in np.argwhere(pair[0] != pair[1])]


def condition(name, enrolled, keys):
    """Bit error rate of each sample's key against its own enrolled key.

    `enrolled` and `keys` map a sample's name to its key; both must
    hold the same samples. The worst sample is the one of highest
    error rate, the first in sample order on a tie.
    """
    if not keys:
        raise KeyStatsError(f"{name}: no keys")
    if set(keys) != set(enrolled):
        missing = sorted(set(enrolled) ^ set(keys))
        raise KeyStatsError(f"{name}: samples differ from the enrolment: {' '.join(str(sample) for sample in missing)}")
    samples = sorted(keys)
    rates = tuple(distance(enrolled[sample], keys[sample]) for sample in samples)
    worst = int(np.argmax(rates))
    return Condition(name=name, error_rates=rates, mean_error_rate=float(np.mean(rates)),
                     worst_sample=samples[worst], worst_error_rate=rates[worst])


def flipping_cells(enrolled, conditions):
    """Cells of each sample that differ from enrolment in any condition.

    `conditions` maps a condition's name to its {sample: key}. The
    result maps each sample to the sorted (row, column) of its cells.
    """
    cells = {sample: set() for sample in enrolled}
    for name, keys in conditions.items():
        condition(name, enrolled, keys)
        for sample, key in keys.items():
            cells[sample].update(flips(enrolled[sample], key))
    return {sample: sorted(found) for sample, found in cells.items()}
