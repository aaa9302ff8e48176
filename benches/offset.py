#!/usr/bin/env python3
# =====================================================================
# offset.py   Systematic start-up offset of the nominal cell
# =====================================================================
"""Systematic start-up offset of the nominal cell (xc15_14) on the extracted core.

The result is minus the threshold shift on the cell's Q-side pull-up
at which its start-up state flips, with every other cell given the
seeded stand-in spread of the ramp bench.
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
SEARCH_TRIALS = 24
# hdr_bias draws the mirror diode's fingers 0.42 um wide and 0.84 islew um
# long past islew 2.4; the kit's nfet_01v8 model bins end at a length of
# 20.2 um (lmax in models_fet.spice), where ngspice finds no model
DIODE_L_PER_ISLEW = 0.84
MAX_DIODE_L_UM = 20.2
MAX_ISLEW = MAX_DIODE_L_UM / DIODE_L_PER_ISLEW
FIGURE_LEVEL = 0.5
DECIDED_SPLIT = 0.6
RAMP_END_LEVEL = 0.905
TIME_STEP_NS = 0.05
# The decision near balance is lost in step noise unless the step is a
# small share of the ramp. At the 200 ns end a 400th of the ramp (0.5 ns)
# still let the step sequence decide the cell at ss_cold (+1.75 mV there
# at 29fbbb4, -0.25 mV at 0.1 ns in the run of b5152cc, extracted core),
# so the step is also capped at MAX_STEP_NS, and the two final bracket
# ends are run again at half the step.
STEPS_PER_RAMP = 400
MAX_STEP_NS = 0.1
CHECK_STEP_SCALE = 0.5


class SearchError(RuntimeError):
    """The offset search could not produce a figure."""


class Trials:
    """One ngspice run per trial in a folder, counted."""

    def __init__(self, folder, supply, pullups, target_ns, couple_af=0.0, other=None, spread_sign=1.0,
                 forced=None):
        self.folder = folder
        self.supply = supply
        data, ring_paths, flat = pullups
        self.nominal = data[core_deck.NOMINAL]
        self.other = other or {}
        self.shifts = {path: spread_sign * shift for path, shift in
                       core_deck.stand_in_shifts(data, ring_paths, skip={core_deck.NOMINAL}).items()}
        self.shifts.update(forced or {})
        self.flat = flat
        self.max_step_ns = min(target_ns / STEPS_PER_RAMP, MAX_STEP_NS)
        self.couple_af = couple_af
        self.count = 0
        self.release_fraction = None
        self.zero_point = None
        core_deck.write_init(folder)

    def net(self, name):
        cell = core_deck.NOMINAL
        return f"xcore.{cell}_{name}" if self.flat else f"xcore.{cell}.{name}"

    def deck(self, islew, shift_mv, stop_ns, early, step_scale=1.0):
        q, qb = self.net("q"), self.net("qb")
        cl = core_deck.header_net(self.flat, "cl")
        vectors = f"v(vdda) v({q}) v({qb}) v(nb) v({cl})"
        saved = vectors + " v(decided)"
        lines = [f"* offset trial: islew {islew:.5f}, shift {shift_mv:+.4f} mV",
                 f".include {os.environ['SIGNOFF_HEADER']}",
                 f".include {os.environ['SIGNOFF_NETLIST']}",
                 ".options klu method=gear", ""]
        lines += core_deck.body(islew)
        # decided once Q and QB are well apart, past the VDDA of the figure;
        # in every deck, so that a ramp run is the same circuit as a trial
        floor = (FIGURE_LEVEL + 0.05) * self.supply
        lines += ["", f"Bdecided decided 0 V=min(abs(v({q})-v({qb}))-{DECIDED_SPLIT}*v(vdda),"
                      f" v(vdda)-{floor:.4f})"]
        if self.couple_af:
            lines += ["", "* added coupling from Q to VDDA",
                      f"Ccouple {q} vdda {self.couple_af:.3f}a"]
        lines += ["", ".control", f"save {saved}"]
        lines += core_deck.alters({**self.shifts, self.nominal: shift_mv, **self.other})
        step_ns = self.max_step_ns * step_scale
        tran = f"tran {min(TIME_STEP_NS, step_ns):.4f}n {stop_ns:.1f}n 0 {step_ns:.4f}n"
        if early:
            lines += ["stop when v(decided) > 0", tran]
        else:
            # A ramp run that reaches the 90 % point undecided goes on until the
            # cell decides, so that it still serves as the trial at shift 0.
            lines += [f"stop when v(vdda) > {RAMP_END_LEVEL * self.supply:.4f}", tran,
                      "let last = v(decided)",
                      f"if time[length(time) - 1] < {stop_ns * 1e-9:.4e} and last[length(last) - 1] <= 0",
                      "  delete all",
                      "  stop when v(decided) > 0",
                      "  resume",
                      "end"]
        lines += ["set wr_singlescale", f"wrdata trial.data {vectors}", "quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def simulate(self, islew, shift_mv, stop_ns, early, step_scale=1.0):
        self.count += 1
        path = self.folder / "trial.sp"
        path.write_text(self.deck(islew, shift_mv, stop_ns, early, step_scale))
        (self.folder / "trial.data").unlink(missing_ok=True)
        log = self.folder / f"trial{self.count}.log"
        done = subprocess.run(["ngspice", "-b", path.name, "-o", log.name], cwd=self.folder,
                              stdin=subprocess.DEVNULL, capture_output=True, text=True)
        if done.returncode != 0:
            raise SearchError(f"ngspice failed in trial {self.count}, see {log}")
        return waveform.read_table(self.folder / "trial.data", 5)

    def ramp(self, islew, stop_ns):
        """10-90 % ramp of a run at shift 0 to the 90 % point, and NB at the clamp release
        over NB at 90 %. The run's own outcome at shift 0 is kept as zero_point."""
        table = self.simulate(islew, 0.0, stop_ns, early=False)
        time, vdda, nb, cl = table[:, 0], table[:, 1], table[:, 4], table[:, 5]
        start = core_deck.ENABLE_RISE_NS * 1e-9
        rise = waveform.rise(time, vdda, self.supply, start)
        release = waveform.crossing(time, cl, self.supply / 2, rising=False, start=start)
        late = waveform.crossing(time, vdda, 0.9 * self.supply, start=release)
        self.release_fraction = float(np.interp(release, time, nb) / np.interp(late, time, nb))
        self.zero_point = self.outcome(table, required=False)
        decision = "undecided"
        if self.zero_point:
            figure, state = self.zero_point
            decision = f"figure {figure * 1e3:+.3f} mV, Q {'high' if state else 'low'}"
        print(f"trial {self.count}: islew {islew:.5f}, ramp {rise * 1e9:.2f} ns,"
              f" NB at release {self.release_fraction:.4f} of final, shift 0 {decision}", file=sys.stderr)
        return rise * 1e9

    def outcome(self, table, required=True):
        """Figure and final state of a run, or None where the cell has not decided
        and the run is not required to decide."""
        time, vdda, q, qb = table[:, 0], table[:, 1], table[:, 2], table[:, 3]
        split = q[-1] - qb[-1]
        if abs(split) < 0.5 * DECIDED_SPLIT * vdda[-1] or vdda[-1] < FIGURE_LEVEL * self.supply:
            if not required:
                return None
            raise SearchError(f"trial {self.count} ended undecided"
                              f" (Q - QB = {split:.3f} V at VDDA {vdda[-1]:.3f} V)")
        at = waveform.crossing(time, vdda, FIGURE_LEVEL * self.supply,
                               start=core_deck.ENABLE_RISE_NS * 1e-9)
        return float(np.interp(at, time, q - qb)), split > 0

    def run(self, islew, shift_mv, stop_ns, step_scale=1.0):
        """Q - QB at the VDDA crossing of FIGURE_LEVEL, and whether Q ends high."""
        table = self.simulate(islew, shift_mv, stop_ns, True, step_scale)
        figure, state = self.outcome(table)
        step = f", step {self.max_step_ns * step_scale:.4f} ns" if step_scale != 1.0 else ""
        print(f"trial {self.count}: shift {shift_mv:+.4f} mV{step}, figure {figure * 1e3:+.3f} mV,"
              f" Q {'high' if state else 'low'}", file=sys.stderr)
        return figure, state


def other_pullup(text, flat):
    """Instance path of the nominal cell's QB-side pull-up."""
    cell = core_deck.NOMINAL
    if flat:
        return netlist.find_device(text, "core", f"{cell}_q", (f"{cell}_qb", "vdda"))
    return cell + "." + netlist.find_device(text, "core_bitcell", "q", ("qb", "vdda"))


def corner_value(table, corner):
    """The value for `corner` in a CORNER=VALUE,... table."""
    values = {}
    for entry in table.split(","):
        name, _, value = entry.partition("=")
        try:
            values[name.strip()] = float(value)
        except ValueError:
            raise netlist.NetlistError(f"cannot read {entry!r} of {table!r}") from None
    if corner not in values:
        raise netlist.NetlistError(f"no value for corner {corner!r} in {table!r}")
    return values[corner]


def forced_neighbours(text, shift_mv):
    """Shifts that put `shift_mv` on each neighbour's lifting pull-up and none on its
    other one, printing each neighbour."""
    shifts = {}
    for cell, node, path, other_path, lift_af in core_deck.facing_pullups(text):
        shifts[path], shifts[other_path] = shift_mv, 0.0
        print(f"neighbour {cell}: {node} favoured by {shift_mv:+.1f} mV, lift {lift_af:.2f} aF", file=sys.stderr)
    return shifts


def stop_time(ramp_ns):
    return core_deck.ENABLE_RISE_NS + 60.0 + 3.0 * ramp_ns


def fit(points):
    """Fixed part a and slope b of ramp = a + b / islew through the last two runs,
    (islew, ramp_ns) in run order, or None where they share an islew."""
    (x0, y0), (x1, y1) = points[-2:]
    if x0 == x1:
        return None
    b = (y0 - y1) / (1.0 / x0 - 1.0 / x1)
    return y1 - b / x1, b


def next_islew(points, target_ns):
    """islew for the target from the runs so far, (islew, ramp_ns) in run order.

    One run: the ramp taken as inverse to islew. Two or more: the last
    two fitted to a + b / islew, or the inverse law again where the fit
    has no positive slope or no solution.
    """
    islew, ramp_ns = points[-1]
    guess = islew * ramp_ns / target_ns
    if len(points) > 1:
        line = fit(points)
        if line is not None:
            a, b = line
            if b > 0 and target_ns > a:
                guess = b / (target_ns - a)
    return guess


def calibrate(trials, target_ns, corner="tt"):
    """islew for the target ramp, within RAMP_TOLERANCE, and the ramp seen there.

    The first run takes islew from the corner's ramp fit. Each later one
    fits the last two runs to a + b / islew, or takes the ramp as inverse
    to islew after a single run. A fit whose fixed part a reaches the
    target, or an islew past the longest mirror diode, fails.
    """
    points = []
    islew = core_deck.fitted_islew(target_ns, corner)
    for _ in range(CALIBRATION_RUNS):
        ramp_ns = trials.ramp(islew, stop_time(1.5 * max(target_ns, 100.0)))
        if abs(ramp_ns / target_ns - 1.0) <= RAMP_TOLERANCE:
            return islew, ramp_ns
        points.append((islew, ramp_ns))
        line = fit(points) if len(points) > 1 else None
        if line is not None and line[1] > 0 and line[0] >= target_ns:
            raise SearchError(f"the ramp does not go below {line[0]:.1f} ns at any islew (fit of the"
                              f" last two runs, {ramp_ns:.1f} ns at islew {islew:.3f}),"
                              f" target {target_ns:.0f} ns")
        islew = next_islew(points, target_ns)
        if islew > MAX_ISLEW:
            raise SearchError(f"the target {target_ns:.0f} ns asks for islew {islew:.1f}, a mirror diode"
                              f" {DIODE_L_PER_ISLEW * islew:.1f} um long, past the kit's {MAX_DIODE_L_UM:.1f} um"
                              f" ({ramp_ns:.1f} ns at islew {points[-1][0]:.3f})")
    raise SearchError(f"ramp {ramp_ns:.1f} ns after {CALIBRATION_RUNS} runs, target {target_ns:.0f} ns")


def probes(side, bracket_mv, resolution_mv):
    """Shifts out from 0 on one side: the resolution, doubled up to the bracket end."""
    shift = resolution_mv
    while shift < bracket_mv:
        yield side * shift
        shift *= 2.0
    yield side * bracket_mv


def search(trials, islew, stop_ns, bracket_mv=BRACKET_MV, known=(), resolution_mv=RESOLUTION_MV):
    """Bracket (below, above) no wider than resolution_mv that holds the flip, and
    the state above it.

    known holds trials already run at this islew, (shift, figure, state);
    shift 0 is run where it is not among them.
    """
    states = {shift: state for shift, _, state in known if -bracket_mv <= shift <= bracket_mv}
    if 0.0 not in states:
        states[0.0] = trials.run(islew, 0.0, stop_ns)[1]
    zero_state = states[0.0]

    def state_at(shift):
        if shift not in states:
            if len(states) >= SEARCH_TRIALS:
                raise SearchError(f"no flip within {resolution_mv} mV after {SEARCH_TRIALS} trials")
            states[shift] = trials.run(islew, shift, stop_ns)[1]
        return states[shift]

    # A positive shift strengthens the Q-side pull-up (delvto moves a PMOS
    # threshold towards zero), so the flip lies below 0 where Q ends high
    # at 0. That side is searched first and the other only where it fails.
    expected = -1.0 if zero_state else 1.0
    for side in (expected, -expected):
        inner = 0.0
        for shift in probes(side, bracket_mv, resolution_mv):
            if state_at(shift) != zero_state:
                break
            inner = shift
        else:
            continue

        # halve the bracket
        while abs(shift - inner) > resolution_mv:
            middle = 0.5 * (inner + shift)
            if state_at(middle) == zero_state:
                inner = middle
            else:
                shift = middle
        below, above = sorted((inner, shift))
        return below, above, int(states[above])
    raise SearchError(f"+-{bracket_mv:.0f} mV does not bracket the flip"
                      f" (both ends and shift 0 give Q = {int(zero_state)})")


def check_ends(trials, islew, stop_ns, below, above, high_state):
    """Run both bracket ends again at CHECK_STEP_SCALE of the step, and fail where
    either decides otherwise."""
    for shift, state in ((below, not high_state), (above, bool(high_state))):
        _, fine_state = trials.run(islew, shift, stop_ns, CHECK_STEP_SCALE)
        if fine_state != state:
            raise SearchError(f"the decision at shift {shift:+.4f} mV changes at {CHECK_STEP_SCALE:g} of the"
                              f" step (Q {'high' if state else 'low'}, then {'high' if fine_state else 'low'}),"
                              f" so the step still decides the cell")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--ramp-ns", type=float, help="target ramp where SIGNOFF_RAMP_NS is not set")
    parser.add_argument("--couple-af", type=float, default=0.0, help="added capacitance from Q to VDDA")
    parser.add_argument("--other-mv", type=float, default=0.0, help="shift on the QB-side pull-up")
    parser.add_argument("--negate-spread", action="store_true",
                        help="give every other cell the opposite stand-in shift")
    parser.add_argument("--bracket-mv", type=float, default=BRACKET_MV, help="widest shift searched")
    parser.add_argument("--resolution-mv", type=float, default=RESOLUTION_MV, help="width of the final bracket")
    parser.add_argument("--neighbours-sigma", metavar="CORNER=MV,...",
                        help="one sigma of the cell's offset spread, forced on the four nearest neighbours")
    parser.add_argument("--neighbours-sign", type=float, choices=(-1.0, 1.0),
                        help="+1 favours the neighbour node that lifts the nominal Q high, -1 low")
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
        forced = None
        if options.neighbours_sigma:
            sigma_mv = corner_value(options.neighbours_sigma, os.environ.get("SIGNOFF_CORNER", ""))
            if options.neighbours_sign is None:
                sys.exit("offset: --neighbours-sigma needs --neighbours-sign")
            forced = forced_neighbours(text, options.neighbours_sign * sigma_mv)
    except netlist.NetlistError as error:
        sys.exit(f"offset: {error}")
    trials = Trials(folder, supply, pullups, target_ns, options.couple_af, other,
                    -1.0 if options.negate_spread else 1.0, forced)
    try:
        islew, ramp_ns = calibrate(trials, target_ns, os.environ.get("SIGNOFF_CORNER", "tt"))
        known = [(0.0, *trials.zero_point)] if trials.zero_point else []
        below, above, high_state = search(trials, islew, stop_time(ramp_ns), options.bracket_mv, known,
                                          options.resolution_mv)
        check_ends(trials, islew, stop_time(ramp_ns), below, above, high_state)
    except (SearchError, waveform.WaveformError, netlist.NetlistError) as error:
        sys.exit(f"offset search failed: {error}")
    print(f"offset_mv = {-0.5 * (below + above):.4f}")
    print(f"bracket_mv = {above - below:.4f}")
    print(f"islew = {islew:.5f}")
    print(f"ramp_seen_ns = {ramp_ns:.3f}")
    print(f"nb_release_fraction = {trials.release_fraction:.4f}")
    print(f"state_above = {high_state}")
    print(f"max_step_ns = {trials.max_step_ns:.4f}")
    print(f"trials = {trials.count}")


if __name__ == "__main__":
    main()
