#!/usr/bin/env python3
# =====================================================================
# post.py   Figures of the whole-macro and cell testbenches
# =====================================================================
"""Read a bench's wrdata file from $SIGNOFF_DIR and print its figures.

Usage: post.py BENCH, where BENCH is macro, far_rw, energy, reenable,
standby, ones or psnm. Any input that cannot be measured exits
non-zero.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from scrampkey import psnm, readout, stimulus, waveform  # noqa: E402

BITS = stimulus.BITS


def report(**figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def load(bench, folder):
    columns = [f"v(q{bit})" for bit in range(BITS)] + stimulus.PROBES[bench]
    table = waveform.read_table(folder / f"{bench}.data", len(columns))
    data = {name: table[:, index + 1] for index, name in enumerate(columns)}
    return table[:, 0], data


def sampled(time, data, reads, supply):
    outputs = np.column_stack([data[f"v(q{bit})"] for bit in range(BITS)])
    return readout.sample_bits(time, outputs, [read.time for read in reads], supply)


def sae_rise(time, data, read, level):
    """Time at which SAE rises through `level` in `read`, which must come while WLCLK is high."""
    fire = waveform.crossing(time, data["v(xdut.sae)"], level, start=read.clock - 1e-9)
    if fire > read.clock + stimulus.CLOCK_HIGH:
        raise waveform.WaveformError(f"SAE did not fire in the read at {read.clock:.4g} s")
    return fire


def data_lines(time, data, reads, supply):
    """Largest DL/DLB distance from VDD before the wordline, and the smallest split at SAE, bit 7."""
    dl, dlb = data["v(xdut.dl7)"], data["v(xdut.dlb7)"]
    before = [max(abs(np.interp(read.clock, time, line) - supply) for line in (dl, dlb)) for read in reads]
    splits = []
    for read in reads:
        fire = sae_rise(time, data, read, supply / 2)
        splits.append(abs(np.interp(fire, time, dl) - np.interp(fire, time, dlb)))
    return max(before) * 1e3, min(splits) * 1e3


def droop(time, data, sequence, supply):
    first = min(cycle[0] for cycle in sequence.cycles)
    window = time >= first
    return (supply - np.min(data["v(xdut.vdda)"][window])) * 1e3


def fine_steps(time, data, sequence, supply):
    """Fail a loosened run whose VDDA dip or any SAE rise lies outside the spans that
    the deck steps at the default tolerances, since those figures would be missed."""
    windows = stimulus.fine_windows(sequence)

    def inside(moment):
        return any(start <= moment <= end for start, end in windows)

    first = min(cycle[0] for cycle in sequence.cycles)
    after = time >= first
    lowest = time[after][np.argmin(data["v(xdut.vdda)"][after])]
    if not inside(lowest):
        raise waveform.WaveformError(f"the lowest VDDA at {lowest * 1e9:.3f} ns lies outside the fine spans")
    for read in sequence.reads:
        fire = sae_rise(time, data, read, supply / 2)
        if not inside(fire):
            raise waveform.WaveformError(f"SAE rises at {fire * 1e9:.3f} ns, outside the fine spans")


def moving_access(time, output, reads, bits, supply):
    """Access in seconds of every read whose bit differs from the read before,
    timed from its WLCLK rise to the edge of `output` through VDD/2."""
    access = []
    previous = None
    for read, bit in zip(reads, bits):
        if previous is not None and bit != previous:
            edge = waveform.crossing(time, output, supply / 2, rising=bool(bit == 1), start=read.clock)
            access.append(edge - read.clock)
        previous = bit
    return access


CELLS = 256


def first_access(folder):
    """Cells within 0.2 V of balance at the first access, and the smallest |Q - QB|."""
    states = readout.read_cell_states(folder / stimulus.STATES_FILE, CELLS)
    count, smallest = readout.undecided_cells(states)
    report(cells_undecided=count, cell_split_min_mv=smallest * 1e3)


def macro(time, data, sequence, supply):
    bits = sampled(time, data, sequence.reads, supply)
    errors = readout.bit_errors(bits, [read.expected for read in sequence.reads])

    dl_pre, split = data_lines(time, data, sequence.reads, supply)
    report(errors=errors, dl_pre_mv=dl_pre, split_mv=split,
           vdda_droop_mv=droop(time, data, sequence, supply))


SENSE_NODES = ["v(xdut.xsa7.outa)", "v(xdut.xsa7.outb)", "v(xdut.xsa7.xa)", "v(xdut.xsa7.xb)"]
SAE_START = 0.1


def sense_reset(time, data, reads, supply):
    """Largest distance from VDD of the bit-7 sense amplifier's outputs and inner nodes
    as SAE starts to rise (10 % of VDD), over the reads whose bit 7 differs from the
    read before, in mV."""
    residues = []
    for previous, read in zip(reads, reads[1:]):
        if (previous.expected >> 7) & 1 == (read.expected >> 7) & 1:
            continue
        start = sae_rise(time, data, read, SAE_START * supply)
        residues.append(max(supply - np.interp(start, time, data[node]) for node in SENSE_NODES))
    if not residues:
        raise waveform.WaveformError("no read follows opposite data, so the sense reset was not measured")
    return max(residues) * 1e3


def done_rise(time, data, rise):
    """Time at which DONE rises after the EN rise at `rise`."""
    try:
        return waveform.crossing(time, data["v(xdut.done)"], stimulus.DONE_LEVEL, start=rise)
    except waveform.WaveformError:
        raise waveform.WaveformError(f"DONE does not rise in the {(time[-1] - rise) * 1e9:.0f} ns"
                                     " after the EN rise") from None


def done_delay(time, data, sequence):
    """EN rise to DONE, which must come before the first access."""
    rise = sequence.enable_edges[0][1]
    done = done_rise(time, data, rise)
    if done > sequence.first_clock:
        raise waveform.WaveformError(f"DONE rises {(done - rise) * 1e9:.1f} ns after the EN rise, after"
                                     f" the first WLCLK at {(sequence.first_clock - rise) * 1e9:.1f} ns")
    return done - rise


def far_rw(time, data, sequence, supply):
    bits = sampled(time, data, sequence.reads, supply)
    errors = readout.bit_errors(bits, [read.expected for read in sequence.reads])
    # printed first, so that a run whose DONE does not rise still shows its reads
    report(errors=errors)
    report(done_ns=done_delay(time, data, sequence) * 1e9)
    dl_pre, split = data_lines(time, data, sequence.reads, supply)

    access = moving_access(time, data["v(q7)"], sequence.reads, [row[7] for row in bits], supply)
    if not access:
        raise waveform.WaveformError("no read moved Q7, so access was not measured")

    # write slack: wordline fall minus the flip of each far cell
    slack = []
    wordline = data["v(xdut.wl15)"]
    for write in sequence.writes:
        cell = "xc15_14" if write.address == stimulus.FAR_EVEN else "xc15_15"
        difference = data[f"v(xdut.xcore.{cell}_q)"] - data[f"v(xdut.xcore.{cell}_qb)"]
        target = (write.word >> 7) & 1
        before = np.interp(write.clock, time, difference)
        if (before > 0) == bool(target):
            continue
        flip = waveform.crossing(time, difference, 0.0, rising=bool(target), start=write.clock)
        close = waveform.crossing(time, wordline, supply / 2, rising=False, start=write.clock + 1e-9)
        slack.append(close - flip)
    if not slack:
        raise waveform.WaveformError("no write flipped a far cell, so write slack was not measured")

    report(dl_pre_mv=dl_pre, split_mv=split, access_ns=max(access) * 1e9,
           write_slack_ns=min(slack) * 1e9, sense_reset_mv=sense_reset(time, data, sequence.reads, supply))


def energy(time, data, sequence, supply):
    edges = dict(sequence.enable_edges)
    joules = waveform.energy(time, -data["i(vdd)"], supply, edges["rise"], edges["fall"] + stimulus.OFF_TIME)
    # idle current once the ramp is done, over the last 100 ns before the first read
    first = sequence.reads[0].clock
    idle = waveform.energy(time, -data["i(vdd)"], 1.0, first - 102e-9, first - 2e-9) / 100e-9
    bits = sampled(time, data, sequence.reads, supply)
    report(energy_pj=joules * 1e12, idle_na=idle * 1e9, ones=readout.ones_fraction(bits))


# Nodes printed at each EN rise: a ring cell's storage node and the header's own
RISE_NODES = {"ring_qb": "v(xdut.xarray.xkl1.qb)", "g": "v(xdut.xhdr.g)", "nb": "v(xdut.nb)",
              "cl": "v(xdut.xhdr.cl)", "x": "v(xdut.x)"}


def reenable(time, data, sequence, supply):
    """Second ramp and nodes at each EN rise; the deck itself prints differ_bits,
    complement_errors and the key's ones fraction from the storage nodes of every cell."""
    rises = [edge for kind, edge in sequence.enable_edges if kind == "rise"]
    ramp = waveform.ramp(time, data["v(xdut.vdda)"], rises[1], supply)
    levels = {}
    for index, edge in enumerate(rises, start=1):
        for name, node in RISE_NODES.items():
            levels[f"{name}_mv_{index}"] = float(np.interp(edge, time, data[node])) * 1e3
    report(ramp_ns=ramp.rise_s * 1e9, **levels)


def standby(time, data, sequence, supply):
    stop = time[-1]
    current = waveform.energy(time, -data["i(vdd)"], 1.0, stop - 500e-9, stop) / 500e-9
    levels = {f"q{bit}_v": float(data[f"v(q{bit})"][-1]) for bit in range(BITS)}
    off_rail = max(min(level, supply - level) for level in levels.values()) / supply * 100
    bits = sampled(time, data, sequence.reads, supply)
    report(standby_na=current * 1e9, latch_off_rail_pct=off_rail,
           errors=readout.bit_errors(bits, [read.expected for read in sequence.reads]), **levels)


ONES_ENABLE = 2e-9


def ones(folder, supply):
    """State of the cell where the deck stopped it, once decided."""
    table = waveform.read_table(folder / "ones.data", 3)
    time, vdda = table[:, 0], table[:, 1]
    start = waveform.crossing(time, vdda, 0.1 * supply, start=ONES_ENABLE)
    end = vdda[-1]
    split = table[-1, 2] - table[-1, 3]
    if end < supply / 3 or abs(split) < 0.5 * end:
        raise waveform.WaveformError(f"the cell has not decided by the end of the run"
                                     f" (Q - QB = {split:.3f} V at VDDA {end:.3f} V)")
    lowest = float(np.min(vdda[time >= ONES_ENABLE]))
    report(one=int(split > 0), split_v=split, vdda_decided_v=end, vdda_min_mv=lowest * 1e3,
           decided_ns=(time[-1] - start) * 1e9)


def butterfly(folder, supply):
    result = psnm.margins(psnm.read_curve(folder / "psnm_q.data"),
                          psnm.read_curve(folder / "psnm_qb.data"))
    report(psnm_noise_mv=result.noise * 1e3, psnm_ratio=result.ratio,
           nm_mv=result.nm * 1e3, nm_complement_mv=result.nm_complement * 1e3)


def ramp_step(time, data, sequence, supply):
    """Ramp, DONE and the largest time step between the EN rise and DONE, which must
    not exceed a 400th of the ramp."""
    rise = sequence.enable_edges[0][1]
    ramp = waveform.rise(time, data["v(xdut.vdda)"], supply, rise)
    done = done_rise(time, data, rise)
    largest = float(np.max(np.diff(time[(time >= rise) & (time <= done)])))
    if largest > ramp / stimulus.STEPS_PER_RAMP:
        raise waveform.WaveformError(f"a step of {largest * 1e12:.0f} ps before DONE, over a"
                                     f" {stimulus.STEPS_PER_RAMP}th of the {ramp * 1e9:.1f} ns ramp")
    report(ramp_ns=ramp * 1e9, done_ns=(done - rise) * 1e9, ramp_step_ps=largest * 1e12)


def whole_macro(measure, bench=None):
    """Adapt a figure function of the whole-macro decks to (folder, supply)."""
    def run(folder, supply):
        name = bench or measure.__name__
        time, data = load(name, folder)
        sequence = stimulus.SEQUENCES[name]()
        measure(time, data, sequence, supply)
        if name in stimulus.WINDOWED:
            fine_steps(time, data, sequence, supply)
        if name in stimulus.GRIDDED:
            ramp_step(time, data, sequence, supply)
        if name in stimulus.STATES:
            first_access(folder)
    return run


BENCHES = {
    "macro": whole_macro(macro),
    "far_rw": whole_macro(far_rw),
    "energy": whole_macro(energy),
    "energy_slow": whole_macro(energy, "energy_slow"),
    "reenable": whole_macro(reenable),
    "standby": whole_macro(standby),
    "ones": ones,
    "psnm": butterfly,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        sys.exit(f"usage: post.py {{{','.join(BENCHES)}}}")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ["SIGNOFF_VDD"])
    BENCHES[argv[1]](folder, supply)


if __name__ == "__main__":
    main(sys.argv)
