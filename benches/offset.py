#!/usr/bin/env python3
# =====================================================================
# offset.py   Systematic start-up offset of the nominal cell
# =====================================================================
"""Find the pull-up threshold shift at which the nominal cell flips.

The nominal cell is xc15_14 of the core, with its row and column driven
by the real periphery; the other cells carry the seeded stand-in spread
of the ramp bench. Its Q-side pull-up is found in $SIGNOFF_NETLIST by
its nets, and its own delvto, which already holds the corner shift, is
raised by the trial shift.

islew comes from a run at islew 1 and then from the ramp taken as a
fixed delay plus a slope set by the mirror, a + b / islew, through the
last two runs, until the ramp is within 5 % of the target. A ramp run
stops at the VDDA 90 % point. The search is a secant on Q - QB at the
VDDA crossing of half the supply, a continuous figure of the shift,
aimed at the middle of the figures at the two ends of the bracket. Each
trial stops once the cell has decided, with Q and QB apart by 60 % of
VDDA. The search ends when the final
states at the ends of a bracket 0.5 mV wide differ, and fails if
+-20 mV does not bracket the flip. The figure is
the offset that the cell itself carries, referred to the Q-side
pull-up: minus the shift at which it flips.

Options, for runs outside sign-off: --ramp-ns sets the target ramp
where $SIGNOFF_RAMP_NS is not set, --couple-af adds a capacitor from
the nominal cell's Q to VDDA, and --other-mv shifts the QB-side
pull-up as well. --negate-spread gives every other cell the opposite
stand-in shift, so that the neighbours of the nominal cell decide the
other way. --bracket-mv widens the first bracket for a run whose flip
lies past 20 mV.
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

BRACKET_MV = 20.0
RESOLUTION_MV = 0.5
RAMP_TOLERANCE = 0.05
CALIBRATION_RUNS = 5
SEARCH_ROUNDS = 12
FIGURE_LEVEL = 0.5
DECIDED_SPLIT = 0.6
RAMP_END_LEVEL = 0.905
TIME_STEP_NS = 0.05
# The decision near balance is lost in step noise unless the step is a
# small share of the ramp, so the largest step scales with it.
STEPS_PER_RAMP = 400


class SearchError(RuntimeError):
    """The offset search could not produce a figure."""


class Trials:
    """One ngspice run per trial in a folder, counted."""

    def __init__(self, folder, supply, pullups, target_ns, couple_af=0.0, other=None, spread_sign=1.0):
        self.folder = folder
        self.supply = supply
        data, ring_paths, flat = pullups
        self.nominal = data[core_deck.NOMINAL]
        self.other = other or {}
        self.shifts = {path: spread_sign * shift for path, shift in
                       core_deck.stand_in_shifts(data, ring_paths, skip={core_deck.NOMINAL}).items()}
        self.flat = flat
        self.max_step_ns = target_ns / STEPS_PER_RAMP
        self.couple_af = couple_af
        self.count = 0
        self.release_fraction = None
        core_deck.write_init(folder)

    def net(self, name):
        cell = core_deck.NOMINAL
        return f"xcore.{cell}_{name}" if self.flat else f"xcore.{cell}.{name}"

    def deck(self, islew, shift_mv, stop_ns, early):
        q, qb = self.net("q"), self.net("qb")
        cl = core_deck.header_net(self.flat, "cl")
        vectors = f"v(vdda) v({q}) v({qb}) v(nb) v({cl})"
        saved = vectors + (" v(decided)" if early else "")
        lines = [f"* offset trial: islew {islew:.5f}, shift {shift_mv:+.4f} mV",
                 f".include {os.environ['SIGNOFF_HEADER']}",
                 f".include {os.environ['SIGNOFF_NETLIST']}",
                 ".options klu method=gear", ""]
        lines += core_deck.body(islew)
        if early:
            # decided once Q and QB are well apart, past the VDDA of the figure
            floor = (FIGURE_LEVEL + 0.05) * self.supply
            lines += ["", f"Bdecided decided 0 V=min(abs(v({q})-v({qb}))-{DECIDED_SPLIT}*v(vdda),"
                          f" v(vdda)-{floor:.4f})"]
        if self.couple_af:
            lines += ["", "* added coupling from Q to VDDA",
                      f"Ccouple {q} vdda {self.couple_af:.3f}a"]
        lines += ["", ".control", f"save {saved}"]
        lines += core_deck.alters({**self.shifts, self.nominal: shift_mv, **self.other})
        if early:
            lines.append("stop when v(decided) > 0")
        else:
            lines.append(f"stop when v(vdda) > {RAMP_END_LEVEL * self.supply:.4f}")
        lines += [f"tran {min(TIME_STEP_NS, self.max_step_ns):.4f}n {stop_ns:.1f}n 0 {self.max_step_ns:.4f}n",
                  "set wr_singlescale", f"wrdata trial.data {vectors}", "quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def simulate(self, islew, shift_mv, stop_ns, early):
        self.count += 1
        path = self.folder / "trial.sp"
        path.write_text(self.deck(islew, shift_mv, stop_ns, early))
        (self.folder / "trial.data").unlink(missing_ok=True)
        log = self.folder / f"trial{self.count}.log"
        done = subprocess.run(["ngspice", "-b", path.name, "-o", log.name], cwd=self.folder,
                              stdin=subprocess.DEVNULL, capture_output=True, text=True)
        if done.returncode != 0:
            raise SearchError(f"ngspice failed in trial {self.count}, see {log}")
        return waveform.read_table(self.folder / "trial.data", 5)

    def ramp(self, islew, stop_ns):
        """10-90 % ramp of a run at shift 0 to the 90 % point, and NB at the clamp release
        over NB at 90 %."""
        table = self.simulate(islew, 0.0, stop_ns, early=False)
        time, vdda, nb, cl = table[:, 0], table[:, 1], table[:, 4], table[:, 5]
        start = core_deck.ENABLE_RISE_NS * 1e-9
        rise = waveform.rise(time, vdda, self.supply, start)
        release = waveform.crossing(time, cl, self.supply / 2, rising=False, start=start)
        late = waveform.crossing(time, vdda, 0.9 * self.supply, start=release)
        self.release_fraction = float(np.interp(release, time, nb) / np.interp(late, time, nb))
        print(f"trial {self.count}: islew {islew:.5f}, ramp {rise * 1e9:.2f} ns,"
              f" NB at release {self.release_fraction:.4f} of final", file=sys.stderr)
        return rise * 1e9

    def run(self, islew, shift_mv, stop_ns):
        """Q - QB at the VDDA crossing of FIGURE_LEVEL, and whether Q ends high."""
        table = self.simulate(islew, shift_mv, stop_ns, early=True)
        time, vdda, q, qb = table[:, 0], table[:, 1], table[:, 2], table[:, 3]
        split = q[-1] - qb[-1]
        if abs(split) < 0.5 * DECIDED_SPLIT * vdda[-1] or vdda[-1] < FIGURE_LEVEL * self.supply:
            raise SearchError(f"trial {self.count} ended undecided"
                              f" (Q - QB = {split:.3f} V at VDDA {vdda[-1]:.3f} V)")
        at = waveform.crossing(time, vdda, FIGURE_LEVEL * self.supply,
                               start=core_deck.ENABLE_RISE_NS * 1e-9)
        figure = float(np.interp(at, time, q - qb))
        print(f"trial {self.count}: shift {shift_mv:+.4f} mV, figure {figure * 1e3:+.3f} mV,"
              f" Q {'high' if split > 0 else 'low'}", file=sys.stderr)
        return figure, split > 0


def other_pullup(text, flat):
    """Instance path of the nominal cell's QB-side pull-up."""
    cell = core_deck.NOMINAL
    if flat:
        return netlist.find_device(text, "core", f"{cell}_q", (f"{cell}_qb", "vdda"))
    return cell + "." + netlist.find_device(text, "core_bitcell", "q", ("qb", "vdda"))


def stop_time(ramp_ns):
    return core_deck.ENABLE_RISE_NS + 60.0 + 3.0 * ramp_ns


def next_islew(points, target_ns):
    """islew for the target from the runs so far, (islew, ramp_ns) in run order.

    One run: the ramp taken as inverse to islew. Two or more: the last
    two fitted to a + b / islew, or the inverse law again where the fit
    has no positive slope or no solution.
    """
    islew, ramp_ns = points[-1]
    guess = islew * ramp_ns / target_ns
    if len(points) > 1:
        (x0, y0), (x1, y1) = points[-2:]
        if x0 != x1:
            b = (y0 - y1) / (1.0 / x0 - 1.0 / x1)
            a = y1 - b / x1
            if b > 0 and target_ns > a:
                guess = b / (target_ns - a)
    return guess


def calibrate(trials, target_ns):
    """islew for the target ramp, within RAMP_TOLERANCE."""
    points = []
    islew = 1.0
    for _ in range(CALIBRATION_RUNS):
        ramp_ns = trials.ramp(islew, stop_time(1.5 * max(target_ns, 100.0)))
        if abs(ramp_ns / target_ns - 1.0) <= RAMP_TOLERANCE:
            return islew, ramp_ns
        points.append((islew, ramp_ns))
        islew = next_islew(points, target_ns)
    raise SearchError(f"ramp {ramp_ns:.1f} ns after {CALIBRATION_RUNS} runs, target {target_ns:.0f} ns")


def estimate(low, high):
    """Next shift from the bracket ends (shift, figure, state).

    The figure crosses the flip at a small value of its own rather than
    at zero, so the secant aims at the middle of the two end figures,
    kept inside the bracket.
    """
    (x0, f0, _), (x1, f1, _) = low, high
    if f0 < f1:
        guess = x0 + (0.5 * (f0 + f1) - f0) * (x1 - x0) / (f1 - f0)
    else:
        guess = 0.5 * (x0 + x1)
    margin = 0.1 * (x1 - x0)
    return min(max(guess, x0 + margin), x1 - margin)


def search(trials, islew, stop_ns, bracket_mv=BRACKET_MV):
    """Shift at the flip, the bracket that holds it, and the state above it."""
    low = (-bracket_mv, *trials.run(islew, -bracket_mv, stop_ns))
    high = (bracket_mv, *trials.run(islew, bracket_mv, stop_ns))
    if low[2] == high[2]:
        raise SearchError(f"+-{bracket_mv:.0f} mV does not bracket the flip (both give Q = {int(low[2])})")
    if low[1] > high[1]:
        low, high = (low[0], -low[1], low[2]), (high[0], -high[1], high[2])
        sign = -1.0
    else:
        sign = 1.0
    for _ in range(SEARCH_ROUNDS):
        if high[0] - low[0] <= RESOLUTION_MV:
            return 0.5 * (low[0] + high[0]), high[0] - low[0], int(high[2])
        shift = estimate(low, high)
        figure, state = trials.run(islew, shift, stop_ns)
        point = (shift, sign * figure, state)
        if state == low[2]:
            low = point
        else:
            high = point
    raise SearchError(f"no flip within {RESOLUTION_MV} mV after {SEARCH_ROUNDS} rounds")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--ramp-ns", type=float)
    parser.add_argument("--couple-af", type=float, default=0.0)
    parser.add_argument("--other-mv", type=float, default=0.0)
    parser.add_argument("--negate-spread", action="store_true")
    parser.add_argument("--bracket-mv", type=float, default=BRACKET_MV)
    options = parser.parse_args(argv)
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    target = os.environ.get("SIGNOFF_RAMP_NS") or options.ramp_ns
    if target is None:
        sys.exit("neither SIGNOFF_RAMP_NS nor --ramp-ns is set")
    target_ns = float(target)
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    try:
        pullups = core_deck.pullups(text)
        other = {other_pullup(text, pullups[2]): options.other_mv} if options.other_mv else None
    except netlist.NetlistError as error:
        sys.exit(f"offset: {error}")
    trials = Trials(folder, supply, pullups, target_ns, options.couple_af, other,
                    -1.0 if options.negate_spread else 1.0)
    try:
        islew, ramp_ns = calibrate(trials, target_ns)
        offset, width, high_state = search(trials, islew, stop_time(ramp_ns), options.bracket_mv)
    except (SearchError, waveform.WaveformError, netlist.NetlistError) as error:
        sys.exit(f"offset search failed: {error}")
    print(f"offset_mv = {-offset:.4f}")
    print(f"bracket_mv = {width:.4f}")
    print(f"islew = {islew:.5f}")
    print(f"ramp_seen_ns = {ramp_ns:.3f}")
    print(f"nb_release_fraction = {trials.release_fraction:.4f}")
    print(f"state_above = {high_state}")
    print(f"trials = {trials.count}")


if __name__ == "__main__":
    main()
