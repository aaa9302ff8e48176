#!/usr/bin/env python3
# =====================================================================
# array_powerup.py   Power-up key of the whole array, with mismatch
# =====================================================================
"""Run one power-up of the core and write the key its 256 cells take.

Each cell decides on its own mismatch (the kit's delvto of the sample),
with no stand-in shifts. The run stops once every data cell has Q and QB
apart by 60 % of VDDA and VDDA is past 90 % of VDD. key.txt in the run
folder holds the key as keystats writes it.

Run it with mismatch samples. A nominal run leaves every cell at its
metastable point, so the key would be set by the step sequence.
"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import core_deck  # noqa: E402
from scrampkey import keystats, netlist, waveform  # noqa: E402

ROWS = core_deck.ROWS
COLUMNS = core_deck.COLUMNS
DECIDED_SPLIT = 0.6
RAMP_END_LEVEL = 0.905
STOP_NS = 700.0
# A 400th of 40 ns, the fastest ramp of the corner budget. A larger step
# lets the step sequence decide the cells near balance.
MAX_STEP_NS = 0.1
STEPS_PER_RAMP = 400


class PowerUpError(RuntimeError):
    """The power-up run could not give a key."""


# ---------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------

def node(flat, row, column, side):
    cell = f"xc{row}_{column}"
    return f"xcore.{cell}_{side}" if flat else f"xcore.{cell}.{side}"


def nested_min(terms):
    expression = terms[-1]
    for term in reversed(terms[:-1]):
        expression = f"min({term}, {expression})"
    return expression


def row_vectors(flat, row):
    return " ".join(f"v({node(flat, row, column, side)})" for column in range(COLUMNS) for side in ("q", "qb"))


def deck(header, netlist_path, flat, supply, islew=1.0):
    lines = [
        "* array power-up, kit mismatch",
        f".include {header}",
        f".include {netlist_path}",
        ".options klu method=gear",
        "",
    ]
    lines += core_deck.body(islew)

    # decision monitors
    lines += ["", "* smallest split of each row, less the decision level"]
    for row in range(ROWS):
        splits = [f"abs(v({node(flat, row, column, 'q')})-v({node(flat, row, column, 'qb')}))"
                  for column in range(COLUMNS)]
        lines.append(f"Bsplit{row} split{row} 0 V={nested_min(splits)}-{DECIDED_SPLIT}*v(vdda)")
    rows = [f"v(split{row})" for row in range(ROWS)]
    lines.append(f"Bdecided decided 0 V={nested_min(rows + [f'v(vdda)-{RAMP_END_LEVEL * supply:.4f}'])}")

    # control
    lines += ["", ".control", "save v(vdda) v(decided)"]
    lines += [f"save {row_vectors(flat, row)}" for row in range(ROWS)]
    lines += [
        "stop when v(decided) > 0",
        f"tran {MAX_STEP_NS}n {STOP_NS:.0f}n 0 {MAX_STEP_NS}n",
        "set wr_singlescale",
        "wrdata supply.data v(vdda) v(decided)",
    ]
    lines += [f"wrdata row{row}.data {row_vectors(flat, row)}" for row in range(ROWS)]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------

def decision_time(time, split, vdda):
    """Time after which |Q - QB| stays above the decision level, or None."""
    margin = np.abs(split) - DECIDED_SPLIT * vdda
    if margin[-1] <= 0:
        return None
    below = np.flatnonzero(margin <= 0)
    if below.size == 0:
        return float(time[0])
    index = below[-1]
    t0, t1, m0, m1 = time[index], time[index + 1], margin[index], margin[index + 1]
    return float(t0 + (t1 - t0) * (0 - m0) / (m1 - m0))


def figures(time, vdda, splits, supply):
    """Key and figures of a run. splits holds Q - QB, shape (samples, rows, columns)."""
    time, vdda = waveform.checked(time, vdda, "VDDA")
    splits = np.asarray(splits, dtype=float)
    if splits.shape != (time.size, ROWS, COLUMNS):
        raise PowerUpError(f"Q - QB of shape {splits.shape}, ({time.size}, {ROWS}, {COLUMNS}) expected")
    if not np.all(np.isfinite(splits)):
        raise PowerUpError("Q - QB holds a value that is not a finite number")

    start = core_deck.ENABLE_RISE_NS * 1e-9
    times = np.full((ROWS, COLUMNS), np.nan)
    for row in range(ROWS):
        for column in range(COLUMNS):
            decided = decision_time(time, splits[:, row, column], vdda)
            if decided is not None:
                times[row, column] = decided
    undecided = [f"xc{row}_{column}" for row, column in zip(*np.nonzero(np.isnan(times)))]
    if undecided:
        raise PowerUpError(f"{len(undecided)} cells undecided at {time[-1] * 1e9:.1f} ns: "
                           + " ".join(undecided[:16]))
    if np.min(times) <= start:
        raise PowerUpError("a cell counts as decided before the EN rise")

    ramp_ns = waveform.rise(time, vdda, supply, start) * 1e9
    if MAX_STEP_NS > ramp_ns / STEPS_PER_RAMP:
        raise PowerUpError(f"the ramp of {ramp_ns:.1f} ns asks for a largest step of"
                           f" {ramp_ns / STEPS_PER_RAMP:.3f} ns, the deck has {MAX_STEP_NS} ns")
    key = (splits[-1] > 0).astype(np.int8)
    last = np.unravel_index(np.argmax(times), times.shape)
    values = {
        "ones_fraction": keystats.ones_fraction(key),
        "ramp_ns": ramp_ns,
        "first_decision_ns": (np.min(times) - start) * 1e9,
        "last_decision_ns": (np.max(times) - start) * 1e9,
        "last_decision_vdda_v": float(np.interp(np.max(times), time, vdda)),
    }
    return key, values, f"xc{last[0]}_{last[1]}"


def read_run(folder):
    """Time, VDDA and Q - QB of every cell from the run's data files."""
    supply_table = waveform.read_table(folder / "supply.data", 2)
    time = supply_table[:, 0]
    if supply_table[-1, 2] <= 0:
        raise PowerUpError(f"the run ended at {time[-1] * 1e9:.1f} ns before every cell had decided")
    splits = np.empty((time.size, ROWS, COLUMNS))
    for row in range(ROWS):
        table = waveform.read_table(folder / f"row{row}.data", 2 * COLUMNS)
        if table.shape[0] != time.size or not np.allclose(table[:, 0], time, rtol=0, atol=1e-15):
            raise PowerUpError(f"row{row}.data does not share the time points of supply.data")
        splits[:, row, :] = table[:, 1::2] - table[:, 2::2]
    return time, supply_table[:, 1], splits


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    netlist_path = os.environ["SIGNOFF_NETLIST"]
    try:
        _, _, flat = core_deck.pullups(Path(netlist_path).read_text())
    except netlist.NetlistError as error:
        sys.exit(f"array_powerup: {error}")

    core_deck.write_init(folder)
    (folder / "array_powerup.sp").write_text(deck(os.environ["SIGNOFF_HEADER"], netlist_path, flat, supply))
    done = subprocess.run(["ngspice", "-b", "array_powerup.sp", "-o", "array_powerup.log"], cwd=folder,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)
    if done.returncode != 0:
        sys.exit(f"array_powerup: ngspice failed, see {folder / 'array_powerup.log'}")

    try:
        key, values, last = figures(*read_run(folder), supply)
    except (PowerUpError, waveform.WaveformError, keystats.KeyStatsError) as error:
        sys.exit(f"array_powerup: {error}")
    (folder / "key.txt").write_text(keystats.format_key(key))
    print(f"last cell to decide: {last}", file=sys.stderr)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
