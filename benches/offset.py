#!/usr/bin/env python3
# =====================================================================
# offset.py   Systematic start-up offset of the nominal cell
# =====================================================================
"""Find the pull-up threshold shift at which the nominal cell flips.

The pull-up on Q is found in $SIGNOFF_NETLIST by its nets (drain on Q,
gate on QB), and its own delvto, which already holds the corner shift,
is raised by the trial shift. islew is set from a ramp run at islew 1
and up to four secant steps on log ramp against log islew, so that the
ramp sits within 5 % of $SIGNOFF_RAMP_NS. The largest time step is
1/400 of that ramp. The search
runs on the settled state after the full ramp: the shift is bracketed
by +-20 mV, which must give opposite final states, and then halved until
the bracket is narrower than 0.5 mV. The figure is the bracket's centre.
"""

import math
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from scrampkey import netlist, stimulus, waveform  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CELL = "bitcell"
INSTANCE = "xdut"
BRACKET_MV = 20.0
RESOLUTION_MV = 0.5
RAMP_TOLERANCE = 0.05
CALIBRATION_RUNS = 5
TIME_STEP_NS = 0.05
# The decision near balance is lost in step noise unless the step is a
# small share of the ramp, so the largest step scales with it.
STEPS_PER_RAMP = 400

SPICE_INIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""


class SearchError(RuntimeError):
    """The offset search could not produce a figure."""


def device_path():
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    pullup = netlist.find_device(text, CELL, "q", "qb")
    return f"@m.{INSTANCE}.{pullup}.msky130_fd_pr__pfet_01v8[delvto]"


def deck(islew, shift_mv, stop_ns, max_step_ns, delvto):
    loads = (ROOT / "benches" / "cell_loads.inc").read_text()
    return f"""* offset trial: islew {islew:.5f}, shift {shift_mv:+.4f} mV
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.param islew={islew:.6f}
{loads}
.options klu
.control
save v(vdda) v(xdut.q) v(xdut.qb)
let base = {delvto}
alter {delvto} = base + {shift_mv * 1e-3:.7f}
tran {min(TIME_STEP_NS, max_step_ns):.4f}n {stop_ns:.1f}n 0 {max_step_ns:.4f}n
set wr_singlescale
wrdata trial.data v(vdda) v(xdut.q) v(xdut.qb)
quit
.endc
.end
"""


class Trials:
    """One ngspice run per trial in $SIGNOFF_DIR, counted."""

    def __init__(self, folder, supply, delvto, target_ns):
        self.folder = folder
        self.max_step_ns = target_ns / STEPS_PER_RAMP
        self.supply = supply
        self.delvto = delvto
        self.count = 0
        (folder / ".spiceinit").write_text(SPICE_INIT)

    def run(self, islew, shift_mv, stop_ns):
        self.count += 1
        path = self.folder / "trial.sp"
        path.write_text(deck(islew, shift_mv, stop_ns, self.max_step_ns, self.delvto))
        (self.folder / "trial.data").unlink(missing_ok=True)
        log = self.folder / f"trial{self.count}.log"
        done = subprocess.run(["ngspice", "-b", path.name, "-o", log.name], cwd=self.folder,
                              stdin=subprocess.DEVNULL, capture_output=True, text=True)
        if done.returncode != 0:
            raise SearchError(f"ngspice failed in trial {self.count}, see {log}")
        table = waveform.read_table(self.folder / "trial.data", 3)
        ramp = waveform.ramp(table[:, 0], table[:, 1], stimulus.ENABLE_START, self.supply)
        split = table[-1, 2] - table[-1, 3]
        if abs(split) < 0.5 * self.supply:
            raise SearchError(f"trial {self.count} ended undecided (Q - QB = {split:.3f} V)")
        print(f"trial {self.count}: islew {islew:.5f}, shift {shift_mv:+.4f} mV, ramp {ramp.rise_s * 1e9:.2f} ns,"
              f" Q - QB {split:+.3f} V", file=sys.stderr)
        return ramp.rise_s * 1e9, split > 0


def stop_time(ramp_ns):
    return stimulus.ENABLE_START * 1e9 + 60.0 + 3.0 * ramp_ns


def calibrate(trials, target_ns):
    """islew for the target ramp: a run at islew 1, then secant steps on log ramp against log islew."""
    points = []
    islew = 1.0
    for _ in range(CALIBRATION_RUNS):
        ramp_ns, _ = trials.run(islew, 0.0, stop_time(1.5 * max(target_ns, 100.0)))
        if abs(ramp_ns / target_ns - 1.0) <= RAMP_TOLERANCE:
            return islew, ramp_ns
        points.append((math.log(islew), math.log(ramp_ns)))
        if len(points) == 1:
            slope = -1.0
        else:
            (x0, y0), (x1, y1) = points[-2:]
            slope = (y1 - y0) / (x1 - x0) if x1 != x0 else -1.0
            if not -3.0 < slope < -0.2:
                slope = -1.0
        islew = math.exp(points[-1][0] + (math.log(target_ns) - points[-1][1]) / slope)
    raise SearchError(f"ramp {ramp_ns:.1f} ns after {CALIBRATION_RUNS} runs, target {target_ns:.0f} ns")


def search(trials, islew, stop_ns):
    low, high = -BRACKET_MV, BRACKET_MV
    _, low_state = trials.run(islew, low, stop_ns)
    _, high_state = trials.run(islew, high, stop_ns)
    if low_state == high_state:
        raise SearchError(f"+-{BRACKET_MV:.0f} mV does not bracket the flip (both give Q = {int(low_state)})")
    while high - low > RESOLUTION_MV:
        middle = 0.5 * (low + high)
        _, state = trials.run(islew, middle, stop_ns)
        if state == low_state:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high), high - low, int(high_state)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    try:
        target_ns = float(os.environ["SIGNOFF_RAMP_NS"])
    except KeyError:
        sys.exit("SIGNOFF_RAMP_NS is not set")
    trials = Trials(folder, supply, device_path(), target_ns)
    try:
        islew, ramp_ns = calibrate(trials, target_ns)
        offset, width, high_state = search(trials, islew, stop_time(ramp_ns))
    except (SearchError, waveform.WaveformError) as error:
        sys.exit(f"offset search failed: {error}")
    print(f"offset_mv = {offset:.4f}")
    print(f"bracket_mv = {width:.4f}")
    print(f"islew = {islew:.5f}")
    print(f"ramp_seen_ns = {ramp_ns:.3f}")
    print(f"state_above = {high_state}")
    print(f"trials = {trials.count}")


if __name__ == "__main__":
    main()
