# =====================================================================
# test_offset.py   Offset search and islew calibration on a stand-in
# =====================================================================

import importlib.util
import math
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("offset", Path(__file__).parents[1] / "benches" / "offset.py")
offset = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(offset)


class StandIn:
    """Answers like Trials: ramp 64 ns / islew^0.9, and a figure that crosses zero at the flip."""

    def __init__(self, flip_mv, exponent=0.9, rising=True, saturation_mv=None):
        self.flip_mv = flip_mv
        self.exponent = exponent
        self.rising = rising
        self.saturation_mv = saturation_mv
        self.count = 0

    def ramp(self, islew, stop_ns):
        self.count += 1
        return 64.0 / islew ** self.exponent

    def run(self, islew, shift_mv, stop_ns):
        self.count += 1
        distance = shift_mv - self.flip_mv
        if self.saturation_mv:
            distance = self.saturation_mv * math.tanh(distance / self.saturation_mv)
        figure = (distance if self.rising else -distance) * 1e-3
        return figure, (distance > 0) == self.rising


# known answers

@pytest.mark.parametrize("flip", [3.3, -7.9, 0.04])
def test_search_finds_the_flip(flip):
    trials = StandIn(flip)
    found, width, state = offset.search(trials, 1.0, 100.0)
    assert abs(found - flip) <= width / 2
    assert width <= offset.RESOLUTION_MV
    assert state == 1


def test_search_with_the_other_sense():
    found, width, state = offset.search(StandIn(-2.0, rising=False), 1.0, 100.0)
    assert abs(found + 2.0) <= width / 2
    assert state == 0


@pytest.mark.parametrize("flip", [1.7, -12.2])
def test_search_with_a_saturated_figure(flip):
    trials = StandIn(flip, saturation_mv=2.0)
    found, width, state = offset.search(trials, 1.0, 100.0)
    assert abs(found - flip) <= width / 2
    assert width <= offset.RESOLUTION_MV


def test_figure_offset_from_the_flip_is_found():
    # the figure crosses the flip at +2.5 mV of its own, as on the core
    trials = StandIn(4.4)
    trials.run = lambda islew, shift, stop, base=trials.run: (base(islew, shift, stop)[0] + 2.5e-3,
                                                              shift > 4.4)
    found, width, state = offset.search(trials, 1.0, 100.0)
    assert abs(found - 4.4) <= width / 2


def test_linear_figure_needs_at_most_ten_trials():
    trials = StandIn(4.4)
    offset.search(trials, 1.0, 100.0)
    assert trials.count <= 10


def test_search_uses_the_shift_0_trial_of_the_calibration():
    trials = StandIn(1.4)
    known = [(0.0, *StandIn(1.4).run(1.0, 0.0, 100.0))]
    found, width, state = offset.search(trials, 1.0, 100.0, known=known)
    assert abs(found - 1.4) <= width / 2
    # 2 mV, which holds the flip, then 1 and 1.5 mV: neither end is run
    assert trials.count == 3


def test_flip_below_the_shift_0_trial_runs_both_ends():
    trials = StandIn(-1.4)
    known = [(0.0, *StandIn(-1.4).run(1.0, 0.0, 100.0))]
    found, width, state = offset.search(trials, 1.0, 100.0, known=known)
    assert abs(found + 1.4) <= width / 2
    # 2 mV and both ends, then -2, -1 and -1.5 mV
    assert trials.count == 6


def test_flip_past_the_first_probe_runs_the_upper_end_only():
    trials = StandIn(2.3)
    known = [(0.0, *StandIn(2.3).run(1.0, 0.0, 100.0))]
    found, width, state = offset.search(trials, 1.0, 100.0, known=known)
    assert abs(found - 2.3) <= width / 2
    # 2 mV and the +20 mV end, then 4, 3 and 2.5 mV
    assert trials.count == 5


@pytest.mark.parametrize("flip", [25.0, -25.0])
def test_flip_outside_bracket_fails_with_the_shift_0_trial(flip):
    known = [(0.0, *StandIn(flip).run(1.0, 0.0, 100.0))]
    with pytest.raises(offset.SearchError):
        offset.search(StandIn(flip), 1.0, 100.0, known=known)


def test_search_probes_out_from_zero_then_halves():
    assert offset.next_shift(-20.0, 20.0) == 0.0
    assert offset.next_shift(0.0, 20.0) == 2.0
    assert offset.next_shift(2.0, 20.0) == 4.0
    assert offset.next_shift(4.0, 20.0) == 8.0
    assert offset.next_shift(-20.0, 0.0) == -2.0
    assert offset.next_shift(-20.0, -4.0) == -8.0
    assert offset.next_shift(0.0, 2.0) == 1.0
    assert offset.next_shift(8.0, 20.0) == 14.0


def test_flip_far_below_zero_needs_at_most_twelve_trials():
    trials = StandIn(-13.3)
    found, width, state = offset.search(trials, 1.0, 100.0)
    assert abs(found + 13.3) <= width / 2
    # without a shift-0 trial from the calibration: shift 0, 2 mV and both
    # ends, four probes out from zero and four halvings, for a flip on the
    # side the search tries last and past the 3 mV limit
    assert trials.count <= 12


def test_known_trial_outside_the_bracket_is_not_used():
    trials = StandIn(3.3)
    found, width, state = offset.search(trials, 1.0, 100.0, known=[(25.0, 0.0, False)])
    assert abs(found - 3.3) <= width / 2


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
    start_ramp = Delayed(14.0, 12.0).ramp(offset.first_islew(20.0), 0.0)
    assert abs(start_ramp / 20.0 - 1.0) > offset.RAMP_TOLERANCE
    trials = Delayed(14.0, 12.0)
    islew, ramp = offset.calibrate(trials, 20.0)
    assert islew == pytest.approx(2.0)
    assert trials.count == 3


@pytest.mark.parametrize("corner", ["ss_cold", "sf_hot"])
@pytest.mark.parametrize("target", [20.0, 200.0])
def test_calibration_from_the_corner_fit_takes_one_run(corner, target):
    trials = Delayed(*offset.RAMP_FITS[corner])
    islew, ramp = offset.calibrate(trials, target, corner)
    assert ramp == pytest.approx(target)
    assert trials.count == 1


def test_an_unknown_corner_starts_from_the_typical_fit():
    assert offset.first_islew(20.0, "fs_hot") == offset.first_islew(20.0, "tt")
    assert offset.first_islew(20.0, "ss_cold") == pytest.approx(103.0 / (20.0 - 10.61))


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
