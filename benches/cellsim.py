# =====================================================================
# cellsim.py   Offset spread and noise of the bit cell
# =====================================================================
"""Small ngspice runs of the bit cell at the corner of a command bench.

Every deck includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so the cell
is the netlist that sign-off supplies. During the ramp the wordline is
low and both bitlines are precharged to VDD, and the decks hold them
there. Offsets and noise are referred to the threshold of the Q-side
pull-up (XPUL), the quantity that the offset row shifts.

The cell decides at the VDDA where a cell near balance (a 1 mV shift
either way on XPUL) first splits by a tenth of VDDA in a linear ramp of
VDDA from 0 to VDD. Both signs must decide opposite ways, and the
decision VDDA is the mean of the two.
"""

import functools
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from scrampkey import noise  # noqa: E402

CELL = "xcell"
PULLUP = "xpul.msky130_fd_pr__pfet_01v8"

SPICE_INIT = """set ngbehavior=hsa
set ng_nomodcheck
set norefvalue
set numdgt=12
set num_threads=1
"""

# ---------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------

RAMP_NS = 75.0               # 0 to VDD, 60 ns from 10 to 90 %, the typical ramp
STEPS_PER_RAMP = 400
DECIDE_SHIFT_MV = 1.0
DECIDE_SPLIT = 0.1
DECIDE_FLOOR_V = 0.1
SENSITIVITY_STEP_MV = 1.0
COPIES = 200
SECANT_ROUNDS = 5
RESIDUAL_MV = 0.05
RESIDUAL_SHARE = 0.02
LOWEST_HZ = 1.0
HIGHEST_HZ = 1e12
POINTS_PER_DECADE = 20
POLE_SHARE = 0.25
NOISE_MULTIPLE = 3.0
SYSTEMATIC_BRACKET_MV = 10.0
SYSTEMATIC_STEP_MV = 0.25
# At a 200 ns ramp and ramp/400 steps, ss_cold copies ended at random
# across the whole grid; at 0.1 ns every grid ended in one clean flip.
SYSTEMATIC_MAX_STEP_S = 0.1e-9
SYSTEMATIC_MIXED_MV = 10.0


class CellSimError(RuntimeError):
    """A cell run that cannot give its figure."""


# ---------------------------------------------------------------------
# Plumbing
# ---------------------------------------------------------------------

def _environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise CellSimError("not set: " + ", ".join(missing))
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise CellSimError(f"missing {path}")
    # A second seed option is ignored by ngspice with a warning, so the
    # header's own seed fixes every draw and must be there.
    if not re.search(r"^\s*\.options?\s+seed\s*=\s*\d+", header.read_text(), re.I | re.M):
        raise CellSimError(f"{header} sets no fixed seed")
    return header, netlist, float(os.environ["SIGNOFF_VDD"])


def run_deck(folder, name, lines):
    """Write and run one deck in `folder`; returns the text of its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICE_INIT)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name, "-o", log.name], cwd=folder,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)
    text = log.read_text() if log.is_file() else ""
    if done.returncode != 0:
        raise CellSimError(f"ngspice failed on {deck} (exit {done.returncode}), see {log}")
    for pattern in (r"^\s*error", r"singular matrix", r"timestep too small", r"no convergence"):
        if re.search(pattern, text, re.I | re.M):
            raise CellSimError(f"{deck}: '{pattern}' in {log}")
    return text


def _values(text, names, where):
    """Values of `print` lines, one for each name, from a log."""
    found = {}
    for match in re.finditer(r"^\s*(\S+)\s*=\s*(\S+)\s*$", text, re.M):
        found.setdefault(match.group(1).lower(), []).append(match.group(2))
    values = []
    for name in names:
        entries = found.get(name.lower())
        if not entries or len(entries) != 1:
            raise CellSimError(f"{where}: {name} printed {len(entries or [])} times, once expected")
        try:
            value = float(entries[0])
        except ValueError:
            raise CellSimError(f"{where}: {name} = {entries[0]} is not a number") from None
        if not math.isfinite(value):
            raise CellSimError(f"{where}: {name} = {value}")
        values.append(value)
    return values


def _head(title, header, netlist, mismatch=False):
    lines = [f"* {title}", f".include {header}"]
    if mismatch:
        # the header of a row without samples switches the kit's mismatch off
        lines.append(".param MC_MM_SWITCH=1")
    return lines + [f".include {netlist}", ""]


def _cell(instance, supply, vdda):
    return [f"Vdda vdda 0 {vdda}", f"Vbl bl 0 {supply}", "Vwl wl 0 0",
            f"{instance} bl bl wl vdda 0 bitcell"]


def _shift(instance, shift_v, name="base"):
    parameter = f"@m.{instance}.{PULLUP}[delvto]"
    return [f"let {name} = {parameter}", f"alter {parameter} = {name} + {shift_v:.9f}"]


# ---------------------------------------------------------------------
# Decision VDDA
# ---------------------------------------------------------------------

def _decide_run(folder, header, netlist, supply, shift_mv):
    ramp = RAMP_NS * 1e-9
    step = ramp / STEPS_PER_RAMP
    tag = "plus" if shift_mv > 0 else "minus"
    lines = _head(f"decision of a cell near balance, XPUL {shift_mv:+.1f} mV", header, netlist)
    lines += [f"Vdda vdda 0 pwl(0 0 1n 0 {1e-9 + ramp:.4e} {supply})",
              f"Vbl bl 0 {supply}", "Vwl wl 0 0", f"{CELL} bl bl wl vdda 0 bitcell",
              ".options method=gear",
              f"Bsplit split 0 V=min(abs(v({CELL}.q)-v({CELL}.qb))-0.5*v(vdda), v(vdda)-{DECIDE_FLOOR_V})",
              "", ".control", f"save v(vdda) v({CELL}.q) v({CELL}.qb) v(split)"]
    lines += _shift(CELL, shift_mv * 1e-3)
    lines += ["stop when v(split) > 0",
              f"tran {step / 4:.4e} {1e-9 + 1.5 * ramp:.4e} 0 {step:.4e}",
              "set wr_singlescale", f"wrdata decide_{tag}.data v(vdda) v({CELL}.q) v({CELL}.qb)",
              ".endc", ".end"]
    run_deck(folder, f"decide_{tag}", lines)
    table = noise.read_table(Path(folder) / f"decide_{tag}.data", 4)
    vdda, split = table[:, 1], table[:, 2] - table[:, 3]
    apart = np.nonzero((np.abs(split) > DECIDE_SPLIT * vdda) & (vdda > DECIDE_FLOOR_V))[0]
    if apart.size == 0:
        raise CellSimError(f"cell at XPUL {shift_mv:+.1f} mV never splits by {DECIDE_SPLIT:.0%} of VDDA")
    index = apart[0]
    return float(vdda[index]), bool(split[-1] > 0)


@functools.lru_cache(maxsize=None)
def _decision(folder, header, netlist, supply):
    plus, plus_high = _decide_run(folder, header, netlist, supply, DECIDE_SHIFT_MV)
    minus, minus_high = _decide_run(folder, header, netlist, supply, -DECIDE_SHIFT_MV)
    if plus_high == minus_high:
        raise CellSimError(f"XPUL shifts of +-{DECIDE_SHIFT_MV} mV both leave Q"
                           f" {'high' if plus_high else 'low'}")
    return 0.5 * (plus + minus)


def decide_vdda_v(folder):
    """VDDA in volts at which the nominal cell decides."""
    header, netlist, supply = _environment()
    return _decision(str(folder), str(header), str(netlist), supply)


# ---------------------------------------------------------------------
# Systematic offset from the storage nodes' coupling to VDDA
# ---------------------------------------------------------------------

def state_flip(shifts, high):
    """Shift in mV at which the final state changes across an evenly spaced grid.

    Near balance the step sequence decides some copies, so the states may
    mix over a few copies. The flip is taken where as many copies lie on
    the wrong side of it as on the right, from the count of each state."""
    shifts = np.asarray(shifts, dtype=float)
    high = np.asarray(high, dtype=bool)
    if shifts.size < 2 or shifts.size != high.size:
        raise ValueError(f"{shifts.size} shifts and {high.size} states")
    step = shifts[1] - shifts[0]
    if step <= 0.0 or not np.allclose(np.diff(shifts), step):
        raise ValueError("shifts are not an evenly spaced rising grid")
    if high[0] == high[-1]:
        raise ValueError(f"both ends of the grid end {'high' if high[0] else 'low'}")
    rising = bool(high[-1])
    below = int(np.sum(high != rising))
    ordered = (np.arange(high.size) >= below) == rising
    mixed = np.flatnonzero(high != ordered)
    if mixed.size and (mixed[-1] - mixed[0] + 1) * step > SYSTEMATIC_MIXED_MV:
        raise ValueError(f"states mix over {(mixed[-1] - mixed[0] + 1) * step:.2f} mV,"
                         f" more than {SYSTEMATIC_MIXED_MV:g} mV")
    return float(shifts[below - 1] + 0.5 * step)


def systematic_mv(folder, ramp_ns, q_vdda_f, qb_vdda_f):
    """Start-up offset in mV of XPUL threshold that the nominal cell carries
    when Q and QB couple q_vdda_f and qb_vdda_f to VDDA, in a linear ramp
    of ramp_ns from 10 to 90 %.

    One transient holds a row of nominal cells, each with its own XPUL
    shift on a grid across the bracket; the offset is minus the shift
    at which the final state changes."""
    header, netlist, supply = _environment()
    full = ramp_ns * 1e-9 / 0.8
    step = min(full / STEPS_PER_RAMP, SYSTEMATIC_MAX_STEP_S)
    count = int(round(2 * SYSTEMATIC_BRACKET_MV / SYSTEMATIC_STEP_MV)) + 1
    shifts = [-SYSTEMATIC_BRACKET_MV + copy * SYSTEMATIC_STEP_MV for copy in range(count)]
    tag = f"systematic_{ramp_ns:g}"
    lines = _head(f"nominal cells with their coupling to VDDA, {ramp_ns:g} ns ramp", header, netlist)
    lines += [f"Vdda vdda 0 pwl(0 0 1n 0 {1e-9 + full:.4e} {supply})", f"Vbl bl 0 {supply}", "Vwl wl 0 0",
              ".options method=gear"]
    for copy in range(count):
        lines += [f"xs{copy} bl bl wl vdda 0 bitcell",
                  f"Cq{copy} xs{copy}.q vdda {q_vdda_f:.6e}", f"Cqb{copy} xs{copy}.qb vdda {qb_vdda_f:.6e}"]
    lines += ["", ".control"]
    for copy, shift in enumerate(shifts):
        lines += _shift(f"xs{copy}", shift * 1e-3, f"base{copy}")
    lines += [f"tran {step / 4:.4e} {1e-9 + 1.5 * full:.4e} 0 {step:.4e}"]
    for copy in range(count):
        lines += [f"let split{copy} = v(xs{copy}.q)[length(time) - 1] - v(xs{copy}.qb)[length(time) - 1]",
                  f"print split{copy}"]
    lines += ["quit", ".endc", ".end"]
    text = run_deck(folder, tag, lines)
    split = np.array(_values(text, [f"split{copy}" for copy in range(count)], tag))
    if np.any(np.abs(split) < 0.5 * supply):
        raise CellSimError(f"{tag}: {int(np.sum(np.abs(split) < 0.5 * supply))} copies undecided at the end")
    try:
        flip = state_flip(shifts, split > 0)
    except ValueError as error:
        raise CellSimError(f"{tag}: {error}") from None
    return -flip


# ---------------------------------------------------------------------
# Nominal cell at the decision VDDA
# ---------------------------------------------------------------------

@functools.lru_cache(maxsize=None)
def _nominal(folder, header, netlist, supply):
    """Balance voltage of the joined nominal cell, the change of the joined
    current and of XPUL's drain current (Q and QB held) per volt of XPUL
    threshold, and XPUL's gm, at the decision VDDA."""
    vdda = _decision(folder, header, netlist, supply)
    step = SENSITIVITY_STEP_MV * 1e-3
    lines = _head("nominal cell at the decision VDDA", header, netlist)
    lines += _cell("xjoin", supply, vdda)
    lines += ["Vjoin xjoin.q xjoin.qb 0", ""]
    lines += ["xheld bl bl wl vdda 0 bitcell", "Vheldq xheld.q 0 0", "Vheldqb xheld.qb 0 0", ""]

    # Vectors made by let live in the plot of the last analysis, so every
    # value kept across analyses goes to the const plot.
    lines += [".control", "op", "setplot const", "let vm0 = op1.xjoin.q", "let zero = op1.vjoin#branch",
              "print vm0", "print zero"]
    lines += ["alter vheldq dc = vm0", "alter vheldqb dc = vm0", "op", "setplot const",
              "let heldzero = op2.vheldq#branch", f"let gm = @m.xheld.{PULLUP}[gm]", "print heldzero", "print gm"]
    for analysis, sign, tag in ((3, 1, "up"), (4, -1, "down")):
        lines += _shift("xjoin", sign * step, f"basej{tag}")
        lines += _shift("xheld", sign * step, f"baseh{tag}")
        lines += ["op", "setplot const", f"let join{tag} = op{analysis}.vjoin#branch",
                  f"let held{tag} = op{analysis}.vheldq#branch", f"print join{tag}", f"print held{tag}"]
        lines += [f"alter @m.xjoin.{PULLUP}[delvto] = basej{tag}",
                  f"alter @m.xheld.{PULLUP}[delvto] = baseh{tag}"]
    lines += ["quit", ".endc", ".end"]
    text = run_deck(folder, "nominal", lines)
    names = ("vm0", "zero", "heldzero", "gm", "joinup", "heldup", "joindown", "helddown")
    vm, zero, _, gm, join_up, held_up, join_down, held_down = _values(text, names, "nominal")
    join_slope = (join_up - join_down) / (2.0 * step)
    held_slope = (held_up - held_down) / (2.0 * step)
    if join_slope == 0.0 or held_slope == 0.0:
        raise CellSimError("a shift of XPUL's threshold moves no current")
    if abs(zero / join_slope) > 1e-6:
        raise CellSimError(f"nominal cell is not balanced: {zero / join_slope * 1e3:+.4f} mV")
    if abs(abs(held_slope) / gm - 1.0) > 0.2:
        raise CellSimError(f"XPUL current per volt of threshold {held_slope:.4g} A/V is far from gm {gm:.4g} S")
    return vdda, vm, join_slope, held_slope, gm


# ---------------------------------------------------------------------
# Offset spread
# ---------------------------------------------------------------------

def offsets_mv(folder):
    """Start-up offset of each of COPIES cells with the kit's mismatch, in mV
    of XPUL threshold: the shift that nulls the current between the
    joined storage nodes, found by a secant from the nominal slope."""
    header, netlist, supply = _environment()
    folder = str(folder)
    vdda, _, slope, _, _ = _nominal(folder, str(header), str(netlist), supply)
    lines = _head(f"{COPIES} cells with mismatch, storage nodes joined", header, netlist, mismatch=True)
    lines += [f"Vdda vdda 0 {vdda}", f"Vbl bl 0 {supply}", "Vwl wl 0 0"]
    for copy in range(COPIES):
        lines += [f"xc{copy} bl bl wl vdda 0 bitcell", f"Vj{copy} xc{copy}.q xc{copy}.qb 0"]
    lines += ["", ".control", "op", "setplot const"]
    for copy in range(COPIES):
        parameter = f"@m.xc{copy}.{PULLUP}[delvto]"
        lines += [f"let draw{copy} = {parameter}", f"print draw{copy}",
                  f"let last{copy} = 0", f"let before{copy} = op1.vj{copy}#branch",
                  f"let shift{copy} = -before{copy} / {slope:.9e}",
                  f"alter {parameter} = draw{copy} + shift{copy}"]

    # secant on each copy's own current
    for analysis in range(2, SECANT_ROUNDS + 2):
        lines += ["op", "setplot const"]
        for copy in range(COPIES):
            parameter = f"@m.xc{copy}.{PULLUP}[delvto]"
            lines += [f"let now{copy} = op{analysis}.vj{copy}#branch",
                      f"if now{copy} <> before{copy}",
                      f"let next{copy} = shift{copy} - now{copy} * (shift{copy} - last{copy})"
                      f" / (now{copy} - before{copy})",
                      f"let last{copy} = shift{copy}", f"let before{copy} = now{copy}",
                      f"let shift{copy} = next{copy}",
                      f"alter {parameter} = draw{copy} + shift{copy}", "end"]
    lines += ["op", "setplot const"]
    for copy in range(COPIES):
        lines += [f"let rest{copy} = op{SECANT_ROUNDS + 2}.vj{copy}#branch", f"print shift{copy}",
                  f"print rest{copy}"]
    lines += ["quit", ".endc", ".end"]
    text = run_deck(folder, "spread", lines)

    draws = _values(text, [f"draw{copy}" for copy in range(COPIES)], "spread")
    if np.std(draws) <= 0.0:
        raise CellSimError("XPUL thresholds do not vary, so the kit's mismatch is off")
    shifts = np.array(_values(text, [f"shift{copy}" for copy in range(COPIES)], "spread"))
    residual = np.array(_values(text, [f"rest{copy}" for copy in range(COPIES)], "spread"))
    # The current grows exponentially with a large shift, so the secant
    # converges slowest in the tails; a residual of 2 % there moves sigma
    # far less than its sampling error.
    left = np.abs(residual / slope) * 1e3
    allowed = np.maximum(RESIDUAL_MV, RESIDUAL_SHARE * np.abs(shifts) * 1e3)
    worst = int(np.argmax(left / allowed))
    if left[worst] > allowed[worst]:
        raise CellSimError(f"copy {worst} is left {left[worst]:.4f} mV from balance at"
                           f" {-shifts[worst] * 1e3:+.2f} mV after {SECANT_ROUNDS} rounds")
    # the offset is what the cell carries, minus the shift that balances it
    return -shifts * 1e3


def offset_sigma_mv(folder):
    """Sigma in mV of the start-up offset from the kit's device mismatch,
    referred to XPUL's threshold at the decision VDDA."""
    sigma, _ = noise.spread(offsets_mv(folder))
    return sigma


# ---------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------

def noise_detail(folder):
    """Integrated noise in mV referred to XPUL's threshold, the pole
    frequency in Hz and the symmetric point's Q - QB in volts."""
    header, netlist, supply = _environment()
    folder = str(folder)
    vdda, vm, _, held_slope, _ = _nominal(folder, str(header), str(netlist), supply)
    decades = round(math.log10(HIGHEST_HZ / LOWEST_HZ))
    lines = _head("noise of the nominal cell at its symmetric point", header, netlist)
    lines += _cell(CELL, supply, vdda)
    lines += [f"Iinject 0 {CELL}.q dc 0 ac 1",
              f".nodeset v({CELL}.q)={vm:.12f} v({CELL}.qb)={vm:.12f}",
              "", ".control", "op", f"let q = {CELL}.q", f"let qb = {CELL}.qb", "print q", "print qb",
              f"noise v({CELL}.q,{CELL}.qb) Iinject dec {POINTS_PER_DECADE} {LOWEST_HZ} {HIGHEST_HZ}",
              "setplot noise1", "set wr_singlescale",
              "wrdata noise.data onoise_spectrum inoise_spectrum", "quit", ".endc", ".end"]
    text = run_deck(folder, "noise", lines)
    if re.search(r"using klu", text, re.I):
        raise CellSimError("noise run used KLU, which breaks .noise")
    q, qb = _values(text, ("q", "qb"), "noise")
    split = noise.check_symmetric(q, qb)

    table = noise.read_table(Path(folder) / "noise.data", 3)
    if table.shape[0] != decades * POINTS_PER_DECADE + 1:
        raise CellSimError(f"noise.data holds {table.shape[0]} frequencies")
    frequency, output, current = table[:, 0], table[:, 1], table[:, 2]
    transimpedance = output / current
    pole = noise.pole_frequency(frequency, transimpedance)
    density = noise.refer(frequency, output, transimpedance * held_slope)
    return noise.integrate(frequency, density, POLE_SHARE * pole) * 1e3, pole, split


def noise_mv(folder):
    """Noise in mV referred to XPUL's threshold at the decision VDDA,
    integrated up to a quarter of the positive pole's frequency."""
    return noise_detail(folder)[0]
