# =====================================================================
# test_offset.py   Offset search and islew calibration on a stand-in
# =====================================================================

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

SPEC = importlib.util.spec_from_file_location("offset", Path(__file__).parents[1] / "benches" / "offset.py")
offset = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(offset)


class StandIn:
    """Answers like Trials: ramp 64 ns / islew^0.9, and a figure that crosses zero at the flip.
    The flip moves by step_shift_mv in a run at a reduced step."""

    def __init__(self, flip_mv, exponent=0.9, rising=True, saturation_mv=None, step_shift_mv=0.0):
        self.flip_mv = flip_mv
        self.exponent = exponent
        self.rising = rising
        self.saturation_mv = saturation_mv
        self.step_shift_mv = step_shift_mv
        self.count = 0
        self.fine = []

    def ramp(self, islew, stop_ns):
        self.count += 1
        return 64.0 / islew ** self.exponent

    def run(self, islew, shift_mv, stop_ns, step_scale=1.0):
        self.count += 1
        distance = shift_mv - self.flip_mv
        if step_scale != 1.0:
            self.fine.append((shift_mv, step_scale))
            distance -= self.step_shift_mv
        if self.saturation_mv:
            distance = self.saturation_mv * math.tanh(distance / self.saturation_mv)
        figure = (distance if self.rising else -distance) * 1e-3
        return figure, (distance > 0) == self.rising


def calibrated(flip, **options):
    """Stand-in and the shift-0 trial that its calibration run leaves."""
    return StandIn(flip, **options), [(0.0, *StandIn(flip, **options).run(1.0, 0.0, 100.0))]


# known answers

@pytest.mark.parametrize("flip", [3.3, -7.9, 0.04, -0.3])
def test_search_finds_the_flip(flip):
    below, above, state = offset.search(StandIn(flip), 1.0, 100.0)
    assert below < flip < above
    assert above - below <= offset.RESOLUTION_MV
    assert state == 1


def test_search_with_the_other_sense():
    below, above, state = offset.search(StandIn(-2.2, rising=False), 1.0, 100.0)
    assert below < -2.2 < above
    assert state == 0


@pytest.mark.parametrize("flip", [1.7, -12.2])
def test_search_with_a_saturated_figure(flip):
    below, above, state = offset.search(StandIn(flip, saturation_mv=2.0), 1.0, 100.0)
    assert below < flip < above
    assert above - below <= offset.RESOLUTION_MV


def test_figure_offset_from_the_flip_is_found():
    # the figure crosses the flip at +2.5 mV of its own, as on the core
    trials = StandIn(4.4)
    trials.run = lambda islew, shift, stop, base=trials.run: (base(islew, shift, stop)[0] + 2.5e-3,
                                                              shift > 4.4)
    below, above, state = offset.search(trials, 1.0, 100.0)
    assert below < 4.4 < above


def test_flip_next_to_zero_takes_one_trial_after_the_calibration():
    trials, known = calibrated(0.3)
    assert offset.search(trials, 1.0, 100.0, known=known) == (0.0, 0.5, 1)
    assert trials.count == 1


def test_flip_below_zero_is_searched_first_where_q_ends_high():
    trials, known = calibrated(-1.75)
    assert known[0][2]
    assert offset.search(trials, 1.0, 100.0, known=known) == (-2.0, -1.5, 1)
    # -0.5, -1 and -2 mV, then -1.5 mV: the side above zero is never run
    assert trials.count == 4


def test_flip_on_the_unexpected_side_is_still_found():
    # Q high at shift 0 and a flip above it: the cell turns against the shift
    trials, known = calibrated(2.3, rising=False)
    below, above, state = offset.search(trials, 1.0, 100.0, known=known)
    assert below < 2.3 < above
    assert state == 0
    # the whole side below zero out to its end, then 0.5, 1, 2, 4 and 3, 2.5 mV
    assert trials.count == 7 + 6


@pytest.mark.parametrize("flip", [25.0, -25.0])
def test_flip_outside_bracket_fails_with_the_shift_0_trial(flip):
    trials, known = calibrated(flip)
    with pytest.raises(offset.SearchError):
        offset.search(trials, 1.0, 100.0, known=known)


def test_probes_double_out_to_the_bracket_end():
    assert list(offset.probes(1.0, 20.0, 0.5)) == [0.5, 1.0, 2.0, 4.0, 8.0, 16.0, 20.0]
    assert list(offset.probes(-1.0, 2.0, 0.25)) == [-0.25, -0.5, -1.0, -2.0]


def test_flip_far_from_zero_needs_at_most_twelve_trials():
    trials = StandIn(-13.3)
    below, above, state = offset.search(trials, 1.0, 100.0)
    assert below < -13.3 < above
    # shift 0, six probes out to -16 mV and four halvings
    assert trials.count == 11


def test_known_trial_outside_the_bracket_is_not_used():
    trials = StandIn(3.3)
    below, above, state = offset.search(trials, 1.0, 100.0, known=[(25.0, 0.0, False)])
    assert below < 3.3 < above


def test_search_stops_at_its_trial_count():
    # about thirty doublings from 1 nV reach a flip at 1 V
    trials = StandIn(1000.0)
    with pytest.raises(offset.SearchError, match="after 24 trials"):
        offset.search(trials, 1.0, 100.0, bracket_mv=1e6, resolution_mv=1e-6)
    assert trials.count == offset.SEARCH_TRIALS


# bracket ends at half the step

def test_steady_ends_pass_at_half_the_step():
    trials, known = calibrated(-1.75)
    below, above, state = offset.search(trials, 1.0, 100.0, known=known)
    offset.check_ends(trials, 1.0, 100.0, below, above, state)
    assert trials.fine == [(-2.0, 0.5), (-1.5, 0.5)]


@pytest.mark.parametrize("moved", [0.4, -0.4])
def test_an_end_that_changes_at_half_the_step_fails(moved):
    # the flip moves 0.4 mV at half the step, past one end of the bracket
    trials, known = calibrated(-1.75, step_shift_mv=moved)
    below, above, state = offset.search(trials, 1.0, 100.0, known=known)
    with pytest.raises(offset.SearchError, match="changes at 0.5 of the step"):
        offset.check_ends(trials, 1.0, 100.0, below, above, state)


def deck_trials(folder, target_ns, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    deck = offset.core_deck
    data = {cell: f"{cell}_pu" for cell in deck.cells()}
    ring = [f"ring{index}_pu" for index in range(len(deck.ring()))]
    return offset.Trials(folder, 1.6, (data, ring, True), target_ns)


def largest_step(text):
    line = next(line for line in text.splitlines() if line.startswith("tran "))
    return float(line.split()[-1].rstrip("n"))


@pytest.mark.parametrize("target, step", [(20.0, 0.05), (200.0, 0.1)])
def test_step_is_a_400th_of_the_ramp_up_to_the_cap(tmp_path, monkeypatch, target, step):
    trials = deck_trials(tmp_path, target, monkeypatch)
    assert largest_step(trials.deck(1.0, 0.0, 500.0, early=True)) == pytest.approx(step)
    assert largest_step(trials.deck(1.0, 0.0, 500.0, early=True, step_scale=0.5)) == pytest.approx(step / 2)


def test_ramp_run_goes_on_until_the_cell_decides(tmp_path, monkeypatch):
    text = deck_trials(tmp_path, 200.0, monkeypatch).deck(1.0, 0.0, 500.0, early=False)
    lines = text.splitlines()
    assert lines.index("stop when v(vdda) > 1.4480") < lines.index("  stop when v(decided) > 0")
    assert "  resume" in lines


def trial_table(final_split, sign=1.0):
    """VDDA from 0 to 1.6 V over 100 ns; Q - QB 1 mV at half the supply, then final_split."""
    time = np.linspace(0.0, 100e-9, 1001)
    vdda = np.linspace(0.0, 1.6, 1001)
    split = sign * np.where(vdda <= 0.8, 1.25e-3 * vdda, 1e-3 + (final_split - 1e-3) * (vdda - 0.8) / 0.8)
    return np.column_stack([time, vdda, 0.5 * (vdda + split), 0.5 * (vdda - split), vdda, vdda])


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_outcome_known(tmp_path, monkeypatch, sign):
    trials = deck_trials(tmp_path, 200.0, monkeypatch)
    figure, state = trials.outcome(trial_table(1.2, sign))
    assert figure == pytest.approx(sign * 1e-3, rel=1e-3)
    assert state == (sign > 0)


def test_undecided_trial_fails(tmp_path, monkeypatch):
    trials = deck_trials(tmp_path, 200.0, monkeypatch)
    with pytest.raises(offset.SearchError, match="undecided"):
        trials.outcome(trial_table(0.1))
    assert trials.outcome(trial_table(0.1), required=False) is None


def test_calibration_reaches_both_ends():
    for target in (20.0, 200.0):
        islew, ramp = offset.calibrate(StandIn(0.0), target)
        assert ramp == pytest.approx(target, rel=offset.RAMP_TOLERANCE)


def test_next_islew_fits_delay_and_slope():
    # ramp = 10 ns + 50 ns / islew: 60 ns at 1, 35 ns at 2, 20 ns at 5
    assert offset.next_islew([(1.0, 60.0), (2.0, 35.0)], 20.0) == pytest.approx(5.0)
    assert offset.next_islew([(2.0, 35.0), (1.0, 60.0)], 20.0) == pytest.approx(5.0)
    assert offset.next_islew([(1.0, 60.0), (2.0, 35.0)], 200.0) == pytest.approx(50.0 / 190.0)


def test_next_islew_from_one_run_is_inverse():
    assert offset.next_islew([(1.0, 60.0)], 20.0) == pytest.approx(3.0)


def test_next_islew_without_a_positive_slope_falls_back():
    assert offset.next_islew([(1.0, 60.0), (2.0, 70.0)], 35.0) == pytest.approx(4.0)


class Delayed(StandIn):
    """Ramps as a fixed delay plus a slope set by islew: delay_ns + slope_ns / islew."""

    def __init__(self, delay_ns, slope_ns):
        super().__init__(0.0)
        self.delay_ns, self.slope_ns = delay_ns, slope_ns

    def ramp(self, islew, stop_ns):
        self.count += 1
        return self.delay_ns + self.slope_ns / islew


def test_calibration_with_a_delay_needs_three_runs():
    # a delay that the tt start and the inverse law both miss by more
    # than the 5 % tolerance, so that only the fit of run 3 lands
    start_ramp = Delayed(14.0, 12.0).ramp(offset.core_deck.fitted_islew(20.0), 0.0)
    assert abs(start_ramp / 20.0 - 1.0) > offset.RAMP_TOLERANCE
    trials = Delayed(14.0, 12.0)
    islew, ramp = offset.calibrate(trials, 20.0)
    assert islew == pytest.approx(2.0)
    assert trials.count == 3


@pytest.mark.parametrize("corner", ["ss_cold", "sf_hot"])
@pytest.mark.parametrize("target", [20.0, 200.0])
def test_calibration_from_the_corner_fit_takes_one_run(corner, target):
    trials = Delayed(*offset.core_deck.RAMP_FITS[corner])
    islew, ramp = offset.calibrate(trials, target, corner)
    assert ramp == pytest.approx(target)
    assert trials.count == 1


def test_an_unknown_corner_starts_from_the_typical_fit():
    assert offset.core_deck.fitted_islew(20.0, "fs_hot") == offset.core_deck.fitted_islew(20.0, "tt")
    assert offset.core_deck.fitted_islew(20.0, "ss_cold") == pytest.approx(103.0 / (20.0 - 10.61))


# failures

def test_target_under_the_ramp_floor_fails_after_two_runs():
    trials = Delayed(25.0, 50.0)
    with pytest.raises(offset.SearchError, match="does not go below 25.0 ns"):
        offset.calibrate(trials, 20.0)
    assert trials.count == 2


@pytest.mark.parametrize("flip", [25.0, -25.0])
def test_flip_outside_bracket_fails(flip):
    with pytest.raises(offset.SearchError):
        offset.search(StandIn(flip), 1.0, 100.0)


def test_islew_past_the_diode_range_fails_before_the_run():
    trials = Delayed(19.7, 60.0)
    with pytest.raises(offset.SearchError, match="past the kit's 20.2 um"):
        offset.calibrate(trials, 20.0)
    assert trials.count == 2


def test_ramp_that_does_not_move_fails():
    with pytest.raises(offset.SearchError):
        offset.calibrate(StandIn(0.0, exponent=0.0), 20.0)


# neighbours forced in the offset search

CORE_DECK_SPEC = importlib.util.spec_from_file_location(
    "core_deck", Path(__file__).parents[1] / "benches" / "core_deck.py")
core_deck = importlib.util.module_from_spec(CORE_DECK_SPEC)
CORE_DECK_SPEC.loader.exec_module(core_deck)

NEIGHBOURS = (Path(__file__).parent / "cases" / "neighbours_core.spice").read_text()


def neighbours(text=NEIGHBOURS):
    return {cell: (node, path, other, lift) for cell, node, path, other, lift in core_deck.facing_pullups(text)}


def test_each_neighbour_node_lifting_q_is_chosen():
    found = neighbours()
    assert found["xc14_14"][:3] == ("xc14_14_q", "x2", "x3")
    assert found["xc14_14"][3] == pytest.approx(28.0)
    assert found["xc15_13"][:2] == ("xc15_13_q", "x4")
    assert found["xc15_13"][3] == pytest.approx(12.0)
    # QB couples to the nominal QB, so the right neighbour's Q lifts the nominal Q
    assert found["xc15_15"][:3] == ("xc15_15_q", "x6", "x7")
    assert found["xc15_15"][3] == pytest.approx(12.0)


def test_the_ring_cell_beside_the_nominal_cell_is_taken():
    found = neighbours()
    assert found["ring:net_a1"][:3] == ("net_a1", "x8", "x9")
    assert found["ring:net_a1"][3] == pytest.approx(18.0)


def test_the_ring_cell_is_found_the_other_way_round():
    swapped = NEIGHBOURS.replace("C2 xc15_14_qb net_a2 18a", "C2 xc15_14_qb net_b2 18a")
    found = neighbours(swapped)
    assert found["ring:net_b1"][:3] == ("net_b1", "x12", "x13")


def test_a_neighbour_lifting_qb_turns_the_choice():
    turned = NEIGHBOURS.replace("C0 xc15_14_q xc14_14_q 28a", "C0 xc15_14_qb xc14_14_q 28a")
    node, path, other, lift = neighbours(turned)["xc14_14"]
    assert (node, path, other) == ("xc14_14_qb", "x3", "x2")
    assert lift == pytest.approx(28.0)


def test_ring_cells_alike_fail():
    alike = NEIGHBOURS.replace("C6 net_b1 vdda 0.2f", "C6 net_b1 xc15_14_qb 18a")
    with pytest.raises(offset.netlist.NetlistError):
        core_deck.facing_pullups(alike)


def test_ring_cells_that_couple_to_nothing_are_both_forced():
    apart = NEIGHBOURS.replace("C2 xc15_14_qb net_a2 18a", "C2 xc15_14_qb vdda 18a")
    found = neighbours(apart)
    assert found["ring:net_a1"][:3] == ("net_a1", "x8", "x9")
    assert found["ring:net_b1"][:3] == ("net_b1", "x12", "x13")
    assert found["ring:net_a1"][3] == found["ring:net_b1"][3] == 0.0
    assert len(found) == 5


def test_a_missing_ring_cell_fails():
    with pytest.raises(offset.netlist.NetlistError):
        core_deck.facing_pullups(NEIGHBOURS.replace("X14 net_b1 wlr bl14", "X14 net_b1 wl15 bl14"))


def test_an_edge_column_fails():
    with pytest.raises(offset.netlist.NetlistError):
        core_deck.facing_pullups(NEIGHBOURS, nominal="xc15_15")


def test_forced_shifts_favour_the_lifting_node():
    shifts = offset.forced_neighbours(NEIGHBOURS, -85.1)
    assert shifts["x2"] == -85.1 and shifts["x3"] == 0.0
    assert shifts["x8"] == -85.1 and shifts["x9"] == 0.0
    assert len(shifts) == 8


def test_corner_table():
    assert offset.corner_value("tt=90.7,ss_cold=85.1", "ss_cold") == pytest.approx(85.1)
    assert offset.corner_value("tt=90.7,ss_cold=85.1", "tt") == pytest.approx(90.7)
    with pytest.raises(offset.netlist.NetlistError):
        offset.corner_value("tt=90.7,ss_cold=85.1", "sf_hot")
    with pytest.raises(offset.netlist.NetlistError):
        offset.corner_value("tt=ninety", "tt")
