# =====================================================================
# core_deck.py   Core with its real periphery, for command benches
# =====================================================================
"""Deck text of the core driven as the product drives it during a power-up.

The control, decoder, 16 wordline drivers and 16 precharge cells hold
rows and columns as the macro does: erased while EN is low, then
wordlines low and bitlines precharged through the ramp. Column pair 14
and 15 has its mux, sense amplifier and write driver. Each listed cell's
Q-side pull-up gets a fixed threshold shift on top of its own delvto,
which already holds the corner shift and any mismatch.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from scrampkey import coupling, netlist  # noqa: E402

ROWS = 16
COLUMNS = 16
NOMINAL = "xc15_14"

# A nominal run draws no mismatch, so every cell would sit at its
# metastable point well into the ramp and then flip at once. The other
# cells get a fixed threshold shift instead, drawn once from a seeded
# normal distribution of this sigma.
STAND_IN_SIGMA_MV = 40.0
STAND_IN_SEED = 20261224
ENABLE_RISE_NS = 2.0

# Ramp as a + b / islew at each corner, in ns, through the islews at
# which the sign-off run of d892d12 settled at both ends of the window
RAMP_FITS = {
    "tt":      (7.99, 61.54),
    "ss_cold": (10.61, 103.0),
    "ss_hot":  (10.34, 99.15),
    "fs_cold": (7.23, 116.4),
    "sf_hot":  (8.70, 36.22),
    # crossings configuration, through runs at islew 1 and 3 of the
    # ramp bench on the core with the mirror ramp-done detector
    "ff_low_cold_hv": (9.90, 34.43),
}

SPICE_INIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""


def fitted_islew(target_ns, corner="tt"):
    """islew that the corner's ramp fit, or the typical one for a corner not in
    RAMP_FITS, gives for the target ramp."""
    delay_ns, slope_ns = RAMP_FITS.get(corner, RAMP_FITS["tt"])
    return slope_ns / max(target_ns - delay_ns, 0.1 * target_ns)


def ring():
    return ([f"xr{side}{column}" for side in ("t", "b") for column in range(COLUMNS)]
            + [f"xk{side}{row}" for side in ("l", "r") for row in range(ROWS + 2)])


def cells():
    return [f"xc{row}_{column}" for row in range(ROWS) for column in range(COLUMNS)]


def pullups(text):
    """Q-side pull-up path of every data cell, one pull-up path of every ring cell, and
    whether the netlist is flat (extracted)."""
    data = netlist.pullup_paths(text, cells())
    flat = not data[NOMINAL].startswith(NOMINAL + ".")
    if flat:
        nodes = [f"{cell}_{node}" for cell in cells() for node in ("q", "qb")]
        ring_paths = netlist.cross_coupled_pullups(text, nodes)
    else:
        ring_paths = list(netlist.pullup_paths(text, ring()).values())
    if len(ring_paths) != len(ring()):
        raise netlist.NetlistError(f"{len(ring_paths)} ring cells found, {len(ring())} expected")
    return data, ring_paths, flat


def stand_in_shifts(data, ring_paths, skip=()):
    """Seeded threshold shift in mV for each pull-up path, zero for the cells in `skip`."""
    generator = np.random.default_rng(STAND_IN_SEED)
    drawn = generator.normal(0.0, STAND_IN_SIGMA_MV, ROWS * COLUMNS)
    ring_drawn = generator.normal(0.0, STAND_IN_SIGMA_MV, len(ring_paths))
    shifts = {data[cell]: (0.0 if cell in skip else float(shift)) for cell, shift in zip(cells(), drawn)}
    shifts.update({path: float(shift) for path, shift in zip(ring_paths, ring_drawn)})
    return shifts


def pullup_parameter(path):
    return f"@m.xcore.{path}.msky130_fd_pr__pfet_01v8[delvto]"


def _capacitance(pairs, first, second):
    """Capacitance in farads between two nets, from coupling.capacitors."""
    return pairs.get(tuple(sorted((first, second))), 0.0)


def _ring_cells_on(cells, column, pairs, nominal_nodes):
    """Storage nodes of the ring-row cell on column `column` beside the nominal cell,
    or of both ring-row cells on it where neither couples to the nominal cell.

    Both ring rows put a cell on each column's bitlines with its access
    gate on WLR. The one beside the nominal cell is the one whose nodes
    couple to it; the other lies the whole array away. Where the
    extraction gives neither any capacitance to the nominal cell, the
    two cannot be told apart by it, and both are returned.
    """
    found = []
    for name, nodes in netlist.devices(cells, "core", "sky130_fd_pr__nfet_01v8"):
        channel = {nodes[0], nodes[2]}
        if nodes[1] == "wlr" and f"bl{column}" in channel and len(channel) == 2:
            node = (channel - {f"bl{column}"}).pop()
            partner = [other[1] for _, other in netlist.devices(cells, "core", netlist.PMOS_MODEL)
                       if {other[0], other[2]} == {node, "vdda"}]
            if len(partner) != 1:
                raise netlist.NetlistError(f"ring node {node} has {len(partner)} pull-ups")
            found.append((node, partner[0]))
    if len(found) != 2:
        raise netlist.NetlistError(f"{len(found)} ring cells on bl{column} and WLR, 2 expected")

    def closeness(cell):
        return sum(_capacitance(pairs, node, mine) for node in cell for mine in nominal_nodes)

    near, far = sorted(found, key=closeness, reverse=True)
    if closeness(near) == closeness(far) == 0.0:
        return [near, far]
    if closeness(near) == closeness(far):
        raise netlist.NetlistError(f"the two ring cells on bl{column} couple alike to the nominal cell")
    return [near]


def facing_pullups(text, nominal=NOMINAL):
    """The nominal cell's four nearest neighbours, each as (cell, node, pull-up path,
    other pull-up path, lift in aF), where `node` is the neighbour's storage node that
    couples more to the nominal Q, against its QB, than the neighbour's other node does,
    and the paths are those of the pull-ups on `node` and on the other node.

    A neighbour that decides with `node` high lifts the nominal Q against its QB by
    `lift` attofarads more than one that decides the other way, so a threshold shift
    that favours `node` on all four pushes the nominal cell towards Q high. A
    neighbour past the top or bottom row is the ring cell there, or both ring-row
    cells of the column where neither couples to the nominal cell; the nominal cell
    must not sit in the first or last column.
    """
    row, column = (int(part) for part in nominal[2:].split("_"))
    if not 0 < column < COLUMNS - 1:
        raise netlist.NetlistError(f"{nominal} sits in an edge column")
    cells = netlist.subcircuits(text)
    pairs = coupling.capacitors(text)
    q, qb = f"{nominal}_q", f"{nominal}_qb"
    sites = [(row - 1, column), (row + 1, column), (row, column - 1), (row, column + 1)]

    def lift(node):
        return (_capacitance(pairs, node, q) - _capacitance(pairs, node, qb)) * 1e18

    chosen = []
    for site_row, site_column in sites:
        if 0 <= site_row < ROWS:
            cell = f"xc{site_row}_{site_column}"
            chosen.append((cell, (f"{cell}_q", f"{cell}_qb")))
        else:
            chosen += [("ring:" + nodes[0], nodes) for nodes in _ring_cells_on(cells, site_column, pairs, (q, qb))]

    found = []
    for cell, (first, second) in chosen:
        node, other = (first, second) if lift(first) >= lift(second) else (second, first)
        path = netlist.find_device(text, "core", other, (node, "vdda"), cells=cells)
        other_path = netlist.find_device(text, "core", node, (other, "vdda"), cells=cells)
        found.append((cell, node, path, other_path, lift(node) - lift(other)))
    return found


def header_net(flat, net):
    """Name of a header node inside the core instance, flat or as in the schematic."""
    return f"xcore.xhdr_{net}" if flat else f"xcore.xhdr.{net}"


def body(islew=1.0):
    """Sources, periphery and the core instance, shared by the ramp and offset decks."""
    decoded = " ".join(f"dec{row}" for row in range(ROWS))
    lines = [
        "* supply and enable",
        "Vdd vdd 0 {vdd}",
        f"Ven en_drive 0 pwl(0 0 {ENABLE_RISE_NS - 0.1:.1f}n 0 {ENABLE_RISE_NS + 0.1:.1f}n {{vdd}})",
        "Ren en_drive en 1k",
        "Rwlclk 0 wlclk 1k",
        "Rwe 0 we 1k",
        "Rd7 0 d7 1k",
    ]
    for bit in range(5):
        lines.append(f"Ra{bit} 0 a{bit} 1k")
    lines += [
        "",
        "* control and rows",
        "XCTRL wlclk we a0 en pre_n wlen sae wen sel0 sel0_n sel1 sel1_n erase blclr wls done rpre_n rclr vdd 0 ctrl",
        f"XDEC a1 a2 a3 a4 wlen erase vdd 0 {decoded} rowdec",
    ]
    lines += [f"XWL{row} dec{row} wl{row} wls vdd 0 wldrv" for row in range(ROWS)]
    lines.append("XWLR en wlr wls vdd 0 wldrv")
    lines += ["", "* columns"]
    lines += [f"XPRE{column} bl{column} blb{column} pre_n blclr vdd 0 precharge" for column in range(COLUMNS)]
    lines += [f"XPREK{side} rbl{side} rblb{side} rpre_n rclr vdd 0 precharge" for side in range(2)]
    lines += [
        "XMUX7 bl14 blb14 bl15 blb15 sel0 sel0_n sel1 sel1_n pre_n dl7 dlb7 vdd 0 colmux",
        "XSA7 dl7 dlb7 sae q7 vdd 0 sense_amp",
        "XWD7 d7 wen dl7 dlb7 vdd 0 write_drv",
        "",
        "* array supply",
        f"XBIAS vdd 0 ben nb hdr_bias islew={islew:.6f}",
        "XHLOG en x y vdd 0 eni enb rel pre done ben hdr_logic",
        "",
        "* core",
        "XCORE " + " ".join(f"bl{column}" for column in range(COLUMNS)),
        "+ " + " ".join(f"blb{column}" for column in range(COLUMNS)),
        "+ " + " ".join(f"wl{row}" for row in range(ROWS)) + " wlr rbl0 rblb0 rbl1 rblb1",
        "+ vdd 0 vdda nb eni enb rel pre done ben x y core",
    ]
    return lines


def alters(shifts):
    """Control lines that add each shift in mV to its pull-up's own delvto."""
    lines = []
    for path, shift_mv in shifts.items():
        if shift_mv == 0.0:
            continue
        parameter = pullup_parameter(path)
        lines.append(f"let base = {parameter}")
        lines.append(f"alter {parameter} = base + {shift_mv * 1e-3:.7f}")
    return lines


def write_init(folder):
    (Path(folder) / ".spiceinit").write_text(SPICE_INIT)
