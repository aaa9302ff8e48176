#!/usr/bin/env python3
# =====================================================================
# seq_flow.py   Sequencer through the stock OpenROAD flow
# =====================================================================
"""Place and route the sequencer on sky130hd and print its slack and route violations."""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from scrampkey import flow_reports  # noqa: E402

DESIGN = "scrampkey_seq"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
SOURCES = (ROOT / "rtl" / "scrampkey_seq.sv", ROOT / "flow" / "config.mk",
           ROOT / "flow" / "constraint.sdc", ROOT / "flow" / "corner_slack.tcl")

# Agreement between the per-corner report and the flow's own worst slack
AGREEMENT_NS = 1.0e-3


def run_flow(folder):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise flow_reports.ReportError("FLOW_HOME does not point at OpenROAD-flow-scripts")

    design = folder / "design"
    work = folder / "work"
    shutil.rmtree(design, ignore_errors=True)
    shutil.rmtree(work, ignore_errors=True)
    design.mkdir(parents=True)
    for source in SOURCES:
        if not source.is_file():
            raise flow_reports.ReportError(f"missing {source}")
        shutil.copy(source, design)

    # One core, so that the run costs what the budget allows on a shared machine
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={design / 'config.mk'}",
               f"WORK_HOME={work}", "NUM_CORES=1", "finish"]
    log = folder / "flow.log"
    with log.open("w") as handle:
        handle.write(" ".join(command) + "\n")
        handle.flush()
        done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    if done.returncode != 0:
        raise flow_reports.ReportError(f"flow exited with {done.returncode}, see {log}")
    return work


def read(path):
    if not path.is_file():
        raise flow_reports.ReportError(f"missing report {path}")
    return path.read_text()


def figures(work):
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"

    slack = flow_reports.corner_slack(read(reports / "6_corner_slack.rpt"), CORNERS)
    setup = flow_reports.worst_slack(slack, "setup")
    hold = flow_reports.worst_slack(slack, "hold")

    finish = read(logs / "6_report.json")
    for name, value in (("setup", setup), ("hold", hold)):
        flow_value = flow_reports.finish_metric(finish, f"finish__timing__{name}__ws")
        if abs(flow_value - value) > AGREEMENT_NS:
            raise flow_reports.ReportError(
                f"worst {name} slack {value} ns over the corners, {flow_value} ns in 6_report.json")

    drc, antenna = flow_reports.route_violations(read(logs / "5_2_route.log"),
                                                 read(reports / "5_route_drc.rpt"))
    return slack, setup, hold, drc, antenna


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", type=Path, help="run folder (default $SIGNOFF_DIR or build/seq_flow)")
    parser.add_argument("--reports-only", action="store_true", help="read the reports of an earlier run")
    options = parser.parse_args(argv)
    folder = options.folder or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "seq_flow"))
    folder = folder.resolve()

    try:
        work = folder / "work" if options.reports_only else run_flow(folder)
        slack, setup, hold, drc, antenna = figures(work)
    except flow_reports.ReportError as error:
        sys.exit(f"seq_flow: {error}")

    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slack[corner, 'setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {slack[corner, 'hold']:.4f}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antenna}")
    print(f"route_violations = {drc + antenna}")


if __name__ == "__main__":
    main()
