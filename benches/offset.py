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

islew starts from the fit of the corner's own earlier runs, and then comes from
the ramp taken as a fixed delay plus a slope set by the mirror,
a + b / islew, through the last two runs (the inverse law after one),
until the ramp is within 5 % of the target. A ramp run stops at the
VDDA 90 % point. Where the fit puts the fixed part a at or above the
target, or asks for a mirror diode longer than the kit's models, the target is
out of reach and the bench fails.
The last ramp run is itself the trial at shift 0: its deck is the
trial deck, run further.

Each trial stops once the cell has decided, with Q and QB apart by 60 %
of VDDA, and gives the cell's final state and a figure, Q - QB at the
VDDA crossing of half the supply. The search holds the flip within the
+-20 mV bracket but runs its ends only as far as needed: from shift 0
(the calibration's last run, or a trial of its own) it runs +2 mV,
the side where the sign-off runs of the drawn core put every flip,
then the +20 mV end, then the -20 mV end, and stops at the first whose
state differs from shift 0's; it fails if none does. The figure's own
level at the flip differs from point to point (-0.6 to +9 mV in the
sign-off run of the drawn core), so a secant on it does no better than
halving; the search therefore goes by the states. From shift 0 it
probes 2, 4, 8 and 16 mV towards the flip until the state changes, then
halves the bracket until it is 0.5 mV wide, so that the final states
at the figure plus and minus 0.25 mV differ. The figure is printed for
each trial. The result is the offset that the cell itself carries,
referred to the Q-side pull-up: minus the shift at which it flips.

Options, for runs outside sign-off: --ramp-ns sets the target ramp
where $SIGNOFF_RAMP_NS is not set, --couple-af adds a capacitor from
the nominal cell's Q to VDDA, and --other-mv shifts the QB-side
pull-up as well. --negate-spread gives every other cell the opposite
stand-in shift, so that the neighbours of the nominal cell decide the
other way. --bracket-mv widens the first bracket for a run whose flip
lies past 20 mV. --resolution-mv narrows the final bracket for a run
that compares two offsets more finely than the 0.5 mV of the row.

--neighbours-sigma (CORNER=MV pairs) with --neighbours-sign forces the
four nearest neighbours: each gets one sigma of the cell's offset
spread at the corner, in place of its stand-in shift, on the pull-up of
its storage node that lifts the nominal Q against QB through the
extracted capacitance, favouring that node high (sign +1) or low
(sign -1). Their pull-ups and lifts are printed.
"""

import argparse
import math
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
FIRST_PROBE_MV = 2.0
# hdr_bias draws the mirror diode's fingers 0.42 um wide and 0.84 islew um
# long past islew 2.4; the kit's nfet_01v8 model bins end at a length of
# 20.2 um (lmax in models_fet.spice), where ngspice finds no model
DIODE_L_PER_ISLEW = 0.84
MAX_DIODE_L_UM = 20.2
MAX_ISLEW = MAX_DIODE_L_UM / DIODE_L_PER_ISLEW
# Ramp as a + b / islew at each corner, in ns, through the islews at
# which the sign-off run of d892d12 settled at both ends of the window.
# A calibration that starts there ends in one run where the core is as
# it was; at tt alone it took one run, elsewhere two or three.
RAMP_FITS = {
    "tt":      (7.99, 61.54),
    "ss_cold": (10.61, 103.0),
    "ss_hot":  (10.34, 99.15),
    "fs_cold": (7.23, 116.4),
    "sf_hot":  (8.70, 36.22),
}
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
        self.max_step_ns = target_ns / STEPS_PER_RAMP
        self.couple_af = couple_af
        self.count = 0
        self.release_fraction = None
        self.zero_point = None
        core_deck.write_init(folder)

    def net(self, name):
        cell = core_deck.NOMINAL
        return f"xcore.{cell}_{name}" if self.flat else f"xcore.{cell}.{name}"

    def deck(self, islew, shift_mv, stop_ns, early):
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
        over NB at 90 %. The run's own outcome at shift 0 is kept as zero_point."""
        table = self.simulate(islew, 0.0, stop_ns, early=False)
        time, vdda, nb, cl = table[:, 0], table[:, 1], table[:, 4], table[:, 5]
        start = core_deck.ENABLE_RISE_NS * 1e-9
        rise = waveform.rise(time, vdda, self.supply, start)
        release = waveform.crossing(time, cl, self.supply / 2, rising=False, start=start)
        late = waveform.crossing(time, vdda, 0.9 * self.supply, start=release)
        self.release_fraction = float(np.interp(release, time, nb) / np.interp(late, time, nb))
        self.zero_point = self.outcome(table, required=False)
        print(f"trial {self.count}: islew {islew:.5f}, ramp {rise * 1e9:.2f} ns,"
              f" NB at release {self.release_fraction:.4f} of final", file=sys.stderr)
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

    def run(self, islew, shift_mv, stop_ns):
        """Q - QB at the VDDA crossing of FIGURE_LEVEL, and whether Q ends high."""
        table = self.simulate(islew, shift_mv, stop_ns, early=True)
        figure, state = self.outcome(table)
        print(f"trial {self.count}: shift {shift_mv:+.4f} mV, figure {figure * 1e3:+.3f} mV,"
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


def first_islew(target_ns, corner="tt"):
    """Starting islew: the corner's ramp fit, or the typical one for a corner
    not in RAMP_FITS, solved for the target."""
    delay_ns, slope_ns = RAMP_FITS.get(corner, RAMP_FITS["tt"])
    return slope_ns / max(target_ns - delay_ns, 0.1 * target_ns)


def calibrate(trials, target_ns, corner="tt"):
    """islew for the target ramp, within RAMP_TOLERANCE, and the ramp seen there."""
    points = []
    islew = first_islew(target_ns, corner)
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


def next_shift(below, above, resolution_mv=RESOLUTION_MV):
    """Next trial shift in the bracket (below, above), which holds the flip.

    Shift 0 first where it lies inside; then probes that go out from the
    bracket end nearer 0 by 2 mV, then by its own distance from 0 (2, 4,
    8, 16 mV), and halving once the bracket is no wider than twice that
    step.
    """
    if below < 0.0 < above and min(-below, above) > resolution_mv / 2:
        return 0.0
    near, far = (below, above) if abs(below) <= abs(above) else (above, below)
    step = max(FIRST_PROBE_MV, abs(near))
    if abs(far - near) <= 2.0 * step:
        return 0.5 * (below + above)
    return near + math.copysign(step, far - near)


def search(trials, islew, stop_ns, bracket_mv=BRACKET_MV, known=(), resolution_mv=RESOLUTION_MV):
    """Shift at the flip, the bracket that holds it, and the state above it.

    known holds trials already run at this islew, (shift, figure, state);
    shift 0 is run where it is not among them. The ends of the bracket
    are run only as far as the flip is not yet held: +FIRST_PROBE_MV
    first, then +bracket_mv, then -bracket_mv.
    """
    points = [point for point in known if -bracket_mv < point[0] < bracket_mv]
    if not any(shift == 0.0 for shift, _, _ in points):
        points.append((0.0, *trials.run(islew, 0.0, stop_ns)))
    zero_state = next(state for shift, _, state in points if shift == 0.0)
    for shift in (FIRST_PROBE_MV, bracket_mv, -bracket_mv):
        if any(state != zero_state for _, _, state in points):
            break
        if not any(point[0] == shift for point in points):
            points.append((shift, *trials.run(islew, shift, stop_ns)))
    if all(state == zero_state for _, _, state in points):
        raise SearchError(f"+-{bracket_mv:.0f} mV does not bracket the flip"
                          f" (both ends and shift 0 give Q = {int(zero_state)})")
    flip_above = any(state != zero_state for shift, _, state in points if shift > 0.0)
    high_state = (not zero_state) if flip_above else zero_state
    low_state = not high_state
    for _ in range(SEARCH_ROUNDS + 1):
        below = max(shift for shift, _, state in points if state == low_state)
        above = min(shift for shift, _, state in points if state == high_state and shift > below)
        if above - below <= resolution_mv:
            return 0.5 * (below + above), above - below, int(high_state)
        shift = next_shift(below, above, resolution_mv)
        points.append((shift, *trials.run(islew, shift, stop_ns)))
    raise SearchError(f"no flip within {resolution_mv} mV after {SEARCH_ROUNDS} rounds")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--ramp-ns", type=float)
    parser.add_argument("--couple-af", type=float, default=0.0)
    parser.add_argument("--other-mv", type=float, default=0.0)
    parser.add_argument("--negate-spread", action="store_true")
    parser.add_argument("--bracket-mv", type=float, default=BRACKET_MV)
    parser.add_argument("--resolution-mv", type=float, default=RESOLUTION_MV)
    parser.add_argument("--neighbours-sigma")
    parser.add_argument("--neighbours-sign", type=float, choices=(-1.0, 1.0))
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
        offset, width, high_state = search(trials, islew, stop_time(ramp_ns), options.bracket_mv, known,
                                           options.resolution_mv)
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
