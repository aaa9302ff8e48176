#!/usr/bin/env python3
# =====================================================================
# model.py   Real-number model against the extracted far-cell read
# =====================================================================
"""Block runs for the model's parameters, the model's read, and its error
against the far-cell read of the extracted core.

No parameter comes from a run that holds a bitline, the sense amplifier
and the control together, so the model's access is a prediction.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import cellsim  # noqa: E402
import post  # noqa: E402
from scrampkey import coupling, icarus, netlist, stimulus, waveform  # noqa: E402

CLOCK_RISE_NS = 5.0
CLOCK_HIGH_NS = 10.0
CONTROL_STOP_NS = 13.0
FAR_STOP_NS = 440.0
EDGE_NS = 0.2
COLUMN_PAIRS = 8
ROWS = 16
NOMINAL = "xc15_14"
FAR_COLUMN = 14
OTHER_COLUMN = 15
RAMP_ENDS_NS = (20.0, 200.0)
TESTBENCH = ROOT / "benches" / "model" / "model_tb.sv"
MODEL = ROOT / "model" / "scrampkey_model.sv"
FAR_DECK = ROOT / "benches" / "far_rw.sp"

# stored value of the far cell: the bitline that falls, and DL or DLB with it
POLARITIES = ((0, "bl"), (1, "blb"))

# bitline capacitance taken at the middle of the budgeted 100 mV swing
SWING_BUDGET_MV = 100.0
AC_HZ = 1e6

# Sense amplifier at two forced splits: the budget and the full supply,
# the two ends of what the model can predict.
SAE_AT_NS = 1.0
SENSE_STOP_NS = 5.0

# Offset search: bisection over a fixed count of rounds on every copy at once
OFFSET_COPIES = 48
OFFSET_BRACKET_MV = 64.0
OFFSET_ROUNDS = 8
OFFSET_COMMON_DROP_MV = 50.0
OFFSET_SAE_AT_NS = 0.3
OFFSET_DECIDE_NS = 0.8

# Q is unknown below five sigma of the amplifier offset. At that split
# about one amplifier in 1.7 million reads against its input, which is
# one macro of eight amplifiers in about 200000.
K_SIGMA = 5.0


class ModelError(RuntimeError):
    """A block run, the extracted read or the model run gave no figure."""


# ---------------------------------------------------------------------
# Extracted wire loads
# ---------------------------------------------------------------------

def wire_capacitance(capacitors, net):
    """Sum of the capacitors on `net`, in farads, from coupling.capacitors."""
    values = [value for nets, value in capacitors.items() if net.lower() in nets]
    if not values:
        raise ModelError(f"no capacitor on {net}")
    return sum(values)


def nominal_coupling(capacitors, node):
    """Capacitance in farads from a storage node of the nominal cell to VDDA."""
    key = tuple(sorted((f"{NOMINAL}_{node}", "vdda")))
    if key not in capacitors:
        raise ModelError(f"no capacitor from {NOMINAL}_{node} to VDDA")
    return capacitors[key]


def printed(text, names, where):
    """Values of ngspice `print` lines, each name exactly once."""
    try:
        return cellsim._values(text, names, where)
    except cellsim.CellSimError as error:
        raise ModelError(str(error)) from None


# ---------------------------------------------------------------------
# Control timing: ctrl, rowdec and wordline drivers alone
# ---------------------------------------------------------------------

# Gate loads of one column pair on each control net: name, net, type,
# then w, nf, ad, as, pd and ps of one pair. The deck puts eight pairs'
# worth on each net.
PAIR_LOADS = (
    ("PREP",  "pre_n",  "p", 9.0,  9, 1.300, 1.317, 11.53, 11.70),
    ("PREN",  "pre_n",  "n", 1.68, 4, 0.243, 0.252, 2.833, 2.933),
    ("SAEN",  "sae",    "n", 2.0,  1, 0.290, 0.362, 2.283, 2.867),
    ("SAEP",  "sae",    "p", 2.52, 4, 0.365, 0.377, 3.667, 3.783),
    ("WEN",   "wen",    "n", 4.0,  2, 0.580, 0.617, 4.583, 4.867),
    ("SEL0",  "sel0",   "n", 2.0,  2, 0.290, 0.308, 2.567, 2.733),
    ("SEL1",  "sel1",   "n", 2.0,  2, 0.290, 0.308, 2.567, 2.733),
    ("SEL0N", "sel0_n", "p", 2.0,  2, 0.290, 0.308, 2.567, 2.733),
    ("SEL1N", "sel1_n", "p", 2.0,  2, 0.290, 0.308, 2.567, 2.733),
    ("BLCLR", "blclr",  "n", 1.68, 4, 0.243, 0.252, 2.833, 2.933),
)


def pulse(name, node, rise_ns, fall_ns):
    return (f"V{name} {node}_drive 0 pwl(0 0 {rise_ns - EDGE_NS / 2:.3f}n 0 {rise_ns + EDGE_NS / 2:.3f}n {{vdd}}"
            f" {fall_ns - EDGE_NS / 2:.3f}n {{vdd}} {fall_ns + EDGE_NS / 2:.3f}n 0)\n"
            f"R{name} {node}_drive {node} 1k")


def control_deck(header, netlist_path, wordline_f):
    decoded = " ".join(f"dec{row}" for row in range(ROWS))
    lines = [
        "* model: control timing, ctrl with rowdec and wordline drivers",
        f".include {header}",
        f".include {netlist_path}",
        ".options klu method=gear",
        "",
        "* supplies, EN and DONE high as after the ramp",
        "Vdd vdd 0 {vdd}",
        "Ven en_drive 0 {vdd}",
        "Ren en_drive en 1k",
        "Vdone done_drive 0 {vdd}",
        "Rdone done_drive done 1k",
        "Vrow row_drive 0 {vdd}",
        "Ra1 row_drive a1 1k",
        "Ra2 row_drive a2 1k",
        "Ra3 row_drive a3 1k",
        "Ra4 row_drive a4 1k",
        "Ra0 0 a0 1k",
        "Rwe 0 we 1k",
        pulse("wlclk", "wlclk", CLOCK_RISE_NS, CLOCK_RISE_NS + CLOCK_HIGH_NS),
        "",
        "* control and rows",
        "XCTRL wlclk we a0 en pre_n wlen sae wen sel0 sel0_n sel1 sel1_n erase blclr wls done rpre_n rclr vdd 0 ctrl",
        f"XDEC a1 a2 a3 a4 wlen erase vdd 0 {decoded} rowdec",
    ]
    lines += [f"XWL{row} dec{row} wl{row} wls vdd 0 wldrv" for row in range(ROWS)]
    lines += [
        "",
        "* wordline loads: wire of row 15 as extracted, access gates",
        f"Cwl15 wl15 0 {wordline_f:.4e}",
        "XLWL15 0 wl15 0 0 sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=32 ad=1.95 as=2.05 pd=22.7 ps=24.0",
    ]
    for row in range(ROWS - 1):
        lines.append(f"XLWL{row} 0 wl{row} 0 0 sky130_fd_pr__nfet_01v8 w=15.12 l=0.15 nf=36"
                     " ad=2.19 as=2.31 pd=25.6 ps=27.0")
    lines += ["", "* gate loads of the eight column pairs"]
    for name, net, kind, width, fingers, drain, source, drain_edge, source_edge in PAIR_LOADS:
        rail = "vdd" if kind == "p" else "0"
        count = COLUMN_PAIRS
        lines.append(f"XL{name} {rail} {net} {rail} {rail} sky130_fd_pr__{kind}fet_01v8"
                     f" w={width * count:.4g} l=0.15 nf={fingers * count}"
                     f" ad={drain * count:.4g} as={source * count:.4g}"
                     f" pd={drain_edge * count:.4g} ps={source_edge * count:.4g}")
    vectors = ["v(wlclk)", "v(wl15)", "v(sae)"]
    lines += [
        "",
        ".control",
        "save " + " ".join(vectors),
        f"tran 0.01n {CONTROL_STOP_NS:.1f}n 0 0.02n",
        "set wr_singlescale",
        "wrdata control.data " + " ".join(vectors),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", vectors


def control_figures(table, vectors, supply):
    """Wordline and SAE delays from the WLCLK rise and the SAE 10-90 % rise, in ns."""
    column = {name: table[:, index + 1] for index, name in enumerate(vectors)}
    time = table[:, 0]
    half = supply / 2
    clock = waveform.crossing(time, column["v(wlclk)"], half)
    wordline = waveform.crossing(time, column["v(wl15)"], half, start=clock)
    sae = waveform.crossing(time, column["v(sae)"], half, start=clock)
    return {
        "t_wl_ns": (wordline - clock) * 1e9,
        "t_sae_ns": (sae - clock) * 1e9,
        "sae_rise_ns": waveform.rise(time, column["v(sae)"], supply, clock) * 1e9,
    }


# ---------------------------------------------------------------------
# Read current: the cell alone at DC
# ---------------------------------------------------------------------

def cell_deck(header, netlist_path):
    """Wordline at VDD, both bitlines held at the precharge level, one cell
    written 0 and one written 1."""
    lines = [
        "* model: read current of the cell at DC",
        f".include {header}",
        f".include {netlist_path}",
        "",
        "Vdd vdda 0 {vdd}",
        "Vwl wl 0 {vdd}",
    ]
    for stored, _ in POLARITIES:
        lines += [f"Vbl{stored} bl{stored} 0 {{vdd}}", f"Vblb{stored} blb{stored} 0 {{vdd}}",
                  f"Xread{stored} bl{stored} blb{stored} wl vdda 0 bitcell"]
    lines += [".nodeset v(xread0.q)=0 v(xread0.qb)={vdd} v(xread1.q)={vdd} v(xread1.qb)=0",
              "", ".control", "op"]
    for stored, side in POLARITIES:
        lines += [f"let iread{stored} = -v{side}{stored}#branch", f"let q{stored} = v(xread{stored}.q)",
                  f"let qb{stored} = v(xread{stored}.qb)",
                  f"print iread{stored}", f"print q{stored}", f"print qb{stored}"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_currents(text, supply):
    """Read current in uA of each stored value. A cell that loses its state fails."""
    currents = {}
    for stored, _ in POLARITIES:
        current, q, qb = printed(text, [f"iread{stored}", f"q{stored}", f"qb{stored}"], "cell")
        low, high = (q, qb) if stored == 0 else (qb, q)
        if low > supply / 4 or high < 3 * supply / 4:
            raise ModelError(f"cell written {stored} does not hold it with the wordline high"
                             f" (Q {q:.3f} V, QB {qb:.3f} V)")
        if current <= 0.0:
            raise ModelError(f"cell written {stored} draws {current * 1e6:.3f} uA from its bitline")
        currents[stored] = current * 1e6
    return currents


# ---------------------------------------------------------------------
# Bitline capacitance: the loads of column 14 at AC
# ---------------------------------------------------------------------

def bitline_deck(header, netlist_path, loads, supply):
    """Column 14 with its wire, 16 cells with the wordline low, precharge off,
    the mux selected onto DL and DLB, the sense amplifier idle and the write
    driver off. One copy takes the AC source on BL, the other on BLB."""
    middle = supply - SWING_BUDGET_MV * 0.5e-3
    lines = [
        "* model: bitline capacitance of column 14",
        f".include {header}",
        f".include {netlist_path}",
        f".include {ROOT / 'benches' / 'bench_cells.inc'}",
        "",
        "Vdd vdd 0 {vdd}",
        "Vdda vdda 0 {vdd}",
        "Vpre pre_n 0 {vdd}",
        "Vsel0 sel0 0 {vdd}",
        "Vsel0n sel0_n 0 0",
        "Vsel1 sel1 0 0",
        "Vsel1n sel1_n 0 {vdd}",
    ]
    initial = []
    for stored, side in POLARITIES:
        other = "blb" if side == "bl" else "bl"
        tag = f"_{side}"
        lines += [
            "",
            f"* copy with the AC source on {side.upper()}{FAR_COLUMN}",
            f"V{side}{tag} {side}{FAR_COLUMN}{tag} 0 dc {middle:.6f} ac 1",
            f"V{other}{tag} {other}{FAR_COLUMN}{tag} 0 {{vdd}}",
            f"Vbl{OTHER_COLUMN}{tag} bl{OTHER_COLUMN}{tag} 0 {{vdd}}",
            f"Vblb{OTHER_COLUMN}{tag} blb{OTHER_COLUMN}{tag} 0 {{vdd}}",
            f"Cbl{tag} bl{FAR_COLUMN}{tag} 0 {loads[f'bl{FAR_COLUMN}']:.4e}",
            f"Cblb{tag} blb{FAR_COLUMN}{tag} 0 {loads[f'blb{FAR_COLUMN}']:.4e}",
            f"XPRE{tag} bl{FAR_COLUMN}{tag} blb{FAR_COLUMN}{tag} pre_n 0 vdd 0 precharge",
            f"XMUX{tag} bl{FAR_COLUMN}{tag} blb{FAR_COLUMN}{tag} bl{OTHER_COLUMN}{tag} blb{OTHER_COLUMN}{tag}"
            f" sel0 sel0_n sel1 sel1_n pre_n dl{tag} dlb{tag} vdd 0 colmux",
            f"XSA{tag} dl{tag} dlb{tag} 0 q{tag} vdd 0 sense_amp",
            f"XWD{tag} 0 0 dl{tag} dlb{tag} vdd 0 write_drv",
            f"XQL{tag} q{tag} ql{tag} vdd 0 bench_inverter",
        ]
        for row in range(ROWS):
            name = f"Xcell{tag}_{row}"
            lines.append(f"{name} bl{FAR_COLUMN}{tag} blb{FAR_COLUMN}{tag} 0 vdda 0 bitcell")
            high, low = ("q", "qb") if row % 2 else ("qb", "q")
            initial += [f"v({name.lower()}.{high})={{vdd}}", f"v({name.lower()}.{low})=0"]
    lines += ["", ".nodeset " + " ".join(initial), "", ".control", f"ac lin 1 {AC_HZ:g} {AC_HZ:g}"]
    for stored, side in POLARITIES:
        lines += [f"let cbl{stored} = -imag(v{side}_{side}#branch) / (2 * pi * {AC_HZ:g})",
                  f"print cbl{stored}"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def bitline_capacitances(text):
    """Capacitance in fF of the bitline that falls for each stored value."""
    values = {}
    for stored, _ in POLARITIES:
        (value,) = printed(text, [f"cbl{stored}"], "bitline")
        if value <= 0.0:
            raise ModelError(f"bitline of stored {stored} shows {value * 1e15:.3f} fF")
        values[stored] = value * 1e15
    return values


# ---------------------------------------------------------------------
# Sense amplifier alone at forced splits
# ---------------------------------------------------------------------

def sae_source(rise_ns, at_ns):
    """SAE with the 10-90 % rise of the control run."""
    full = rise_ns / 0.8
    return f"Vsae sae 0 pwl(0 0 {at_ns - full / 2:.4f}n 0 {at_ns + full / 2:.4f}n {{vdd}})"


def data_line_sources(name, dl, dlb, capacitance_ff):
    """DL and DLB forced through 1k onto the bitline capacitance, which takes the kickback."""
    return [f"Vdl{name} dl{name}_s 0 {dl}", f"Rdl{name} dl{name}_s dl{name} 1k",
            f"Cdl{name} dl{name} 0 {capacitance_ff:.4f}f",
            f"Vdlb{name} dlb{name}_s 0 {dlb}", f"Rdlb{name} dlb{name}_s dlb{name} 1k",
            f"Cdlb{name} dlb{name} 0 {capacitance_ff:.4f}f"]


def sense_splits_mv(supply):
    return (SWING_BUDGET_MV, supply * 1e3)


def sense_deck(header, netlist_path, supply, sae_rise_ns, capacitances):
    """One amplifier for each stored value and split, its output latch on
    the other value so that the read moves Q."""
    lines = [
        "* model: sense amplifier at forced splits",
        f".include {header}",
        f".include {netlist_path}",
        f".include {ROOT / 'benches' / 'bench_cells.inc'}",
        ".options klu method=gear",
        "",
        "Vdd vdd 0 {vdd}",
        sae_source(sae_rise_ns, SAE_AT_NS),
    ]
    initial = []
    vectors = ["v(sae)"]
    for stored, _ in POLARITIES:
        for index, split_mv in enumerate(sense_splits_mv(supply)):
            name = f"{stored}_{index}"
            low = f"{{vdd - {split_mv * 1e-3:.6f}}}"
            dl, dlb = (low, "{vdd}") if stored == 0 else ("{vdd}", low)
            lines += ["", f"* stored {stored}, split {split_mv:g} mV"]
            lines += data_line_sources(name, dl, dlb, capacitances[stored])
            lines += [f"XSA{name} dl{name} dlb{name} sae q{name} vdd 0 sense_amp",
                      f"XQL{name} q{name} ql{name} vdd 0 bench_inverter"]
            before = "{vdd}" if stored == 0 else "0"
            after = "0" if stored == 0 else "{vdd}"
            initial += [f"v(xsa{name}.qni)={after}", f"v(xsa{name}.qi)={before}"]
            falling = "outb" if stored == 0 else "outa"
            vectors += [f"v(xsa{name}.{falling})", f"v(q{name})"]
    lines += ["", ".ic " + " ".join(initial), "", ".control", "save " + " ".join(vectors),
              f"tran 0.005n {SENSE_STOP_NS:.1f}n 0 0.01n", "set wr_singlescale",
              "wrdata sense.data " + " ".join(vectors), "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", vectors


def sense_times(table, vectors, supply):
    """For each stored value, the decision time from SAE of each split and
    the latch delay from the decision to Q, in ns."""
    column = {name: table[:, index + 1] for index, name in enumerate(vectors)}
    time = table[:, 0]
    half = supply / 2
    sae = waveform.crossing(time, column["v(sae)"], half)
    results = {}
    for stored, _ in POLARITIES:
        falling = "outb" if stored == 0 else "outa"
        decisions, latches = [], []
        for index in range(2):
            name = f"{stored}_{index}"
            decided = waveform.crossing(time, column[f"v(xsa{name}.{falling})"], half, rising=False, start=sae)
            output = waveform.crossing(time, column[f"v(q{name})"], half, rising=bool(stored), start=sae)
            decisions.append((decided - sae) * 1e9)
            latches.append((output - decided) * 1e9)
        results[stored] = {"decide_ns": decisions, "t_latch_ns": max(latches)}
    return results


def regeneration_fit(points, swing_mv):
    """tau and t_0 in ns of t = tau ln(swing / split) + t_0 through two
    (split in mV, decision time in ns) points, in either order."""
    if len(points) != 2:
        raise ModelError(f"{len(points)} sense points, two expected")
    values = [value for point in points for value in point] + [swing_mv]
    if len(values) != 5 or not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise ModelError(f"sense points {points} or swing {swing_mv} not finite numbers")
    (small, slow), (large, fast) = sorted(points)
    if small <= 0.0 or swing_mv <= 0.0 or large == small:
        raise ModelError(f"sense splits {small} and {large} mV, swing {swing_mv} mV")
    tau = (slow - fast) / math.log(large / small)
    if tau <= 0.0:
        raise ModelError(f"decision at {small} mV ({slow:.4f} ns) is not slower than at {large} mV ({fast:.4f} ns)")
    return tau, slow - tau * math.log(swing_mv / small)


# ---------------------------------------------------------------------
# Sense amplifier offset over mismatch copies
# ---------------------------------------------------------------------

def offset_deck(header, netlist_path, supply, sae_rise_ns, capacitance_ff):
    """Bisection of every mismatch copy's offset at once, OFFSET_ROUNDS
    transients in one run. Each copy keeps its bracket as low<i>, high<i>."""
    count = OFFSET_COPIES
    common = supply - OFFSET_COMMON_DROP_MV * 1e-3
    lines = cellsim._head("model: sense amplifier offset over mismatch copies", header, netlist_path,
                          mismatch=True)
    lines += [".options klu method=gear", "Vdd vdd 0 {vdd}", sae_source(sae_rise_ns, OFFSET_SAE_AT_NS)]
    for copy in range(count):
        lines += data_line_sources(f"{copy}", f"{common:.6f}", f"{common:.6f}", capacitance_ff)
        lines.append(f"XSA{copy} dl{copy} dlb{copy} sae q{copy} vdd 0 sense_amp")
    stop_ns = OFFSET_SAE_AT_NS + OFFSET_DECIDE_NS
    draw = "@m.xsa0.xina.msky130_fd_pr__nfet_01v8[delvto]"
    lines += ["", ".control", "save " + " ".join(f"v(xsa{copy}.outa) v(xsa{copy}.outb)" for copy in range(count)),
              "setplot const", f"let first = {draw}", "let ties = 0"]
    for copy in range(count):
        lines += [f"let low{copy} = {-OFFSET_BRACKET_MV * 1e-3}", f"let high{copy} = {OFFSET_BRACKET_MV * 1e-3}"]
    for round_index in range(1, OFFSET_ROUNDS + 1):
        for copy in range(count):
            lines += [f"let middle{copy} = (low{copy} + high{copy}) / 2",
                      f"alter vdl{copy} dc = {common:.6f} + middle{copy} / 2",
                      f"alter vdlb{copy} dc = {common:.6f} - middle{copy} / 2"]
        lines.append(f"tran 0.005n {stop_ns:.2f}n 0 0.02n")
        lines += [f"let ahead{copy} = v(xsa{copy}.outb)[length(time) - 1] - v(xsa{copy}.outa)[length(time) - 1]"
                  for copy in range(count)]
        lines.append("setplot const")
        # OUTA fell: DL was taken as the higher input, so the offset lies below the split tried
        for copy in range(count):
            lines += [f"let fell = tran{round_index}.ahead{copy} gt 0",
                      f"let ties = ties + (tran{round_index}.ahead{copy} eq 0)",
                      f"let high{copy} = fell * middle{copy} + (1 - fell) * high{copy}",
                      f"let low{copy} = fell * low{copy} + (1 - fell) * middle{copy}"]
    lines += [f"let last = {draw}", "print first", "print last", "print ties"]
    for copy in range(count):
        lines += [f"print low{copy}", f"print high{copy}"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def offset_spread(low, high, bracket_mv):
    """Mean and sigma in mV of the offsets found. A copy pinned at an end
    of the bracket fails, because its offset lies outside it."""
    low, high = np.asarray(low, dtype=float), np.asarray(high, dtype=float)
    if low.size < 2 or low.shape != high.shape or not np.all(np.isfinite(low) & np.isfinite(high)):
        raise ModelError("offset search gave a garbled or short result")
    if np.any(high <= low):
        raise ModelError("offset bracket closed or inverted")
    pinned = (low <= -bracket_mv) | (high >= bracket_mv)
    if np.any(pinned):
        raise ModelError(f"{int(np.sum(pinned))} copies with an offset outside +-{bracket_mv:g} mV")
    offsets = 0.5 * (low + high)
    sigma = float(np.std(offsets, ddof=1))
    if sigma <= 0.0:
        raise ModelError("every copy has the same offset, so the kit's mismatch is off")
    return float(np.mean(offsets)), sigma


def sense_offset(folder, header, netlist_path, supply, sae_rise_ns, capacitance_ff):
    """Mean and sigma in mV of the amplifier offset over OFFSET_COPIES mismatch copies."""
    deck = offset_deck(header, netlist_path, supply, sae_rise_ns, capacitance_ff)
    text = cellsim.run_deck(folder, "sa_offset", deck.splitlines())
    first, last, ties = printed(text, ["first", "last", "ties"], "sa_offset")
    if first != last:
        raise ModelError("the mismatch draws changed between rounds of the offset search")
    if ties:
        raise ModelError(f"{ties:g} decisions of the offset search left OUTA and OUTB equal")
    low = printed(text, [f"low{copy}" for copy in range(OFFSET_COPIES)], "sa_offset")
    high = printed(text, [f"high{copy}" for copy in range(OFFSET_COPIES)], "sa_offset")
    return offset_spread(np.array(low) * 1e3, np.array(high) * 1e3, OFFSET_BRACKET_MV)


# ---------------------------------------------------------------------
# Read prediction
# ---------------------------------------------------------------------

def split_over_sigma(split_mv, sigma_mv):
    """Split at SAE over the amplifier's offset sigma."""
    for value in (split_mv, sigma_mv):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"split {split_mv} or sigma {sigma_mv} not a finite number")
    if sigma_mv <= 0.0:
        raise ModelError(f"offset sigma {sigma_mv} mV")
    return split_mv / sigma_mv


# ---------------------------------------------------------------------
# Far-cell read on the extracted core
# ---------------------------------------------------------------------

def far_deck(header, netlist_path):
    """The far_rw deck through its first two reads that move Q7."""
    text = FAR_DECK.read_text()
    tran = re.compile(r"^tran (\S+) (\S+) 0 (\S+)$", re.M)
    if len(tran.findall(text)) != 1:
        raise ModelError(f"{FAR_DECK} has no single tran line")
    text = tran.sub(lambda match: f"tran {match.group(1)} {FAR_STOP_NS:.1f}n 0 {match.group(3)}", text)
    text = re.sub(r"^\.include (?!/)(\S+)$", lambda match: f".include {ROOT / match.group(1)}", text, flags=re.M)
    lines = text.splitlines()
    lines.insert(1, f".include {header}\n.include {netlist_path}")
    return "\n".join(lines) + "\n"


def far_access(time, data, supply):
    """Worst access in ns of the reads before FAR_STOP_NS that move Q7. A wrong bit fails."""
    reads = [read for read in stimulus.far_sequence().reads if read.time < FAR_STOP_NS * 1e-9]
    bits = [int(np.interp(read.time, time, data["v(q7)"]) > supply / 2) for read in reads]
    errors = sum(bit != (read.expected >> 7) & 1 for read, bit in zip(reads, bits))
    if errors:
        raise ModelError(f"{errors} far-cell reads before {FAR_STOP_NS} ns gave the wrong bit")
    access = post.moving_access(time, data["v(q7)"], reads, bits, supply)
    if len(access) < 2:
        raise ModelError(f"{len(access)} far-cell reads moved Q7 before {FAR_STOP_NS} ns, two expected")
    return max(access) * 1e9


def far_ramp_ns(time, data, supply):
    """10-90 % ramp of VDDA after the EN rise of the far-cell read."""
    if "v(xdut.vdda)" not in data:
        raise ModelError("the far-cell read saves no VDDA")
    return waveform.rise(time, data["v(xdut.vdda)"], supply, stimulus.ENABLE_START) * 1e9


# ---------------------------------------------------------------------
# Model run
# ---------------------------------------------------------------------

SUMMARY_KEYS = ("reads", "wrong", "unknown", "timed", "violations", "ones", "access_ps", "split_uv")


def run_model(folder, parameters):
    text = icarus.run([MODEL, TESTBENCH], "model_tb", folder, "model", parameters=parameters)
    return icarus.summary(text, "model_tb", SUMMARY_KEYS)


def model_figures(results, sigma_mv):
    """Worst access in ns and smallest split over the model runs, the split
    over sigma, and the unknown reads. Access is None if any read is unknown."""
    if not results:
        raise ModelError("no model run")
    runs = list(results.values())
    split_mv = min(run["split_uv"] for run in runs) * 1e-3
    unknown = sum(run["unknown"] for run in runs)
    access = None
    if not unknown and all(run["timed"] > 0 for run in runs):
        access = max(run["access_ps"] for run in runs) * 1e-3
    return {"access_ns": access, "split_mv": split_mv, "split_sigma": split_over_sigma(split_mv, sigma_mv),
            "unknown": unknown}


def report(name, value, digits=4):
    print(f"{name} = {value:.{digits}f}")


def read_parameters(folder, header, netlist_path, supply, loads):
    """Block runs of the read path: the model's read parameters for each
    stored value, and the figures that the bench prints from them."""
    deck, vectors = control_deck(header, netlist_path, loads["wl15"])
    cellsim.run_deck(folder, "control", deck.splitlines())
    control = control_figures(waveform.read_table(folder / "control.data", len(vectors)), vectors, supply)
    currents = read_currents(cellsim.run_deck(folder, "cell", cell_deck(header, netlist_path).splitlines()), supply)
    capacitances = bitline_capacitances(
        cellsim.run_deck(folder, "bitline", bitline_deck(header, netlist_path, loads, supply).splitlines()))
    deck, vectors = sense_deck(header, netlist_path, supply, control["sae_rise_ns"], capacitances)
    cellsim.run_deck(folder, "sense", deck.splitlines())
    sense = sense_times(waveform.read_table(folder / "sense.data", len(vectors)), vectors, supply)
    offset_mean_mv, offset_sigma_mv = sense_offset(folder, header, netlist_path, supply,
                                                   control["sae_rise_ns"], min(capacitances.values()))

    swing_mv = supply * 1e3
    figures = dict(control)
    parameters = {}
    for stored, _ in POLARITIES:
        decisions = sense[stored]["decide_ns"]
        tau, t_0 = regeneration_fit(list(zip(sense_splits_mv(supply), decisions)), swing_mv)
        parameters[stored] = {
            "VDD_MV": swing_mv, "T_WL_NS": control["t_wl_ns"], "T_SAE_NS": control["t_sae_ns"],
            "I_READ_UA": currents[stored], "C_BL_FF": capacitances[stored], "TAU_NS": tau, "T_0_NS": t_0,
            "V_SWING_MV": swing_mv, "T_LATCH_NS": sense[stored]["t_latch_ns"],
            "SIGMA_SA_MV": offset_sigma_mv, "K_SIGMA": K_SIGMA,
        }
        figures[f"i_read_ua_{stored}"] = currents[stored]
        figures[f"c_bl_ff_{stored}"] = capacitances[stored]
        figures[f"decide_budget_ns_{stored}"], figures[f"decide_full_ns_{stored}"] = decisions
        figures[f"tau_ns_{stored}"] = tau
        figures[f"t_0_ns_{stored}"] = t_0
        figures[f"t_latch_ns_{stored}"] = sense[stored]["t_latch_ns"]
    figures["sa_offset_mean_mv"] = offset_mean_mv
    figures["sa_offset_sigma_mv"] = offset_sigma_mv
    return parameters, figures


def main(argv=None):
    options = argparse.ArgumentParser()
    options.add_argument("--read", action="store_true",
                         help="read path alone: block runs and the model's split, no start-up or extracted read")
    read_only = options.parse_args(argv).read
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist_path = os.environ["SIGNOFF_NETLIST"]
    supply = float(os.environ["SIGNOFF_VDD"])
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)

    startup = {}
    extracted = far_error = None
    try:
        # extracted wire loads
        capacitors = coupling.capacitors(Path(netlist_path).read_text().lower())
        loads = {net: wire_capacitance(capacitors, net)
                 for net in ("wl15", f"bl{FAR_COLUMN}", f"blb{FAR_COLUMN}")}

        read, figures = read_parameters(folder, header, netlist_path, supply, loads)

        if not read_only:
            # start-up
            couplings = nominal_coupling(capacitors, "q"), nominal_coupling(capacitors, "qb")
            startup = {"SIGMA_MV": cellsim.offset_sigma_mv(folder), "NOISE_MV": cellsim.noise_mv(folder),
                       "SYSTEMATIC_20_MV": cellsim.systematic_mv(folder, RAMP_ENDS_NS[0], *couplings),
                       "SYSTEMATIC_200_MV": cellsim.systematic_mv(folder, RAMP_ENDS_NS[1], *couplings)}
            figures.update(offset_sigma_mv=startup["SIGMA_MV"], noise_mv=startup["NOISE_MV"],
                           q_vdda_af=couplings[0] * 1e18, qb_vdda_af=couplings[1] * 1e18,
                           systematic_20_mv=startup["SYSTEMATIC_20_MV"],
                           systematic_200_mv=startup["SYSTEMATIC_200_MV"])

            # extracted far-cell read, the reference
            cellsim.run_deck(folder, "far_read", far_deck(header, netlist_path).splitlines())
            time, data = post.load("far_rw", folder)
            startup["RAMP_NS"] = figures["ramp_extracted_ns"] = far_ramp_ns(time, data, supply)
            # A wrong far-cell bit leaves model_access without a figure, but the
            # model's own figures are still printed.
            try:
                extracted = far_access(time, data, supply)
            except ModelError as error:
                far_error = str(error)

        # model, once for each stored value
        results = {}
        for stored, _ in POLARITIES:
            parameters = {"SEED": seed, **startup, **read[stored]}
            results[stored] = run_model(folder, {key: f"{value:.6g}" if isinstance(value, float) else value
                                                 for key, value in parameters.items()})
        model = model_figures(results, read[0]["SIGMA_SA_MV"])
    except (ModelError, netlist.NetlistError, waveform.WaveformError, icarus.IcarusError,
            cellsim.CellSimError) as error:
        sys.exit(f"model: {error}")

    for result in results.values():
        if result["violations"] or result["wrong"] or result["reads"] <= 0:
            sys.exit(f"model: model run with {result['violations']} violations, {result['wrong']} wrong"
                     f" and {result['reads']} reads")

    for name, value in figures.items():
        report(name, value)
    for stored, result in results.items():
        report(f"split_mv_{stored}", result["split_uv"] * 1e-3, 3)
    report("split_sigma", model["split_sigma"], 3)
    report("k_sigma", K_SIGMA, 1)
    print(f"unknown_reads = {model['unknown']}")
    if read_only:
        return
    print(f"model_ones = {results[0]['ones']}")

    # Unknown reads are the model's answer to a small split, so the run ends
    # normally and the split row reads them. Access has no figure then.
    if model["access_ns"] is None:
        print("model: the model reads Q unknown, so it gives no access", file=sys.stderr)
        return
    if extracted is None:
        print(f"model: {far_error}", file=sys.stderr)
        return
    report("access_extracted_ns", extracted)
    report("access_ns", model["access_ns"])
    report("access_err_pct", 100.0 * abs(model["access_ns"] - extracted) / extracted, 3)


if __name__ == "__main__":
    main()
