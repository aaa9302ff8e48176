#!/usr/bin/env python3
# =====================================================================
# ramp.py   Array supply ramp from the EN rise, core as load
# =====================================================================
"""One power-up of the extracted core with the array as load, and its ramp figures.

A command bench, because the pull-ups that get the stand-in threshold
spread are found by their nets in $SIGNOFF_NETLIST, which is flat and
renumbered once the core is extracted.
"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import core_deck  # noqa: E402
from scrampkey import netlist, waveform  # noqa: E402

STOP_NS = 700.0
# A 0.5 ns step let near-balanced cells resolve together at ss_cold and
# read as a 21.9 mV dip, 2.7 mV at 0.25 ns (extracted core). 0.25 ns is a
# 400th of the slowest ramp.
MAX_STEP_NS = 0.25
# The run ends this long after DONE rises, once G has been pulled to VSS
# and any step that the bias cut gives VDDA has passed.
AFTER_DONE_NS = 150.0


class RampError(RuntimeError):
    """The ramp run could not produce its figures."""


def deck(header, netlist_path, shifts, flat, supply, islew=1.0):
    cl = core_deck.header_net(flat, "cl")
    lines = [
        "* ramp trial, core as load",
        f".include {header}",
        f".include {netlist_path}",
        "* Gear integration, because the trapezoidal rule rings point to point",
        "* on the supply currents and reads as a false dip.",
        ".options klu method=gear",
        "",
    ]
    lines += core_deck.body(islew)
    stop_ns = STOP_NS / min(islew, 1.0)
    vectors = f"v(vdda) v(nb) v({cl}) v(done)"
    lines += ["", ".control", f"save {vectors}"]
    lines += core_deck.alters(shifts)
    lines += [
        f"stop when v(done) > {0.5 * supply:.3f}",
        f"tran 0.1n {stop_ns:.0f}n 0 {MAX_STEP_NS}n",
        "if time[length(time) - 1] < " + f"{stop_ns * 1e-9:.3e}",
        "  delete all",
        f"  let finish = time[length(time) - 1] + {AFTER_DONE_NS * 1e-9:.3e}",
        "  stop when time > $&finish",
        "  resume",
        "end",
        "set wr_singlescale",
        f"wrdata ramp.data {vectors}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def clamp_release_fraction(time, nb, cl, vdda, supply, start):
    """NB when CL falls through VDD/2 after `start`, over NB at the VDDA 90 % point."""
    release = waveform.crossing(time, cl, supply / 2, rising=False, start=start)
    late = waveform.crossing(time, vdda, 0.9 * supply, start=release)
    final = float(np.interp(late, time, nb))
    if final <= 0.0:
        raise waveform.WaveformError(f"NB is {final:.3g} V at the 90 % point, no bias")
    return float(np.interp(release, time, nb)) / final, release


def figures(table, supply):
    time, vdda, nb, cl, done = (table[:, index] for index in range(5))
    start = core_deck.ENABLE_RISE_NS * 1e-9
    result = waveform.ramp(time, vdda, start, supply)
    fraction, release = clamp_release_fraction(time, nb, cl, vdda, supply, start)
    done_s = waveform.crossing(time, done, supply / 2, start=start) - start
    return {
        "ramp_ns": result.rise_s * 1e9,
        "dip_mv": result.dip_v * 1e3,
        "vdda_min_mv": result.lowest_v * 1e3,
        "tready_ns": result.ready_s * 1e9,
        "nb_release_fraction": fraction,
        "release_ns": (release - start) * 1e9,
        "done_ns": done_s * 1e9,
        # DONE after VDDA is within 1 % of VDD, negative where it comes before
        "done_after_ready_ns": (done_s - result.ready_s) * 1e9,
    }


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--islew", type=float, help="mirror islew for a run outside sign-off")
    parser.add_argument("--ramp-ns", type=float,
                        help="take islew from the corner's ramp fit for this ramp, outside sign-off")
    options = parser.parse_args(argv)
    islew = options.islew or 1.0
    if options.ramp_ns:
        if options.islew:
            sys.exit("ramp: give --islew or --ramp-ns, not both")
        islew = core_deck.fitted_islew(options.ramp_ns, os.environ.get("SIGNOFF_CORNER", "tt"))
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    netlist_path = os.environ["SIGNOFF_NETLIST"]
    text = Path(netlist_path).read_text()
    try:
        data, ring_paths, flat = core_deck.pullups(text)
    except netlist.NetlistError as error:
        sys.exit(f"ramp: {error}")
    shifts = core_deck.stand_in_shifts(data, ring_paths)
    core_deck.write_init(folder)
    (folder / "ramp.sp").write_text(deck(os.environ["SIGNOFF_HEADER"], netlist_path, shifts, flat, supply, islew))
    done = subprocess.run(["ngspice", "-b", "ramp.sp", "-o", "ramp.log"], cwd=folder,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)
    if done.returncode != 0:
        sys.exit(f"ramp: ngspice failed, see {folder / 'ramp.log'}")
    try:
        values = figures(waveform.read_table(folder / "ramp.data", 4), supply)
    except waveform.WaveformError as error:
        sys.exit(f"ramp: {error}")
    if islew != 1.0:
        values["islew"] = islew
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
