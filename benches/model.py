#!/usr/bin/env python3
# =====================================================================
# model.py   Real-number model against the extracted far-cell read
# =====================================================================
"""Parameters of the model from block runs, the model's access, and its error.

Three simulations at the bench's corner:

1. The read path on the blocks' own netlists: ctrl, rowdec, the 16
   wordline drivers, and two column pairs (precharge, mux, sense
   amplifier, write driver) whose row-15 cells hold 0 and 1. Row 15's
   wordline and the two columns' bitlines carry the wire capacitance of
   their nets in the extracted core, summed from $SIGNOFF_NETLIST, and
   the other cells of each column load the bitlines as cells. From it
   come the wordline delay, SAE, the read current and bitline
   capacitance at the sense threshold, and the sense and latch delays
   of each polarity.
2. The cell's offset spread and noise (benches/cellsim.py).
3. The far-cell read of the access row on the extracted core, up to
   the two reads that move Q7 after opposite data.

The model is then run in Icarus with those parameters. Its testbench
powers it up, reads every word and times Q against WLCLK on the
model's own pins. access_err_pct is the model's worst access against
the extracted worst access, in percent of the latter. Every figure
that starts with model_ comes from the model.
"""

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

SENSE_MV = 100.0
CLOCK_RISE_NS = 5.0
CLOCK_HIGH_NS = 10.0
STOP_NS = 16.0
FAR_STOP_NS = 440.0
EDGE_NS = 0.2
OTHER_CELLS = 17
NOMINAL = "xc15_14"
RAMP_ENDS_NS = (20.0, 200.0)
TESTBENCH = ROOT / "benches" / "model" / "model_tb.sv"
MODEL = ROOT / "model" / "scrampkey_model.sv"
FAR_DECK = ROOT / "benches" / "far_rw.sp"

# active cell of each column pair: SA, column read, other column, stored Q
PAIRS = (
    (7, 14, 15, 0),
    (6, 12, 13, 1),
)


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


# ---------------------------------------------------------------------
# Read-path deck on the blocks
# ---------------------------------------------------------------------

def pulse(name, node, rise_ns, fall_ns):
    return (f"V{name} {node}_drive 0 pwl(0 0 {rise_ns - EDGE_NS / 2:.3f}n 0 {rise_ns + EDGE_NS / 2:.3f}n {{vdd}}"
            f" {fall_ns - EDGE_NS / 2:.3f}n {{vdd}} {fall_ns + EDGE_NS / 2:.3f}n 0)\n"
            f"R{name} {node}_drive {node} 1k")


def read_path_deck(header, netlist_path, loads):
    decoded = " ".join(f"dec{row}" for row in range(16))
    lines = [
        "* model: read of row 15 on the blocks, extracted wire loads",
        f".include {header}",
        f".include {netlist_path}",
        f".include {ROOT / 'benches' / 'bench_cells.inc'}",
        ".options klu method=gear",
        "",
        "* supplies, EN and DONE high as after the ramp",
        "Vdd vdd 0 {vdd}",
        "Vdda vdda 0 {vdd}",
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
    lines += [f"XWL{row} dec{row} wl{row} wls vdd 0 wldrv" for row in range(16)]
    lines += [
        "",
        "* wordline loads: wire of row 15 as extracted, access gates of the cells not simulated",
        f"Cwl15 wl15 0 {loads['wl15']:.4e}",
        "XLWL15 0 wl15 0 0 sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=32 ad=1.95 as=2.05 pd=22.7 ps=24.0",
    ]
    for row in range(15):
        lines.append(f"XLWL{row} 0 wl{row} 0 0 sky130_fd_pr__nfet_01v8 w=15.12 l=0.15 nf=36"
                     " ad=2.19 as=2.31 pd=25.6 ps=27.0")
    lines += [
        "",
        "* control loads of the six column pairs not simulated",
        "XLPREP vdd pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=54 l=0.15 nf=54 ad=7.8 as=7.9 pd=69.2 ps=70.2",
        "XLPREN 0   pre_n 0   0   sky130_fd_pr__nfet_01v8 w=10.08 l=0.15 nf=24 ad=1.46 as=1.51 pd=17.0 ps=17.6",
        "XLSAEN 0   sae 0   0   sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=6 ad=1.74 as=2.17 pd=13.7 ps=17.2",
        "XLSAEP vdd sae vdd vdd sky130_fd_pr__pfet_01v8 w=15.12 l=0.15 nf=24 ad=2.19 as=2.26 pd=22.0 ps=22.7",
        "XLWEN  0   wen 0   0   sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=12 ad=3.48 as=3.70 pd=27.5 ps=29.2",
        "XLSEL0  0   sel0   0   0   sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=12 ad=1.74 as=1.85 pd=15.4 ps=16.4",
        "XLSEL1  0   sel1   0   0   sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=12 ad=1.74 as=1.85 pd=15.4 ps=16.4",
        "XLSEL0N vdd sel0_n vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=12 ad=1.74 as=1.85 pd=15.4 ps=16.4",
        "XLSEL1N vdd sel1_n vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=12 ad=1.74 as=1.85 pd=15.4 ps=16.4",
        "XLBLCLR 0   blclr  0   0   sky130_fd_pr__nfet_01v8 w=10.08 l=0.15 nf=24 ad=1.46 as=1.51 pd=17.0 ps=17.6",
    ]
    initial = []
    for sense, column, other, stored in PAIRS:
        lines += [
            "",
            f"* column pair {sense}: cell of row 15 in column {column} holds {stored}",
            f"XPRE{column} bl{column} blb{column} pre_n blclr vdd 0 precharge",
            f"XPRE{other} bl{other} blb{other} pre_n blclr vdd 0 precharge",
            f"XMUX{sense} bl{column} blb{column} bl{other} blb{other} sel0 sel0_n sel1 sel1_n pre_n dl{sense} dlb{sense} vdd 0 colmux",
            f"XSA{sense} dl{sense} dlb{sense} sae q{sense} vdd 0 sense_amp",
            f"XWD{sense} d{sense} wen dl{sense} dlb{sense} vdd 0 write_drv",
            f"Rd{sense} 0 d{sense} 1k",
            f"XQLOAD{sense} q{sense} qload{sense} vdd 0 bench_inverter",
        ]
        # The ammeter sits between the bitline that falls and the cell, and
        # the output latch starts on the other value, so that the read moves Q.
        if stored:
            lines += [f"Xcell{sense} bl{column} cell{sense} wl15 vdda 0 bitcell",
                      f"Vbl{sense} blb{column} cell{sense} 0"]
            initial += [f"v(xsa{sense}.qni)={{vdd}}", f"v(xsa{sense}.qi)=0",
                        f"v(xcell{sense}.q)={{vdd}}", f"v(xcell{sense}.qb)=0"]
        else:
            lines += [f"Xcell{sense} cell{sense} blb{column} wl15 vdda 0 bitcell",
                      f"Vbl{sense} bl{column} cell{sense} 0"]
            initial += [f"v(xsa{sense}.qni)=0", f"v(xsa{sense}.qi)={{vdd}}",
                        f"v(xcell{sense}.q)=0", f"v(xcell{sense}.qb)={{vdd}}"]
        for net in (f"bl{column}", f"blb{column}", f"bl{other}", f"blb{other}"):
            lines.append(f"C{net} {net} 0 {loads[net]:.4e}")
        for index in range(OTHER_CELLS):
            name = f"Xidle{sense}_{index}"
            lines.append(f"{name} bl{column} blb{column} 0 vdda 0 bitcell")
            # alternate stored values so that their leakage does not add up on one side
            if index % 2:
                initial += [f"v({name.lower()}.q)={{vdd}}", f"v({name.lower()}.qb)=0"]
            else:
                initial += [f"v({name.lower()}.q)=0", f"v({name.lower()}.qb)={{vdd}}"]
    lines += ["", ".ic " + " ".join(initial)]

    vectors = ["v(wlclk)", "v(wl15)", "v(sae)"]
    for sense, column, _, _ in PAIRS:
        vectors += [f"v(dl{sense})", f"v(dlb{sense})", f"v(xsa{sense}.outa)", f"v(xsa{sense}.outb)",
                    f"v(q{sense})", f"i(vbl{sense})"]
    lines += [
        "",
        ".control",
        "save " + " ".join(vectors),
        f"tran 0.01n {STOP_NS:.1f}n 0 0.02n",
        "set wr_singlescale",
        "wrdata read_path.data " + " ".join(vectors),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", vectors


def read_path_figures(table, vectors, supply):
    """Wordline and SAE delays, and for each pair the read current, the bitline
    capacitance, the split at SAE and the sense and latch delays, in ns, uA, fF."""
    column = {name: table[:, index + 1] for index, name in enumerate(vectors)}
    time = table[:, 0]
    half = supply / 2
    clock = waveform.crossing(time, column["v(wlclk)"], half)
    wordline = waveform.crossing(time, column["v(wl15)"], half, start=clock)
    sae = waveform.crossing(time, column["v(sae)"], half, start=clock)
    figures = {"t_wl_ns": (wordline - clock) * 1e9, "t_sae_ns": (sae - clock) * 1e9}
    pairs = []
    for sense, _, _, stored in PAIRS:
        dl, dlb = column[f"v(dl{sense})"], column[f"v(dlb{sense})"]
        falling = dl if stored == 0 else dlb
        split = (dlb - dl) if stored == 0 else (dl - dlb)
        threshold = waveform.crossing(time, split, SENSE_MV * 1e-3, start=wordline)
        # read current and bitline slope at the threshold give the capacitance
        current = abs(float(np.interp(threshold, time, column[f"i(vbl{sense})"])))
        slope = np.gradient(falling, time)
        fall_rate = -float(np.interp(threshold, time, slope))
        if current <= 0.0 or fall_rate <= 0.0:
            raise ModelError(f"pair {sense}: no read current or no bitline fall at the sense threshold")
        decided = waveform.crossing(time, column[f"v(xsa{sense}.outb)" if stored == 0 else f"v(xsa{sense}.outa)"],
                                    half, rising=False, start=sae)
        output = waveform.crossing(time, column[f"v(q{sense})"], half, rising=bool(stored), start=sae)
        pairs.append({
            "i_read_ua": current * 1e6,
            "c_bl_ff": current / fall_rate * 1e15,
            "split_sae_mv": float(np.interp(sae, time, split)) * 1e3,
            "t_sense_ns": (decided - sae) * 1e9,
            "t_latch_ns": (output - decided) * 1e9,
            "t_path_ns": (output - clock) * 1e9,
        })
    return figures, pairs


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

def run_model(folder, parameters):
    text = icarus.run([MODEL, TESTBENCH], "model_tb", folder, "model", parameters=parameters)
    return icarus.summary(text, "model_tb", ("reads", "wrong", "timed", "violations", "ones", "access_ps"))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist_path = os.environ["SIGNOFF_NETLIST"]
    supply = float(os.environ["SIGNOFF_VDD"])
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)

    try:
        # block runs
        capacitors = coupling.capacitors(Path(netlist_path).read_text().lower())
        nets = ["wl15"] + [f"{side}{column}" for _, column, other, _ in PAIRS
                           for column in (column, other) for side in ("bl", "blb")]
        loads = {net: wire_capacitance(capacitors, net) for net in nets}
        deck, vectors = read_path_deck(header, netlist_path, loads)
        cellsim.run_deck(folder, "read_path", deck.splitlines())
        blocks, paths = read_path_figures(waveform.read_table(folder / "read_path.data", len(vectors)),
                                          vectors, supply)
        sigma_mv = cellsim.offset_sigma_mv(folder)
        noise_mv = cellsim.noise_mv(folder)
        couplings = nominal_coupling(capacitors, "q"), nominal_coupling(capacitors, "qb")
        systematic = [cellsim.systematic_mv(folder, ramp, *couplings) for ramp in RAMP_ENDS_NS]

        # extracted far-cell read
        cellsim.run_deck(folder, "far_read", far_deck(header, netlist_path).splitlines())
        time, data = post.load("far_rw", folder)
        extracted = far_access(time, data, supply)
        ramp_ns = far_ramp_ns(time, data, supply)

        # model, once for each polarity's path, the worse one kept
        results = []
        for path in paths:
            parameters = {
                "SEED": seed, "SIGMA_MV": sigma_mv, "NOISE_MV": noise_mv,
                "SYSTEMATIC_20_MV": systematic[0], "SYSTEMATIC_200_MV": systematic[1], "RAMP_NS": ramp_ns,
                "T_WL_NS": blocks["t_wl_ns"], "T_SAE_NS": blocks["t_sae_ns"],
                "C_BL_FF": path["c_bl_ff"], "I_READ_UA": path["i_read_ua"], "V_SENSE_MV": SENSE_MV,
                "T_SENSE_NS": path["t_sense_ns"], "T_LATCH_NS": path["t_latch_ns"],
            }
            results.append(run_model(folder, {key: f"{value:.6g}" if isinstance(value, float) else value
                                               for key, value in parameters.items()}))
    except (ModelError, netlist.NetlistError, waveform.WaveformError, icarus.IcarusError,
            cellsim.CellSimError) as error:
        sys.exit(f"model: {error}")

    for result in results:
        if result["violations"] or result["wrong"] or result["timed"] <= 0:
            sys.exit(f"model: model run with {result['violations']} violations, {result['wrong']} wrong"
                     f" reads and {result['timed']} timed reads")
    model_access = max(result["access_ps"] for result in results) * 1e-3

    print(f"t_wl_ns = {blocks['t_wl_ns']:.4f}")
    print(f"t_sae_ns = {blocks['t_sae_ns']:.4f}")
    for (_, _, _, stored), path in zip(PAIRS, paths):
        for name, value in path.items():
            print(f"{name}_{stored} = {value:.4f}")
    print(f"offset_sigma_mv = {sigma_mv:.3f}")
    print(f"noise_mv = {noise_mv:.4f}")
    print(f"q_vdda_af = {couplings[0] * 1e18:.3f}")
    print(f"qb_vdda_af = {couplings[1] * 1e18:.3f}")
    print(f"systematic_20_mv = {systematic[0]:.3f}")
    print(f"systematic_200_mv = {systematic[1]:.3f}")
    print(f"ramp_extracted_ns = {ramp_ns:.3f}")
    print(f"model_ones = {results[0]['ones']}")
    print(f"access_ns = {model_access:.4f}")
    print(f"access_extracted_ns = {extracted:.4f}")
    print(f"access_err_pct = {100.0 * abs(model_access - extracted) / extracted:.3f}")


if __name__ == "__main__":
    main()
