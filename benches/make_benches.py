#!/usr/bin/env python3
# =====================================================================
# make_benches.py   Types out the whole-macro testbench decks
# =====================================================================
"""Write the whole-macro decks from the sequences in scrampkey.stimulus.

Run `make benches` after a change to a sequence and commit the decks.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from scrampkey import stimulus  # noqa: E402

BANNER = "*" + "=" * 69
SOURCE_OHMS = "1k"
TIME_STEP = "0.1n"
MAX_STEP = "1n"

# Every deck keeps the 1 ns largest step through its idle cycles too. A
# 4 ns step at the 50 MHz pace left one cell of a sample at its
# metastable point, drawing 15.8 uA, and a 50 ns step did the same to
# many cells at the lowest clock.
MAX_STEPS = {}

# Two power-ups of one sample repeat only if neither is decided by the
# time-step sequence, so the reenable deck holds the largest step to
# 0.15 ns, a 400th of the ramp at tt. It compares the storage nodes
# of all 256 cells 235 ns after each EN rise, so the second power-up
# needs no reads, and the run ends at the second comparison.
MAX_STEPS["reenable"] = "0.15n"
STATE_DELAY = 235e-9
# The written complement is checked this long before EN falls, after the
# last write cycle's wordline pulse.
WRITTEN_BEFORE_FALL = 5e-9

# Device bypass skips a device's evaluation while its terminal voltages
# stay within tolerance, which is most of the idle array and periphery.
# On the macro deck at tt (sample 1, schematic) it took the run from
# 1310 s to 1112 s with the same errors, the droop within 0.01 mV, the
# DL level before the wordline within 0.03 mV and DL - DLB at SAE within
# 23 mV of 1744 mV.
# Bypass is kept out of two decks. Standby: its leakage read 3.63 nA
# against 2.70 nA at tt, because a device that stays within tolerance
# keeps the current of its last evaluation. Reenable: at its 0.15 ns
# step the header's slow nodes move too little per step to be evaluated
# again, and on the ones deck (0.1 ns) bypass put the VDDA 0.9 V point
# at 82 ns against 68 ns; at the 1 ns step of the other decks the macro
# ramp stayed within 0.4 ns.
NO_BYPASS = {"standby", "reenable"}


# Gear at a 1 ns step damps a latch's unstable mode, so a cell that ends
# the ramp near its balance point can sit there for hundreds of ns and
# draw crowbar current (13.9 uA after the ramp in energy sample 1, 27 mV
# of VDDA droop in macro at sf_hot sample 1). The gridded decks carry a
# PWL source with a corner every GRID_STEP from the EN rise, and the
# control block drops the corners left once DONE rises. ngspice restarts
# at a tenth of the spacing after each corner, so the largest step in
# the grid is 107 ps, a 400th of a 42.6 ns ramp (the fastest schematic
# ramp is 48.9 ns, sf_hot). The grid spans the testbenches' wait for the
# array supply, within which DONE must rise, and post.py fails a run
# whose step before DONE exceeds a 400th of its own ramp.
# These decks run without device bypass until DONE and set it there.
# Over the grid, bypass changed the decision of 3 of the 256 cells of
# energy sample 2 at tt and put the ramp 1 ns late.
GRID_STEP = 0.2e-9
GRID_WINDOW = stimulus.READY_CYCLES * stimulus.CYCLE
AFTER_DONE = "bypass=1"

# Every cell has decided by the first access, so the loosened decks set
# wider tolerances there. They step over a write's VDDA dip, read the DL
# split at SAE about 175 mV low, and once stepped a held cell of the
# wordline being read into its other state across the SAE rise (failures
# 8.7), so the macro deck goes back to the defaults around every access
# (stimulus.fine_windows), and post.py fails a run whose dip or SAE rise
# falls outside those spans.
LOOSE = "reltol=2e-3 chgtol=1e-13 trtol=10"
DEFAULT = "reltol=1e-3 chgtol=1e-14 trtol=7"


def options(name):
    """The .options line of a deck: Gear with KLU, and device bypass where it is kept."""
    bypass = name not in NO_BYPASS and name not in stimulus.GRIDDED
    return ".options klu method=gear" + (" bypass=1" if bypass else "")

# Benches on the drawn core; the rest stay on the schematic array
DRAWN = {"far_rw"}

# Every deck uses Gear integration. The trapezoidal rule rings point to
# point on the supply current, and at 1 ns steps it let two idle cells
# of column 7 jump state in one step as SAE rose (ss_cold, sample 1).

DECKS = {
    "macro": "Whole macro power-up, checkerboard and unique words",
    "far_rw": "Far cells of both mux halves, both values",
    "energy": "One paced power-up and readout, supply energy",
    "energy_slow": "One readout at the lowest clock, supply energy",
    "reenable": "Two power-ups around a written complement",
    "standby": "Supply current with EN low after a read",
}

def top_includes(name):
    if name in DRAWN:
        return [".include spice/scrampkey_core.sp"]
    return [".include spice/array.sp", ".include spice/scrampkey.sp"]


def deck(name):
    title = DECKS[name]
    sequence = stimulus.SEQUENCES[name]()
    pins = sequence.waveforms()
    data_from_states = any(write.word is None for write in sequence.writes)
    stop = sequence.time + sequence.cycle
    outputs = [f"v(q{bit})" for bit in range(stimulus.BITS)]
    vectors = " ".join(outputs + stimulus.PROBES[name])

    lines = [
        f"* {name}.sp   {title}",
        BANNER,
        "* Generated by benches/make_benches.py from scrampkey/stimulus.py.",
        "* Edit those, not this file.",
        BANNER,
        *top_includes(name),
        ".include benches/bench_cells.inc",
        options(name),
        "",
        "* supplies, the macro's own and one for the testbench cells",
        "Vdd vdd 0 {vdd}",
        "Vbench vbench 0 {vdd}",
        "",
        "* inputs through the source resistance",
    ]
    driven = ["EN", "WLCLK", "WE"] + [f"A{bit}" for bit in range(5)] + [f"D{bit}" for bit in range(stimulus.BITS)]
    for pin in driven:
        if data_from_states and pin == "D0":
            lines.append("* D stays low until the control block sets the written words")
        lines.append(stimulus.pwl_source(pin, f"{pin.lower()}_drive", pins[pin]))
        lines.append(f"R{pin} {pin.lower()}_drive {pin.lower()} {SOURCE_OHMS}")

    data = " ".join(f"d{bit}" for bit in range(stimulus.BITS))
    qs = " ".join(f"q{bit}" for bit in range(stimulus.BITS))
    if name in stimulus.GRIDDED:
        lines += ["", "* step grid from the EN rise, cut at DONE",
                  grid_source(sequence.enable_edges[0][1]), "Rgrid grid 0 1k"]
    lines += [
        "",
        "* macro",
        f"xdut vdd 0 en wlclk a0 a1 a2 a3 a4 we {data}",
        f"+ {qs} {'scrampkey_core' if name in DRAWN else 'scrampkey'}",
        "",
        "* output loads",
    ]
    for bit in range(stimulus.BITS):
        lines.append(f"XQLOAD{bit} q{bit} qload{bit} vbench 0 bench_inverter")
    tran = f"tran {TIME_STEP} {stop * 1e9:.1f}n 0 {MAX_STEPS.get(name, MAX_STEP)}"
    if name in stimulus.GRIDDED or name in stimulus.LOOSENED:
        lines += ["", "." + tran]
    lines += ["", ".control"]
    if name == "reenable":
        lines += state_comparison(sequence, vectors)
    elif name in stimulus.STATES:
        windows = stimulus.fine_windows(sequence) if name in stimulus.WINDOWED else ()
        lines += [f"save {vectors}"] + gridded_run(sequence, tran, name in stimulus.GRIDDED,
                                                   name in stimulus.LOOSENED, windows)
    else:
        lines += [f"save {vectors}", tran]
    lines += [
        "set wr_singlescale",
        f"wrdata {name}.data {vectors}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


CELLS = [f"xc{row}_{column}" for row in range(stimulus.ROWS) for column in range(16)]


def cell_index(address, bit):
    """Index in CELLS of the cell that holds `bit` of `address`: row A4..A1, column 2 bit + A0."""
    return (address >> 1) * 16 + 2 * bit + (address & 1)


def cell_splits(name, index):
    """Control lines that put Q - QB of every cell at time point `index` into vector `name`."""
    lines = [f"let {name} = vector({len(CELLS)})"]
    for number, cell in enumerate(CELLS):
        lines.append(f"let {name}[{number}] = v(xdut.xarray.{cell}.q)[{index}] - v(xdut.xarray.{cell}.qb)[{index}]")
    return lines


def take_states(name):
    """Control lines that put Q - QB of every cell at the last time point into vector `name`."""
    return ["let last = length(time) - 1"] + cell_splits(name, "last")


def take_half_point(name, rise):
    """Control lines that put Q - QB of every cell into vector `name` at the first time
    point after `rise` where VDDA is above half the supply. VDDA stays above it from
    there to the end of the window, so the points above it count back to that one."""
    return ["let vhalf = v(vdd)[length(time) - 1] / 2",
            f"let above = (v(xdut.vdda) gt vhalf) * (time gt {rise * 1e9:.3f}e-9)",
            "let at = floor(length(time) * (1 - mean(above)) + 0.5)"] + cell_splits(name, "at")


def print_differing():
    """Control lines that print each differing cell with its Q - QB at VDDA = VDD/2 in
    both power-ups, so that a cell at balance can be told from a residue of the first,
    and the mean move of every cell's Q - QB there towards its written complement."""
    return [
        "let towards = (half1 - half2) * ((state1 gt 0) * 2 - 1) * 1000",
        "let residue_mv = mean(towards)",
        'echo "residue_mv = $&residue_mv"',
        "let index = 0",
        f"repeat {len(CELLS)}",
        "  let first = half1[index] * 1000",
        "  let second = half2[index] * 1000",
        "  let row = floor(index / 16)",
        "  let column = index - 16 * row",
        "  if differ[index] > 0",
        '    echo "differing cell, row $&row column $&column: Q - QB at VDDA = VDD/2 $&first mV, then $&second mV"',
        "  end",
        "  let index = index + 1",
        "end",
    ]


PULL_DOWN = "xpdl.msky130_fd_pr__nfet_01v8"


def grid_source(start):
    """PWL source on node grid with a corner every GRID_STEP over GRID_WINDOW from start."""
    count = round(GRID_WINDOW / GRID_STEP)
    items = ["0 0"] + [f"{(start + index * GRID_STEP) * 1e9:.3f}n 0" for index in range(count + 1)]
    return stimulus.wrapped_pwl("Vgrid grid 0", items)


def gridded_run(sequence, tran, gridded, loosen=False, windows=()):
    """Control lines of a run that takes the cell states at the first access and, where
    gridded, drops the grid's corners left and sets device bypass once DONE rises."""
    after = after_first_access(sequence, loosen, windows)
    if not gridded:
        return first_access_states(sequence, tran) + after

    # An option set while the run is stopped holds after the resume only for a run
    # started by `run` from the deck's .tran line, not for one started by `tran`.
    lines = [f"stop when v(xdut.done) > {stimulus.DONE_LEVEL}", "run",
             "alter @vgrid[pwl] = [ 0 0 1e-9 0 ]", f"option {AFTER_DONE}", "delete all"]
    return lines + first_access_states(sequence, "resume") + after


def after_first_access(sequence, loosen, windows):
    """Control lines that run on from the first access to the end, at the loose
    tolerances where `loosen` and back at the defaults within `windows`."""
    if not loosen:
        return ["resume"]

    lines = []
    now = sequence.first_clock - stimulus.EDGE
    for start, end in windows:
        if start > now:
            lines += [f"option {LOOSE}", f"stop when time > {start * 1e9:.3f}n", "resume",
                      f"option {DEFAULT}", "delete all"]
        lines += [f"stop when time > {end * 1e9:.3f}n", "resume", "delete all"]
        now = end
    return lines + [f"option {LOOSE}", "resume"]


def first_access_states(sequence, run):
    """Control lines that run on with `run` to just before the first WLCLK edge and
    write Q - QB of every cell to stimulus.STATES_FILE."""
    lines = [f"stop when time > {(sequence.first_clock - stimulus.EDGE) * 1e9:.3f}n", run]

    # The storage nodes are not saved, so each cell is read from its Q-side pull-down,
    # whose source is at VSS: vds is Q and vgs is QB. A bypassed device reports its last
    # evaluated voltages, which are within the bypass tolerance of the node voltages.
    # The first vector of the new plot, cell, is its scale, so wrdata writes the cell
    # index beside each split.
    lines += ["set transient = $curplot", "setplot new",
              f"let cell = vector({len(CELLS)})", f"let split = vector({len(CELLS)})"]
    for number, cell in enumerate(CELLS):
        device = f"@m.xdut.xarray.{cell}.{PULL_DOWN}"
        lines.append(f"let split[{number}] = {device}[vds] - {device}[vgs]")
    lines += [f"wrdata {stimulus.STATES_FILE} split", "setplot $transient", "delete all"]
    return lines


def complement_data(writes):
    """Control lines that set the PWL of each D source to the complement of state1, one word
    for each write, changing with A at the start of its cycle."""
    lines = ["let vsup = v(vdd)[length(time) - 1]"]
    half = stimulus.EDGE / 2
    for bit in range(stimulus.BITS):
        vector = f"pd{bit}"
        lines += [f"let {vector} = vector({2 + 4 * len(writes)})", f"let {vector}[0] = 0", f"let {vector}[1] = 0"]
        for number, write in enumerate(writes):
            start = write.clock - stimulus.CLOCK_RISE
            at = 2 + 4 * number
            previous = "0" if number == 0 else f"{vector}[{at - 1}]"
            lines += [f"let {vector}[{at}] = {(start - half) * 1e9:.3f}e-9",
                      f"let {vector}[{at + 1}] = {previous}",
                      f"let {vector}[{at + 2}] = {(start + half) * 1e9:.3f}e-9",
                      f"let {vector}[{at + 3}] = vsup * (state1[{cell_index(write.address, bit)}] lt 0)"]
        lines.append(f"alter @vd{bit}[pwl] = {vector}")
    return lines


def state_comparison(sequence, vectors):
    """Control lines that take Q - QB of every cell after each EN rise and count the cells
    whose sign differs between the two power-ups. Where the writes carry no word, the deck
    writes the complement of the first states and counts the cells that do not hold it
    before EN falls."""
    nodes = " ".join(f"v(xdut.xarray.{cell}.q) v(xdut.xarray.{cell}.qb)" for cell in CELLS)
    rises = [edge for kind, edge in sequence.enable_edges if kind == "rise"]
    falls = [edge for kind, edge in sequence.enable_edges if kind == "fall"]
    writes = [write for write in sequence.writes if write.word is None]
    lines = [f"save {vectors} v(vdd)", f"save {nodes}",
             f"stop when time > {(rises[0] + STATE_DELAY) * 1e9:.1f}n", "run"]
    lines += take_states("state1")
    lines += take_half_point("half1", rises[0])
    if writes:
        lines += complement_data(writes)
        lines += [f"option {LOOSE}", "delete all",
                  f"stop when time > {(falls[0] - WRITTEN_BEFORE_FALL) * 1e9:.1f}n", "resume"]
        lines += take_states("written")
        lines += [
            "let kept = ((written * state1) ge 0) + (abs(written) lt 0.5) gt 0",
            f"let complement_errors = mean(kept) * {len(CELLS)}",
            'echo "complement_errors = $&complement_errors"',
        ]

    # The second power-up must decide as the first did, at the default tolerances
    lines += [f"option {DEFAULT}", "delete all",
              f"stop when time > {(rises[1] + STATE_DELAY) * 1e9:.1f}n", "resume"]
    lines += take_states("state2")
    lines += take_half_point("half2", rises[1])
    lines += [
        "let differ = (state1 * state2) lt 0",
        f"let differ_bits = mean(differ) * {len(CELLS)}",
        "let undecided = (abs(state1) lt 0.5) + (abs(state2) lt 0.5)",
        f"let undecided_cells = mean(undecided) * {len(CELLS)}",
        "let key_ones = mean(state1 gt 0)",
        'echo "differ_bits = $&differ_bits"',
        'echo "undecided_cells = $&undecided_cells"',
        'echo "key_ones = $&key_ones"',
    ]
    lines += print_differing()
    return lines


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path(__file__).resolve().parent
    for name in DECKS:
        (folder / f"{name}.sp").write_text(deck(name))


if __name__ == "__main__":
    main(sys.argv)
