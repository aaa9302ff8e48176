# =====================================================================
# test_netlist.py   Device finder on a small flat netlist
# =====================================================================

from pathlib import Path

import pytest

from scrampkey import netlist

CASES = Path(__file__).parent / "cases"
CASE = (CASES / "flat_core.spice").read_text()
SCHEMATIC = (CASES / "schematic_core.spice").read_text()


# known answers

def test_finds_pullup_by_gate_and_channel():
    assert netlist.find_device(CASE, "core", "xc15_15_qb", ("xc15_15_q", "vdda")) == "x6"


def test_other_side_gives_other_device():
    assert netlist.find_device(CASE, "core", "xc15_15_q", ("xc15_15_qb", "vdda")) == "x7"


def test_source_on_q_is_found():
    # X2 is drawn with its source on Q, as Magic may extract it
    assert netlist.find_device(CASE, "core", "xc15_14_qb", ("xc15_14_q", "vdda")) == "x2"


def test_channel_order_does_not_matter():
    assert netlist.find_device(CASE, "core", "xc15_14_qb", ("vdda", "xc15_14_q")) == "x2"


def test_continuation_line_is_joined():
    assert netlist.find_device(CASE, "core", "xc15_14_q", ("xc15_14_qb", "vdda")) == "x3"


def test_nmos_with_same_nets_is_not_taken():
    assert netlist.find_device(CASE, "core", "xc15_15_qb", ("xc15_15_q", "vss"),
                               model="sky130_fd_pr__nfet_01v8") == "x8"


def test_flat_paths_of_two_cells():
    paths = netlist.pullup_paths(CASE, ["xc15_14", "xc15_15"])
    assert paths == {"xc15_14": "x2", "xc15_15": "x6"}


def test_schematic_paths_go_through_the_leaf():
    paths = netlist.pullup_paths(SCHEMATIC, ["xc0_0", "xc15_14"])
    assert paths == {"xc0_0": "xc0_0.xpul", "xc15_14": "xc15_14.xpul"}


def test_ring_cell_is_found_in_its_own_leaf():
    assert netlist.pullup_paths(SCHEMATIC, ["xrt0"]) == {"xrt0": "xrt0.xpul"}


# failures

def test_missing_instance_in_schematic_fails():
    with pytest.raises(netlist.NetlistError, match="no instance"):
        netlist.pullup_paths(SCHEMATIC, ["xc3_3"])


def test_two_matches_fail():
    doubled = CASE.replace(".ends core",
                           "X12 xc15_15_q xc15_15_qb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15\n.ends core")
    with pytest.raises(netlist.NetlistError, match="2 devices"):
        netlist.find_device(doubled, "core", "xc15_15_qb", ("xc15_15_q", "vdda"))


def test_gate_on_wrong_net_is_not_found():
    with pytest.raises(netlist.NetlistError, match="0 devices"):
        netlist.find_device(CASE, "core", "xc15_15_q", ("xc15_15_q", "vdda"))


def test_missing_cell_in_flat_netlist_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.pullup_paths(CASE, ["xc15_13"])


def test_missing_subcircuit_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.find_device(CASE, "array", "xc15_15_qb", ("xc15_15_q", "vdda"))


def test_unclosed_subcircuit_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.find_device(CASE.replace(".ends core", ""), "core", "xc15_15_qb", ("xc15_15_q", "vdda"))


def test_empty_netlist_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.pullup_paths("", ["xc15_14"])


def test_device_with_too_few_nodes_fails():
    broken = CASE.replace("X6 xc15_15_q xc15_15_qb vdda vdda", "X6 xc15_15_q")
    with pytest.raises(netlist.NetlistError):
        netlist.find_device(broken, "core", "xc15_15_qb", ("xc15_15_q", "vdda"))
