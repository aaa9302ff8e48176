# =====================================================================
# test_readout.py   Word sampling and comparison
# =====================================================================

import numpy as np
import pytest

from scrampkey import readout, stimulus

SUPPLY = 1.8


def square_outputs(words, width=8, period=20e-9, points_per_word=40):
    """Q waveforms holding each word for one period, with clean levels."""
    time = np.arange(len(words) * points_per_word) * period / points_per_word
    outputs = np.zeros((time.size, width))
    for index, word in enumerate(words):
        rows = slice(index * points_per_word, (index + 1) * points_per_word)
        outputs[rows] = readout.word_bits(word, width) * SUPPLY
    instants = (np.arange(len(words)) + 0.5) * period
    return time, outputs, instants


# known answers

def test_words_read_back_exactly():
    words = [0x00, 0xFF, 0xA5, 0x3C]
    time, outputs, instants = square_outputs(words)
    bits = readout.sample_bits(time, outputs, instants, SUPPLY)
    assert readout.bit_errors(bits, words) == 0
    assert readout.bit_errors(bits, [0x01, 0xFF, 0xA5, 0x3C]) == 1
    assert readout.bit_errors(bits, [0xFF, 0x00, 0x5A, 0xC3]) == 32


def test_bit_order_is_lsb_first():
    time, outputs, instants = square_outputs([0x01])
    bits = readout.sample_bits(time, outputs, instants, SUPPLY)
    assert list(bits[0]) == [1, 0, 0, 0, 0, 0, 0, 0]


def test_half_supply_threshold_is_not_a_one():
    time, outputs, instants = square_outputs([0xFF])
    bits = readout.sample_bits(time, outputs * 0.5, instants, SUPPLY)
    assert np.all(bits == -1)
    assert readout.bit_errors(bits, [0xFF]) == 8
    assert readout.bit_errors(bits, [0x00]) == 8


def test_differing_bits_both_orders():
    first = np.array([[1, 0, 1, 1], [0, 0, 0, 0]])
    second = np.array([[1, 1, 1, 1], [0, 0, 1, -1]])
    assert readout.differing_bits(first, second) == 3
    assert readout.differing_bits(second, first) == 3
    assert readout.differing_bits(first, first) == 0


def test_ones_fraction():
    assert readout.ones_fraction([[1, 0, 0, 0]]) == pytest.approx(0.25)
    assert readout.ones_fraction([[1, 1, 1, 0]]) == pytest.approx(0.75)


def write_states(path, states):
    np.savetxt(path, np.column_stack([np.arange(len(states)), states]))


def test_undecided_cells_known():
    states = np.full(256, 1.79)
    states[1::2] *= -1
    states[[5, 40, 200]] = [0.15, -0.199, 0.031]
    states[77] = -0.2
    assert readout.undecided_cells(states) == (3, pytest.approx(0.031))


def test_smallest_split_either_sign_and_order():
    assert readout.undecided_cells([-0.063, 0.5]) == (1, pytest.approx(0.063))
    assert readout.undecided_cells([0.5, -0.063]) == (1, pytest.approx(0.063))
    assert readout.undecided_cells([0.003, -0.063]) == (2, pytest.approx(0.003))
    assert readout.undecided_cells([-0.063, 0.003]) == (2, pytest.approx(0.003))


def test_cell_states_read_back(tmp_path):
    states = np.linspace(-1.8, 1.7, 256)
    write_states(tmp_path / "cells.data", states)
    assert np.allclose(readout.read_cell_states(tmp_path / "cells.data", 256), states)


# missing or garbled input

@pytest.mark.parametrize("text", ["", "0 0.1\n1 x\n", "0 0.1\n1 nan\n", "0 0.1\n0 0.2\n",
                                  "0 0.1 0.3\n1 0.2 0.4\n", "0 0.1\n"])
def test_garbled_cell_states_fail(tmp_path, text):
    (tmp_path / "cells.data").write_text(text)
    with pytest.raises(readout.ReadoutError):
        readout.read_cell_states(tmp_path / "cells.data", 2)


def test_missing_cell_states_fail(tmp_path):
    with pytest.raises(readout.ReadoutError):
        readout.read_cell_states(tmp_path / "cells.data", 256)
    with pytest.raises(readout.ReadoutError):
        readout.undecided_cells([])
    with pytest.raises(readout.ReadoutError):
        readout.undecided_cells([0.5, np.nan])


def test_sample_outside_run_fails():
    time, outputs, _ = square_outputs([0xFF])
    with pytest.raises(readout.ReadoutError):
        readout.sample_bits(time, outputs, [1e-6], SUPPLY)


def test_nan_fails():
    time, outputs, instants = square_outputs([0xFF])
    outputs[3, 2] = np.nan
    with pytest.raises(readout.ReadoutError):
        readout.sample_bits(time, outputs, instants, SUPPLY)


def test_word_count_mismatch_fails():
    with pytest.raises(readout.ReadoutError):
        readout.bit_errors(np.zeros((2, 8), dtype=int), [0])
    with pytest.raises(readout.ReadoutError):
        readout.differing_bits(np.zeros((2, 8)), np.zeros((3, 8)))


# sequences

def test_checkerboard_is_physical():
    for address in range(32):
        row, half = address >> 1, address & 1
        word = stimulus.checkerboard_word(address)
        for bit in range(8):
            column = 2 * bit + half
            assert (word >> bit) & 1 == (row + column) % 2


def test_unique_pass_catches_aliased_rows_and_bits():
    words = [stimulus.unique_word(address) for address in range(32)]
    assert len(set(words)) == 32
    sequences = [tuple((word >> bit) & 1 for word in words) for bit in range(8)]
    assert len(set(sequences)) == 8
    assert all(0 < sum(sequence) < 32 for sequence in sequences)
    # a decoder that drops A4 maps rows 8-15 onto rows 0-7; the second pass then reads wrong words
    aliased = [words[address & 0x0F] if address >= 16 else words[address] for address in range(32)]
    assert sum(a != b for a, b in zip(aliased, words)) == 16


def test_setup_and_hold_around_the_clock():
    sequence = stimulus.macro_sequence()
    pins = sequence.waveforms()
    clock_edges = [time for time, _ in pins["WLCLK"]]
    for name in ["A0", "A4", "WE", "D7"]:
        for time, _ in pins[name][1:]:
            gaps = [abs(time - edge) for edge in clock_edges]
            assert min(gaps) >= 1.5e-9


def test_pwl_line_format():
    line = stimulus.pwl_source("EN", "en_drive", [(0.0, 0), (1e-9, 0), (1.2e-9, 1)])
    assert line == "VEN en_drive 0 pwl(0.000n 0 1.000n 0 1.200n {vdd})"
