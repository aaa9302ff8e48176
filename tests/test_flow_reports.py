# =====================================================================
# test_flow_reports.py   Slack and route counts from flow reports
# =====================================================================

import json

import pytest

from scrampkey import flow_reports

CORNERS = ("slow", "fast")

SLACK = ("slow   setup 3.6931\n"
         "slow   hold  0.7908\n"
         "fast   setup 5.0671\n"
         "fast   hold  -0.0916\n")

ROUTE_LOG = ("[INFO DRT-0199]   Number of violations = 56.\n"
             "[INFO DRT-0199]   Number of violations = 2.\n"
             "[INFO DRT-0198] Complete detail routing.\n"
             "[INFO ANT-0002] Found 4 net violations.\n"
             "[INFO ANT-0001] Found 5 pin violations.\n"
             "[INFO ANT-0002] Found 1 net violations.\n"
             "[INFO ANT-0001] Found 1 pin violations.\n")

DRC_REPORT = ("  violation type: Short\n"
              "    srcs: net12 net40\n"
              "    bbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer met1\n"
              "  violation type: Cut Short\n"
              "    srcs: net7 PIN/VGND\n"
              "    bbox = ( 30.1, 20.2 ) - ( 30.3, 20.4 ) on Layer via\n")

# ---------------------------------------------------------------------
# Slack over corners
# ---------------------------------------------------------------------


def test_corner_slack_known_answer():
    slack = flow_reports.corner_slack(SLACK, CORNERS)
    assert slack == {("slow", "setup"): 3.6931, ("slow", "hold"): 0.7908,
                     ("fast", "setup"): 5.0671, ("fast", "hold"): -0.0916}
    assert flow_reports.worst_slack(slack, "setup") == 3.6931
    assert flow_reports.worst_slack(slack, "hold") == -0.0916


@pytest.mark.parametrize("slow, fast, worst", [(1.5, 2.5, 1.5), (2.5, 1.5, 1.5),
                                               (-0.2, 0.3, -0.2), (0.3, -0.2, -0.2)])
def test_worst_slack_either_order(slow, fast, worst):
    text = f"slow setup {slow}\nslow hold {fast}\nfast setup {fast}\nfast hold {slow}\n"
    slack = flow_reports.corner_slack(text, CORNERS)
    assert flow_reports.worst_slack(slack, "setup") == worst
    assert flow_reports.worst_slack(slack, "hold") == worst


@pytest.mark.parametrize("text", [
    "",
    "slow setup 3.6\nslow hold 0.7\nfast setup 5.0\n",
    "slow setup 3.6\nslow hold 0.7\nfast setup 5.0\nfast hold 0.1\nfast hold 0.2\n",
    "slow setup 3.6\nslow hold 0.7\nfast setup 5.0\nfast hold INF\n",
    "slow setup 3.6\nslow hold 0.7\nfast setup 5.0\nfast hold 1e+30\n",
    "slow setup 3.6\nslow hold 0.7\nfast setup 5.0\nfast hold 100000000000000000000.0\n",
    "slow setup 3.6\nslow hold 0.7\nfast setup 5.0\nfast hold 0.1\ntypical setup 4.0\n",
    "slow setup 3.6 ns\nslow hold 0.7\nfast setup 5.0\nfast hold 0.1\n",
    "worst slack max 3.6\n",
])
def test_corner_slack_missing_or_garbled_fails(text):
    with pytest.raises(flow_reports.ReportError):
        flow_reports.corner_slack(text, CORNERS)


def test_finish_metric():
    text = json.dumps({"finish__timing__setup__ws": 3.69312, "finish__timing__hold__ws": "N/A"})
    assert flow_reports.finish_metric(text, "finish__timing__setup__ws") == 3.69312
    for key in ("finish__timing__hold__ws", "finish__timing__drv__hold_violation_count"):
        with pytest.raises(flow_reports.ReportError):
            flow_reports.finish_metric(text, key)
    with pytest.raises(flow_reports.ReportError):
        flow_reports.finish_metric("{ truncated", "finish__timing__setup__ws")


# ---------------------------------------------------------------------
# Route violations
# ---------------------------------------------------------------------


def test_route_violations_known_answer():
    assert flow_reports.route_violations(ROUTE_LOG, DRC_REPORT) == (2, 1)


def test_route_violations_clean():
    log = ("[INFO DRT-0199]   Number of violations = 0.\n[INFO DRT-0198] Complete detail routing.\n"
           "[INFO ANT-0002] Found 0 net violations.\n")
    assert flow_reports.route_violations(log, "") == (0, 0)


@pytest.mark.parametrize("log, report", [
    ("", DRC_REPORT),
    (ROUTE_LOG.replace("[INFO DRT-0198] Complete detail routing.\n", ""), DRC_REPORT),
    (ROUTE_LOG.replace("Number of violations", "Number of violation"), DRC_REPORT),
    (ROUTE_LOG.replace("net violations", "nets violating"), DRC_REPORT),
    (ROUTE_LOG, ""),
    (ROUTE_LOG, DRC_REPORT + "  violation type: Short\n"),
])
def test_route_violations_missing_or_garbled_fails(log, report):
    with pytest.raises(flow_reports.ReportError):
        flow_reports.route_violations(log, report)
