# =====================================================================
# readout.py   Words, errors and differing bits from Q waveforms
# =====================================================================
"""Sample the macro's Q outputs and compare words.

A bit reads 1 above 70 % of the supply and 0 below 30 %. A level in
between is undecided and counts as wrong against any expectation. A
cell whose Q - QB is under 0.2 V at the first access has not decided.
"""

import numpy as np

HIGH_FRACTION = 0.7
LOW_FRACTION = 0.3
UNDECIDED_V = 0.2


class ReadoutError(ValueError):
    """Q waveforms that cannot be sampled."""


def sample_bits(time, outputs, instants, supply):
    """Bits at each instant: an array of shape (instants, outputs) of 1, 0 or -1 (undecided)."""
    time = np.asarray(time, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if outputs.ndim != 2 or outputs.shape[0] != time.size:
        raise ReadoutError("outputs must have one row per time point")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(outputs))):
        raise ReadoutError("a waveform holds a value that is not a finite number")
    if np.any(np.diff(time) <= 0):
        raise ReadoutError("time must rise strictly")
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise ReadoutError("a sample instant lies outside the run")
    levels = np.column_stack([np.interp(instants, time, column) for column in outputs.T])
    bits = np.full(levels.shape, -1, dtype=int)
    bits[levels >= HIGH_FRACTION * supply] = 1
    bits[levels <= LOW_FRACTION * supply] = 0
    return bits


def word_bits(word, width):
    return np.array([(word >> bit) & 1 for bit in range(width)], dtype=int)


def bit_errors(bits, expected_words):
    """Wrong or undecided bits against the expected words, one row of bits per word."""
    bits = np.asarray(bits, dtype=int)
    if bits.shape[0] != len(expected_words):
        raise ReadoutError(f"{bits.shape[0]} sampled words against {len(expected_words)} expected")
    expected = np.array([word_bits(word, bits.shape[1]) for word in expected_words]).reshape(bits.shape)
    return int(np.count_nonzero(bits != expected))


def differing_bits(first, second):
    """Bits that differ between two readouts; an undecided bit in either differs."""
    first = np.asarray(first, dtype=int)
    second = np.asarray(second, dtype=int)
    if first.shape != second.shape:
        raise ReadoutError(f"readouts of shapes {first.shape} and {second.shape}")
    return int(np.count_nonzero((first != second) | (first < 0) | (second < 0)))


def ones_fraction(bits):
    bits = np.asarray(bits, dtype=int)
    if bits.size == 0:
        raise ReadoutError("no bits")
    return float(np.count_nonzero(bits == 1)) / bits.size


def read_cell_states(path, cells):
    """Q - QB of every cell from a deck's two-column file of cell index and volts."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ReadoutError(f"cannot read {path}: {error}") from error
    if table.shape != (cells, 2):
        raise ReadoutError(f"{path} holds a table of shape {table.shape}, expected ({cells}, 2)")
    if not np.all(np.isfinite(table)):
        raise ReadoutError(f"{path} holds a value that is not a finite number")
    if not np.array_equal(table[:, 0], np.arange(cells)):
        raise ReadoutError(f"{path} does not list the cells 0 to {cells - 1} in order")
    return table[:, 1]


def undecided_cells(states, threshold=UNDECIDED_V):
    """Number of cells with |Q - QB| under threshold, and the smallest |Q - QB| in volts."""
    states = np.asarray(states, dtype=float)
    if states.ndim != 1 or states.size == 0:
        raise ReadoutError("no cell states")
    if not np.all(np.isfinite(states)):
        raise ReadoutError("a cell state is not a finite number")
    split = np.abs(states)
    return int(np.count_nonzero(split < threshold)), float(np.min(split))
