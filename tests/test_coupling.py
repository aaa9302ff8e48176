# =====================================================================
# test_coupling.py   Q/QB coupling listing on small netlists
# =====================================================================

from pathlib import Path

import pytest

from scrampkey import coupling
from scrampkey.netlist import NetlistError

CASE = (Path(__file__).parent / "cases" / "coupled_core.spice").read_text()


def imbalances(text=CASE):
    return {item.net: item for item in coupling.cell_imbalances(coupling.capacitors(text), 5, 5)}


# known answers

def test_values_in_every_unit_form():
    assert coupling.value_farads("0.31f") == pytest.approx(0.31e-15)
    assert coupling.value_farads("3.1e-16") == pytest.approx(0.31e-15)
    assert coupling.value_farads("20a") == pytest.approx(20e-18)
    assert coupling.value_farads("2.5fF") == pytest.approx(2.5e-15)


def test_vdda_imbalance_is_three_attofarads_toward_q():
    item = imbalances()["vdda"]
    assert item.difference_af == pytest.approx(3.0)
    assert item.budget_af == coupling.MOVING_BUDGET_AF


def test_sign_follows_the_larger_side():
    swapped = CASE.replace("C0 xc5_5_q vdda 0.103f", "C0 xc5_5_q vdda 0.097f")
    assert imbalances(swapped)["vdda"].difference_af == pytest.approx(-3.0)


def test_facing_bitlines_are_compared():
    item = imbalances()["own bitline"]
    assert item.q_af == pytest.approx(50.0)
    assert item.difference_af == pytest.approx(0.0)


def test_neighbour_nodes_are_compared_one_by_one():
    items = imbalances()
    assert items["xc5_4_qb"].q_af == pytest.approx(20.0)
    assert items["xc5_4_qb"].difference_af == pytest.approx(20.0)
    assert items["xc5_6_q"].difference_af == pytest.approx(-19.0)
    assert items["xc5_6_q"].budget_af == coupling.MOVING_BUDGET_AF


def test_neighbour_bitlines_are_summed():
    assert imbalances()["other bitlines"].difference_af == pytest.approx(0.0)


def test_ring_nodes_keep_their_names():
    ringed = CASE.replace("C5 xc5_5_qb xc5_6_q 19a", "C5 xc5_5_qb xkr6_qb 19a")
    assert imbalances(ringed)["xkr6_qb"].difference_af == pytest.approx(-19.0)


def test_unnamed_ring_nodes_keep_their_names():
    ringed = CASE.replace("C5 xc5_5_qb xc5_6_q 19a", "C5 xc5_5_qb net_12_40 19a")
    assert imbalances(ringed)["net_12_40"].difference_af == pytest.approx(-19.0)


def test_header_nets_keep_their_own_group():
    coupled = CASE.replace(".ends core", "C13 xc5_5_q xhdr_g 0.002f\n.ends core")
    assert imbalances(coupled)["xhdr_g"].difference_af == pytest.approx(2.0)


def test_static_net_has_the_static_budget():
    item = imbalances()["vss"]
    assert item.budget_af == coupling.STATIC_BUDGET_AF
    assert item.difference_af == pytest.approx(-9.0)


def test_q_to_qb_is_not_listed():
    items = imbalances()
    assert "xc5_5_qb" not in items and "xc5_4_qb" in items


def test_worst_picks_the_largest_share_in_both_orders():
    items = coupling.cell_imbalances(coupling.capacitors(CASE), 5, 5)
    for order in (items, items[::-1]):
        assert max(order, key=lambda item: item.used).net == "xc5_4_qb"


# failures

def test_unreadable_value_fails():
    with pytest.raises(NetlistError):
        coupling.capacitors(CASE.replace("0.103f", "about"))


def test_short_capacitor_line_fails():
    with pytest.raises(NetlistError):
        coupling.capacitors(CASE.replace("C0 xc5_5_q vdda 0.103f", "C0 xc5_5_q 0.103f"))


def test_missing_subcircuit_fails():
    with pytest.raises(NetlistError):
        coupling.capacitors(CASE, subcircuit="array")


def test_cell_without_capacitance_fails():
    with pytest.raises(NetlistError):
        coupling.cell_imbalances(coupling.capacitors(CASE), 3, 3)


def test_ring_wordline_is_apart_from_the_row_wordlines():
    # an edge-row cell: Q faces its own row's wordline, QB the ring row's
    edge = CASE.replace("C10 xc5_5_qb wl5 0.030f", "C10 xc5_5_qb wl5 0.0217f\nC14 xc5_5_qb wlr 0.0083f")
    items = imbalances(edge)
    assert items["wordlines"].difference_af == pytest.approx(8.3)
    assert items["wlr"].difference_af == pytest.approx(-8.3)
    assert items["wlr"].budget_af == coupling.MOVING_BUDGET_AF
