# =====================================================================
# test_netlist.py   Device finder on a small flat netlist
# =====================================================================

from pathlib import Path

import pytest

from scrampkey import netlist

CASE = (Path(__file__).parent / "cases" / "flat_core.spice").read_text()


def test_finds_pullup_by_drain_and_gate():
    assert netlist.find_device(CASE, "core", "xc15_15_q", "xc15_15_qb") == "x6"


def test_other_side_gives_other_device():
    assert netlist.find_device(CASE, "core", "xc15_15_qb", "xc15_15_q") == "x7"


def test_continuation_line_is_joined():
    assert netlist.find_device(CASE, "core", "xc15_14_qb", "xc15_14_q") == "x3"


def test_source_and_drain_are_not_swapped():
    # X2 has its source on Q, so no pull-up has its drain on xc15_14_q
    with pytest.raises(netlist.NetlistError):
        netlist.find_device(CASE, "core", "xc15_14_q", "xc15_14_qb")


def test_nmos_with_same_nets_is_not_taken():
    assert netlist.find_device(CASE, "core", "xc15_15_q", "xc15_15_qb",
                               model="sky130_fd_pr__nfet_01v8") == "x8"


def test_two_matches_fail():
    doubled = CASE.replace(".ends core",
                           "X12 xc15_15_q xc15_15_qb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15\n.ends core")
    with pytest.raises(netlist.NetlistError, match="2 devices"):
        netlist.find_device(doubled, "core", "xc15_15_q", "xc15_15_qb")


def test_missing_subcircuit_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.find_device(CASE, "array", "xc15_15_q", "xc15_15_qb")


def test_unclosed_subcircuit_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.find_device(CASE.replace(".ends core", ""), "core", "xc15_15_q", "xc15_15_qb")


def test_empty_netlist_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.find_device("", "core", "q", "qb")


def test_device_with_too_few_nodes_fails():
    broken = CASE.replace("X6 xc15_15_q xc15_15_qb vdda vdda", "X6 xc15_15_q")
    with pytest.raises(netlist.NetlistError):
        netlist.find_device(broken, "core", "xc15_15_q", "xc15_15_qb")
